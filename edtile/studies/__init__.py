"""Design studies of edtile"""

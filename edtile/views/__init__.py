"""edtile view writers"""

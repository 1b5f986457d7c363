"""Characterisation of the edtile cells"""

"""edtile, PFAL adiabatic logic cells on IHP SG13G2"""

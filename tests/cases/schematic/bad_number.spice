* bad_number: a width that is not a number
.subckt bad_number A Y VSS
XN1 Y A VSS VSS sg13_hv_nmos w=wide l=0.45u
.ends bad_number

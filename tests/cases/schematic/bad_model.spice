* bad_model: a device of a thin-oxide model
.subckt bad_model A Y VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1.5u l=0.45u
.ends bad_model

* no_width: a device without its width
.subckt no_width A Y VSS
XN1 Y A VSS VSS sg13_hv_nmos l=0.45u
.ends no_width

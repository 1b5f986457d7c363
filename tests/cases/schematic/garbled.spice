* garbled: a line that is no device
.subckt garbled A Y VSS
XN1 Y A VSS VSS sg13_hv_nmos w=1.5u l=0.45u
R1 Y VSS 1k
.ends garbled

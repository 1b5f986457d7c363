* one_port: a subcircuit with a single port
.subckt one_port VSS
XN1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends one_port

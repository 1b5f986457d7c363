* no_name: a subcircuit card without a name
.subckt
XN1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends

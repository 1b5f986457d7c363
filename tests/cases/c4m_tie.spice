* tie for the PDKMaster backend tests, wider than the cell library's
.subckt tie HI LO VDD VSS
XP HI LO VDD VDD sg13_hv_pmos w=0.8u l=0.45u
XN LO HI VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends tie

* tie: constant outputs, HI = 1 and LO = 0
.subckt tie HI LO VDD VSS
* PMOS in the cell's own VDD well island
XP HI LO VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XN LO HI VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends tie

* tie: constant outputs, HI = 1 and LO = 0
* test case: the same sizes, each unequal pair the other way round
.subckt tie HI LO VDD VSS
* PMOS in the cell's own VDD well island
XP HI LO VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XN LO HI VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends tie

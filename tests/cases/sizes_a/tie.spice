* tie: constant outputs, HI = 1 and LO = 0
* test case: sizes at the ends of the ranges, unequal pairs one way round
.subckt tie HI LO VDD VSS
* PMOS in the cell's own VDD well island
XP HI LO VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
.ends tie

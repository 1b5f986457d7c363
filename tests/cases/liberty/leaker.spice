* leaker: one off HV NMOS at the tie's NMOS size, drain on VDD
.subckt leaker VDD VSS
X0 VDD VSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends leaker

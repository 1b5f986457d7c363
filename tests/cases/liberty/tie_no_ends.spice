* tie without .ends
.subckt tie HI LO VDD VSS
X0 VDD LO HI VDD sg13_hv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.45u pre_layout=0
X1 VSS HI LO VSS sg13_hv_nmos ad=0.17p pd=1.7u as=0.17p ps=1.7u w=0.5u l=0.45u pre_layout=0
Cw0 HI LO 0.18f
Cw1 HI VSS 0.37f
Cw2 LO VDD 0.23f
Cw3 LO VSS 0.36f
Cw4 VDD VSS 0.74f

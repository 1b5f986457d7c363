* pfal_mux2 for the PDKMaster backend tests, with wider latch and function NMOS
.subckt pfal_mux2 A A_N B B_N S S_N PC Y Y_N VDD VSS
XP1 Y Y_N PC PC sg13_hv_pmos w=0.6u l=0.45u
XP2 Y_N Y PC PC sg13_hv_pmos w=0.6u l=0.45u
XN1 Y Y_N VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XN2 Y_N Y VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XF1 PC S n1 VSS sg13_hv_nmos w=1.4u l=0.45u
XF2 n1 B Y VSS sg13_hv_nmos w=1.4u l=0.45u
XF3 PC S_N n2 VSS sg13_hv_nmos w=1.4u l=0.45u
XF4 n2 A Y VSS sg13_hv_nmos w=1.4u l=0.45u
XF5 PC S n3 VSS sg13_hv_nmos w=1.4u l=0.45u
XF6 n3 B_N Y_N VSS sg13_hv_nmos w=1.4u l=0.45u
XF7 PC S_N n4 VSS sg13_hv_nmos w=1.4u l=0.45u
XF8 n4 A_N Y_N VSS sg13_hv_nmos w=1.4u l=0.45u
.ends pfal_mux2

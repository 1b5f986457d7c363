* pfal_xor2 for the PDKMaster backend tests, at the widest PMOS of the range and the function NMOS near the band's limit
.subckt pfal_xor2 A A_N B B_N PC Y Y_N VDD VSS
XP1 Y Y_N PC PC sg13_hv_pmos w=1.2u l=0.45u
XP2 Y_N Y PC PC sg13_hv_pmos w=1.2u l=0.45u
XN1 Y Y_N VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XN2 Y_N Y VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XF1 PC A n1 VSS sg13_hv_nmos w=1.0u l=0.45u
XF2 n1 B_N Y VSS sg13_hv_nmos w=1.0u l=0.45u
XF3 PC A_N n2 VSS sg13_hv_nmos w=1.0u l=0.45u
XF4 n2 B Y VSS sg13_hv_nmos w=1.0u l=0.45u
XF5 PC A n3 VSS sg13_hv_nmos w=1.0u l=0.45u
XF6 n3 B Y_N VSS sg13_hv_nmos w=1.0u l=0.45u
XF7 PC A_N n4 VSS sg13_hv_nmos w=1.0u l=0.45u
XF8 n4 B_N Y_N VSS sg13_hv_nmos w=1.0u l=0.45u
.ends pfal_xor2

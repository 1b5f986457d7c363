* long_latch: a buffer whose latch NMOS is longer than its other devices
.subckt long_latch A A_N PC Y Y_N VDD VSS
XP1 Y Y_N PC PC sg13_hv_pmos w=0.6u l=0.45u
XP2 Y_N Y PC PC sg13_hv_pmos w=0.6u l=0.45u
XN1 Y Y_N VSS VSS sg13_hv_nmos w=0.5u l=0.8u
XN2 Y_N Y VSS VSS sg13_hv_nmos w=0.5u l=0.8u
XF1 PC A Y VSS sg13_hv_nmos w=0.5u l=0.5u
XF2 PC A_N Y_N VSS sg13_hv_nmos w=0.5u l=0.5u
.ends long_latch

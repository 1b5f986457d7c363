* tap_pc_over: a tap that leaks 1.01 nA from PC to VSS at 3.3 V
.subckt tap PC VDD VSS
R1 PC VSS 3.2673g
.ends tap

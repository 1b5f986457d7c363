* fill_vdd_over: a fill cell that leaks 1.01 nA from VDD to VSS at 3.3 V
.subckt fill VDD VSS
R1 VDD VSS 3.2673g
.ends fill

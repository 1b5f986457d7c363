* fill_vdd_under: a fill cell that leaks 0.99 nA from VDD to VSS at 3.3 V
.subckt fill VDD VSS
R1 VDD VSS 3.3333g
.ends fill

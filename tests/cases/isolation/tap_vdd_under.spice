* tap_vdd_under: a tap that leaks 0.99 nA from VDD to VSS at 3.3 V
.subckt tap PC VDD VSS
R1 VDD VSS 3.3333g
.ends tap

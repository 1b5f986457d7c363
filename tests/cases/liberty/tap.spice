* tap, written by hand in the form of signoff extract's netlists
.subckt tap PC VDD VSS
Cw0 PC VDD 0.08f
Cw1 PC VSS 0.04f
Cw2 VDD VSS 0.14f
.ends tap

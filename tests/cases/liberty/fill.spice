* fill, written by hand in the form of signoff extract's netlists
.subckt fill VDD VSS
Cw0 VDD VSS 0.002f
Cw1 VDD untied_substrate 0.06f
Cw2 VDD well_0_3_78 0.02f
Rfloat0 untied_substrate 0 1e15
Rfloat1 well_0_3_78 0 1e15
.ends fill

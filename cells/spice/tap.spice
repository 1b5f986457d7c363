* tap: NWell tie onto the PC pad, substrate tie onto VSS
.subckt tap PC VDD VSS
.ends tap

* fill: rails, wells and oxide only
.subckt fill VDD VSS
.ends fill

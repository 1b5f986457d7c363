* tap for the PDKMaster backend tests
.subckt tap PC VDD VSS
.ends tap

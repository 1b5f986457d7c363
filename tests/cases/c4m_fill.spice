* fill for the PDKMaster backend tests
.subckt fill VDD VSS
.ends fill

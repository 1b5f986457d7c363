* spare_pfal_and2 for the PDKMaster backend tests, as committed in cells/spice
.subckt spare_pfal_and2 A A_N B B_N PC Y Y_N VDD VSS
* cross-coupled latch, PMOS bulk on the cell's own PC pin through its own NWell island
XP1 Y Y_N PC PC sg13_hv_pmos w=0.6u l=0.45u
XP2 Y_N Y PC PC sg13_hv_pmos w=0.6u l=0.45u
XN1 Y Y_N VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XN2 Y_N Y VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* Y = A & B, series pair from PC
XFA PC A n1 VSS sg13_hv_nmos w=0.5u l=0.45u
XFB n1 B Y VSS sg13_hv_nmos w=0.5u l=0.45u
* Y_N = !A | !B, parallel pair from PC
XFAN PC A_N Y_N VSS sg13_hv_nmos w=0.5u l=0.45u
XFBN PC B_N Y_N VSS sg13_hv_nmos w=0.5u l=0.45u
.ends spare_pfal_and2

* pfal_buf: PFAL buffer, Y = A
* test case: a PMOS taller than the PMOS band
.subckt pfal_buf A A_N PC Y Y_N VDD VSS
* cross-coupled latch, PMOS bulk on the power clock
XP1 Y Y_N PC PC sg13_hv_pmos w=1.75u l=0.45u
XP2 Y_N Y PC PC sg13_hv_pmos w=0.6u l=0.45u
XN1 Y Y_N VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XN2 Y_N Y VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* function network and its dual, each across one PMOS
XF1 PC A Y VSS sg13_hv_nmos w=1.5u l=0.45u
XF2 PC A_N Y_N VSS sg13_hv_nmos w=1.5u l=0.45u
.ends pfal_buf

* pfal_buf, a small extracted netlist
.subckt pfal_buf A A_N PC Y Y_N VDD VSS
X0 Y_N Y PC PC sg13_hv_pmos w=0.6u l=0.45u
X1 Y A PC VSS sg13_hv_nmos w=0.5u l=0.45u
Cw0 A PC 0.1f
Cw1 PC VDD 2e-16
Cw2 pc VSS 0.3f
Cw3 VDD PC 50e-18
Cw4 Y Y_N 1.5f
.ends pfal_buf

* good: a parse case with comments, a continuation line and unit suffixes
.subckt other X Y
XQ X Y X Y sg13_hv_nmos w=9u l=0.45u
.ends other
.subckt good A Y PC VDD VSS
* the device below spreads over two lines
XP1 Y A PC PC sg13_hv_pmos
+ w=600n l=0.45u
XN1 Y A VSS VSS sg13_hv_nmos w=1.5u l=450n ; a trailing comment
.ends good

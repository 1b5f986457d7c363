* unterminated: a subcircuit without its .ends
.subckt unterminated A Y VSS
XN1 Y A VSS VSS sg13_hv_nmos w=1.5u l=0.45u

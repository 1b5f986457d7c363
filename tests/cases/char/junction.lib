* NWell to substrate junction, a plain diode card on two lines
.MODEL dsub_2kv_mod D (tnom = 27 is = 1.7E-016 rs = 4.759 n = 1 ikf = 10m
+ cj = 99.77E-018 vj = 0.4547 m = 0.42 bv = 10 ibv = 1E-019 xti = 3 eg = 1.11 )
.MODEL dsub_4kv_mod D (tnom = 27 cj = 50E-018 vj = 0.6 m = 0.3 )

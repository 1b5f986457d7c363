* static reference input edges: peak VDD current of one HV inverter stage
.lib cornerMOShv.lib mos_tt

Vdd1 vdd1 0 3.3
Vdd2 vdd2 0 3.3
Vdd3 vdd3 0 3.3
Vdrv vdrv 0 3.3

* inputs: an ideal 0.1 ns edge, an ideal 1 ns edge, and an edge from a small HV inverter on a
* separate supply that is not measured
Va1 a1 0 PWL(0 0 10n 0 10.1n 3.3 30n 3.3 30.1n 0)
Va2 a2 0 PWL(0 0 10n 0 11n 3.3 30n 3.3 31n 0)
Va0 a0 0 PWL(0 3.3 10n 3.3 10.1n 0 30n 0 30.1n 3.3)
XPd a3 a0 vdrv vdrv sg13_hv_pmos w=0.6u l=0.45u
XNd a3 a0 0 0 sg13_hv_nmos w=0.5u l=0.45u

* measured inverters, the same one three times, each on its own VDD source
XP1 y1 a1 vdd1 vdd1 sg13_hv_pmos w=2.4u l=0.45u
XN1 y1 a1 0 0 sg13_hv_nmos w=2.0u l=0.45u
C1 y1 0 20f
XP2 y2 a2 vdd2 vdd2 sg13_hv_pmos w=2.4u l=0.45u
XN2 y2 a2 0 0 sg13_hv_nmos w=2.0u l=0.45u
C2 y2 0 20f
XP3 y3 a3 vdd3 vdd3 sg13_hv_pmos w=2.4u l=0.45u
XN3 y3 a3 0 0 sg13_hv_nmos w=2.0u l=0.45u
C3 y3 0 20f

.tran 5p 50n
.control
set num_threads=1
run
* a supply current is negative while the source delivers
meas tran peak_edge_100ps min i(Vdd1) from=9n to=50n
meas tran peak_edge_1ns min i(Vdd2) from=9n to=50n
meas tran peak_driven min i(Vdd3) from=9n to=50n
meas tran edge_driven trig v(a3) val=2.97 fall=1 targ v(a3) val=0.33 fall=1
.endc
.end

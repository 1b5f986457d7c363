pfal_buf at typ_3p3V_25C with its stated loads, for second figures of PC charge, PC energy and input capacitance
.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.include pfal_buf.spice
.temp 25

* trapezoid power clocks of 100 ns, ramps of 25 ns, PC2 a quarter after PC1
VPC1 pc1_source 0 PULSE(0 3.3 25n 25n 25n 25n 100n)
VPC2 pc2 0 PULSE(0 3.3 50n 25n 25n 25n 100n)
VDD vdd 0 3.3

* input rails as outputs of a stage on PC0: A high in even cycles, A_N in odd ones
VA a_source 0 PULSE(0 3.3 0 25n 25n 25n 200n)
VA_N a_n_source 0 PULSE(0 3.3 100n 25n 25n 25n 200n)

* ammeters that read the current into the cell as positive
VSENSE_PC pc1_source pc1 0
VSENSE_A a_source a 0
VSENSE_A_N a_n_source a_n 0

* cell under test and a pfal_buf on PC2 as its load
XCELL a a_n pc1 y y_n vdd 0 pfal_buf
XNEXT y y_n pc2 z z_n vdd 0 pfal_buf

* 2 fF of wiring on every output rail
CWIRE_Y y 0 2f
CWIRE_Y_N y_n 0 2f
CWIRE_Z z 0 2f
CWIRE_Z_N z_n 0 2f

* NWell of each pfal_buf (5.28 um by 2.94 um) to the substrate on its power clock
DNWELL_CELL 0 pc1 dsub_2kv_mod area=15.5232 pj=16.44
DNWELL_NEXT 0 pc2 dsub_2kv_mod area=15.5232 pj=16.44

.control
set num_threads=1
set rndseed=1
tran 50p 825n

* measure four cycles of PC1 from its evaluate at 425 ns, two of each word
let pc_into = i(vsense_pc)
let pc_delivering = (pc_into + abs(pc_into)) / 2
let pc_power = v(pc1) * pc_into
meas tran pc_charge_window integ pc_delivering from=425n to=825n
meas tran pc_energy_window integ pc_power from=425n to=825n
let pc_charge = pc_charge_window / 4
let pc_energy = pc_energy_window / 4

* measure the rising ramp of each rail in the PC0 evaluate before a PC1 evaluate
let a_into = i(vsense_a)
let a_n_into = i(vsense_a_n)
meas tran a_charge integ a_into from=400n to=425n
meas tran a_n_charge integ a_n_into from=500n to=525n
let cin_a = a_charge / 3.3
let cin_a_n = a_n_charge / 3.3

print pc_charge pc_energy cin_a cin_a_n > second.txt
.endc
.end

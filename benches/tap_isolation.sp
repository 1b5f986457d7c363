tap isolation: PC, VDD and VSS apart

* drive PC with VDD and VSS at 0
vpc pc 0 {vdd}
xpc pc 0 0 tap

* drive VDD with PC and VSS at 0
vvdd vdd 0 {vdd}
xvdd 0 vdd 0 tap

.control
op
let leak_pc = abs(i(vpc))
let leak_vdd = abs(i(vvdd))
print leak_pc
print leak_vdd
.endc

.end

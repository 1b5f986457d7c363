fill isolation: VDD and VSS apart

vvdd vdd 0 {vdd}
xfill vdd 0 fill

.control
op
let leak_vdd = abs(i(vvdd))
print leak_vdd
.endc

.end

pfal swing: levels of pfal_buf and pfal_and2 on four-phase clocks at T = 100 ns

* power clocks: 25 ns ramps, phase k lags by k * 25 ns
vpc0 pc0 0 PULSE(0 {vdd} 0n 25n 25n 25n 100n)
vpc1 pc1 0 PULSE(0 {vdd} 25n 25n 25n 25n 100n)
vpc2 pc2 0 PULSE(0 {vdd} 50n 25n 25n 25n 100n)
vdd vdd 0 {vdd}

* inputs shaped as outputs of a stage on PC0: A alternates 1, 0 and B is 1 every fourth word
va a 0 PULSE(0 {vdd} 0n 25n 25n 25n 200n)
van a_n 0 PULSE(0 {vdd} 100n 25n 25n 25n 200n)
vb b 0 PULSE(0 {vdd} 0n 25n 25n 25n 400n)
vbn b_n 0 PULSE(0 {vdd} 100n 25n 25n 225n 400n)

* cells under test on PC1, each loaded by a pfal_buf on PC2
xbuf a a_n pc1 y y_n vdd 0 pfal_buf
xbufload y y_n pc2 yl yl_n vdd 0 pfal_buf
xand a a_n b b_n pc1 z z_n vdd 0 pfal_and2
xandload z z_n pc2 zl zl_n vdd 0 pfal_buf

.tran 0.1n 900n

.control
run
* sample the rails at the end of hold and at the end of recover, cycles 4 to 7
let high = 1e3
let low = -1e3
let residue = -1e3
let cycle = 4
while cycle < 8
  let t_hold = cycle * 100n + 74n
  let t_rec = cycle * 100n + 99n
  meas tran yh find v(y) at=$&t_hold
  meas tran ynh find v(y_n) at=$&t_hold
  meas tran zh find v(z) at=$&t_hold
  meas tran znh find v(z_n) at=$&t_hold
  meas tran yr find v(y) at=$&t_rec
  meas tran ynr find v(y_n) at=$&t_rec
  meas tran zr find v(z) at=$&t_rec
  meas tran znr find v(z_n) at=$&t_rec
  if yh > ynh
    let buf_high = yh
    let buf_low = ynh
  else
    let buf_high = ynh
    let buf_low = yh
  end
  if zh > znh
    let and_high = zh
    let and_low = znh
  else
    let and_high = znh
    let and_low = zh
  end
  if buf_high < high
    let high = buf_high
  end
  if and_high < high
    let high = and_high
  end
  if buf_low > low
    let low = buf_low
  end
  if and_low > low
    let low = and_low
  end
  compose recovered values yr ynr zr znr
  if vecmax(recovered) > residue
    let residue = vecmax(recovered)
  end
  let cycle = cycle + 1
end
* the control section can't read the vdd parameter, so take the amplitude from PC1 in hold
meas tran amplitude find v(pc1) at=470n
let high_fraction = high / amplitude
echo "high_fraction = $&high_fraction"
echo "low = $&low"
echo "residue = $&residue"
.endc

.end

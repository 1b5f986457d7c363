pfal swing: levels and function of pfal_buf and pfal_and2 on four-phase clocks at T = 100 ns
* written by build/venv/bin/python -m edtile.characterise.benches --out benches

* power clocks of the cells and of their loads, 25 ns ramps
vpc1 pc1 0 PWL(0 0 2.5e-08 0 5e-08 {vdd} 7.5e-08 {vdd} 1e-07 0 1.25e-07 0
+ 1.5e-07 {vdd} 1.75e-07 {vdd} 2e-07 0 2.25e-07 0 2.5e-07 {vdd} 2.75e-07 {vdd}
+ 3e-07 0 3.25e-07 0 3.5e-07 {vdd} 3.75e-07 {vdd} 4e-07 0 4.25e-07 0
+ 4.5e-07 {vdd} 4.75e-07 {vdd} 5e-07 0 5.25e-07 0 5.5e-07 {vdd} 5.75e-07 {vdd}
+ 6e-07 0 6.25e-07 0 6.5e-07 {vdd} 6.75e-07 {vdd} 7e-07 0 7.25e-07 0
+ 7.5e-07 {vdd} 7.75e-07 {vdd} 8e-07 0 8.25e-07 0 8.5e-07 {vdd} 8.75e-07 {vdd}
+ 9e-07 0 9.25e-07 0 9.5e-07 {vdd} 9.75e-07 {vdd} 1e-06 0 1.025e-06 0
+ 1.05e-06 {vdd} 1.075e-06 {vdd} 1.1e-06 0 1.125e-06 0 1.15e-06 {vdd} 1.175e-06 {vdd}
+ 1.2e-06 0 1.225e-06 0 1.25e-06 {vdd} 1.275e-06 {vdd} 1.3e-06 0 1.325e-06 0
+ 1.35e-06 {vdd} 1.375e-06 {vdd} 1.4e-06 0 1.425e-06 0 1.45e-06 {vdd} 1.475e-06 {vdd}
+ 1.5e-06 0 1.525e-06 0 1.55e-06 {vdd} 1.575e-06 {vdd} 1.6e-06 0 1.625e-06 0
+ 1.65e-06 {vdd} 1.675e-06 {vdd} 1.7e-06 0)
vpc2 pc2 0 PWL(0 0 5e-08 0 7.5e-08 {vdd} 1e-07 {vdd} 1.25e-07 0 1.5e-07 0
+ 1.75e-07 {vdd} 2e-07 {vdd} 2.25e-07 0 2.5e-07 0 2.75e-07 {vdd} 3e-07 {vdd}
+ 3.25e-07 0 3.5e-07 0 3.75e-07 {vdd} 4e-07 {vdd} 4.25e-07 0 4.5e-07 0
+ 4.75e-07 {vdd} 5e-07 {vdd} 5.25e-07 0 5.5e-07 0 5.75e-07 {vdd} 6e-07 {vdd}
+ 6.25e-07 0 6.5e-07 0 6.75e-07 {vdd} 7e-07 {vdd} 7.25e-07 0 7.5e-07 0
+ 7.75e-07 {vdd} 8e-07 {vdd} 8.25e-07 0 8.5e-07 0 8.75e-07 {vdd} 9e-07 {vdd}
+ 9.25e-07 0 9.5e-07 0 9.75e-07 {vdd} 1e-06 {vdd} 1.025e-06 0 1.05e-06 0
+ 1.075e-06 {vdd} 1.1e-06 {vdd} 1.125e-06 0 1.15e-06 0 1.175e-06 {vdd} 1.2e-06 {vdd}
+ 1.225e-06 0 1.25e-06 0 1.275e-06 {vdd} 1.3e-06 {vdd} 1.325e-06 0 1.35e-06 0
+ 1.375e-06 {vdd} 1.4e-06 {vdd} 1.425e-06 0 1.45e-06 0 1.475e-06 {vdd} 1.5e-06 {vdd}
+ 1.525e-06 0 1.55e-06 0 1.575e-06 {vdd} 1.6e-06 {vdd} 1.625e-06 0 1.65e-06 0
+ 1.675e-06 {vdd} 1.7e-06 {vdd} 1.725e-06 0)
vdd vdd 0 {vdd}

* inputs shaped as outputs of a stage on PC0, one word per period, 00 in every recover
* words AB: 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00
Va a 0 PWL(0 0 4e-07 0 4.25e-07 {vdd} 4.5e-07 {vdd} 4.75e-07 0 6e-07 0
+ 6.25e-07 {vdd} 6.5e-07 {vdd} 6.75e-07 0 9e-07 0 9.25e-07 {vdd} 9.5e-07 {vdd}
+ 9.75e-07 0 1.1e-06 0 1.125e-06 {vdd} 1.15e-06 {vdd} 1.175e-06 0 1.2e-06 0
+ 1.225e-06 {vdd} 1.25e-06 {vdd} 1.275e-06 0 1.3e-06 0 1.325e-06 {vdd} 1.35e-06 {vdd}
+ 1.375e-06 0 1.4e-06 0 1.425e-06 {vdd} 1.45e-06 {vdd} 1.475e-06 0 1.5e-06 0
+ 1.525e-06 {vdd} 1.55e-06 {vdd} 1.575e-06 0)
Va_N a_n 0 PWL(0 0 2.5e-08 {vdd} 5e-08 {vdd} 7.5e-08 0 1e-07 0 1.25e-07 {vdd}
+ 1.5e-07 {vdd} 1.75e-07 0 2e-07 0 2.25e-07 {vdd} 2.5e-07 {vdd} 2.75e-07 0
+ 3e-07 0 3.25e-07 {vdd} 3.5e-07 {vdd} 3.75e-07 0 5e-07 0 5.25e-07 {vdd}
+ 5.5e-07 {vdd} 5.75e-07 0 7e-07 0 7.25e-07 {vdd} 7.5e-07 {vdd} 7.75e-07 0
+ 8e-07 0 8.25e-07 {vdd} 8.5e-07 {vdd} 8.75e-07 0 1e-06 0 1.025e-06 {vdd}
+ 1.05e-06 {vdd} 1.075e-06 0 1.6e-06 0 1.625e-06 {vdd} 1.65e-06 {vdd} 1.675e-06 0)
Vb b 0 PWL(0 0 2e-07 0 2.25e-07 {vdd} 2.5e-07 {vdd} 2.75e-07 0 6e-07 0
+ 6.25e-07 {vdd} 6.5e-07 {vdd} 6.75e-07 0 7e-07 0 7.25e-07 {vdd} 7.5e-07 {vdd}
+ 7.75e-07 0 8e-07 0 8.25e-07 {vdd} 8.5e-07 {vdd} 8.75e-07 0 1e-06 0
+ 1.025e-06 {vdd} 1.05e-06 {vdd} 1.075e-06 0 1.1e-06 0 1.125e-06 {vdd} 1.15e-06 {vdd}
+ 1.175e-06 0 1.4e-06 0 1.425e-06 {vdd} 1.45e-06 {vdd} 1.475e-06 0 1.5e-06 0
+ 1.525e-06 {vdd} 1.55e-06 {vdd} 1.575e-06 0)
Vb_N b_n 0 PWL(0 0 2.5e-08 {vdd} 5e-08 {vdd} 7.5e-08 0 1e-07 0 1.25e-07 {vdd}
+ 1.5e-07 {vdd} 1.75e-07 0 3e-07 0 3.25e-07 {vdd} 3.5e-07 {vdd} 3.75e-07 0
+ 4e-07 0 4.25e-07 {vdd} 4.5e-07 {vdd} 4.75e-07 0 5e-07 0 5.25e-07 {vdd}
+ 5.5e-07 {vdd} 5.75e-07 0 9e-07 0 9.25e-07 {vdd} 9.5e-07 {vdd} 9.75e-07 0
+ 1.2e-06 0 1.225e-06 {vdd} 1.25e-06 {vdd} 1.275e-06 0 1.3e-06 0 1.325e-06 {vdd}
+ 1.35e-06 {vdd} 1.375e-06 0 1.6e-06 0 1.625e-06 {vdd} 1.65e-06 {vdd} 1.675e-06 0)

* cells under test on PC1, each loaded by a pfal_buf on PC2
xbuf a a_n pc1 y y_n vdd 0 pfal_buf
xbufload y y_n pc2 yl yl_n vdd 0 pfal_buf
xand a a_n b b_n pc1 z z_n vdd 0 pfal_and2
xandload z z_n pc2 zl zl_n vdd 0 pfal_buf

.tran 1e-10 1.725e-06

.control
set num_threads=1
run

* ends of hold and of recover of PC1, and the bit each stage should give
compose hold values 1.75e-07 2.75e-07 3.75e-07 4.75e-07 5.75e-07 6.75e-07 7.75e-07 8.75e-07 9.75e-07 1.075e-06 1.175e-06 1.275e-06 1.375e-06 1.475e-06 1.575e-06 1.675e-06
compose recover values 2e-07 3e-07 4e-07 5e-07 6e-07 7e-07 8e-07 9e-07 1e-06 1.1e-06 1.2e-06 1.3e-06 1.4e-06 1.5e-06 1.6e-06 1.7e-06
compose pfal_buf_bits values 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0
compose pfal_and2_bits values 0 0 0 0 0 1 0 0 0 0 1 0 0 1 1 0
let errors = 0
let k = 0
while k < length(hold)
  let t_hold = hold[k]
  let t_recover = recover[k]
  meas tran amplitude find v(pc1) at=$&t_hold
  let half = amplitude / 2

  * pfal_buf: judge the rail that the word should raise
  meas tran true_hold find v(y) at=$&t_hold
  meas tran false_hold find v(y_n) at=$&t_hold
  if pfal_buf_bits[k] = 1
    let raised = true_hold
    let kept = false_hold
  else
    let raised = false_hold
    let kept = true_hold
  end
  if raised < half | kept > half
    let errors = errors + 1
  end
  meas tran true_recover find v(y) at=$&t_recover
  meas tran false_recover find v(y_n) at=$&t_recover
  let fraction = raised / amplitude
  if k = 0
    let high_fraction = fraction
    let low = kept
    let residue = true_recover
  end
  if fraction < high_fraction
    let high_fraction = fraction
  end
  if kept > low
    let low = kept
  end
  if true_recover > residue
    let residue = true_recover
  end
  if false_recover > residue
    let residue = false_recover
  end

  * pfal_and2: judge the rail that the word should raise
  meas tran true_hold find v(z) at=$&t_hold
  meas tran false_hold find v(z_n) at=$&t_hold
  if pfal_and2_bits[k] = 1
    let raised = true_hold
    let kept = false_hold
  else
    let raised = false_hold
    let kept = true_hold
  end
  if raised < half | kept > half
    let errors = errors + 1
  end
  meas tran true_recover find v(z) at=$&t_recover
  meas tran false_recover find v(z_n) at=$&t_recover
  let fraction = raised / amplitude
  if fraction < high_fraction
    let high_fraction = fraction
  end
  if kept > low
    let low = kept
  end
  if true_recover > residue
    let residue = true_recover
  end
  if false_recover > residue
    let residue = false_recover
  end
  let k = k + 1
end

echo "words = $&k"
echo "errors = $&errors"
echo "high_fraction = $&high_fraction"
echo "low = $&low"
echo "residue = $&residue"
.endc

.end

pal chain4 function: Y = D ? B & C : A XNOR B and Z = B & C & D of pal_chain4 on four-phase clocks at T = 100 ns
* written by build/venv/bin/python -m edtile.characterise.benches --out benches

* power clocks, 25 ns ramps, each through the clock generator's output resistance
vpc0 clock0 0 PWL(0 0 2.5e-08 0 5e-08 {vdd} 7.5e-08 {vdd} 1e-07 0 1.25e-07 0
+ 1.5e-07 {vdd} 1.75e-07 {vdd} 2e-07 0 2.25e-07 0 2.5e-07 {vdd} 2.75e-07 {vdd}
+ 3e-07 0 3.25e-07 0 3.5e-07 {vdd} 3.75e-07 {vdd} 4e-07 0 4.25e-07 0
+ 4.5e-07 {vdd} 4.75e-07 {vdd} 5e-07 0 5.25e-07 0 5.5e-07 {vdd} 5.75e-07 {vdd}
+ 6e-07 0 6.25e-07 0 6.5e-07 {vdd} 6.75e-07 {vdd} 7e-07 0 7.25e-07 0
+ 7.5e-07 {vdd} 7.75e-07 {vdd} 8e-07 0 8.25e-07 0 8.5e-07 {vdd} 8.75e-07 {vdd}
+ 9e-07 0 9.25e-07 0 9.5e-07 {vdd} 9.75e-07 {vdd} 1e-06 0 1.025e-06 0
+ 1.05e-06 {vdd} 1.075e-06 {vdd} 1.1e-06 0)
rpc0 clock0 pc0 10
vpc1 clock1 0 PWL(0 0 5e-08 0 7.5e-08 {vdd} 1e-07 {vdd} 1.25e-07 0 1.5e-07 0
+ 1.75e-07 {vdd} 2e-07 {vdd} 2.25e-07 0 2.5e-07 0 2.75e-07 {vdd} 3e-07 {vdd}
+ 3.25e-07 0 3.5e-07 0 3.75e-07 {vdd} 4e-07 {vdd} 4.25e-07 0 4.5e-07 0
+ 4.75e-07 {vdd} 5e-07 {vdd} 5.25e-07 0 5.5e-07 0 5.75e-07 {vdd} 6e-07 {vdd}
+ 6.25e-07 0 6.5e-07 0 6.75e-07 {vdd} 7e-07 {vdd} 7.25e-07 0 7.5e-07 0
+ 7.75e-07 {vdd} 8e-07 {vdd} 8.25e-07 0 8.5e-07 0 8.75e-07 {vdd} 9e-07 {vdd}
+ 9.25e-07 0 9.5e-07 0 9.75e-07 {vdd} 1e-06 {vdd} 1.025e-06 0 1.05e-06 0
+ 1.075e-06 {vdd} 1.1e-06 {vdd} 1.125e-06 0)
rpc1 clock1 pc1 10
vpc2 clock2 0 PWL(0 0 7.5e-08 0 1e-07 {vdd} 1.25e-07 {vdd} 1.5e-07 0 1.75e-07 0
+ 2e-07 {vdd} 2.25e-07 {vdd} 2.5e-07 0 2.75e-07 0 3e-07 {vdd} 3.25e-07 {vdd}
+ 3.5e-07 0 3.75e-07 0 4e-07 {vdd} 4.25e-07 {vdd} 4.5e-07 0 4.75e-07 0
+ 5e-07 {vdd} 5.25e-07 {vdd} 5.5e-07 0 5.75e-07 0 6e-07 {vdd} 6.25e-07 {vdd}
+ 6.5e-07 0 6.75e-07 0 7e-07 {vdd} 7.25e-07 {vdd} 7.5e-07 0 7.75e-07 0
+ 8e-07 {vdd} 8.25e-07 {vdd} 8.5e-07 0 8.75e-07 0 9e-07 {vdd} 9.25e-07 {vdd}
+ 9.5e-07 0 9.75e-07 0 1e-06 {vdd} 1.025e-06 {vdd} 1.05e-06 0 1.075e-06 0
+ 1.1e-06 {vdd} 1.125e-06 {vdd} 1.15e-06 0)
rpc2 clock2 pc2 10
vpc3 clock3 0 PWL(0 0 1e-07 0 1.25e-07 {vdd} 1.5e-07 {vdd} 1.75e-07 0 2e-07 0
+ 2.25e-07 {vdd} 2.5e-07 {vdd} 2.75e-07 0 3e-07 0 3.25e-07 {vdd} 3.5e-07 {vdd}
+ 3.75e-07 0 4e-07 0 4.25e-07 {vdd} 4.5e-07 {vdd} 4.75e-07 0 5e-07 0
+ 5.25e-07 {vdd} 5.5e-07 {vdd} 5.75e-07 0 6e-07 0 6.25e-07 {vdd} 6.5e-07 {vdd}
+ 6.75e-07 0 7e-07 0 7.25e-07 {vdd} 7.5e-07 {vdd} 7.75e-07 0 8e-07 0
+ 8.25e-07 {vdd} 8.5e-07 {vdd} 8.75e-07 0 9e-07 0 9.25e-07 {vdd} 9.5e-07 {vdd}
+ 9.75e-07 0 1e-06 0 1.025e-06 {vdd} 1.05e-06 {vdd} 1.075e-06 0 1.1e-06 0
+ 1.125e-06 {vdd} 1.15e-06 {vdd} 1.175e-06 0)
rpc3 clock3 pc3 10
vdd vdd 0 {vdd}

* inputs shaped as outputs of a stage on PC3, one word per period, 00 in every recover of PC0
* words ABCD: 0000 0011 0011 1101 1110 1011 0110 1000 1111 0111 0010
VA a 0 PWL(0 0 3e-07 0 3.25e-07 {vdd} 3.5e-07 {vdd} 3.75e-07 0 4e-07 0
+ 4.25e-07 {vdd} 4.5e-07 {vdd} 4.75e-07 0 5e-07 0 5.25e-07 {vdd} 5.5e-07 {vdd}
+ 5.75e-07 0 7e-07 0 7.25e-07 {vdd} 7.5e-07 {vdd} 7.75e-07 0 8e-07 0
+ 8.25e-07 {vdd} 8.5e-07 {vdd} 8.75e-07 0)
VA_N a_n 0 PWL(0 0 2.5e-08 {vdd} 5e-08 {vdd} 7.5e-08 0 1e-07 0 1.25e-07 {vdd}
+ 1.5e-07 {vdd} 1.75e-07 0 2e-07 0 2.25e-07 {vdd} 2.5e-07 {vdd} 2.75e-07 0
+ 6e-07 0 6.25e-07 {vdd} 6.5e-07 {vdd} 6.75e-07 0 9e-07 0 9.25e-07 {vdd}
+ 9.5e-07 {vdd} 9.75e-07 0 1e-06 0 1.025e-06 {vdd} 1.05e-06 {vdd} 1.075e-06 0)
VB b 0 PWL(0 0 3e-07 0 3.25e-07 {vdd} 3.5e-07 {vdd} 3.75e-07 0 4e-07 0
+ 4.25e-07 {vdd} 4.5e-07 {vdd} 4.75e-07 0 6e-07 0 6.25e-07 {vdd} 6.5e-07 {vdd}
+ 6.75e-07 0 8e-07 0 8.25e-07 {vdd} 8.5e-07 {vdd} 8.75e-07 0 9e-07 0
+ 9.25e-07 {vdd} 9.5e-07 {vdd} 9.75e-07 0)
VB_N b_n 0 PWL(0 0 2.5e-08 {vdd} 5e-08 {vdd} 7.5e-08 0 1e-07 0 1.25e-07 {vdd}
+ 1.5e-07 {vdd} 1.75e-07 0 2e-07 0 2.25e-07 {vdd} 2.5e-07 {vdd} 2.75e-07 0
+ 5e-07 0 5.25e-07 {vdd} 5.5e-07 {vdd} 5.75e-07 0 7e-07 0 7.25e-07 {vdd}
+ 7.5e-07 {vdd} 7.75e-07 0 1e-06 0 1.025e-06 {vdd} 1.05e-06 {vdd} 1.075e-06 0)
VC c 0 PWL(0 0 1e-07 0 1.25e-07 {vdd} 1.5e-07 {vdd} 1.75e-07 0 2e-07 0
+ 2.25e-07 {vdd} 2.5e-07 {vdd} 2.75e-07 0 4e-07 0 4.25e-07 {vdd} 4.5e-07 {vdd}
+ 4.75e-07 0 5e-07 0 5.25e-07 {vdd} 5.5e-07 {vdd} 5.75e-07 0 6e-07 0
+ 6.25e-07 {vdd} 6.5e-07 {vdd} 6.75e-07 0 8e-07 0 8.25e-07 {vdd} 8.5e-07 {vdd}
+ 8.75e-07 0 9e-07 0 9.25e-07 {vdd} 9.5e-07 {vdd} 9.75e-07 0 1e-06 0
+ 1.025e-06 {vdd} 1.05e-06 {vdd} 1.075e-06 0)
VC_N c_n 0 PWL(0 0 2.5e-08 {vdd} 5e-08 {vdd} 7.5e-08 0 3e-07 0 3.25e-07 {vdd}
+ 3.5e-07 {vdd} 3.75e-07 0 7e-07 0 7.25e-07 {vdd} 7.5e-07 {vdd} 7.75e-07 0)
VD d 0 PWL(0 0 1e-07 0 1.25e-07 {vdd} 1.5e-07 {vdd} 1.75e-07 0 2e-07 0
+ 2.25e-07 {vdd} 2.5e-07 {vdd} 2.75e-07 0 3e-07 0 3.25e-07 {vdd} 3.5e-07 {vdd}
+ 3.75e-07 0 5e-07 0 5.25e-07 {vdd} 5.5e-07 {vdd} 5.75e-07 0 8e-07 0
+ 8.25e-07 {vdd} 8.5e-07 {vdd} 8.75e-07 0 9e-07 0 9.25e-07 {vdd} 9.5e-07 {vdd}
+ 9.75e-07 0)
VD_N d_n 0 PWL(0 0 2.5e-08 {vdd} 5e-08 {vdd} 7.5e-08 0 4e-07 0 4.25e-07 {vdd}
+ 4.5e-07 {vdd} 4.75e-07 0 6e-07 0 6.25e-07 {vdd} 6.5e-07 {vdd} 6.75e-07 0
+ 7e-07 0 7.25e-07 {vdd} 7.5e-07 {vdd} 7.75e-07 0 1e-06 0 1.025e-06 {vdd}
+ 1.05e-06 {vdd} 1.075e-06 0)

* block under test, its outputs unloaded
xchain a a_n b b_n c c_n d d_n pc0 pc1 pc2 pc3 y y_n z z_n vdd 0 pal_chain4

.tran 1e-10 1.175e-06

.control
set num_threads=1
run

* ends of hold of PC3, and the bits that Y and Z should hold
compose hold values 2.5e-07 3.5e-07 4.5e-07 5.5e-07 6.5e-07 7.5e-07 8.5e-07 9.5e-07 1.05e-06 1.15e-06
compose y_bits values 0 0 0 1 0 0 0 1 1 1
compose z_bits values 0 0 0 0 0 0 0 1 1 0

* errors is set by the first judged word, so that a run that judges none fails
let k = 0
while k < length(hold)
  let t_hold = hold[k]
  meas tran amplitude find v(clock3) at=$&t_hold
  let half = amplitude / 2
  let wrong = 0

  * Y: judge the rail that the word should raise
  meas tran true_hold find v(y) at=$&t_hold
  meas tran false_hold find v(y_n) at=$&t_hold
  if y_bits[k] = 1
    let raised = true_hold
    let kept = false_hold
  else
    let raised = false_hold
    let kept = true_hold
  end
  if raised < half | kept > half
    let wrong = 1
  end

  * Z: judge the rail that the word should raise
  meas tran true_hold find v(z) at=$&t_hold
  meas tran false_hold find v(z_n) at=$&t_hold
  if z_bits[k] = 1
    let raised = true_hold
    let kept = false_hold
  else
    let raised = false_hold
    let kept = true_hold
  end
  if raised < half | kept > half
    let wrong = 1
  end

  if k = 0
    let errors = 0
  end
  let errors = errors + wrong
  let k = k + 1
end

echo "words = $&k"
echo "errors = $&errors"
.endc

.end

* delay generator open-loop bench

* OPERATING POINT
* vdd comes from the corner. v_pd sits drop below VDD, and the control block steps drop through
* the five points of the sizer's v_pd range, from the shortest delay to the longest.
.param vdd=3.3 drop=1.0
.param tsw=1u vout=1.8 tedge=1n
.param duty={vout/vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd vpd 0 {vdd - drop}
Vpwm pwm 0 PULSE(0 {vdd} 0 {tedge} {tedge} {duty*tsw - tedge} {tsw})

* The gate drive's NAND input, until the gate drive exists.
Cload vctrl 0 10f

XDUT vdd vss pwm vpd vctrl delay_generator

* A reset after alterparam drops options given inside the control block, so reltol and the
* solver are cards.
.options reltol=1e-4
.options klu

.control
set num_threads=1

* LEVELS
op
let half = v(vdd)/2
set half = "$&half"
let allowance = 5n
set allowance = "$&allowance"
set delays = ( )
set highest = 0
set top_sets = 0

* Three periods at each point; the delay is read in the last. The run starts with PWM rising,
* so C_cap begins discharged. A period in which v_ctrl does not rise before the next PWM
* rising edge prints the off-time as its delay.
foreach drop 2.0 1.1 1.0 0.9 0.4
  alterparam drop = $drop
  reset
  tran 0.1n 3u 0 2n
  meas tran fall1 when v(pwm)=$half fall=1
  meas tran fall2 when v(pwm)=$half fall=2
  meas tran fall3 when v(pwm)=$half fall=3
  meas tran rise2 when v(pwm)=$half rise=2
  meas tran rise3 when v(pwm)=$half rise=3
  meas tran rise1 when v(pwm)=$half rise=1

  * v_ctrl in each PWM low phase, and whether the latch set
  meas tran low1 max v(vctrl) from=fall1 to=rise2
  meas tran low2 max v(vctrl) from=fall2 to=rise3
  meas tran low3 max v(vctrl) from=fall3 to=3u
  let sets = (low1 gt $half) + (low2 gt $half) + (low3 gt $half)
  let delay = 3u - fall3
  if low3 gt $half
    meas tran set3 when v(vctrl)=$half rise=last
    let delay = set3 - fall3
  end
  set delays = ( $delays "$&delay" )
  if $drop eq 0.4
    set top_sets = "$&sets"
  end

  * v_ctrl in each PWM high phase, after the allowance for the reset
  let from1 = rise1 + $allowance
  let from2 = rise2 + $allowance
  let from3 = rise3 + $allowance
  meas tran high1 max v(vctrl) from=from1 to=fall1
  meas tran high2 max v(vctrl) from=from2 to=fall2
  meas tran high3 max v(vctrl) from=from3 to=fall3
  let high = high1*(high1 ge high2) + high2*(high2 gt high1)
  let high = high*(high ge high3) + high3*(high3 gt high)
  let high = high*(high ge $highest) + $highest*($highest gt high)
  set highest = "$&high"

  * Reset time and supply current at the middle point, where every period sets the latch.
  if $drop eq 1.0
    meas tran reset3 trig v(pwm) val=$half rise=3 targ v(vctrl) val=$half fall=3
    meas tran charge integ i(vdd) from=1u to=3u
    let result = 1e9*reset3
    echo "vctrl_reset_ns = $&result"
    let result = -1e6*charge/2u
    echo "idd_ua = $&result"
  end
end

* FIGURES
let low = 100*$highest/(2*$half)
echo "vctrl_high_pct = $&low"
echo "top_set_periods = $top_sets"
let d1 = 1e9*$delays[1]
let d2 = 1e9*$delays[2]
let d3 = 1e9*$delays[3]
let d4 = 1e9*$delays[4]
let d5 = 1e9*$delays[5]
echo "delay_1_ns = $&d1"
echo "delay_2_ns = $&d2"
echo "delay_3_ns = $&d3"
echo "delay_4_ns = $&d4"
echo "delay_5_ns = $&d5"

* v_pd rises by 0.2 V from the second point to the fourth.
let slope = (d4 - d2)/(1.1 - 0.9)
echo "slope_ns_per_v = $&slope"
let gain = slope/d3
echo "gain_per_v = $&gain"
let step = d2 - d1
let step = step*(step le d3 - d2) + (d3 - d2)*(d3 - d2 lt step)
let step = step*(step le d4 - d3) + (d4 - d3)*(d4 - d3 lt step)
let step = step*(step le d5 - d4) + (d5 - d4)*(d5 - d4 lt step)
echo "least_step_ns = $&step"
let offtime = 1e9*(1 - 1.8/(2*$half))*1u
echo "offtime_ns = $&offtime"
.endc

.end

* bias reference and switch rail bench

* SUPPLY
* vdd comes from the corner. The op takes the DC value and each start-up run the ramp.
.param vdd=3.3 ramp=1u
Vdd vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Vss vss 0 0

* LOADS
* The outputs sink into sources near the levels that their cells give them. tail_sink_1 is a
* 1:1 copy of the core's current with its drain on VDD, so it reads the reference.
Vtail1 vdd tail1 0
Vtail2 vdd tail2 0
Vdetec idet 0 {vdd - 1.1}
Vwindow iwin 0 1.5

* PWM stays low, so the preset switches stay closed and v_detec, v_mid and v_pd, open here,
* sit at the preset level.
Vpwm pwm 0 0

XDUT vdd vss idet iwin tail1 tail2 vsw voff pwm vdetec vmid vpd bias

* The extracted netlist leaves each resistor body floating, and the new core's nbias floats
* before the start-up acts, so the operating point needs a 1 TOhm shunt on every node as the
* detector bench has. It carries under 4 pA.
.options rshunt=1e12

* A reset after alterparam drops options given inside the control block, so reltol is a card.
* The bench keeps the default solver. With KLU the extracted cell's start-up stopped on a time
* step too small at sink_gate at 125 C, and the bench runs in seconds either way.
.options reltol=1e-4

.control
set num_threads=1

* LEVELS
op
let reference = i(vtail1)
set reference = "$&reference"
let result = 1e9*reference
echo "reference_na = $&result"
let result = -1e9*i(vdetec)
echo "detector_input_na = $&result"
let result = -1e9*i(vwindow)
echo "window_na = $&result"
echo "vsw_v = $&v(vsw)"
echo "voff_v = $&v(voff)"
let result = v(vdd) - v(vdetec)
echo "preset_drop_v = $&result"
let result = v(vdd) - v(vdetec)
echo "preset_drop_v = $&result"
let result = -1e6*(i(vdd) + i(vtail1) + i(vtail2))
echo "bias_idd_ua = $&result"

* LINE
alter vdd dc = 2.97
op
let low = i(vtail1)
set low = "$&low"
alter vdd dc = 3.63
op
let result = 100*(i(vtail1) - $low)/$reference
echo "reference_change_pct = $&result"

* START-UP FROM A 1 US RAMP
* The time at which the reference last crosses 95 % of its final value.
let level = 0.95*$reference
set level = "$&level"
tran 1n 10u 0 5n
meas tran settled when i(vtail1)=$level cross=last
let result = 1e6*settled
echo "startup_1us_us = $&result"

* POWER-ON PULSE
* por falls once the ramp capacitor crosses its inverter's threshold, from which time the preset
* can release at a PWM falling edge.
let half = v(vdd)[length(v(vdd)) - 1]/2
set half = "$&half"
meas tran ended when v(xdut.por)=$half fall=last
let result = 1e6*ended
echo "por_end_us = $&result"

* START-UP FROM A 100 US RAMP
alterparam ramp = 100u
reset
tran 10n 110u 0 50n
meas tran settled when i(vtail1)=$level cross=last
let result = 1e6*settled
echo "startup_100us_us = $&result"
.endc

.end

* averaging filter bench

* OPERATING POINT
* vdd comes from the corner. v_detec sits a volt below VDD, where the detector is sized to hold it,
* and steps a volt across that point for the slew rate.
.param vdd=3.3
.param vop={vdd - 1} vlow={vdd - 1.5} vhigh={vdd - 0.5} tstep=2u tback=12u tedge=1n

Vdd vdd 0 {vdd}
* The filter has a supply of its own, so that i(vfilter) holds its two OTAs alone.
Vfilter vfilter 0 {vdd}
Vss vss 0 0
Vdetec vdetec 0 DC {vop} AC 1 PWL(0 {vlow} {tstep} {vlow} {tstep + tedge} {vhigh} {tback} {vhigh}
+ {tback + tedge} {vlow})

* BIAS
* The bias cell's tail sinks feed the two OTAs. PWM stays low, so the preset switches are closed
* and hold a node of their own, apart from the filter.
Vpwm pwm 0 0
Vdetector idet 0 {vdd - 1.1}
Vwindow iwin 0 1.5
XBIAS vdd vss idet iwin itail1 itail2 vsw voff pwm held held held bias
XDUT vfilter vss vdetec vmid vpd itail1 itail2 averaging_filter

* The second section's own step: its input is forced through Rforce, which is left open until the
* control block closes it for the second transient.
.param rforce=1e15
Vmiddle middle 0 PWL(0 {vlow} {tstep} {vlow} {tstep + tedge} {vhigh} {tback} {vhigh} {tback + tedge} {vlow})
Rforce vmid middle {rforce}

* The extracted resistors' bodies float, as in the detector bench, so every node has a 1 TOhm shunt.
.options rshunt=1e12
.options reltol=1e-4
.options klu

.control
set num_threads=1

* OFFSET AND SUPPLY
op
let result = 1000*(v(vpd) - v(vdetec))
echo "offset_mv = $&result"
let result = 1000*(v(vmid) - v(vdetec))
echo "first_offset_mv = $&result"
let result = -1e6*i(vfilter)
echo "idd_ua = $&result"

* RESPONSE
ac dec 100 1k 10meg
meas ac passband find vdb(vpd) at=10k
meas ac switching find vdb(vpd) at=1meg
let target = passband - 3
set target = "$&target"
meas ac corner when vdb(vpd)=$target fall=1
let result = -switching
echo "atten_db = $&result"
echo "gain_10k_db = $&passband"
let result = corner/1e3
echo "fc_khz = $&result"

* SLEW RATE
* Each section's output over the first 10 % to 40 % of a 1 V step of its input, rising and falling,
* where the pair carries its whole tail current. The first section sees the step on v_detec; the
* second sees it on v_mid, forced through Rforce. The least of the four is the filter's slew rate.
tran 5n 22u 0 20n
let low = v(vdd)[0] - 1.5
let mark_low = low + 0.1
let mark_high = low + 0.4
let mark_fall_high = low + 0.9
let mark_fall_low = low + 0.6
set mark_low = "$&mark_low"
set mark_high = "$&mark_high"
set mark_fall_high = "$&mark_fall_high"
set mark_fall_low = "$&mark_fall_low"
meas tran first_a when v(vmid)=$mark_low rise=1
meas tran first_b when v(vmid)=$mark_high rise=1
meas tran first_c when v(vmid)=$mark_fall_high fall=1
meas tran first_d when v(vmid)=$mark_fall_low fall=1
let first_rise = 0.3/(first_b - first_a)/1e6
let first_fall = 0.3/(first_d - first_c)/1e6
set first_rise = "$&first_rise"
set first_fall = "$&first_fall"

alterparam rforce = 1
reset
tran 5n 22u 0 20n
meas tran second_a when v(vpd)=$mark_low rise=1
meas tran second_b when v(vpd)=$mark_high rise=1
meas tran second_c when v(vpd)=$mark_fall_high fall=1
meas tran second_d when v(vpd)=$mark_fall_low fall=1
let second_rise = 0.3/(second_b - second_a)/1e6
let second_fall = 0.3/(second_d - second_c)/1e6

let first_rise = $first_rise
let first_fall = $first_fall
echo "first_slew_up_v_per_us = $&first_rise"
echo "first_slew_down_v_per_us = $&first_fall"
echo "second_slew_up_v_per_us = $&second_rise"
echo "second_slew_down_v_per_us = $&second_fall"
let result = first_rise
if first_fall lt result
  let result = first_fall
end
if second_rise lt result
  let result = second_rise
end
if second_fall lt result
  let result = second_fall
end
echo "slew_v_per_us = $&result"
.endc

.end

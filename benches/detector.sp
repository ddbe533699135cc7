* detector open-loop bench

* OPERATING POINT
* vdd and iload come from the corner and the row. These are the defaults for a run by hand.
.param vdd=3.3 iload=0.1
.param tsw=1u inductor=10u vout=1.8
.param duty={vout/vdd}
.param ipeak={iload + (vdd - vout)*duty*tsw/(2*inductor)}

* LX WAVEFORM
* Lx stays at vhigh until tq2 after the PWM falling edge, sits at vclamp for tu,
* at vtail while Q2 conducts, and dips to vdip for the fixed rising-edge dead time.
.param tq2=3n tedge=1n trise_dead=10n tu=5n
.param vclamp=-0.7 vtail=-0.05 vdip=-0.7 vhigh={vdd}
.param tfall={duty*tsw + tq2}

* SUPPLY STEP AND HOLD
.param vop={vdd - 1} dstep=0 trelease=1

Vdd vdd 0 PWL(0 {vdd} 3u {vdd} 4u {vdd*(1 + dstep)})
Vss vss 0 0
Ibias vdd ibias 1u
Vpwm pwm 0 PULSE(0 {vdd} 0 {tedge} {tedge} {duty*tsw - tedge} {tsw})
Vlx lx 0 PWL(0 {vdip} {trise_dead} {vdip} {trise_dead + tedge} {vhigh} {tfall} {vhigh}
+ {tfall + tedge} {vclamp} {tfall + tedge + tu} {vclamp} {tfall + 2*tedge + tu} {vtail}
+ {tsw - tedge} {vtail} {tsw} {vdip}) r=0

* Q2 REFERENCE
* A 10 mm Q2 of the power stage, off for the clamp and on for the tail, carrying the
* peak inductor current of the falling edge. Its drain voltages set the Lx levels.
XQ2OFF qclamp 0 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1000
Iclamp qclamp 0 {ipeak}
XQ2ON qtail vdd 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1000
Itail qtail 0 {ipeak}
.nodeset v(qclamp)=-0.8 v(qtail)=-0.05

* V_DETEC HOLD
Vhold hold 0 {vop}
Shold vdetec hold release 0 holdswitch
Vrelease release 0 PWL(0 1 {trelease} 1 {trelease + 1n} 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

XDUT vdd vss ibias pwm lx vdetec detector

* The extracted netlist leaves each rhigh body floating, and its operating point then needs
* ngspice's transient fallback. A 1 TOhm shunt on every node settles it and carries under 4 pA.
.options rshunt=1e12

.control
set num_threads=1
option reltol=1e-4

* LEVELS
op
let period = 1e-6
set period = "$&period"
let tpwmfall = 1.8/v(vdd)*period
set vsupply = "$&v(vdd)"
set vc = "$&v(qclamp)"
set vt = "$&v(qtail)"
echo "vclamp_v = $vc"
echo "vtail_v = $vt"
let mark = period + tpwmfall + 20e-9
set opena = "$&mark"
let mark = period + tpwmfall + 35e-9
set openb = "$&mark"
let mark = tpwmfall - 10e-9 + period
set sample1 = "$&mark"
let mark = mark + period
set sample2 = "$&mark"
let mark = mark + 3*period
set sample5 = "$&mark"

* WINDOW WITH LX HIGH
alterparam vclamp = $vsupply
alterparam vtail = $vsupply
alterparam vdip = $vsupply
reset
tran 1n 2u
meas tran qnone integ i(vhold) from=1u to=2u
meas tran ihigh avg i(vhold) from=$opena to=$openb
meas tran wopen when v(xdut.window)=$vsupply/2 rise=2
meas tran wclose when v(xdut.window)=$vsupply/2 fall=2
let result = 1e9*(wclose - wopen)
echo "window_ns = $&result"
set qnone = "$&qnone"
set ihigh = "$&ihigh"

* WINDOW WITH LX AT GROUND
* Both runs carry the same one-shot disturbance of the mirror, so their difference in
* the window is M10's drain current with its source at ground.
alterparam vclamp = 0
alterparam vtail = 0
alterparam vdip = $vc
reset
tran 1n 2u
meas tran iground avg i(vhold) from=$opena to=$openb
meas tran qground integ i(vhold) from=1u to=2u
set qground = "$&qground"
let result = 1e9*$qnone/$period
echo "m9_na = $&result"
let result = 1e9*($ihigh - iground)
echo "m10_off_na = $&result"
let result = 100*($ihigh - iground)*$period/$qnone
echo "m10_off_pct = $&result"

* TAIL FOR THE WHOLE WINDOW
* Against the run with Lx at ground, so that both runs swing S alike. What M10 takes with S
* at ground is the off-state current, which its own row holds.
alterparam vclamp = $vt
alterparam vtail = $vt
reset
tran 1n 2u
meas tran qtail integ i(vhold) from=1u to=2u
let result = 100*($qground - qtail)/$qnone
echo "tail_share_pct = $&result"

* BALANCE SEARCH
alterparam vclamp = $vc
alterparam tu = 3n
reset
tran 1n 2u
meas tran q1 integ i(vhold) from=1u to=2u
set q1 = "$&q1"
alterparam tu = 12n
reset
tran 1n 2u
meas tran q2 integ i(vhold) from=1u to=2u
set q2 = "$&q2"
let guess = 3e-9 + $q1 * 9e-9 / ( $q1 - $q2 )
set t3 = "$&guess"
alterparam tu = $t3
reset
tran 1n 2u
meas tran q3 integ i(vhold) from=1u to=2u
set q3 = "$&q3"
let guess = $t3 + $q3 * ( 12e-9 - $t3 ) / ( $q3 - $q2 )
set t4 = "$&guess"
alterparam tu = $t4
reset
tran 1n 2u
meas tran q4 integ i(vhold) from=1u to=2u
let switch_vgs = v(xdut.window) - v(lx)
meas tran vgs_peak max switch_vgs from=1u to=2u
echo "switch_vgs_max_v = $&vgs_peak"
let guess = $t4 + q4 * ( $t3 - $t4 ) / ( q4 - $q3 )
set balance = "$&guess"
let result = 1e9*guess
echo "balance_ns = $&result"
let result = 100*q4/$qnone
echo "balance_residual_pct = $&result"

* SUPPLY STEP
* v_detec runs free from 1 us at the balance, and VDD rises by 10 % from 3 us to 4 us.
* The drift of the period before the step is taken out of the change across it.
alterparam tu = $balance
alterparam dstep = 0.1
alterparam trelease = 1u
reset
tran 1n 6u
meas tran v1 find v(vdetec) at=$sample1
meas tran v2 find v(vdetec) at=$sample2
meas tran v5 find v(vdetec) at=$sample5
meas tran idd avg i(vdd) from=1u to=3u
let result = -1e6*idd
echo "idd_ua = $&result"
let result = 1e3*(v2 - v1)
echo "balance_drift_mv = $&result"
let result = 100*((v5 - v2) - 3*(v2 - v1))/(0.1*$vsupply)
echo "supply_follow_pct = $&result"
.endc

.end

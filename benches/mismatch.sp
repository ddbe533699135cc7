* detector mirror mismatch bench

* OPERATING POINT
* PWM high holds the window closed, so M13 holds S at ground and v_detec's source takes I_M9
* less M10's off-state current, half a percent of it.
.param vdd=3.3
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtail tail 0 {vdd}
Vpwm pwm 0 {vdd}
Vlx lx 0 {vdd}
Vhold vdetec 0 {vdd - 1}

XBIAS vdd vss idet iwin tail tail vsw voff pwm held held held bias
XDUT vdd vss idet iwin vsw voff pwm lx vdetec detector

.options rshunt=1e12
.options klu

.control
set num_threads=1
option reltol=1e-4
op
let result = 1e9*i(vhold)
echo "m9_na = $&result"
.endc

.end

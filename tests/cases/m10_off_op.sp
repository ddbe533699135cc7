* operating point of M10 with the window closed and S at ground
.param vdd=3.3
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 1u
Vpwm pwm 0 {vdd}
Vlx lx 0 {vdd}
Vhold vdetec 0 {vdd - 1}
XDUT vdd vss ibias pwm lx vdetec detector

.control
set num_threads=1
op
let result = 1e9*@n.xdut.xm10.nsg13_hv_nmos[ids]
echo "m10_ids_na = $&result"
let result = 1e3*v(xdut.s)
echo "source_mv = $&result"
.endc

.end

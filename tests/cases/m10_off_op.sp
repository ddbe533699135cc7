* operating point of M10 with the window closed and S at ground, fed by the bias cell
.param vdd=3.3
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtail tail 0 {vdd}
Vpwm pwm 0 {vdd}
Vlx lx 0 {vdd}
Vhold vdetec 0 {vdd - 1}
XBIAS vdd vss idet iwin tail tail vsw voff pwm held held held bias
XDUT vdd vss idet iwin vsw voff pwm lx vdetec detector

.control
set num_threads=1
op
let result = 1e9*@n.xdut.xm10.nsg13_hv_nmos[ids]
echo "m10_ids_na = $&result"
let result = 1e3*v(xdut.s)
echo "source_mv = $&result"
.endc

.end

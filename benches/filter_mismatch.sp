* averaging filter offset mismatch bench

* OPERATING POINT
* v_detec sits a volt below VDD, where the detector is sized to hold it. PWM stays low, so the
* preset switches hold a node of their own, apart from the filter.
.param vdd=3.3
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdetec vdetec 0 {vdd - 1}
Vpwm pwm 0 0
Vdetector idet 0 {vdd - 1.1}
Vwindow iwin 0 1.5

XBIAS vdd vss idet iwin itail1 itail2 vsw voff pwm held held held bias
XDUT vdd vss vdetec vmid vpd itail1 itail2 averaging_filter

.options rshunt=1e12
.options reltol=1e-4
.options klu

.control
set num_threads=1
op
let result = 1000*(v(vpd) - v(vdetec))
echo "offset_mv = $&result"
.endc

.end

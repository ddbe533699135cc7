* bias cell with the spare outputs on VDD and the detector and window outputs on 2 V
.param vdd=3.3
Vdd vdd 0 {vdd}
Vspare1 vdd spare1 0
Vspare2 vdd spare2 0
Vmirror mirror 0 2
XDUT vdd 0 mirror mirror spare1 spare2 vsw voff bias

.control
set num_threads=1
op
let result = 1e9*i(vspare1)
echo "spare1_na = $&result"
let result = 1e9*i(vspare2)
echo "spare2_na = $&result"
let result = v(vsw)
echo "vsw_v = $&result"
.endc

.end

* bias cell with the tail outputs on VDD and the detector and window outputs on 2 V
.param vdd=3.3
Vdd vdd 0 {vdd}
Vtail1 vdd tail1 0
Vtail2 vdd tail2 0
Vmirror mirror 0 2
XDUT vdd 0 mirror mirror tail1 tail2 vsw voff 0 held held held bias

.control
set num_threads=1
op
let result = 1e9*i(vtail1)
echo "tail1_na = $&result"
let result = 1e9*i(vtail2)
echo "tail2_na = $&result"
let result = v(vsw)
echo "vsw_v = $&result"
.endc

.end

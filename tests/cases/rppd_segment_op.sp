* one rppd segment at the corner's res section and temperature
.param vdd=3.3 width=0.5u length=20u
Vtop top 0 1
XR top 0 0 rppd w={width} l={length}

.control
set num_threads=1
op
let result = -1/i(vtop)
echo "resistance_ohm = $&result"
.endc

.end

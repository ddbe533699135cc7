* operating point of one sg13_hv_pmos against the tables, source at ground
.param vsg=1.37 vsd=1.9 vbs=0.4 finger=10u length=1u
Vg 0 g {vsg}
Vd 0 d {vsd}
Vb b 0 {vbs}
XM d g 0 b sg13_hv_pmos w={finger} l={length} ng=1

.control
set num_threads=1
option reltol=1e-4 abstol=1e-18
op
let result = -i(vd)
echo "id_a = $&result"
.endc

.end

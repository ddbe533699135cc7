* operating point of one sg13_hv_nmos against the tables
.param vgs=0.73 vds=2.35 vsb=-0.6 finger=10u length=2u
Vg g 0 {vgs}
Vd d 0 {vds}
Vb 0 b {vsb}
XM d g 0 b sg13_hv_nmos w={finger} l={length} ng=1

.control
set num_threads=1
option reltol=1e-4 abstol=1e-18
op
let result = -i(vd)
echo "id_a = $&result"
let result = @n.xm.nsg13_hv_nmos[gm]
echo "gm_s = $&result"
let result = @n.xm.nsg13_hv_nmos[ids]
echo "ich_a = $&result"
let result = @n.xm.nsg13_hv_nmos[ijd]
echo "ijd_a = $&result"
.endc

.end

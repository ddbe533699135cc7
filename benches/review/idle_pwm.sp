* second plan review, case R1: the detector with PWM held low after the preset

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/bias.spice
.include ../netlist/detector.spice

Vdd vdd 0 3.3
Vpwm pwm 0 0
Vlx lx 0 3.3
* The bias cell's preset acts on a node of its own here, so the run shows the case as the review
* found it, before the preset held v_detec.
XBIAS vdd 0 idet iwin vdd vdd vsw voff pwm held held held bias
XDUT vdd 0 idet iwin vsw voff pwm lx vdetec detector

* v_detec starts near the level that the preset will set
.ic v(vdetec)=2.3

.control
set num_threads=1
tran 100n 100u
meas tran vdetec_10us find v(vdetec) at=10u
meas tran vdetec_50us find v(vdetec) at=50u
meas tran vdetec_100us find v(vdetec) at=100u
meas tran reach_3v2_us when v(vdetec)=3.2
.endc

.end

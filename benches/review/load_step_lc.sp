* second plan review, case R2: averaged L-C response to a load step from 0.6 A to 0.1 A

* The switch node is averaged at the fixed duty 1.8 V / 3.3 V, with 0.35 Ohm for the switches.
Vsw sw 0 1.8
Rswitch sw a 0.35
L1 a out 10u ic=0.6
C1 out 0 10u ic=1.8
Iload out 0 PWL(0 0.6 10u 0.6 10.02u 0.1)

.control
tran 10n 100u uic
meas tran mean_current_min min i(L1) from=10u to=100u
* with 82 mA of ripple at 3.3 V the peak current is negative below -41 mA of mean
meas tran peak_negative_from when i(L1)=-0.041 cross=1
meas tran peak_negative_to when i(L1)=-0.041 cross=2
.endc

.end

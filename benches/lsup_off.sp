LSUP_X1 with VDD off and VDDH stepped on

* Gear integration, because trapezoidal ringing puts several hundred nA of noise on i(VDDH) at the sample
.option method=gear

* SUPPLIES
VDD vdd 0 {vdd}
VDDH vddh 0 PWL(0 0 10p {vddh})
VSS vss 0 0
VSSH vssh 0 0

* CELL
VA a 0 0
XDUT a x vdd vss vddh vssh LSUP_X1
CX x vss 10f

.control
tran 100p 2u uic

* Measures print to /dev/null, because every name = value line in the log is taken as a figure
meas tran x_v find v(x) at=2u > /dev/null
meas tran ivddh_end find i(vddh) at=2u > /dev/null
let ivddh_na = -1e9 * ivddh_end

echo "x_v = $&x_v"
echo "ivddh_na = $&ivddh_na"
.endc

.end

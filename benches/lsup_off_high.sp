LSUP_X1 with VDD and A ramped off while A is high

* Gear integration, because trapezoidal ringing puts several hundred nA of noise on i(VDDH) at the sample
.option method=gear

* SUPPLIES
VDD vdd 0 PWL(0 {vdd} 1u {vdd} 101u 0)
VDDH vddh 0 {vddh}
VSS vss 0 0
VSSH vssh 0 0

* CELL
VA a 0 PWL(0 {vdd} 1u {vdd} 101u 0)
XDUT a x vdd vss vddh vssh LSUP_X1
CX x vss 10f

.control
tran 10n 2m 0 1u

* Measures print to /dev/null, because every name = value line in the log is taken as a figure
meas tran x_start find v(x) at=0.9u > /dev/null
meas tran x_end find v(x) at=2m > /dev/null
meas tran ivddh_end find i(vddh) at=2m > /dev/null

* X must start high, or the run tests nothing, so a low start is reported as X at VDDH
let top = v(vddh)[0]
let x_v = x_end + top * (x_start lt 0.9 * top)
let ivddh_na = -1e9 * ivddh_end

echo "x_v = $&x_v"
echo "ivddh_na = $&ivddh_na"
.endc

.end

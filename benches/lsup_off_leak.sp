LSUP_X1 with VDD off and extra leakage on the latch nodes

* Gear integration, because trapezoidal ringing puts several hundred nA of noise on i(VDDH) at the sample
.option method=gear
.param leak = 1n

* SUPPLIES
VSS vss 0 0
VSSH vssh 0 0
VDDRAMP vddramp 0 PWL(0 0 2u 0 3u {vdd} 10u {vdd} 110u 0)
VDDOFF vddoff 0 0

* RAMPED OFF FROM HIGH, LEAKAGE TOWARD X HIGH
VHIGHUP vddh_highup 0 PWL(0 0 10p {vddh})
XHIGHUP vddramp xhighup vddramp vss vddh_highup vssh LSUP_X1
CHIGHUP xhighup vss 10f
IHIGHUP1 xhighup.n1 0 {leak}
IHIGHUP2 0 xhighup.n2 {leak}

* RAMPED OFF FROM HIGH, LEAKAGE TOWARD X LOW
VHIGHDOWN vddh_highdown 0 PWL(0 0 10p {vddh})
XHIGHDOWN vddramp xhighdown vddramp vss vddh_highdown vssh LSUP_X1
CHIGHDOWN xhighdown vss 10f
IHIGHDOWN1 0 xhighdown.n1 {leak}
IHIGHDOWN2 xhighdown.n2 0 {leak}

* EVERY NODE AT 0 V, LEAKAGE TOWARD X HIGH
VZEROUP vddh_zeroup 0 PWL(0 0 10p {vddh})
XZEROUP vss xzeroup vddoff vss vddh_zeroup vssh LSUP_X1
CZEROUP xzeroup vss 10f
IZEROUP1 xzeroup.n1 0 {leak}
IZEROUP2 0 xzeroup.n2 {leak}

* EVERY NODE AT 0 V, LEAKAGE TOWARD X LOW
VZERODOWN vddh_zerodown 0 PWL(0 0 10p {vddh})
XZERODOWN vss xzerodown vddoff vss vddh_zerodown vssh LSUP_X1
CZERODOWN xzerodown vss 10f
IZERODOWN1 0 xzerodown.n1 {leak}
IZERODOWN2 xzerodown.n2 0 {leak}

.control
tran 10n 2m 0 1u uic

* Measures print to /dev/null, because every name = value line in the log is taken as a figure
meas tran start_up find v(xhighup) at=9.9u > /dev/null
meas tran start_down find v(xhighdown) at=9.9u > /dev/null
meas tran x_highup find v(xhighup) at=2m > /dev/null
meas tran x_highdown find v(xhighdown) at=2m > /dev/null
meas tran x_zeroup find v(xzeroup) at=2m > /dev/null
meas tran x_zerodown find v(xzerodown) at=2m > /dev/null
meas tran i_highup find i(vhighup) at=2m > /dev/null
meas tran i_highdown find i(vhighdown) at=2m > /dev/null
meas tran i_zeroup find i(vzeroup) at=2m > /dev/null
meas tran i_zerodown find i(vzerodown) at=2m > /dev/null

* WORST OF THE FOUR CELLS
* A ramped cell that did not start high tests nothing, so it is reported as X at VDDH
let top = v(vddh_highup)[length(v(vddh_highup)) - 1]
let x_v = x_highup + top * (start_up lt 0.9 * top)
let x_next = x_highdown + top * (start_down lt 0.9 * top)
let x_v = x_v * (x_v ge x_next) + x_next * (x_next gt x_v)
let x_next = x_zeroup
let x_v = x_v * (x_v ge x_next) + x_next * (x_next gt x_v)
let x_next = x_zerodown
let x_v = x_v * (x_v ge x_next) + x_next * (x_next gt x_v)

let ivddh_na = -1e9 * i_highup
let i_next = -1e9 * i_highdown
let ivddh_na = ivddh_na * (ivddh_na ge i_next) + i_next * (i_next gt ivddh_na)
let i_next = -1e9 * i_zeroup
let ivddh_na = ivddh_na * (ivddh_na ge i_next) + i_next * (i_next gt ivddh_na)
let i_next = -1e9 * i_zerodown
let ivddh_na = ivddh_na * (ivddh_na ge i_next) + i_next * (i_next gt ivddh_na)

echo "x_v = $&x_v"
echo "ivddh_na = $&ivddh_na"
.endc

.end

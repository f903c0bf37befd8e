LSUP_X1 delay, switching and static current

* SUPPLIES
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VSS vss 0 0
VSSH vssh 0 0

* SWITCHING CELL
VA a 0 PWL(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)
XDUT a x vdd vss vddh vssh LSUP_X1
CX x vss 10f

* STATIC CELLS
VDDLOW vddlow 0 {vdd}
VDDHLOW vddhlow 0 {vddh}
XLOW vss xlow vddlow vss vddhlow vssh LSUP_X1
CXLOW xlow vss 10f
VAHIGH ahigh 0 {vdd}
VDDHIGH vddhigh 0 {vdd}
VDDHHIGH vddhhigh 0 {vddh}
XHIGH ahigh xhigh vddhigh vss vddhhigh vssh LSUP_X1
CXHIGH xhigh vss 10f

.control
op
let ilow = abs(i(vddlow)) + abs(i(vddhlow))
let ihigh = abs(i(vddhigh)) + abs(i(vddhhigh))
let istatic_na = 1e9 * (ilow * (ilow ge ihigh) + ihigh * (ihigh gt ilow))

tran 1p 21n
let vin_half = v(vdd)[0] / 2
let vout_half = v(vddh)[0] / 2
let vout_high = 0.9 * v(vddh)[0]
let vout_low = 0.1 * v(vddh)[0]

* Measures print to /dev/null, because every name = value line in the log is taken as a figure
meas tran rise_s trig v(a) val=$&vin_half rise=1 targ v(x) val=$&vout_half td=1n rise=1 > /dev/null
meas tran fall_s trig v(a) val=$&vin_half fall=1 targ v(x) val=$&vout_half td=11n fall=1 > /dev/null

* X is sampled just before the next input edge
meas tran x_after_rise find v(x) at=10.9n > /dev/null
meas tran x_after_fall find v(x) at=20.9n > /dev/null

let tpd_ps = 1e12 * (rise_s * (rise_s ge fall_s) + fall_s * (fall_s gt rise_s))
let works = (x_after_rise gt vout_high) * (x_after_fall lt vout_low)

echo "tpd_ps = $&tpd_ps"
echo "works = $&works"
echo "istatic_na = $&op1.istatic_na"
.endc

.end

LSUP_X1 internal energy over one rising and one falling X, 0.1 ns input slew, X loaded with 13.9 fF

.param cload = 13.9f
.csparam cload = {cload}

* SUPPLIES
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VSS vss 0 0
VSSH vssh 0 0

* SWITCHING CELL
* A ramps over 0.125 ns, which is 0.1 ns from 10 to 90 %, and each edge gets a 6 ns window
VA a 0 PWL(0 0 0.1n 0 0.225n {vdd} 6.1n {vdd} 6.225n 0)
XDUT a x vdd vss vddh vssh LSUP_X1
CX x vss {cload}

* STATIC CELLS
VDDLOW vddlow 0 {vdd}
VDDHLOW vddhlow 0 {vddh}
XLOW vss xlow vddlow vss vddhlow vssh LSUP_X1
VAHIGH ahigh 0 {vdd}
VDDHIGH vddhigh 0 {vdd}
VDDHHIGH vddhhigh 0 {vddh}
XHIGH ahigh xhigh vddhigh vss vddhhigh vssh LSUP_X1

.control
op
let vdd_v = v(vdd)
let vddh_v = v(vddh)
let static_vdd_low = -i(vddlow)
let static_vddh_low = -i(vddhlow)
let static_vdd_high = -i(vddhigh)
let static_vddh_high = -i(vddhhigh)

* Same step limit as the characteriser, so that both integrate the same waveform
tran 0.2p 12.2n 0 2p

* Measures print to /dev/null, because every name = value line in the log is taken as a figure
meas tran q_vdd_rise integ i(vdd) from=0.1n to=6.1n > /dev/null
meas tran q_vddh_rise integ i(vddh) from=0.1n to=6.1n > /dev/null
meas tran q_vdd_fall integ i(vdd) from=6.1n to=12.1n > /dev/null
meas tran q_vddh_fall integ i(vddh) from=6.1n to=12.1n > /dev/null
meas tran x_after_rise find v(x) at=6.1n > /dev/null
meas tran x_after_fall find v(x) at=12.1n > /dev/null

* Each window less the static current of the state after its edge, and the rising X less the load's C*V^2
let window = 6n
let vdd_rise = op1.vdd_v * (-q_vdd_rise - op1.static_vdd_high * window)
let vdd_fall = op1.vdd_v * (-q_vdd_fall - op1.static_vdd_low * window)
let vddh_rise = op1.vddh_v * (-q_vddh_rise - op1.static_vddh_high * window) - cload * op1.vddh_v ^ 2
let vddh_fall = op1.vddh_v * (-q_vddh_fall - op1.static_vddh_low * window)
let energy_vdd_fj = 1e15 * (vdd_rise + vdd_fall)
let energy_fj = energy_vdd_fj + 1e15 * (vddh_rise + vddh_fall)

* Without a full swing the windows hold a different amount of charge, so the figures are withheld
let settled = (x_after_rise gt 0.9 * op1.vddh_v) * (x_after_fall lt 0.1 * op1.vddh_v)
if settled
  echo "energy_fj = $&energy_fj"
  echo "energy_vdd_fj = $&energy_vdd_fj"
else
  echo "X does not reach within 10 % of each rail, so no energy is printed"
end
.endc

.end

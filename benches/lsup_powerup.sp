LSUP_X1 power-up with VDDH on and VDD ramped from 0 V

* Gear integration, as in the off-state benches
.option method=gear

* SUPPLIES
VDDH vddh 0 {vddh}
VSS vss 0 0
VSSH vssh 0 0
VDDFAST vddfast 0 PWL(0 0 1u {vdd})
VDDSLOW vddslow 0 PWL(0 0 100u {vdd})

* CELLS
VA a 0 0
XFAST a xfast vddfast vss vddh vssh LSUP_X1
CXFAST xfast vss 10f
XSLOW a xslow vddslow vss vddh vssh LSUP_X1
CXSLOW xslow vss 10f

.control
* The run starts from the operating point with VDD at 0 V, not from uic
tran 10n 110u 0 10n

* Measures print to /dev/null, because every name = value line in the log is taken as a figure
meas tran x_fast_peak max v(xfast) > /dev/null
meas tran x_slow_peak max v(xslow) > /dev/null
meas tran x_fast_end find v(xfast) at=110u > /dev/null
meas tran x_slow_end find v(xslow) at=110u > /dev/null

* X must end low, or the cell has latched the wrong way, so a high end is reported as X at VDDH
let top = v(vddh)[0]
let fast_low = x_fast_end lt 0.1 * top
let slow_low = x_slow_end lt 0.1 * top
let x_fast_max_v = x_fast_peak * fast_low + top * (1 - fast_low)
let x_slow_max_v = x_slow_peak * slow_low + top * (1 - slow_low)

echo "x_fast_max_v = $&x_fast_max_v"
echo "x_slow_max_v = $&x_slow_max_v"
.endc

.end

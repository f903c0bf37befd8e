ISOLO_X1 isolation with D held between the rails

* SUPPLIES
VSS vss 0 0
VISO iso 0 {vdd}

* D AT HALF VDD
VDDMID vddmid 0 {vdd}
VDMID dmid 0 {vdd / 2}
XMID dmid iso ymid vddmid vss ISOLO_X1

* D AT EACH RAIL
VDDLOW vddlow 0 {vdd}
XLOW vss iso ylow vddlow vss ISOLO_X1
VDDHIGH vddhigh 0 {vdd}
VDHIGH dhigh 0 {vdd}
XHIGH dhigh iso yhigh vddhigh vss ISOLO_X1

* D SWEPT ACROSS THE RANGE
VDDSWEEP vddsweep 0 {vdd}
VDSWEEP dsweep 0 0
XSWEEP dsweep iso ysweep vddsweep vss ISOLO_X1

.control
op
let y_v = v(ymid)
let imid = abs(i(vddmid))
let ilow = abs(i(vddlow))
let ihigh = abs(i(vddhigh))
let irail = ilow * (ilow le ihigh) + ihigh * (ihigh lt ilow)
let ivdd_na = 1e9 * imid
let leak_rail_na = 1e9 * irail
let leak_ratio = imid / irail

* the sweep steps D in 1 % of VDD
let vmax = v(vddsweep)
let vstep = vmax / 100
dc vdsweep 0 $&vmax $&vstep
let ivdd_worst_na = 1e9 * vecmax(abs(i(vddsweep)))
let worst_ratio = vecmax(abs(i(vddsweep))) / op1.irail
let y_worst_v = vecmax(v(ysweep))

echo "y_v = $&op1.y_v"
echo "ivdd_na = $&op1.ivdd_na"
echo "leak_rail_na = $&op1.leak_rail_na"
echo "leak_ratio = $&op1.leak_ratio"
echo "ivdd_worst_na = $&ivdd_worst_na"
echo "worst_ratio = $&worst_ratio"
echo "y_worst_v = $&y_worst_v"
.endc

.end

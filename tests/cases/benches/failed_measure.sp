Ramp that never reaches its measure level

V1 top 0 PWL(0 0 1u {vdd})
R1 top 0 1k

.control
tran 10n 1u
meas tran cross_s when v(top)=2 > /dev/null
echo "cross_s = $&cross_s"
.endc

.end

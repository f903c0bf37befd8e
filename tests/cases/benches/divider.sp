Resistive divider

V1 top 0 {vdd}
R1 top middle 1k
R2 middle 0 1k

.control
op
let middle_v = v(middle)
echo "middle_v = $&middle_v"
.endc

.end

Divider that prints a figure as nan

V1 top 0 {vdd}
R1 top middle 1k
R2 middle 0 1k

.control
op
echo "middle_v = nan"
.endc

.end

Divider with a cell that no netlist holds

V1 top 0 {vdd}
R1 top middle 1k
X1 middle 0 NO_SUCH_CELL

.control
op
echo "middle_v = 1"
.endc

.end

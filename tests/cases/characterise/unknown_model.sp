* instance of a subcircuit that is not defined
V1 a 0 1.2
X1 a y vdd vss NOSUCH_X1
.control
op
echo "result done 1"
.endc
.end

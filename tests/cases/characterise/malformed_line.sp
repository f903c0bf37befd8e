* resistor with one node
V1 a 0 1.2
R1 a 1k
.control
op
echo "result done 1"
.endc
.end

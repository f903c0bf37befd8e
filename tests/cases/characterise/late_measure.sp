* measure taken after the stop time
V1 a 0 PWL(0 0 1n 1.2)
R1 a 0 1k
.control
tran 10p 1n
meas tran late find v(a) at=5n
echo "result late $&late"
echo "result done 1"
.endc
.end

bias stub
vdd vdda 0 {vdd}
r1 vdda 0 1k
.control
op
print v(vdda)
.endc
.end

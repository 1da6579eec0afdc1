Apuro closed loop
.options method=trap abstol=1e-15 vntol=1e-12 reltol=1e-4
.control
save v(res_drive) v(vp)
tran 1e-11 2e-06 0 1e-11
let finish = time[length(time)-1]
echo run_end = $&finish
.endc
.end

* rc_step.sp -- 1 V step into 1 kOhm and 1 nF, tau 1 us
* The tests run this deck with ngspice in batch mode; it writes rc_step.raw with v(out) and v(in).
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.tran 10n 10u
.control
run
write rc_step.raw v(out) v(in)
.endc
.end

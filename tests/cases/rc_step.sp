* RC step: a test input of iris.raw. The tests run it in a temporary folder and read the raw files it writes.
* tau = 1 ns; v(out) = 1 - exp(-t/1n) after the step at t = 0.
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
tran 10p 5n 0 10p
write rc_step.raw v(out) v(in)
set filetype=ascii
write rc_step_ascii.raw v(out)
.endc
.end

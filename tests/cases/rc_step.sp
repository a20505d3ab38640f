RC step for the raw reader
v1 in 0 pwl(0 0 1n 0 1.01n 1) ac 1
r1 in out 1k
c1 out 0 2p
.control
set num_threads=1
set filetype=binary
tran 10p 20n
write rc_step_binary.raw v(out) v(in)
set filetype=ascii
write rc_step_ascii.raw v(out) v(in)
ac dec 5 1meg 1g
set filetype=binary
write rc_ac_binary.raw v(out)
.endc
.end

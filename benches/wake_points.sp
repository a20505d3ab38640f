BOURX wake from the power-down operating point, PD released at the start of a chosen bit of the data

.include harness.inc
.include wake_op.inc
.include ../build/stimuli/wake_data.inc

* The operating point is in power-down with the burst's average light present, which is where a
* power-down of any length ends. The data starts at 2 ns, bit 0 starting at t = 0. PD falls at the start
* of bit release_bit, and BRST is high from 1 ns to 50 ns after the release (PD gates it until then).
* The run ends 465 ns after the release, past the last bit that the wake post reads.
* final run: PD low and the burst's average light at the operating point, the data from 2 ns
.param iavg=500u
.param release_bit=41
.param bit=0.8n
.param release={release_bit * bit}
.param final=0
vpd_shape pd_shape 0 pwl(0 {vdd} {release} {vdd} {release + 0.1n} 0)
vbrst_shape brst_shape 0 pwl(0 0 1n 0 1.1n {vdd} {release + 50n} {vdd} {release + 50.1n} 0)
vmod mod_shape 0 pwl(0 0 2n 0 2.1n 1)
vrelease release_time 0 {release} $ the release time as a node, for the control block to read
bpd_drive pd_drive 0 v = (1 - {final}) * v(pd_shape)
bbrst_drive brst_drive 0 v = (1 - {final}) * v(brst_shape)
biph vpd pda i = {iavg} + 100u * (v(data) - 0.5) * v(mod_shape)

vtest_en_drive test_en_drive 0 0
vtest_clk_drive test_clk_drive 0 0
vcode0_drive code0_drive 0 0
vcode1_drive code1_drive 0 0
vcode2_drive code2_drive 0 0

.control
set num_threads=1

* refuse a transient operating point, as the wake bench does
optran 1 1 1 0 0 0

* read the release time from the operating point
op
let release_s = v(release_time)
let stop = release_s + 465n
reset

* release at the chosen bit, stepping at most 30 ps as the wake bench does; KLU is set before each
* transient, because reset drops it
save v(xdut.lop) v(xdut.lon) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref) v(pd)
option klu
tran 20p $&stop 0 30p
write wake_point.raw v(xdut.lop) v(xdut.lon) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref) v(pd)

* take the final amplitude
alterparam final=1
reset
save v(xdut.lop) v(xdut.lon)
option klu
tran 20p 270n 0 30p
write wake_final.raw v(xdut.lop) v(xdut.lon)
.endc

.end

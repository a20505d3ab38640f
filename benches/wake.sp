BOURX wake from power-down into a burst

.include harness.inc
.include wake_op.inc
.include ../build/stimuli/wake_data.inc
.include ../build/stimuli/wake_phases.inc

* short park: settled at 550 uA - iavg from the operating point, PD raised at 20 ns as that light ends,
* the burst at iavg from 40 ns, about 135 ns of park, then BRST from 10 ns before release to 50 ns after,
* released so that BRST ends just after the longest run of ones (phase 0) or of zeros (phase 1)
* long park: the operating point is in power-down with the burst's average light present, which is where
* a power-down of any length ends; the data starts at 2 ns and the same BRST and release follow about 50 ns later
* final run: PD low and the burst's average light at the operating point, the data from 2 ns
.param iavg=50u
.param ifirst={550u - iavg}
.param final=0
.param long=0
.param phase=0
.param release={long > 0.5 ? (phase < 0.5 ? release_long_ones : release_long_zeros) : (phase < 0.5 ? release_ones : release_zeros)}
vpd_shape pd_shape 0 pwl(0 {long * vdd} {pd_raise} {long * vdd} {pd_raise + 0.1n} {vdd} {release} {vdd} {release + 0.1n} 0)
vbrst_shape brst_shape 0 pwl(0 0 {release - 10n} 0 {release - 9.9n} {vdd} {release + 50n} {vdd} {release + 50.1n} 0)
vfirst first_shape 0 pwl(0 {1 - long} {pd_raise} {1 - long} {pd_raise + 0.5n} 0)
venv env_shape 0 pwl(0 {long} {pd_raise + 20n} {long} {pd_raise + 20.5n} 1)
vmod mod_shape 0 pwl(0 0 2n 0 2.1n 1)
bpd_drive pd_drive 0 v = (1 - {final}) * v(pd_shape)
bbrst_drive brst_drive 0 v = (1 - {final}) * v(brst_shape)
biph vpd pda i = (1 - {final}) * v(first_shape) * {ifirst}
+ + ({final} + (1 - {final}) * v(env_shape)) * ({iavg} + 100u * (v(data) - 0.5) * ((1 - {final} - {long}) + ({final} + {long}) * v(mod_shape)))

vtest_en_drive test_en_drive 0 0
vtest_clk_drive test_clk_drive 0 0
vcode0_drive code0_drive 0 0
vcode1_drive code1_drive 0 0
vcode2_drive code2_drive 0 0

.control
set num_threads=1

* refuse a transient operating point
* A failed operating point must stop the run. The fallback would start the long park from a
* half-settled state, with the logic and the loop's floating nodes wherever it left them.
optran 1 1 1 0 0 0

* park briefly, BRST after the ones and after the zeros
* Each transient steps at most 30 ps, as a 40 ps step moved the amplitude error after the long
* park at ss_cold by 0.13 %. KLU is set before each one, because reset drops it.
save v(xdut.lop) v(xdut.lon) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref)
option klu
tran 20p 630n 0 30p
write wake_ones.raw v(xdut.lop) v(xdut.lon) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref)
alterparam phase=1
reset
save v(xdut.lop) v(xdut.lon) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref)
option klu
tran 20p 630n 0 30p
write wake_zeros.raw v(xdut.lop) v(xdut.lon) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref)

* park from the power-down operating point
alterparam long=1
alterparam phase=0
reset
save v(xdut.lop) v(xdut.lon) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref) v(pd)
option klu
tran 20p 530n 0 30p
write wake_long_ones.raw v(xdut.lop) v(xdut.lon) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref) v(pd)
alterparam phase=1
reset
save v(xdut.lop) v(xdut.lon) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref) v(pd)
option klu
tran 20p 530n 0 30p
write wake_long_zeros.raw v(xdut.lop) v(xdut.lon) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref) v(pd)

* take the final amplitude
alterparam long=0
alterparam final=1
reset
save v(xdut.lop) v(xdut.lon)
option klu
tran 20p 270n 0 30p
write wake_final.raw v(xdut.lop) v(xdut.lon)
.endc

.end

BOURX long burst after a wake from power-down

.include harness.inc
.include wake_op.inc
.include ../build/stimuli/wake_data.inc
.include ../build/stimuli/wake_phases.inc

* the operating point is in power-down with the burst's average light present, the data starts at 2 ns,
* BRST runs from 10 ns before release to 50 ns after it and ends after the longest run of ones,
* and the burst goes on for 2 us after release
.param iavg=50u
vpd_drive pd_drive 0 pwl(0 {vdd} {release_long_ones} {vdd} {release_long_ones + 0.1n} 0)
vbrst_drive brst_drive 0 pwl(0 0 {release_long_ones - 10n} 0 {release_long_ones - 9.9n} {vdd} {release_long_ones + 50n} {vdd} {release_long_ones + 50.1n} 0)
vmod mod_shape 0 pwl(0 0 2n 0 2.1n 1)
biph vpd pda i = {iavg} + 100u * (v(data) - 0.5) * v(mod_shape)

vtest_en_drive test_en_drive 0 0
vtest_clk_drive test_clk_drive 0 0
vcode0_drive code0_drive 0 0
vcode1_drive code1_drive 0 0
vcode2_drive code2_drive 0 0

.control
set num_threads=1

* refuse a transient operating point
optran 1 1 1 0 0 0

* step at most 30 ps, as the wake bench does
save v(xdut.lop) v(xdut.lon) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref)
option klu
tran 20p 2060n 0 30p
write wake_long.raw v(xdut.lop) v(xdut.lon) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref)
.endc

.end

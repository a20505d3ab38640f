BOURX power-up with PD held high and light present

.include harness.inc

* VDD rises from 0 in 100 ns with the burst's average light present, while the tester holds PD high
.param vdd_rise=100n
.param iavg=500u
biph vpd pda i = {iavg}
vpd_drive pd_drive 0 {vdd}
vbrst_drive brst_drive 0 0
vtest_en_drive test_en_drive 0 0
vtest_clk_drive test_clk_drive 0 0
vcode0_drive code0_drive 0 0
vcode1_drive code1_drive 0 0
vcode2_drive code2_drive 0 0

.control
set num_threads=1

* follow the park for 8 us, stepping at most 2 ns
save v(vdd) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref)
option klu
tran 1n 8u 0 2n
write powerup.raw v(vdd) v(inp) v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref)
.endc

.end

BOURX burst reception

.include harness.inc
.include ../build/stimuli/burst_data.inc

* burst at the other extreme, 25.6 ns dark, then the burst at iavg
.param iavg=50u
.param ifirst={550u - iavg}
venv1 env1 0 pwl(0 1 200n 1 200.08n 0)
venv2 env2 0 pwl(0 0 225.6n 0 225.68n 1)
biph vpd pda i = v(env1) * ({ifirst} + 100u * (v(data) - 0.5)) + v(env2) * ({iavg} + 100u * (v(data) - 0.5))

* BRST for 50 ns at each burst start
vbrst_drive brst_drive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 225.6n 0 225.7n {vdd} 275.6n {vdd} 275.7n 0)
vpd_drive pd_drive 0 0
vtest_en_drive test_en_drive 0 0
vtest_clk_drive test_clk_drive 0 0
vcode0_drive code0_drive 0 0
vcode1_drive code1_drive 0 0
vcode2_drive code2_drive 0 0

.control
set num_threads=1

* step at most a tenth of a bit
* The eye is read at bit centres and the power over 300 bits, and the data's breakpoints
* still resolve each 80 ps edge.
save v(outp) v(outn) i(vsupply)
option klu
tran 20p 630n 0 80p
write burst.raw v(outp) v(outn) i(vsupply)
.endc

.end

BOURX power-down current

.include harness.inc

* PD high from the start, dark and then with 500 uA of light
.param ilight=0
biph vpd pda i = {ilight} * min(1, time / 1n)
vpd_drive pd_drive 0 {vdd}
vbrst_drive brst_drive 0 0
vtest_en_drive test_en_drive 0 0
vtest_clk_drive test_clk_drive 0 0
vcode0_drive code0_drive 0 0
vcode1_drive code1_drive 0 0
vcode2_drive code2_drive 0 0

.control
set num_threads=1

* take each current as a mean over a settled state, stepping at most 1 ns
* KLU is set again after reset, which drops it.
save i(vsupply) v(inp)
option klu
tran 0.1n 200n 0 1n
write powerdown_dark.raw i(vsupply) v(inp)
alterparam ilight=500u
reset
save i(vsupply) v(inp)
option klu
tran 0.1n 200n 0 1n
write powerdown_lit.raw i(vsupply) v(inp)
.endc

.end

BOURX input-referred noise

.include harness.inc

* zero average photocurrent, the noise input
iph vpd pda dc 0 ac 1

* receiver on, track mode
vpd_drive pd_drive 0 0
vbrst_drive brst_drive 0 0
vtest_en_drive test_en_drive 0 0
vtest_clk_drive test_clk_drive 0 0
vcode0_drive code0_drive 0 0
vcode1_drive code1_drive 0 0
vcode2_drive code2_drive 0 0

.control
set num_threads=1
noise v(xdut.top, xdut.ton) iph dec 20 1meg 1g
setplot noise2
let in_rms_na = inoise_total * 1e9
print in_rms_na
.endc

.end

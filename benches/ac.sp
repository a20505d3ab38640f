BOURX transimpedance and bandwidth

.include harness.inc

* zero average photocurrent, small-signal drive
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

* TIA output level at zero light
op
let top_zero_v = v(xdut.top)
print top_zero_v

* transimpedance from the photodiode current
save v(xdut.top) v(xdut.ton)
ac dec 50 1meg 10g
write ac.raw v(xdut.top) v(xdut.ton)
.endc

.end

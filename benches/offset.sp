BOURX offset after auto-zero

.include harness.inc

* unmodulated average photocurrent, swept 0 to 500 uA
iph vpd pda dc 0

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

* leave the HSPICE mode before the sweep
* In that mode ngspice solves every sweep point as a new operating point, through gmin stepping
* each time. Reading any file after the change clears the mode, so Newton starts each point
* from the one before.
set ngbehavior=a
source /dev/null

save v(xdut.lop) v(xdut.lon)
option klu
dc iph 0 500u 50u
let vos = abs(v(xdut.lop) - v(xdut.lon))
let vos_mv = vecmax(vos) * 1000
print vos_mv
.endc

.end

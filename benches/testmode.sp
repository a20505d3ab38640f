BOURX production test mode

.include harness.inc
.include ../build/stimuli/testmode_codes.inc

* loop settled at zero input, BRST pulsed, then TEST_EN freezes it at 200 ns
iph vpd pda dc 0
vpd_drive pd_drive 0 0
vbrst_drive brst_drive 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0)
vtest_en_drive test_en_drive 0 pwl(0 0 200n 0 200.1n {vdd})

* 10 MHz tester clock from 325 ns, rising clear of the code changes, codes 1 to 7 from 1 us, 1.2 us each
vtest_clk_drive test_clk_drive 0 pulse(0 {vdd} 325n 100p 100p 49.9n 100n)
bcode0_drive code0_drive 0 v = {vdd} * v(code0_unit)
bcode1_drive code1_drive 0 v = {vdd} * v(code1_unit)
bcode2_drive code2_drive 0 v = {vdd} * v(code2_unit)

.control
set num_threads=1

* step at most 2 ns
* The monitor is read as a mean over the last 0.4 us of each code, and the clock's
* breakpoints still resolve each edge.
save v(mon) v(refmon)
option klu
tran 0.2n 9.4u 0 2n
write testmode.raw v(mon) v(refmon)
.endc

.end

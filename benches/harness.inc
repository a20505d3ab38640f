* Receiver harness

.include ../circuits/bourx.spice

* supplies
.param vdd_rise=0
vsupply vdd 0 pwl(0 {vdd_rise > 0 ? 0 : vdd} {max(vdd_rise, 1p)} {vdd})
vbias_pd vpd 0 3.3

* photodiode model: 250 fF and 15 ohm, its current source is the deck's
cpd vpd pda 250f
rpd pda inp 15

* reference current from VDD, stopped while PD is high
.param ibias=50u
bibias vdd ibias i = {ibias} * max(0, min(1, 1 - v(pd_drive) / {vdd}))
.param cibias=0.2p
cibias ibias 0 {cibias} $ the pin's pad and wiring, which the current must charge at each release

* tester drive through 50 ohm
rpd_drive pd_drive pd 50
rbrst_drive brst_drive brst 50
rtest_en_drive test_en_drive test_en 50
rtest_clk_drive test_clk_drive test_clk 50
rcode0_drive code0_drive code0 50
rcode1_drive code1_drive code1 50
rcode2_drive code2_drive code2 50

xdut inp outp outn mon refmon pd brst test_en test_clk code0 code1 code2 ibias vdd 0 bourx

* 100 ohm differential load with pads, monitor inputs of the tester
rload outp outn 100
cpad_p outp 0 200f
cpad_n outn 0 200f
cmon mon 0 2p
crefmon refmon 0 2p

* BOURX receiver

.include tia_core.spice
.include bias.spice
.include la_stage.spice
.include cml_buffer.spice
.include az_loop.spice
.include peak_detector.spice
.include test_dac.spice
.include ctrl.spice

.subckt bourx INP OUTP OUTN MON REFMON PD BRST TEST_EN TEST_CLK TEST_CODE0 TEST_CODE1 TEST_CODE2 IBIAS VDD VSS

* control logic
xctrl PD BRST TEST_EN TEST_CLK TEST_CODE0 TEST_CODE1 TEST_CODE2 PDI PDIB FAST FASTB HOLD HOLDB
+ S0 S1 S2 S0B S1B S2B VDD VSS bourx_ctrl

* bias distribution
xbias IBIAS PDI PDIB IB_TIA IB_LA1 IB_LA2 IB_LA3 IB_CML IB_AZ IB_PK IB_DAC VDD VSS bias

* signal path
xtia INP INN TOP TON VGP VGN IB_TIA PDI PDIB VDD VSS tia_core
xla1 TOP TON L1P L1N IB_LA1 VDD VSS la_stage pair=15 tail=60 rlength=4.2
xla2 L1P L1N L2P L2N IB_LA2 VDD VSS la_stage pair=30 tail=80 rlength=2.0
xla3 L2P L2N LOP LON IB_LA3 VDD VSS la_stage pair=80 tail=100 rlength=0.55

* a one is light on INP, which drives LOP down, so the buffer's inputs are crossed
xcml LON LOP OUTP OUTN IB_CML VDD VSS cml_buffer

* auto-zero loop, monitor and injector
xaz LOP LON TOP VGP VGN FAST FASTB HOLD HOLDB IB_AZ PDI PDIB VDD VSS az_loop
xpk TOP TON MON REFMON IB_PK VDD VSS peak_detector
xdac INP S0 S0B S1 S1B S2 S2B IB_DAC VDD VSS test_dac

* wire estimates between blocks
cw_vgp VGP VSS 15f $ wire estimate, loop to sink gate
cw_vgn VGN VSS 15f $ wire estimate, loop to sink gate
cw_lop LOP VSS 10f $ wire estimate, limiter to buffer and loop
cw_lon LON VSS 10f $ wire estimate, limiter to buffer and loop
cw_inp INP VSS 3f $ wire estimate, injector to input
cw_mon MON VSS 20f $ wire estimate, monitor to pad
cw_refmon REFMON VSS 20f $ wire estimate, monitor to pad

.ends bourx

BOURX loop stability

* The receiver's blocks are wired here as in circuits/bourx.spice, because the auto-zero loop
* is opened on the wire to the loaded sink gate. A 1 TH choke keeps it closed at DC, and the
* 1 F capacitor injects on the sink side. Each loop gain is -returned/injected.

.include ../circuits/bourx.spice

.param iavg=500u
.param fast=0
.param ibias=50u

* supplies, photodiode model, reference current
vsupply vdd 0 {vdd}
vbias_pd vpd 0 3.3
cpd vpd pda 250f
rpd pda inp 15
iph vpd pda dc {iavg}
iibias vdd ibias {ibias}

* tester drive through 50 ohm
vpd_drive pd_drive 0 0
vbrst_drive brst_drive 0 {fast * vdd}
rpd_drive pd_drive pd 50
rbrst_drive brst_drive brst 50
rtest_en test_en 0 50
rtest_clk test_clk 0 50
rcode0 code0 0 50
rcode1 code1 0 50
rcode2 code2 0 50

* the receiver, loop opened at the sink gate
xctrl pd brst test_en test_clk code0 code1 code2 pdi pdib fastc fastcb hold holdb s0 s1 s2 s0b s1b s2b vdd 0 bourx_ctrl
xbias ibias pdi pdib ib_tia ib_la1 ib_la2 ib_la3 ib_cml ib_az ib_pk ib_dac vdd 0 bias
xtia inp inn top ton vgp_sink vgn ib_tia pdi pdib vdd 0 tia_core
xla1 top ton l1p l1n ib_la1 vdd 0 la_stage pair=15 tail=60 rlength=4.2
xla2 l1p l1n l2p l2n ib_la2 vdd 0 la_stage pair=30 tail=80 rlength=2.0
xla3 l2p l2n lop lon ib_la3 vdd 0 la_stage pair=80 tail=100 rlength=0.55
xcml lon lop outp outn ib_cml vdd 0 cml_buffer
xaz lop lon top vgp_loop vgn fastc fastcb hold holdb ib_az pdi pdib vdd 0 az_loop
xpk top ton mon refmon ib_pk vdd 0 peak_detector
xdac inp s0 s0b s1 s1b s2 s2b ib_dac vdd 0 test_dac
cw_vgp vgp_loop 0 15f
cw_vgn vgn 0 15f
cw_lop lop 0 10f
cw_lon lon 0 10f
rload outp outn 100
cpad_p outp 0 200f
cpad_n outn 0 200f
cmon mon 0 2p
crefmon refmon 0 2p

* TIA loop probes across the first Rf half, silent until a run sets them
itia_p xtia.fp xtia.rmp dc 0 ac 0
itia_n xtia.fn xtia.rmn dc 0 ac 0

* Rf half of the same size, whose resistance scales the probes
* The drawn core's Rf halves are renamed by the extraction, so their resistance is read here.
xrf_half rf_half_a 0 0 sky130_fd_pr__res_high_po w=1.41 l=6.76

* auto-zero loop break
lbreak vgp_loop vgp_sink 1e12
cinject inject vgp_sink 1
vinject inject 0 dc 0 ac 0

.control
set num_threads=1
* TIA half P at 0: a current of 1/R across the first Rf half equals a 1 V series source there
alterparam fast = 0
alterparam iavg = 0
reset
op
let inject = 1 / (@r.xrf_half.rhead[resistance] + @r.xrf_half.rbody[resistance])
alter vinject ac = 0
alter itia_p ac = $&inject
save v(xtia.fp)
ac dec 40 10meg 20g
let returned = v(xtia.fp)
let injected = v(xtia.fp) + 1
write stability_tia_p_0.raw returned injected
alter itia_p ac = 0

* TIA half N at 0: a current of 1/R across the first Rf half equals a 1 V series source there
alterparam fast = 0
alterparam iavg = 0
reset
op
let inject = 1 / (@r.xrf_half.rhead[resistance] + @r.xrf_half.rbody[resistance])
alter vinject ac = 0
alter itia_n ac = $&inject
save v(xtia.fn)
ac dec 40 10meg 20g
let returned = v(xtia.fn)
let injected = v(xtia.fn) + 1
write stability_tia_n_0.raw returned injected
alter itia_n ac = 0

* TIA half P at 500u: a current of 1/R across the first Rf half equals a 1 V series source there
alterparam fast = 0
alterparam iavg = 500u
reset
op
let inject = 1 / (@r.xrf_half.rhead[resistance] + @r.xrf_half.rbody[resistance])
alter vinject ac = 0
alter itia_p ac = $&inject
save v(xtia.fp)
ac dec 40 10meg 20g
let returned = v(xtia.fp)
let injected = v(xtia.fp) + 1
write stability_tia_p_500u.raw returned injected
alter itia_p ac = 0

* TIA half N at 500u: a current of 1/R across the first Rf half equals a 1 V series source there
alterparam fast = 0
alterparam iavg = 500u
reset
op
let inject = 1 / (@r.xrf_half.rhead[resistance] + @r.xrf_half.rbody[resistance])
alter vinject ac = 0
alter itia_n ac = $&inject
save v(xtia.fn)
ac dec 40 10meg 20g
let returned = v(xtia.fn)
let injected = v(xtia.fn) + 1
write stability_tia_n_500u.raw returned injected
alter itia_n ac = 0

* auto-zero loop, track mode at 50u
alterparam fast = 0
alterparam iavg = 50u
reset
alter vinject ac = 1
save v(vgp_loop) v(vgp_sink)
ac dec 40 1 10g
let returned = v(vgp_loop)
let injected = v(vgp_sink)
write stability_az_track_50u.raw returned injected

* auto-zero loop, track mode at 500u
alterparam fast = 0
alterparam iavg = 500u
reset
alter vinject ac = 1
save v(vgp_loop) v(vgp_sink)
ac dec 40 1 10g
let returned = v(vgp_loop)
let injected = v(vgp_sink)
write stability_az_track_500u.raw returned injected

* auto-zero loop, fast mode at 50u
alterparam fast = 1
alterparam iavg = 50u
reset
alter vinject ac = 1
save v(vgp_loop) v(vgp_sink)
ac dec 40 1 10g
let returned = v(vgp_loop)
let injected = v(vgp_sink)
write stability_az_fast_50u.raw returned injected

* auto-zero loop, fast mode at 500u
alterparam fast = 1
alterparam iavg = 500u
reset
alter vinject ac = 1
save v(vgp_loop) v(vgp_sink)
ac dec 40 1 10g
let returned = v(vgp_loop)
let injected = v(vgp_sink)
write stability_az_fast_500u.raw returned injected
.endc

.end

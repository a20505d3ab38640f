TIA core transimpedance, bandwidth and loop phase margin

.include ../../circuits/bias.spice
.include ../../circuits/tia_core.spice
.include tia_estimates.inc

* Supply and bias reference
VSUP vdd 0 {vdd}
IREF vdd ibias 50u
XBIAS ibias pdi pdib ib_tia ib_la1 ib_la2 ib_la3 ib_cml ib_az ib_pk ib_dac vdd 0 bias

* Receiving diodes of the other blocks, as fixed levels
VLA1 ib_la1 0 0.7
VLA2 ib_la2 0 0.7
VLA3 ib_la3 0 0.7
VCML ib_cml 0 0.7
VAZ ib_az 0 0.7
VPK ib_pk 0 0.7
VDAC ib_dac 0 0.7

* Power-down released, through 50 ohm
VPDI pdi_src 0 0
RPDI pdi_src pdi 50
VPDIB pdib_src 0 {vdd}
RPDIB pdib_src pdib 50

* Photodiode model
VPD vpd 0 3.3
IPH vpd pda dc 0 ac 1
CPD vpd pda 250f
RPD pda inp 15

* Sink gate level from a quarter-size replica sink at 2 uA
IREP vdd vrep 2u
XMREP vrep vrep grep 0 sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=3 ad=1.74 as=2.32 pd=12.58 ps=16.77
XRREP1 grep grep2 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XRREP2 grep2 grep3 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XRREP3 grep3 grep4 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XRREP4 grep4 krep 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XMREPS krep vdd 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
RGP vrep vgp 10k
RGN vrep vgn 10k

* Integrating capacitors of the auto-zero loop on the sink gates
CGP vgp 0 10p
CGN vgn 0 10p

* First limiting stage input and its wire
CTOP top 0 35f
CTON ton 0 35f


* TIA core on its own supply
VCORE vcore 0 {vdd}
XTIA inp inn top ton vgp vgn ib_tia pdi pdib vcore 0 tia_core

* Loop probe: a current of 1/Rhead across the head of Rf equals a 1 V series source there
IINJ xtia.fp xtia.xrfp1.rb dc 0 ac 0

.control
set num_threads=1

op

* Headroom and supply at the operating point
let inp_dc_v = v(inp)
let top_dc_v = v(top)
let load_margin_mv = (@m.xtia.xm3p.msky130_fd_pr__pfet_01v8[vds]-@m.xtia.xm3p.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let core_ma = -i(vcore)*1e3
print inp_dc_v top_dc_v load_margin_mv core_ma
let rbody = @r.xtia.xrfp2.rbody[resistance]
set rbody = "$&rbody"
let inj = 1/@r.xtia.xrfp1.rhead[resistance]
set inj = "$&inj"

* Transimpedance of the photodiode input
ac dec 50 1meg 10g
let zt = db(v(top)-v(ton))
meas ac zt_dbohm find zt at=100meg
meas ac zt_ref find zt at=10meg
meas ac zt_max max zt
let peaking_db = zt_max - zt_ref
let zt_edge = zt_ref - 3
meas ac bw_hz when zt=zt_edge fall=last
let bw_mhz = bw_hz/1e6
print zt_dbohm peaking_db bw_mhz

* Capacitance of the devices on INP, Miller term included
let iin = (v(pda)-v(inp))/15 + (v(xtia.xrfp2.rb)-v(inp))/$rbody
let cin = imag(iin/v(inp))/(2*pi*frequency)
meas ac cin_f find cin at=100meg
let cin_ff = cin_f*1e15
print cin_ff

* Loop gain at the follower output, photodiode source silent
alter iph ac = 0
alter iinj ac = $inj
ac dec 50 1meg 20g
let loop = -v(xtia.fp)/(v(xtia.fp)+1)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac loop_dc find loop_db at=1meg
meas ac f_unity when loop_db=0 fall=1
meas ac ph_unity find loop_ph at=f_unity
let pm_deg = 180 + ph_unity
print loop_dc f_unity pm_deg
.endc

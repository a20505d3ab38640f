TIA core input-referred noise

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


XTIA inp inn top ton vgp vgn ib_tia pdi pdib vdd 0 tia_core

.control
set num_threads=1

op
noise v(top,ton) iph dec 50 1meg 1g 1
setplot noise2
let in_rms_na = inoise_total*1e9
print in_rms_na

* Refer the two Rf bodies to the input, to show that the poly resistors are noisy
let rf_out = sqrt(onoise_total_r.xtia.xrfp1.rbody^2 + onoise_total_r.xtia.xrfp2.rbody^2 + onoise_total_r.xtia.xrfn1.rbody^2 + onoise_total_r.xtia.xrfn2.rbody^2)
let rf_noise_na = rf_out/onoise_total*in_rms_na
print rf_noise_na
.endc

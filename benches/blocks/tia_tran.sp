TIA core wake from power-down and overload clamp

.include ../../circuits/bias.spice
.include ../../circuits/tia_core.spice

VSUP vdd 0 {vdd}
VPD vpd 0 3.3

* Wake: power-down released at 20 ns into 500 uA already present
VPDIA pdia_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
RPDIA pdia_src pdia 50
VPDIBA pdiba_src 0 pwl(0 0 20n 0 20.1n {vdd})
RPDIBA pdiba_src pdiba 50
IREFA vdd ibiasa pwl(0 0 20n 0 20.5n 50u)
XBIASA ibiasa pdia pdiba ib_tiaa la1a la2a la3a cmla aza pka daca vdd 0 bias
IPHA vpd pdaa 500u
CPDA vpd pdaa 250f
RPDA pdaa inpa 15
VCOREA vcorea 0 {vdd}
XTIAA inpa inna topa tona vgpa vgna ib_tiaa pdia pdiba vcorea 0 tia_core
CTOPA topa 0 35f
CTONA tona 0 35f

* Overload: 550 uA step at 20 ns with the sinks off
VPDIB0 pdib_src 0 0
RPDIB0 pdib_src pdib 50
VPDIBB pdibb_src 0 {vdd}
RPDIBB pdibb_src pdibb 50
IREFB vdd ibiasb 50u
XBIASB ibiasb pdib pdibb ib_tiab la1b la2b la3b cmlb azb pkb dacb vdd 0 bias
IPHB vpd pdab pwl(0 0 20n 0 20.1n 550u)
CPDB vpd pdab 250f
RPDB pdab inpb 15
VGOFF vgoff 0 0
RGPB vgoff vgpb 10k
RGNB vgoff vgnb 10k
XTIAB inpb innb topb tonb vgpb vgnb ib_tiab pdib pdibb vdd 0 tia_core
CTOPB topb 0 35f
CTONB tonb 0 35f


* Receiving diodes of the other blocks
XDLA1A la1a la1a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDLA2A la2a la2a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDLA3A la3a la3a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDCMLA cmla cmla 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDAZA aza aza 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPKA pka pka 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDDACA daca daca 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDLA1B la1b la1b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDLA2B la2b la2b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDLA3B la3b la3b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDCMLB cmlb cmlb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDAZB azb azb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPKB pkb pkb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDDACB dacb dacb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sink gate level from a quarter-size replica sink at 2 uA
IREP vdd vrep 2u
XMREP vrep vrep grep 0 sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=3 ad=1.74 as=2.32 pd=12.58 ps=16.77
XRREP1 grep grep2 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XRREP2 grep2 grep3 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XRREP3 grep3 grep4 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XRREP4 grep4 krep 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XMREPS krep vdd 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
RGPA vrep vgpa 10k
RGNA vrep vgna 10k
CGPA vgpa 0 10p
CGNA vgna 0 10p

.control
set num_threads=1

tran 20p 300n

* Wake: clamp level in power-down, input peak and settling after release
meas tran inp_pd_v max v(inpa) from=5n to=20n
meas tran inp_peak_v max v(inpa) from=20n to=300n
let vdiff = v(topa)-v(tona)
meas tran diff_final avg vdiff from=280n to=300n
let err = abs(vdiff-diff_final)
meas tran settled_at when err=0.01 fall=last from=20n
let settle_ns = (settled_at-20n)*1e9
meas tran icore_pd avg i(vcorea) from=10n to=19n
let ipd_core_ua = -icore_pd*1e6
print inp_pd_v ipd_core_ua inp_peak_v diff_final settle_ns

* Overload: input peak with all 550 uA through Rf and its clamp
meas tran inp_max_v max v(inpb) from=20n to=300n
print inp_max_v
.endc

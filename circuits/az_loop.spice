* Auto-zero loop

.subckt az_loop LOP LON TOP VGP VGN FAST FASTB HOLD HOLDB IB PDI PDIB VDD VSS

* bias input and PMOS reference
XMIB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 25 uA diode
XMPBFEED pb IB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMIB
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 25 uA diode, small gate so it is back within a few ns of release
XMPBPD pb PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* replica sink level, alive in power-down
* The feed is a plain resistor, so the park level needs no IBIAS. When PD rises the loaded
* integrator's charge lands on vref and lifts it by up to 0.18 V, and the replica drains the last
* of it with a time constant of C nUT / I over about 21 pF, so its current sets how soon vref and
* both integrators come back.
XRPARK VDD vref VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ about 6 uA, so the parked charge drains six times faster than at 1 uA
XMREP vref vref rep_source VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ copy of the injection sink, so the idle sink carries the feed current
XRREP rep_source rep_switch VSS sky130_fd_pr__res_high_po w=5.73 l=2.3 $ 200 ohm, copy of the sink degeneration
XMREPSW rep_switch VDD VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ copy of the sink cut switch, always on
XCREF vref VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF keeps the hold pair's kicks off the reference

* park both integrators at the replica level in power-down
XMPARKP VGP PDI vref VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ widest allowed on an integrator node, so VGP follows vref within 5 mV 63 ns after PD rises at ss_cold
XMPARKN VGN PDI vref VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ matches XMPARKP

* gear, 50 uA while FAST is high or the acquisition hold is on
* The gear gate carries about 0.6 pF of geared tails, so the diode runs at two units to
* charge it within 10 ns of the bias. Once FAST and the hold are off, the gate is held only
* by the shape diodes (the second at high light alone, below) and a 0.22 uA sink. In
* subthreshold the diodes discharge the gate so that the geared currents fall as 1/t, and the
* loop then weighs the bits it has seen since the gear began to fall about evenly; the sink
* ends the decay at nothing.
XMGEARSW gear_supply FASTB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, sized for 50 uA
XMGEARSRC gear_diode pb gear_supply VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ twice XMPB, 50 uA
XMGEARD gear_diode gear_diode VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units of the geared devices
XMGEARPASS gear_gate FAST gear_diode VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, sized for 50 uA
XMGEARSHAPE gear_gate gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=1 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ alone at low light the tails copy 190 times its 1/t current; at 0.84 um the gear ended before the acquisition at ss_cold and 50 uA
XMGEARSHAPEB gear_gate gear_gate shape_b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ joins at high light, so the tails copy about 115 times the 1/t current and the loop follows fewer bits by 150 ns
XMGEARSHB shape_b bright VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries only the diode's sub-microampere current
XMGEARDIS gear_gate IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.22 uA, ends the 1/t decay once the shape diode carries less
XMGEARHOLD gear_gate HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMGEARPD gear_gate PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* light level for the gear decay
* At 50 uA the geared path must run long enough to finish the acquisition, and at 500 uA the
* same decay leaves it following the bits through the first windows after 150 ns. A 1/96 copy
* of the INP sink, degenerated as the sink is, follows the sink's current at every corner,
* and against 2.6 uA from pb it marks a sink above 380 to 440 uA at the four corners, and 385
* to 534 uA over 40 mismatch samples at ss_cold (DC runs of the sink, the copy and the
* reference). There the second shape diode joins the first. In power-down pb is off and the
* flag is high, while PDI holds the gear gate at VSS.
XMLITC lit VGP lit_source VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/96 of the INP sink (W = 48 um, L = 0.5 um)
XRLITC lit_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.6 $ about 19 kohm, 96 times the sink's 200 ohm
XMLITR lit pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84/8 of XMPB, 2.6 uA
XMBRN bright lit VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the inverter draws little while the sink sits near the mark
XMBRP bright lit VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, as XMBRN

* acquisition hold
* While the loop sinks far too little of the average light, the TIA output TOP sits near
* 0.1 V. The slew to a 500 uA level then runs up to 30 ns past BRST at ss_cold with 1 pF
* on IBIAS, so the gear stays at full until TOP is above about a Vt, and falls only from
* there. A drop of the light within a burst takes the same path; PD and HOLD keep it off.
XMAQN acq_b TOP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ conducts tens of uA at a normal TOP of 1 V or more, nothing below its Vt
XMAQP acq_b pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1.3 uA lifts the node within a few ns, off in power-down with pb
XMAQH acq_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, no hold in test mode
XMAQPD acq_b PDI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, no hold in power-down
XMAQIN acq acq_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, drives one switch gate
XMAQIP acq acq_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, drives one switch gate
XMGEARSWA gear_supply acq VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMGEARSW, on while the hold is
XMGEARPASSA gear_gate acq_b gear_diode VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMGEARPASS, on while the hold is

* gear sense
* Park the fast mirrors once the geared tails are below about 2 uA, which is also the case
* in HOLD and power-down. Left at zero current their gates float, and at ff_hot the tails'
* leakage then reached VGP through them as a few hundred nanoamperes.
XMGS gear_stop gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ 2.5 units against 0.5 uA, so it trips near 2 uA in the tails
XMGSL gear_stop pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.5 uA
XMGRN gear_run gear_stop VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, drives only two switch gates
XMGRP gear_run gear_stop VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, drives only two switch gates

* track pair, 130 nA in track and 30 uA more while geared
XMTRA track_load_a LOP track_source VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2, sigma(dVt) near 2 mV
XMTRB track_load_b LON track_source VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMTRA
XMTRSW track_source HOLDB track_tail VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMTRT track_tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 130 nA, on IB itself so it is back with the bias
XMTRTF track_tail gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4.8 L=0.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 30 uA, about 6 uS differential at the origin after the copies

* track mirrors, two a side
* The pair runs at twenty times the copy current, which keeps the track crossover under 300 kHz.
XMTLA track_load_a track_load_a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt leaves the pair room at 15 uA; no integrator node touches it
XMTLB track_load_b track_load_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMTLA
XMTCA track_pull_a track_load_a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMTLA, one-to-one copy
XMTCB track_pull_b track_load_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMTLA, one-to-one copy
XMTNA track_pull_a track_pull_a VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=20 ad=2.9 as=3.045 pd=23.31 ps=24.47 $ twenty units, each like the copies
XMTNB track_pull_b track_pull_b VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=20 ad=2.9 as=3.045 pd=23.31 ps=24.47 $ matches XMTNA
XMTNAOFF track_pull_a HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, small for low charge
XMTNBOFF track_pull_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, small for low charge

* track push and pull on VGP, pull on VGN
* VGP gets the LOP side as a pull and the LON side as a push, so its null is the pair's own
* and the hold on VGN never reaches it. With data the pair switches fully, and a ratio error
* between the two chains then costs about a quarter of the limited swing per unit, so every
* unit copy works into a cascode at the same drain level, whatever VGP and VGN are.
XMTPULLP track_pull_p track_pull_a VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, LOP side pulls VGP
XMTCASCP VGP track_cascode track_pull_p VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ like the unit, holds its drain near 0.3 V
XMTPUSHS track_push_source track_pull_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, LON side
XMTCASCS track_push track_cascode track_push_source VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMTCASCP
XMTPUSHD track_push track_push VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching and low leakage
XMTPUSHP VGP track_push VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMTPUSHD, LON side pushes VGP
XMTPULLN VGN track_pull_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, LON side pulls VGN against the hold

* switches of the track push, long because at ff_hot a short one leaks nanoamperes into the diode
XMTPUSHHOLD track_push HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off leakage of femtoamperes at ff_hot
XMTPUSHPD track_push PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMTPUSHHOLD

* cascode gate, about a Vt and 0.3 V, off with pb in power-down
XMTCASCFEED track_cascode pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1.2 uA
XMTCASCD track_cascode track_cascode VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ leaves the cascodes 0.2 V or more above their units at ff_hot

* level shift for the dead zone, 0.3 V
XRSHIFTP LOP shift_p VSS sky130_fd_pr__res_high_po w=0.35 l=30.6 $ 30 kohm, well inside the limiter swing at ss_hot
XRSHIFTN LON shift_n VSS sky130_fd_pr__res_high_po w=0.35 l=30.6 $ matches XRSHIFTP
XMSHIFTP shift_p IB VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 10 uA, not geared so the dead zone holds as the gear decays
XMSHIFTN shift_n IB VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches XMSHIFTP

* dead-zone pairs, 220 uA tails
* Only the outer half of each pair reaches VGP: pair P pulls it once LOP - LON passes
* 0.3 V, pair N pushes it below -0.3 V. Near balance both tails go to VDD.
XMDZPA fast_load_a shift_p zone_p VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ sharp edge at 150 uA
XMDZPB VDD LON zone_p VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ matches XMDZPA
XMDZPT zone_p gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=12 ad=8.7 as=9.86 pd=67.74 ps=76.74 $ fifteen units, 220 uA at tt and about 150 uA at ss_cold
XMDZNA fast_load_b shift_n zone_n VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ matches XMDZPA
XMDZNB VDD LOP zone_n VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ matches XMDZPA
XMDZNT zone_n gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=12 ad=8.7 as=9.86 pd=67.74 ps=76.74 $ matches XMDZPT

* fast pull and push on VGP
* Only INP carries photocurrent, so VGN is always the idle side and the fast path leaves it
* alone. The hold then never has to match the fast currents.
XMFLA fast_load_a fast_load_a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ low Vt leaves the dead-zone pair room at 150 uA
XMFLB fast_load_b fast_load_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ matches XMFLA
XMFCA fast_pull_a fast_load_a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ matches XMFLA, one-to-one copy
XMFCB fast_pull_b fast_load_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ matches XMFLA, one-to-one copy

* Subtract 12 uA before each NMOS diode. The outer halves still carry up to 1 uA at balance
* at ff_hot, more through the copies' output conductance, and through these slow mirrors that
* took the phase margin in BRST. Below the threshold the diode is off and the fast path is
* not in the loop at all.
XMFTHA fast_pull_a gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the unit, 12 uA
XMFTHB fast_pull_b gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMFTHA
XMFNA fast_pull_a fast_pull_a VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 150 uA at 0.3 V overdrive; long, so its copies match at drains of 0.35 to 1.1 V
XMFNB fast_pull_b fast_pull_b VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches XMFNA
XMFPULLP VGP fast_pull_a VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches XMFNA
XMFPUSHF fast_push fast_pull_b VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches XMFNB
XMFPUSHD fast_push_drain fast_push VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.6 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide and long for output resistance; its gate sits 1.2 V below VDD at ss_cold
XMFPUSHDC fast_push VSS fast_push_drain VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gate at VSS, holds XMFPUSHD's drain a VSG above VSS, nearer the copy's drain on VGP; push over pull then moves by 2 % between ss_cold and ff_hot at mid gear, against 4.5 %
XMFPUSHP VGP fast_push VDD VDD sky130_fd_pr__pfet_01v8 W=37 L=0.6 nf=4 ad=5.365 as=8.0475 pd=38.16 ps=57.24 $ 0.925 of XMFPUSHD, a trim between the nulls with data at 500 uA of ss_cold and of the hot corners: a larger copy helps ss_cold and hurts ss_hot and ff_hot

* park the fast mirrors
XMFLAOFF fast_load_a gear_run VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, small for low charge
XMFLBOFF fast_load_b gear_run VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, small for low charge
XMFPUSHOFF fast_push gear_run VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, small for low charge
XMFNAOFF fast_pull_a gear_stop VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, small for low charge
XMFNBOFF fast_pull_b gear_stop VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, small for low charge

* hold comparator on VGN
* VGN drives a common-source copy of the replica sink and is compared with a copy on vref.
* Only what its copy draws short of the vref copy is pushed back, so the push is zero for a
* gate a few millivolts above the replica. The geared legs raise the hold's gain and reach
* while FAST is high and decay with the gear.
XMHR hold_ref vref VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 uA at the replica level, 4 uS
XMHN hold_n VGN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMHR
XMHRF hold_ref vref hold_geared_r VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ 1.5 uA while geared
XMHNF hold_n VGN hold_geared_n VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ matches XMHRF
XMHRG hold_geared_r gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near triode at full gear
XMHNG hold_geared_n gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMHRG

* vref share
XMHRD hold_ref hold_ref hold_supply VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard Vt keeps the comparator drains near the same level
XMHCN hold_n hold_ref hold_supply VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMHRD
XMHSW hold_supply HOLD hold_cut VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small for low charge
XMHPD hold_cut PDI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small for low charge

* rectified request
XMHDN hold_n hold_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the shortfall, so it is off for a high gate
XMHQN push hold_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMHDN

* push into VGN
XMPUSHD push push VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up to 3 uA, long for matching and low leakage
XMPUSHN VGN push VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMPUSHD
XMPUSHHOLD push HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMPUSHPD push PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* integrators
XCINTP VGP VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=71 $ 10 pF
XCINTN VGN VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=71 $ matches XCINTP

.ends az_loop

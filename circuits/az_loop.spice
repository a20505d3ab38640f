* AZ loop

.subckt az_loop LOP LON VGP VGN FAST FASTB HOLD HOLDB IB PDI PDIB VDD VSS

* bias input
XMBIAS IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA input diode, long for matching
XMBIASPD IB PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* PMOS reference, 50 uA
XMPBFEED pb IB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 50 uA, so pb is back within about 8 ns of power-down
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ four units of the 12.5 uA reference
XMPBPD pb PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* common-mode fast reference, 100 uA
* The copies on pc hold about 1.1 pF of gate, so after power-down a 12.5 uA reference took
* about 100 ns to bring them up. At 100 uA they are up within about 15 ns of the bias.
XMPCFEED pc IB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 100 uA, four times IB
XMPC pc pc VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ a quarter of the 400 uA tail
XMPCPD pc PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* track references, 0.78 uA
XMPTFEED pt IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a 32nd of IB
XMPT pt pt VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide diode, so L=16 copies take 1/64 of it
XMPTPD pt PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMNTFEED nt pt VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNT nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide diode, so L=8 copies take 1/64 of it
XMNTPD nt PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* replica sink level
XMREPFEED vref pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA into the replica
XMREP vref vref rep_source VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ quarter of the injection sink
XRREP rep_source rep_switch VSS sky130_fd_pr__res_high_po w=1.41 l=2.3 $ 800 ohm, four times the sink degeneration
XMREPSW rep_switch PDIB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the sink cut switch

* gear current, on only while FAST is high
XMGEARSW gear_supply FASTB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small for low charge
XMGEARSRC gear_diode pb gear_supply VDD sky130_fd_pr__pfet_01v8 W=36 L=1 nf=4 ad=7.83 as=7.83 pd=55.74 ps=55.74 $ 75 uA
XMGEARD gear_diode gear_diode VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=8 ad=9.062 as=9.062 pd=65.4 ps=65.4 $ unit of the fast tails

* gear gate, joined to the diode during FAST
* Once FAST falls the gate is discharged at a constant 0.38 uA. Below moderate inversion
* the fast tails then decay as exp(-t/60 ns), set by nUT*C/I, and end at nothing.
XMGEARTGN gear_gate FAST gear_diode VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small for low charge
XMGEARTGP gear_gate FASTB gear_diode VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small for low charge
XMGEARSHAPE gear_gate gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an 80th of the tails, shortens the strong-inversion part of the decay
XMGEARDIS gear_gate nt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.38 uA decay current
XMGEARHOLD gear_gate HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMGEARPD gear_gate PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* input resistors
XRINP LOP lop_gate VSS sky130_fd_pr__res_high_po w=0.35 l=4.4 $ 5 kohm hides the track gates from the LA
XRINN LON lon_gate VSS sky130_fd_pr__res_high_po w=0.35 l=4.4

* track pair, 7 nA
XMTRA track_load_a lop_gate track_source VSS sky130_fd_pr__nfet_01v8 W=6 L=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion, sigma(dVt) 0.8 mV
XMTRB track_load_b lon_gate track_source VSS sky130_fd_pr__nfet_01v8 W=6 L=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMTRON track_source HOLDB track_tail VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMTROFF VDD HOLD track_tail VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMTRT track_tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=14 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 7 nA, 0.12 uS a node

* level shift, 20 uA down a resistor string from each LA output
* The LA outputs sit on 240 ohm loads, so the string draws only a few mV. The shift
* node is 0.3 V below, the tap another 0.3 V below that.
XRSHIFTP LOP shift_p VSS sky130_fd_pr__res_high_po w=0.35 l=15.3 $ 15 kohm, pair headroom
XRSHIFTN LON shift_n VSS sky130_fd_pr__res_high_po w=0.35 l=15.3
XRTAPP shift_p tap_p VSS sky130_fd_pr__res_high_po w=0.35 l=17.9 $ 15 kohm, dead-zone offset
XRTAPN shift_n tap_n VSS sky130_fd_pr__res_high_po w=0.35 l=17.9
XCSHIFTP LOP shift_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ bypass, five times the pair gates, so the shift adds no delay
XCSHIFTN LON shift_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCTAPP shift_p tap_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCTAPN shift_n tap_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMTAPP tap_p IB VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 20 uA, not geared so the dead zone holds as the gear decays
XMTAPN tap_n IB VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* track loads and copies
* The track pair has its own small mirrors: at 6 nA a side the shared loads would put a
* pole below the track crossover.
XMTLA track_load_a track_load_a push_supply VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 20 fF a node, so the mirror pole at 3.5 nA sits near 0.8 MHz, above the crossover
XMTLB track_load_b track_load_b push_supply VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTPUSHP VGP track_load_b push_supply VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTPUSHN VGN track_load_a push_supply VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTCOPYA track_pull_a track_load_a push_supply VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTCOPYB track_pull_b track_load_b push_supply VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNA track_pull_a track_pull_a pull_supply VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNB track_pull_b track_pull_b pull_supply VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTPULLP VGP track_pull_a pull_supply VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTPULLN VGN track_pull_b pull_supply VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTLAPD track_load_a PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMTLBPD track_load_b PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMTNAPD track_pull_a PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMTNBPD track_pull_b PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* fast linear pair, 0.5 uA
XMLINA load_a shift_p linear_source VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLINB load_b shift_n linear_source VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLINT linear_source gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.9 L=1 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ about 9 uS a node at the origin

* dead-zone pairs, 120 uA tails
* Each pair is offset by the tap, and only its outer half reaches a load: pair 2 feeds
* the LOP side once LOP-LON passes +0.3 V, pair 1 the LON side below -0.3 V. Near
* balance both tails go to VDD, so the loads carry only the linear pair's current.
XMDZ1A VDD shift_p zone1_source VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ wide for a sharp, weak-inversion edge
XMDZ1B load_b tap_n zone1_source VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMDZ1T zone1_source gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ 120 uA
XMDZ2A load_a tap_p zone2_source VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMDZ2B VDD shift_n zone2_source VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMDZ2T zone2_source gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9

* standing current in the shared loads, 5 uA x gear
* Keeps the mirror poles well above the fast crossover at every gear level; it is equal
* in push and pull, so it cancels at both outputs.
XMSTANDA load_a gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=3.3 L=0.5 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMSTANDB load_b gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=3.3 L=0.5 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

* shared loads and cascoded copies
* The four copies share one cascode gate, so they see equal drain voltages and the push
* and pull of each node match at every gear level.
XMLA load_a load_a push_supply VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 0 to 120 uA; standard Vt, because parked low-Vt copies leaked enough at ff_hot to float both integrators
XMLB load_b load_b push_supply VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMPUSHP push_p load_b push_supply VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ copy of the LON side
XMPUSHN push_n load_a push_supply VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ copy of the LOP side
XMCOPYA copy_a load_a push_supply VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMCOPYB copy_b load_b push_supply VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMCASPP VGP cascode_p push_p VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=4 ad=13.05 as=13.05 pd=91.74 ps=91.74 $ long, so the output level hardly moves the copy
XMCASPN VGN cascode_p push_n VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=4 ad=13.05 as=13.05 pd=91.74 ps=91.74
XMCASCA pull_a cascode_p copy_a VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=4 ad=13.05 as=13.05 pd=91.74 ps=91.74
XMCASCB pull_b cascode_p copy_b VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=4 ad=13.05 as=13.05 pd=91.74 ps=91.74
XMLAPD load_a PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMLBPD load_b PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* cascoded pull copies
* Both mirror devices sit at the cascode gate less one Vgs, which matches the pull to the
* copy at any output level. The diode node is kept small: its lag behind the push side
* is a common-mode error of about nUT*C/tau while the gear decays.
XMNA source_a pull_a pull_supply VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0 to 120 uA, 10 fF of gate
XMNB source_b pull_b pull_supply VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCASNA pull_a cascode_n source_a VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCASNB pull_b cascode_n source_b VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPULLP pull_source_p pull_a pull_supply VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the LOP side
XMPULLN pull_source_n pull_b pull_supply VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the LON side
XMCASNP VGP cascode_n pull_source_p VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCASNN VGN cascode_n pull_source_n VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gates
* The push cascode gate holds about 2 pF. A diode-connected bias charged it to VDD in
* power-down and took microseconds to return, so a divider holds it at a quarter of VDD,
* about 1.35 V below VDD, through power-down as well.
XRVCPTOP VDD cascode_p VSS sky130_fd_pr__res_high_po w=0.35 l=660 $ 750 kohm, with the lower leg a quarter of VDD
XRVCPBOT cascode_p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ 250 kohm, 1.8 uA in all
XMVCNFEED cascode_n pb VDD VDD sky130_fd_pr__pfet_01v8 W=1.6 L=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 5 uA, recharges the cascode gates within 15 ns of FAST
XMVCN cascode_n cascode_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 0.45 V, low enough for the input cascode at 50 nA
XMVCNPD cascode_n PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the cascodes so the pulls park the integrators

* park both integrators at VSS in power-down
XMNAPD pull_a PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMNBPD pull_b PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* fast mirror gates parked once the gear has run down
* Below about 0.5 V on the gear gate the fast currents are spent, but the charge on the
* mirror gates would keep them conducting as 1/t for microseconds, the pull side longer
* than the push. Parking the gates at the rails ends that tail on both sides at once.
XMGEARSENSE gear_sense gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips near 0.5 V against 100 nA
XMGEARSENSELOAD gear_sense pt VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 nA
XMGEARSENSEPD gear_sense PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ frees the mirror gates for the park
XMGEARRUNN gear_run gear_sense VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGEARRUNP gear_run gear_sense VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGEARSTOPN gear_stop gear_run VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGEARSTOPP gear_stop gear_run VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLAOFF load_a gear_run VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMLBOFF load_b gear_run VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMNAOFF pull_a gear_stop VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMNBOFF pull_b gear_stop VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMVCNOFF cascode_n gear_stop VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the pull cascodes, so their sources cannot draw on the integrators

* supply cuts for HOLD
* Every output device sits above an open switch in HOLD, so a frozen integrator sees two
* off devices in series and no gate steps.
XMPUSHSW push_supply HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ up to 0.5 mA
XMPULLSW pull_supply HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ up to 0.5 mA

* track common mode, 24 nA tail
XMCMTT cm_track_tail pt VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCMXTP VSS VGP cm_track_tail VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt leaves room for the tail
XMCMXTN VSS VGN cm_track_tail VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCMYT cm_track_diode vref cm_track_tail VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCMDT cm_track_diode cm_track_diode pull_supply VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPUSHTP VGP pt push_supply VDD sky130_fd_pr__pfet_01v8 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 24 nA, long for matching
XMPUSHTN VGN pt push_supply VDD sky130_fd_pr__pfet_01v8 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPULLTP VGP cm_track_diode pull_supply VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
XMPULLTN VGN cm_track_diode pull_supply VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCMDTPD cm_track_diode PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks both integrators at VSS

* fast common mode, 400 uA tail, switched by FAST
XMCMFSW cm_fast_supply FASTB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 0.8 mA
XMCMTF cm_fast_tail pc cm_fast_supply VDD sky130_fd_pr__pfet_01v8 W=128 L=0.5 nf=16 ad=20.88 as=20.88 pd=149.2 ps=149.2 $ 400 uA
XMPUSHFP VGP pc cm_fast_supply VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ half the tail
XMPUSHFN VGN pc cm_fast_supply VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9
XMCMXFP VSS VGP cm_fast_tail VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ low Vt leaves room for the tail
XMCMXFN VSS VGN cm_fast_tail VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMCMYF cm_fast_diode vref cm_fast_tail VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMCMDF cm_fast_diode cm_fast_diode cm_fast_return VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
XMPULLFP VGP cm_fast_diode cm_fast_return VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
XMPULLFN VGN cm_fast_diode cm_fast_return VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
XMCMFRSW cm_fast_return FAST VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 0.6 mA
XMCMDFOFF cm_fast_diode FASTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the pulls from zero

* integrators
XCINTP VGP VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=71 $ 10 pF
XCINTN VGN VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=71

.ends az_loop

* AZ loop

.subckt az_loop LOP LON VGP VGN FAST FASTB HOLD HOLDB IB PDI PDIB VDD VSS

* bias input and references
XMBIAS IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA input diode
XMBIASPD IB PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMPAFEED pa IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA pa pa VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 25 uA
XMPAPD pa PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* track reference, 49 nA
XMNTFEEDA nt pa ntfeed_1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNTFEEDB ntfeed_1 pa VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNTA nt nt nt_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNTB nt_1 nt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNTPD nt PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMPTFEEDA pt nt ptfeed_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPTFEEDB ptfeed_1 nt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT pt pt VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPTPD pt PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* replica sink level
XMREPFEED vref pa VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA into the replica
XMREP vref vref rep_source VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ quarter of the injection sink
XRREP rep_source rep_switch VSS sky130_fd_pr__res_high_po w=1.41 l=2.3 $ 800 ohm, four times the sink degeneration
XMREPSW rep_switch PDIB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter of the sink cut switch

* track cascode bias
* The diode runs at a thousand times the cascode current density, so the linear folding
* nodes sit nUT*ln(1000), about 0.27 V, below VDD at every corner.
XMVCLFEEDA vcl nt vclfeed_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVCLFEEDB vclfeed_1 nt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVCL vcl vcl VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=3.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMVCLHOLD vcl HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMVCLPD vcl PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* pull cascode bias
XMVCNFEED vcn pa VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 25 uA
XMVCN vcn vcn vcn_source VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVCNCUT vcn_source PDIB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lets the park lift the cascode gates
XMVCNHOLD1 vcn HOLD vcn_hold VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMVCNHOLD2 vcn_hold PDIB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMVCNPARK vcn PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* fast current, steered into the gear diode
XMGEARSRC gear_source pa VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 100 uA
XMGEARON gear_diode FASTB gear_source VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small for low charge
XMGEARDUMP VSS FAST gear_source VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small for low charge
XMGEARD gear_diode gear_diode VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=16 ad=26.1 as=26.1 pd=185.22 ps=185.22 $ matches MGEAR
XMGEARDPD gear_diode PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* gear gate, held during FAST and ramped down after it
* Discharging the gate of a weak-inversion device at a constant current makes the fast
* currents decay as exp(-t/60 ns) all the way to zero once FAST falls.
XMGEARTGN gear_gate FAST gear_diode VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small for low charge
XMGEARTGP gear_gate FASTB gear_diode VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small for low charge
XMGEARDIS gear_gate IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11.7 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.45 uA ramp current
XMGEARPD gear_gate PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMGEAR pg gear_gate VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=16 ad=26.1 as=26.1 pd=185.22 ps=185.22 $ moderate inversion at 100 uA

* fast mirror gates
XMPG pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ unit 100 uA
XMPGPD pg PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMNGFEED ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMNG ng ng VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ unit 100 uA
XMNGPD ng PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* fast cascode bias
XMVCBFEED vcb ng VSS VSS sky130_fd_pr__nfet_01v8 W=19.2 L=0.5 nf=2 ad=5.568 as=5.568 pd=39.56 ps=39.56 $ 60 uA in fast
XMVCB vcb vcb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.75 L=0.35 nf=1 ad=0.507 as=0.507 pd=4.08 ps=4.08 $ 16 times the cascode density keeps the sources saturated as the gear decays
XMVCBHOLD vcb HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMVCBPD vcb PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge

* input resistors
XRINP LOP lop_gate VSS sky130_fd_pr__res_high_po w=0.35 l=4.4 $ 5 kohm hides the input gates from the LA
XRINN LON lon_gate VSS sky130_fd_pr__res_high_po w=0.35 l=4.4

* linear pair, track only
XMLINP fold_p lop_gate lin_tail VSS sky130_fd_pr__nfet_01v8 W=6 L=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion, sigma(dVt) 0.8 mV
XMLINN fold_n lon_gate lin_tail VSS sky130_fd_pr__nfet_01v8 W=6 L=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLINTA lin_tail nt lint_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 12 nA, 0.15 uS
XMLINTB lint_1 nt lint_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLINTC lint_2 nt lint_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLINTD lint_3 nt VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFOLDPA fold_p pt foldp_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 nA, long for matching
XMFOLDPB foldp_1 pt foldp_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFOLDPC foldp_2 pt foldp_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFOLDPD foldp_3 pt VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFOLDNA fold_n pt foldn_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFOLDNB foldn_1 pt foldn_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFOLDNC foldn_2 pt foldn_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFOLDND foldn_3 pt VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCASLP VGP vcl fold_p VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCASLN VGN vcl fold_n VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fast followers
XMFOLP VDD lop_gate lops VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ level shift for the fast pairs
XMFOLN VDD lon_gate lons VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFOLPS lops ng VSS VSS sky130_fd_pr__nfet_01v8 W=9.6 L=0.5 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36 $ 30 uA
XMFOLNS lons ng VSS VSS sky130_fd_pr__nfet_01v8 W=9.6 L=0.5 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36

* fast linear pair, 15 uS at the origin
XMMIDP mid_p lops mid_tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMIDN mid_n lons mid_tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMIDT mid_tail ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.55 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1.2 uA
XMFOLDMP mid_p pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.8 L=0.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2.4 uA
XMFOLDMN mid_n pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.8 L=0.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMCASMP VGP vcb mid_p VDD sky130_fd_pr__pfet_01v8_lvt W=1.12 L=0.35 nf=1 ad=0.325 as=0.325 pd=2.82 ps=2.82
XMCASMN VGN vcb mid_n VDD sky130_fd_pr__pfet_01v8_lvt W=1.12 L=0.35 nf=1 ad=0.325 as=0.325 pd=2.82 ps=2.82

* dead-zone pair
XMBIGP big_p lops big_tail VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMBIGN big_n lons big_tail VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMBIGT big_tail ng VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=8 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ 300 uA

* dead-zone folding, 60 uA a branch
* Each side folds 120 uA against a 150 uA half tail, so both sides sit on their clamps
* near balance and only the side that lets go passes current.
XMFOLDBPA big_p pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=19.2 L=0.5 nf=2 ad=5.568 as=5.568 pd=39.56 ps=39.56
XMFOLDBPB big_p pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=19.2 L=0.5 nf=2 ad=5.568 as=5.568 pd=39.56 ps=39.56
XMFOLDBNA big_n pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=19.2 L=0.5 nf=2 ad=5.568 as=5.568 pd=39.56 ps=39.56
XMFOLDBNB big_n pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=19.2 L=0.5 nf=2 ad=5.568 as=5.568 pd=39.56 ps=39.56
XMCLAMPP big_p big_p VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ high Vt, holds the node below the cascode turn-on
XMCLAMPN big_n big_n VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* dead-zone cascodes, a push on the own node and a pull on the other
XMCASBPP VGP vcb big_p VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74
XMCASBPD pull_diode_p vcb big_p VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ switch, small for low charge
XMCASBNP VGN vcb big_n VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74
XMCASBND pull_diode_n vcb big_n VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74
XMPULLDP pull_diode_p pull_diode_p VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPULLDN pull_diode_n pull_diode_n VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPULLDPPD pull_diode_p PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMPULLDNPD pull_diode_n PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMPULLBN pull_n pull_diode_p VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPULLBP pull_p pull_diode_n VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode push, 100 uA a node
XMPUSHP push_p pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMPUSHN push_n pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMCASPP VGP vcb push_p VDD sky130_fd_pr__pfet_01v8_lvt W=47 L=0.35 nf=4 ad=10.223 as=10.223 pd=72.24 ps=72.24
XMCASPN VGN vcb push_n VDD sky130_fd_pr__pfet_01v8_lvt W=47 L=0.35 nf=4 ad=10.223 as=10.223 pd=72.24 ps=72.24

* min-select against the replica level
XMCMP VSS VGP cm_tail VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ wide for a sharp min-select
XMCMN VSS VGN cm_tail VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMCMR1 cm_diode vref cm_tail VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMCMR2 cm_diode vref cm_tail VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMCMTTA cm_tail pt cmtt_1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3 nA in track
XMCMTTB cmtt_1 pt cmtt_2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCMTTC cmtt_2 pt cmtt_3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCMTTD cmtt_3 pt VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCMTF cm_tail pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.8 L=0.5 nf=2 ad=3.712 as=3.712 pd=26.76 ps=26.76 $ 40 uA in fast
XMCMD cm_diode cm_diode VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ pulls are four times this diode

* pull gate, cut off to freeze and lifted to park
XMCMTGN1 cm_diode HOLDB cm_mid_n VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMCMTGN2 cm_mid_n PDIB cm_gate VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMCMTGP1 cm_diode HOLD cm_mid_p VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMCMTGP2 cm_mid_p PDI cm_gate VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMCMHOLD1 cm_gate HOLD cm_hold VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMCMHOLD2 cm_hold PDIB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small for low charge
XMCMPARK cm_gate PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks both integrators at VSS

* common-mode pulls
XMPULLP pull_p cm_gate VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ sigma(dVt) 0.5 mV
XMPULLN pull_n cm_gate VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9

* pull cascodes
XMCASNP VGP vcn pull_p VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ low Vt keeps the pulls saturated near 0.4 V
XMCASNN VGN vcn pull_n VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9

* integrators
XCINTP VGP VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=71 $ 10 pF
XCINTN VGN VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=71

.ends az_loop

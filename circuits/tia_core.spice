* TIA core

.subckt tia_core INP INN TOP TON VGP VGN IB PDI PDIB VDD VSS

* Bias input
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA diode; short L keeps the gate area small for a fast wake
XMB0S IB PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Load mirror gate
XMB1 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.25 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 62 uA into the load reference
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ load reference at 8 uA/um, same L as the loads
XMB2S VBP PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode gate
XMB3 VCAS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the reference current into the cascode stack
XMB4 VCAS VCAS XCAS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMB5 XCAS XCAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input device replica at twice its density
XMB3S VCAS PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input clamp gate
* Pull the clamp gates high in power-down. After release only the bias current pulls them
* low, so the clamps hold the inputs until the TIA's own mirror is up.
XMB6 CLAMP PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB7 CLAMP IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak and long, so the clamp lets go only near full bias

* Half P: input and cascode
XM1P DP INP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ about 0.95 mA, gm 12 mS; low Vt keeps INP near 0.7 V
XM2P TOP VCAS DP VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ sized as the input device so its Miller factor is about 2

* Half P: load
* Open the load resistor and hold TOP low in power-down, so the follower cannot turn on.
XM3P TOP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=112 L=0.18 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2 $ 0.6 mA at Vdsat 0.2 V
XRLP TOP SP VSS sky130_fd_pr__res_high_po w=1.41 l=4.1 $ 1.2 kOhm sets the gain near 8 with the drain pole above the loop
XM4P SP PDI VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ about 70 ohm in series with the load resistor
XM5P TOP PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Half P: follower and feedback
* Place the follower in its own p-well over deep n-well with the body tied to the source.
* Without body effect TOP sits about 0.1 V lower, which the load needs at ss_cold.
* The well's junction to deep n-well (about 50 fF) is an estimated capacitor here, because
* the kit's pw2dn diode stalls ngspice's transient at this area.
XM6P VDD TOP FP FP sky130_fd_pr__nfet_01v8_lvt W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ about 0.75 mA at 12 uA/um
XM7P FP IB VSS VSS sky130_fd_pr__nfet_01v8 W=52 L=0.25 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 $ about 0.75 mA, above the 550 uA overload current
XRFP FP INP VSS sky130_fd_pr__res_high_po w=1.41 l=14.75 $ 3.6 kOhm
CW1P INP VSS 6f $ wire estimate, Rf end to gate, sink and clamp
CW2P TOP VSS 5f $ wire estimate, cascode to load and follower
CW3P FP VSS 4f $ wire estimate, follower to Rf and sink
CJP FP VDD 50f $ p-well to deep n-well junction estimate
XM8P INP INP FP VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ off within 0.2 V, takes 550 uA below 1 V

* Half P: power-down clamp
XM9P INP CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ about 65 ohm at full gate drive

* Half P: injection sink
XM10P INP VGP GP VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 500 uA at about 0.2 V Vdsat; L=0.5 for output resistance
XRSP GP KP VSS sky130_fd_pr__res_high_po w=5.73 l=2.3 $ 200 ohm degeneration
XM11P KP PDIB VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 10 ohm at 550 uA, small beside the degeneration

* Half N: input and cascode
XM1N DN INN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ about 0.95 mA, gm 12 mS; low Vt keeps INP near 0.7 V
XM2N TON VCAS DN VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ sized as the input device so its Miller factor is about 2

* Half N: load
XM3N TON VBP VDD VDD sky130_fd_pr__pfet_01v8 W=112 L=0.18 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2 $ 0.6 mA at Vdsat 0.2 V
XRLN TON SN VSS sky130_fd_pr__res_high_po w=1.41 l=4.1 $ 1.2 kOhm sets the gain near 8 with the drain pole above the loop
XM4N SN PDI VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ about 70 ohm in series with the load resistor
XM5N TON PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Half N: follower and feedback
XM6N VDD TON FN FN sky130_fd_pr__nfet_01v8_lvt W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ about 0.75 mA at 12 uA/um
XM7N FN IB VSS VSS sky130_fd_pr__nfet_01v8 W=52 L=0.25 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 $ about 0.75 mA, above the 550 uA overload current
XRFN FN INN VSS sky130_fd_pr__res_high_po w=1.41 l=14.75 $ 3.6 kOhm
CW1N INN VSS 6f $ wire estimate, Rf end to gate, sink and clamp
CW2N TON VSS 5f $ wire estimate, cascode to load and follower
CW3N FN VSS 4f $ wire estimate, follower to Rf and sink
CJN FN VDD 50f $ p-well to deep n-well junction estimate
XM8N INN INN FN VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ off within 0.2 V, takes 550 uA below 1 V

* Half N: power-down clamp
XM9N INN CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ about 65 ohm at full gate drive

* Half N: injection sink
XM10N INN VGN GN VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 500 uA at about 0.2 V Vdsat; L=0.5 for output resistance
XRSN GN KN VSS sky130_fd_pr__res_high_po w=5.73 l=2.3 $ 200 ohm degeneration
XM11N KN PDIB VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 10 ohm at 550 uA, small beside the degeneration

* Photodiode replica
XCPD INN VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 $ 250 fF at 2 fF/um2

.ends tia_core

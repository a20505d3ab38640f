* TIA core

.subckt tia_core INP INN TOP TON VGP VGN IB PDI PDIB VDD VSS

* Bias input
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA diode; short L keeps the gate area small for a fast wake
XMB0S IB PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, only discharges the diode gate

* Load mirror gate
XMB1 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 37 uA into the load reference
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ load reference at 5 uA/um, same L as the loads
XMB2S VBP PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, holds the unbiased gate at VDD

* Cascode gate
XMB3 VCAS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the reference current into the cascode stack
XMB4 VCAS VCAS XCAS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMB5 XCAS XCAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input device replica; holds the input device's Vds at 0.5 to 0.7 V
XMB3S VCAS PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, holds the unbiased gate at VSS

* Input clamp gate
* Pull the clamp gates high in power-down. After release only the bias current pulls them
* low, so the clamps hold the inputs until the TIA's own mirror is up.
XMB6 CLAMP PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, charges only the two clamp gates
XMB7 CLAMP IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak and long, so the clamp lets go only near full bias

* Half P: input and cascode
XM1P DP INP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ about 0.65 mA, gm 9.6 mS; wider would put INP over 150 fF
XM2P TOP VCAS DP VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ sized as the input device so its Miller factor is about 2

* Half P: load
* Open the load resistor and hold TOP low in power-down, so the follower cannot turn on.
XM3P TOP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.18 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ about 0.1 mA; the resistor carries the rest, which keeps TOP low at ss_cold
XRLP TOP SP VSS sky130_fd_pr__res_high_po w=1.41 l=2.6 $ 0.88 kOhm; the lower gain damps the loop to under 1 dB of peaking
XM4P SP PDI VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ about 70 ohm in series with the load resistor
XM5P TOP PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the node in power-down

* Half P: follower and feedback
* Place the follower in its own p-well over deep n-well with the body tied to the source.
* Without body effect TOP sits about 0.1 V lower, which the load needs at ss_cold.
* The well's junction to deep n-well is left to the extraction, which carries it as the
* p-well's overlap capacitance; the kit's pw2dn diode stalls ngspice's transient at this area.
XM6P VDD TOP FP FP sky130_fd_pr__nfet_01v8_lvt W=192 L=0.15 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 $ 0.65 mA at 3.4 uA/um; the low density keeps TOP under 1.45 V at ss_cold
XM7P FP IB VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=0.25 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 $ 0.64 to 0.70 mA, above the 550 uA overload current
XRFP1 FP RMP VSS sky130_fd_pr__res_high_po w=1.41 l=6.76 $ half of Rf; two heads each, so 6.76 um gives 1.8 kOhm
XRFP2 RMP INP VSS sky130_fd_pr__res_high_po w=1.41 l=6.76 $ second half, drawn across the other side's halves
XM8P INP INP FP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off within 0.2 V, holds INP under 1.35 V at 550 uA; small, as its gate is on the input

* Half P: power-down clamp
XM9P INP CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ about 65 ohm at full gate drive

* Half P: injection sink
XM10P INP VGP GP VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 500 uA at about 0.2 V Vdsat; L=0.5 for output resistance
XRSP GP KP VSS sky130_fd_pr__res_high_po w=5.73 l=2.3 $ 200 ohm degeneration
XM11P KP PDIB VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 10 ohm at 550 uA, small beside the degeneration

* Half N: input and cascode
XM1N DN INN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ about 0.65 mA, gm 9.6 mS; wider would put INP over 150 fF
XM2N TON VCAS DN VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ sized as the input device so its Miller factor is about 2

* Half N: load
XM3N TON VBP VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.18 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ about 0.1 mA; the resistor carries the rest, which keeps TOP low at ss_cold
XRLN TON SN VSS sky130_fd_pr__res_high_po w=1.41 l=2.6 $ 0.88 kOhm; the lower gain damps the loop to under 1 dB of peaking
XM4N SN PDI VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ about 70 ohm in series with the load resistor
XM5N TON PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the node in power-down

* Half N: follower and feedback
XM6N VDD TON FN FN sky130_fd_pr__nfet_01v8_lvt W=192 L=0.15 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 $ 0.65 mA at 3.4 uA/um; the low density keeps TOP under 1.45 V at ss_cold
XM7N FN IB VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=0.25 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 $ 0.64 to 0.70 mA, above the 550 uA overload current
XRFN1 FN RMN VSS sky130_fd_pr__res_high_po w=1.41 l=6.76 $ half of Rf; two heads each, so 6.76 um gives 1.8 kOhm
XRFN2 RMN INN VSS sky130_fd_pr__res_high_po w=1.41 l=6.76 $ second half, drawn across the other side's halves
XM8N INN INN FN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off within 0.2 V, holds INP under 1.35 V at 550 uA; small, as its gate is on the input

* Half N: power-down clamp
XM9N INN CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ about 65 ohm at full gate drive

* Half N: injection sink
XM10N INN VGN GN VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 500 uA at about 0.2 V Vdsat; L=0.5 for output resistance
XRSN GN KN VSS sky130_fd_pr__res_high_po w=5.73 l=2.3 $ 200 ohm degeneration
XM11N KN PDIB VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 10 ohm at 550 uA, small beside the degeneration

* Photodiode replica
XCPD INN VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 $ 250 fF at 2 fF/um2

.ends tia_core

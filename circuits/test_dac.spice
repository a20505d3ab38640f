* Test injector DAC

.subckt test_dac OUT S0 S0B S1 S1B S2 S2B IB VDD VSS

* Cascode bias
* The reference current drops 0.27 V across this resistor, which sets the
* cascode gates above the mirror gates and leaves 0.2 V on every source device.
XRB IB BN VSS sky130_fd_pr__res_high_po w=0.69 l=22.7 $ 11 kOhm
XMCR BN IB XR VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=5 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ same fingers as the cell cascodes
XMBR XR BN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ five 5 uA fingers take the 25 uA reference

* Unit sources
XMB0 C0 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two 5 uA fingers, as in the reference
XMB1A C1 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ unit, matches XMB0
XMB1B C1 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ unit, matches XMB0
XMB2A C2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ unit, matches XMB0
XMB2B C2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ unit, matches XMB0
XMB2C C2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ unit, matches XMB0
XMB2D C2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ unit, matches XMB0

* Cell cascodes
XMC0 K0 IB C0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1 um fingers at 5 uA, as in the reference cascode
XMC1 K1 IB C1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ twice XMC0
XMC2 K2 IB C2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ four times XMC0

* Steering switches
* Steer each cell into the folding mirror or dump it to VDD. The switches sit on
* the fold node, not on INP, so their size costs the input nothing.
XMS0 FOLD S0 K0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops under 50 mV with the fold node at 0.5 V
XMD0 VDD S0B K0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMS0
XMS1 FOLD S1 K1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMS0
XMD1 VDD S1B K1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMS1
XMS2 FOLD S2 K2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XMS0 for 40 uA
XMD2 VDD S2B K2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMS2

* Folding mirror cascode gate
XMBP PC BN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 5 uA reference finger
XMPB PC PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long, so the cascode gate sits low enough for 70 uA at ss_cold

* Folding mirror
* The code current leaves the mirror into INP, like photocurrent, so TOP moves down.
* Standard-Vt devices keep the off leakage into INP at picoamperes, and the
* cascode stays off for any INP below its gate plus Vt, which hides its source
* node from INP while the injector is off.
XMPI XI FOLD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 70 uA at 1.2 V Vsg at ss_cold, leaving the cells 0.5 V
XMPIC FOLD PC XI VDD sky130_fd_pr__pfet_01v8 W=8 L=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches XMPOC, so both mirror drains sit at one level
XMPO XO FOLD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches XMPI
XMPOC OUT PC XO VDD sky130_fd_pr__pfet_01v8 W=8 L=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one drain stripe on INP, about 3 fF

* Mirror off
* Pull the mirror gate to VDD whenever no cell is steered, so the output device
* is held hardest off outside test mode and between clock pulses.
XMU0 U0 S0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only charges the mirror gate
XMU1 U1 S1 U0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMU0
XMU2 FOLD S2 U1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMU0

.ends test_dac

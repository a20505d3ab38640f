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
XMB1A C1 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB1B C1 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB2A C2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB2B C2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB2C C2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB2D C2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Cell cascodes
XMC0 K0 IB C0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ half-size fingers keep the switched node small
XMC1 K1 IB C1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMC2 K2 IB C2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* Steering switches
XMS0 OUT S0 K0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width keeps OUT light
XMD0 VDD S0B K0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1 OUT S1 K1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1 VDD S1B K1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 OUT S2 K2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 40 uA drops under 40 mV at 0.8 V
XMD2 VDD S2B K2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends test_dac

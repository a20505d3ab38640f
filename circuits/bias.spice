* Receiver bias

.subckt bias IBIAS PDI PDIB IB_TIA IB_LA1 IB_LA2 IB_LA3 IB_CML IB_AZ IB_PK IB_DAC VDD VSS

* Reference diode
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 50 uA at 6 uA/um; long for matching
XMN0S IBIAS PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, only discharges the diode gate

* NMOS legs
XMN1 VP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 50 uA into the PMOS reference
XMN2 VPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA into the cascode bias diode

* Cascode bias
XMPB VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow diode leaves about 0.2 V across each source device

* PMOS reference
XMP0 X0 VP VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ two output units at 50 uA
XMC0 VP VPC X0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ cascoded like the outputs so their drains match

* Power down
XMP0S VP PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, holds the unbiased gate at VDD
XMPBS VPC PDIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, holds the unbiased gate at VDD

* Outputs
* Keep the output gates small: 50 uA must swing VP from VDD within a few ns of release.
* Each limiter leg carries 100 uA, because its stage's tail gate (up to 400 um of gate) must
* be charged within a few ns of release too; at 25 uA the last stage's took about 40 ns.
XMP1 X1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 25 uA at 4 uA/um
XMC1 IB_TIA VPC X1 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds the current for loads of 0.5 to 1.0 V
XMP2 X2 VP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ four units of XMP1, 100 uA
XMC2 IB_LA1 VPC X2 VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ four units of XMC1
XMP3 X3 VP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ four units of XMP1, 100 uA
XMC3 IB_LA2 VPC X3 VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ four units of XMC1
XMP4 X4 VP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ four units of XMP1, 100 uA
XMC4 IB_LA3 VPC X4 VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ four units of XMC1
XMP5 X5 VP VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMP1
XMC5 IB_CML VPC X5 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMC1
XMP6 X6 VP VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMP1
XMC6 IB_AZ VPC X6 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMC1
XMP7 X7 VP VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMP1
XMC7 IB_PK VPC X7 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMC1
XMP8 X8 VP VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMP1
XMC8 IB_DAC VPC X8 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMC1

.ends bias

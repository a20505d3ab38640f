* CML output buffer

.subckt cml_buffer INP INN OUTP OUTN IB VDD VSS

* Tail mirror
XMD IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 2 um finger takes the 25 uA reference
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=720 L=0.5 nf=360 ad=104 as=104 pd=824 ps=824 $ 360 fingers give 9 mA

* Switching pair
XMP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=150 L=0.15 nf=30 ad=21.75 as=21.75 pd=73.5 ps=73.5 $ wide enough to steer most of 9 mA from a 0.3 V input swing
XMN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=150 L=0.15 nf=30 ad=21.75 as=21.75 pd=73.5 ps=73.5 $ matches XMP

* Back-termination
XRP VDD OUTP sky130_fd_pr__res_generic_po w=10 l=10.4 $ 50 ohm
XRN VDD OUTN sky130_fd_pr__res_generic_po w=10 l=10.4 $ matches XRP

.ends cml_buffer

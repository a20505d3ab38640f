* Signal-level monitor

.subckt peak_detector INP INN MON REFMON IB VDD VSS

* Bias mirrors
XMD IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five 5 uA fingers take the 25 uA reference
XMTS SOURCE IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 10 uA peak pair tail
XMTR REFSOURCE IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ matches the peak pair tail
XMTP BP IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 20 uA into the PMOS reference
XMPD BP BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=4 ad=1.16 as=1.74 pd=6.32 ps=9.48 $ low Vt leaves room for the gain stage at 1.71 V

* Peak pair on the TIA outputs
XMSP VDD INP SOURCE VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion makes the source follow the higher gate; small to keep TOP lightly loaded
XMSN VDD INN SOURCE VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMSP

* Common mode of the TIA outputs
XRCP INP MID VSS sky130_fd_pr__res_high_po w=0.35 l=102 $ 100 kOhm, so the divider hardly loads the TIA
XRCN INN MID VSS sky130_fd_pr__res_high_po w=0.35 l=102 $ matches XRCP

* Reference pair at the common mode
XMRP VDD MID REFSOURCE VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the peak pair
XMRN VDD MID REFSOURCE VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMRP

* Averaging filters
XRFS SOURCE SOURCEF VSS sky130_fd_pr__res_high_po w=0.35 l=512 $ 500 kOhm with 1 pF gives 0.5 us
XRFR REFSOURCE REFSOURCEF VSS sky130_fd_pr__res_high_po w=0.35 l=512 $ matches XRFS
XCFS SOURCEF VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF at 2 fF/um2 for the 0.5 us average
XCFR REFSOURCEF VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ matches XCFS

* Gain stage, gain set by the load to degeneration ratio
* MON is taken on the reference side, which gains the current that the peak
* side loses as its gate rises, so MON - REFMON grows with the signal.
XMGS GS BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=8 ad=2.32 as=2.9 pd=12.64 ps=15.8 $ 40 uA
XMGR GR BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=8 ad=2.32 as=2.9 pd=12.64 ps=15.8 $ 40 uA
XRG GS GR VSS sky130_fd_pr__res_high_po w=0.69 l=3.21 $ 2 kOhm degeneration
XMIS REFMON SOURCEF GS VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=5.8 pd=24.64 ps=24.64 $ weak inversion for the largest gm at 40 uA
XMIR MON REFSOURCEF GR VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=5.8 pd=24.64 ps=24.64 $ matches XMIS
XRLS REFMON VSS VSS sky130_fd_pr__res_high_po w=0.69 l=33.6 $ 16 kOhm load
XRLR MON VSS VSS sky130_fd_pr__res_high_po w=0.69 l=33.6 $ matches XRLS

.ends peak_detector

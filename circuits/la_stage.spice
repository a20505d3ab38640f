* Limiting amplifier stage

.subckt la_stage INP INN OUTP OUTN IB VDD VSS pair=20 tail=60 rlength=2.3

* Tail mirror
XMD IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ four 4 um fingers take the 100 uA reference, so the tail gate is charged within a few ns of release
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W={4*tail} L=0.5 nf={tail} ad={0.58*tail} as={0.58*tail} pd={4.58*tail} ps={4.58*tail} $ 25 uA a finger; wide fingers keep Vdsat near 0.15 V

* Input pair
XMP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W={pair} L=0.15 nf={pair/5} ad={0.145*pair} as={0.145*pair} pd={0.29*pair+pair/5} ps={0.29*pair+pair/5} $ low Vt keeps the tail saturated at a 0.95 V input level
XMN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W={pair} L=0.15 nf={pair/5} ad={0.145*pair} as={0.145*pair} pd={0.29*pair+pair/5} ps={0.29*pair+pair/5} $ separate half for matching

* Loads
XRP VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l={rlength} $ sets gain and limited swing
XRN VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l={rlength} $ matches XRP

.ends la_stage

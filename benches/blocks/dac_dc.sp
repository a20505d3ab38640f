vth check
Vd d 0 0.6
Vg g 0 0.7
Vs s 0 0.25
XA1 d g s 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=1.45 pd=6 ps=6
XA2 d g s 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.25 nf=2 ad=1.45 as=1.45 pd=6 ps=6
XA3 d g s 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=1.45 pd=6 ps=6
XA4 d g s 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=1.45 pd=6 ps=6
XA5 d g s 0 sky130_fd_pr__nfet_01v8 W=10 L=0.25 nf=2 ad=1.45 as=1.45 pd=6 ps=6
.control
op
echo "v1 = $&@m.xa1.msky130_fd_pr__nfet_01v8_lvt[vth]"
echo "v2 = $&@m.xa2.msky130_fd_pr__nfet_01v8_lvt[vth]"
echo "v3 = $&@m.xa3.msky130_fd_pr__nfet_01v8_lvt[vth]"
echo "v4 = $&@m.xa4.msky130_fd_pr__nfet_01v8[vth]"
echo "v5 = $&@m.xa5.msky130_fd_pr__nfet_01v8[vth]"
echo "i1 = $&@m.xa1.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "i2 = $&@m.xa2.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "i3 = $&@m.xa3.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "i4 = $&@m.xa4.msky130_fd_pr__nfet_01v8[id]"
echo "i5 = $&@m.xa5.msky130_fd_pr__nfet_01v8[id]"
.endc
.end

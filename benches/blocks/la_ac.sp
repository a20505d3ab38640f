Limiting amplifier and CML buffer small signal
.include ../../circuits/la_stage.spice
.include ../../circuits/cml_buffer.spice

* Supply and bias
VDD VDD 0 {vdd}
IB1 VDD IB1 100u
IB2 VDD IB2 100u
IB3 VDD IB3 100u
IBC VDD IBC 25u

* TIA output level at zero light, from a dark TIA core at the corner
.include tia_level.inc
BCM CM 0 V = v(lvl_top)

* TIA stand-in, 600 ohm per side
VSP SP CM DC 0 AC 0.5
VSN SN CM DC 0 AC -0.5
RSP SP TOP 600
RSN SN TON 600

* Chain
X1 TOP TON A1P A1N IB1 VDD 0 la_stage pair=15 tail=60 rlength=4.2
X2 A1P A1N A2P A2N IB2 VDD 0 la_stage pair=30 tail=80 rlength=2.0
X3 A2P A2N LOP LON IB3 VDD 0 la_stage pair=80 tail=100 rlength=0.55
XC LOP LON OUTP OUTN IBC VDD 0 cml_buffer

* Auto-zero transconductor input
CAP LOP 0 20f
CAN LON 0 20f

* Line and pads
RL OUTP OUTN 100
CPP OUTP 0 200f
CPN OUTN 0 200f

.control
set num_threads=1
* Tail headroom of each stage
op
echo "tail1_v = $&v(X1.TAIL)"
echo "tail2_v = $&v(X2.TAIL)"
echo "tail3_v = $&v(X3.TAIL)"
echo "tailc_v = $&v(XC.TAIL)"

ac dec 40 1e6 2e10
let vin = v(SP) - v(SN)
let a1 = (v(A1P) - v(A1N)) / vin
let a2 = (v(A2P) - v(A2N)) / (v(A1P) - v(A1N))
let a3 = (v(LOP) - v(LON)) / (v(A2P) - v(A2N))
let la = (v(LOP) - v(LON)) / vin
let cml = (v(OUTP) - v(OUTN)) / (v(LOP) - v(LON))

* Input capacitance of stage 1 per side
let itop = (v(SP) - v(TOP)) / 600
let cin = imag(itop / v(TOP)) / (2 * pi * frequency) * 1e15
meas ac cin_ff find cin at=1e9

* Gains at 100 MHz
meas ac stage1_db find vdb(a1) at=100e6
meas ac stage2_db find vdb(a2) at=100e6
meas ac stage3_db find vdb(a3) at=100e6
meas ac la_gain_db find vdb(la) at=100e6
meas ac cml_gain_db find vdb(cml) at=100e6

* Bandwidths of the chain and of each stage
let edge = la_gain_db - 3
meas ac la_bw find frequency when vdb(la)=edge fall=1
let edge1 = stage1_db - 3
meas ac bw1 find frequency when vdb(a1)=edge1 fall=1
let edge2 = stage2_db - 3
meas ac bw2 find frequency when vdb(a2)=edge2 fall=1
let edge3 = stage3_db - 3
meas ac bw3 find frequency when vdb(a3)=edge3 fall=1
let la_bw_mhz = la_bw / 1e6
let stage1_bw_mhz = bw1 / 1e6
let stage2_bw_mhz = bw2 / 1e6
let stage3_bw_mhz = bw3 / 1e6
echo "la_bw_mhz = $&la_bw_mhz"
echo "stage1_bw_mhz = $&stage1_bw_mhz"
echo "stage2_bw_mhz = $&stage2_bw_mhz"
echo "stage3_bw_mhz = $&stage3_bw_mhz"
.endc
.end

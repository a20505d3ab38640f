Bias block output currents and power-down current

.include ../../circuits/bias.spice

* Supply and reference
VSUP vdd 0 {vdd}
IREF vdd ibias dc 50u pwl(0 0 20n 0 20.1n 50u)

* Power-down control through 50 ohm, 100 ps edges
VPD pdi_src 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
RPD pdi_src pdi 50
VPDB pdib_src 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
RPDB pdib_src pdib 50

* Loads at 0.7 V, each standing in for a receiving diode
VTIA tia 0 0.7
VLA1 la1 0 0.7
VLA2 la2 0 0.7
VLA3 la3 0 0.7
VCML cml 0 0.7
VAZ az 0 0.7
VPK pk 0 0.7
VDAC dac 0 0.7

XBIAS ibias pdi pdib tia la1 la2 la3 cml az pk dac vdd 0 bias

.control
set num_threads=1

op
let i_tia_ua = i(vtia)*1e6
let i_la1_ua = i(vla1)*1e6
let i_la2_ua = i(vla2)*1e6
let i_la3_ua = i(vla3)*1e6
let i_cml_ua = i(vcml)*1e6
let i_az_ua = i(vaz)*1e6
let i_pk_ua = i(vpk)*1e6
let i_dac_ua = i(vdac)*1e6
let isup_ua = -i(vsup)*1e6
print i_tia_ua i_la1_ua i_la2_ua i_la3_ua i_cml_ua i_az_ua i_pk_ua i_dac_ua isup_ua

* Sweep one load over the receiving diodes' range
dc vtia 0.5 1.0 0.5
meas dc i_tia_05_a find i(vtia) at=0.5
meas dc i_tia_10_a find i(vtia) at=1.0
let i_tia_05_ua = i_tia_05_a*1e6
let i_tia_10_ua = i_tia_10_a*1e6
print i_tia_05_ua i_tia_10_ua

* Power down with the reference stopped, then release at 20 ns
tran 20p 40n
meas tran isup_pd avg i(vsup) from=10n to=19n
let ipd_ua = -isup_pd*1e6
print ipd_ua
meas tran i_final find i(vtia) at=39n
let i_edge = i_final*0.98
meas tran settled_at when i(vtia)=i_edge cross=last from=20n
let bias_settle_ns = (settled_at-20n)*1e9
print bias_settle_ns
.endc

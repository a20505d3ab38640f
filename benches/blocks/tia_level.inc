* TIA output level

* Dark TIA core and its bias, whose TOP sets the stand-in's level at every corner
VLVLSUP lvl_vdd 0 {vdd}
ILVLREF lvl_vdd lvl_ibias 50u
XLVLBIAS lvl_ibias 0 lvl_vdd lvl_ib_tia lvl_ib1 lvl_ib2 lvl_ib3 lvl_ibc lvl_ibaz lvl_ibpk lvl_ibdac lvl_vdd 0 bias
VLVLSINK1 lvl_ib1 0 0.7
VLVLSINK2 lvl_ib2 0 0.7
VLVLSINK3 lvl_ib3 0 0.7
VLVLSINKC lvl_ibc 0 0.7
VLVLSINKAZ lvl_ibaz 0 0.7
VLVLSINKPK lvl_ibpk 0 0.7
VLVLSINKDAC lvl_ibdac 0 0.7

* Dark photodiode and its replica
VLVLPD lvl_vpd 0 3.3
CLVLPD lvl_vpd lvl_pda 250f
RLVLPD lvl_pda lvl_inp 15

* Sink gates at the standing level of a quarter-size replica at 2 uA
ILVLREP lvl_vdd lvl_vrep 2u
XLVLMREP lvl_vrep lvl_vrep lvl_grep 0 sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=3 ad=1.74 as=2.32 pd=12.58 ps=16.77
XLVLRREP1 lvl_grep lvl_grep2 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XLVLRREP2 lvl_grep2 lvl_grep3 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XLVLRREP3 lvl_grep3 lvl_grep4 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XLVLRREP4 lvl_grep4 lvl_krep 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
XLVLMREPS lvl_krep lvl_vdd 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

XLVLTIA lvl_inp lvl_inn lvl_top lvl_ton lvl_vrep lvl_vrep lvl_ib_tia 0 lvl_vdd lvl_vdd 0 tia_core
CLVLTOP lvl_top 0 35f
CLVLTON lvl_ton 0 35f

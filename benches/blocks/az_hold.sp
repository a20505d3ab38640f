AZ loop held gate against the replica level

.include ../harness.inc

* steady light, BRST pulsed from 20 to 70 ns, TEST_EN freezes the loop from 600 ns
.param iavg=0
iph vpd pda dc {iavg}
vpd_drive pd_drive 0 0
vbrst_drive brst_drive 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0)
vtest_en_drive test_en_drive 0 pwl(0 0 600n 0 600.1n {vdd})
vtest_clk_drive test_clk_drive 0 0
vcode0_drive code0_drive 0 0
vcode1_drive code1_drive 0 0
vcode2_drive code2_drive 0 0

.control
set num_threads=1
set worst_track = 0
set worst_brst = 0
set worst_hold = 0

* read the lower gate in track, 500 ns after BRST and 1.4 us into the hold, dark and at 500 uA
foreach level 0 500u
  alterparam iavg = $level
  reset
  save v(xdut.vgp) v(xdut.vgn) v(xdut.xaz.vref)
  * step at most 1 ns, as the gates are read at three instants
  option klu
  tran 0.2n 2u 0 1n
  let lower = (v(xdut.vgp) + v(xdut.vgn) - abs(v(xdut.vgp) - v(xdut.vgn)))/2
  let held = 1000*(lower - v(xdut.xaz.vref))
  meas tran track_mv find held at=15n
  meas tran brst_mv find held at=570n
  meas tran hold_mv find held at=2u
  echo "held gate at $level: track $&track_mv mV, after BRST $&brst_mv mV, in hold $&hold_mv mV"
  if abs(track_mv) > abs($worst_track)
    set worst_track = "$&track_mv"
  end
  if abs(brst_mv) > abs($worst_brst)
    set worst_brst = "$&brst_mv"
  end
  if abs(hold_mv) > abs($worst_hold)
    set worst_hold = "$&hold_mv"
  end
end

let track = abs($worst_track)
let brst = abs($worst_brst)
let hold = abs($worst_hold)
let later = (brst + hold + abs(brst - hold))/2
let worst = (track + later + abs(track - later))/2
echo "held_track_mv = $&track"
echo "held_brst_mv = $&brst"
echo "held_hold_mv = $&hold"
echo "held_gate_mv = $&worst"
.endc

.end

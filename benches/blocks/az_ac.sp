AZ loop transconductance and common-mode loop

.include ../../circuits/az_loop.spice

.param fast_level=0

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ib 25u

* controls through 100 ohm
vfast fast_drive 0 {fast_level*vdd}
vfastb fastb_drive 0 {(1 - fast_level)*vdd}
rfast fast_drive fast 100
rfastb fastb_drive fastb 100
vhold hold_drive 0 0
vholdb holdb_drive 0 {vdd}
rhold hold_drive hold 100
rholdb holdb_drive holdb 100
vpd pd_drive 0 0
vpdb pdb_drive 0 {vdd}
rpd pd_drive pdi 100
rpdb pdb_drive pdib 100

* LA output, differential drive at its common mode
vlop lop_drive 0 dc {vdd - 0.3} ac 0.5
vlon lon_drive 0 dc {vdd - 0.3} ac 0.5 180
rlop lop_drive lop 300
rlon lon_drive lon 300

* integrator nodes held at the replica level, currents read in the sense sources
evgp vgp_hold 0 xdut.vref 0 1
evgn vgn_hold 0 xdut.vref 0 1
vsensep vgp_hold vgp 0
vsensen vgn_hold vgn 0

* the TIA output at the supply, so the acquisition hold is off
vtop top 0 {vdd}
xdut lop lon top vgp vgn fast fastb hold holdb ib pdi pdib vdd 0 az_loop

* common-mode loop, both integrators tied and driven by a test current
ibias2 vdd ib2 25u
vtiep vg vgp2 0
vtien vg vgn2 0
itest 0 vg dc 0 ac 1
vlop2 lop2 0 {vdd - 0.3}
vlon2 lon2 0 {vdd - 0.3}
xcm lop2 lon2 top vgp2 vgn2 fast fastb hold holdb ib2 pdi pdib vdd 0 az_loop

.control
set num_threads=1

* transconductance and common-mode phase margin, in track and in fast
foreach level 0 1
  alterparam fast_level=$level
  reset
  ac dec 20 10 1g
  let gm_us = 1e6*mag(i(vsensep) - i(vsensen))
  meas ac gm_low find gm_us at=1k

  * loop gain from the node admittance, less the integrator capacitance read at 1 GHz
  let admittance = 1/v(vg)
  let omega = 2*pi*frequency
  let top = length(frequency) - 1
  let cnode = imag(admittance[top])/omega[top]
  let loopgain = (admittance - j(omega*cnode))/j(omega*cnode)
  let loopmag = mag(loopgain)
  let loopphase = 180*cph(loopgain)/pi
  meas ac f_cm when loopmag=1 fall=1
  meas ac phase_cm find loopphase when loopmag=1 fall=1
  let pm = 180 + phase_cm
  let f_cm_khz = f_cm/1000
  if $level = 0
    echo "gm_track_us = $&gm_low"
    echo "pm_cm_deg = $&pm"
    echo "f_cm_track_khz = $&f_cm_khz"
  else
    echo "gm_fast_us = $&gm_low"
    echo "pm_cm_fast_deg = $&pm"
    echo "f_cm_fast_khz = $&f_cm_khz"
  end
end
.endc

.end

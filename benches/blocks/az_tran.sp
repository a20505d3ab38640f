AZ loop acquisition and hold

.include ../../circuits/az_loop.spice
.include ../../build/stimuli/burst_data.inc

.param iavg=500u withdata=0 holdrun=0
.param tstart=20n

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ib 25u

* controls from the control logic through 100 ohm, 100 ps edges
vfast fast_drive 0 PWL(0 0 {tstart} 0 {tstart+0.1n} {vdd*(1 - holdrun)} {tstart+50n} {vdd*(1 - holdrun)} {tstart+50.1n} 0)
vfastb fastb_drive 0 PWL(0 {vdd} {tstart} {vdd} {tstart+0.1n} {vdd*holdrun} {tstart+50n} {vdd*holdrun} {tstart+50.1n} {vdd})
rfast fast_drive fast 100
rfastb fastb_drive fastb 100
vhold hold_drive 0 PWL(0 0 100n 0 100.1n {vdd*holdrun})
vholdb holdb_drive 0 PWL(0 {vdd} 100n {vdd} 100.1n {vdd*(1 - holdrun)})
rhold hold_drive hold 100
rholdb holdb_drive holdb 100
vpd pd_drive 0 0
vpdb pdb_drive 0 {vdd}
rpd pd_drive pdi 100
rpdb pdb_drive pdib 100

* photocurrent, a step at tstart with or without PRBS7 data
bphoto 0 iph I={time < tstart ? 0 : (withdata > 0.5 ? iavg - 50u + 100u*V(data) : iavg)}
rphoto iph 0 1

* injection sinks, kit devices at a TIA input held near 0.6 V
vinp inp 0 0.6
vinn inn 0 0.6
xsinkp inp vgp sinkp_source 0 sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=12 ad=3.48 as=4.06 pd=33.1 ps=38.6
xsinkn inn vgn sinkn_source 0 sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=12 ad=3.48 as=4.06 pd=33.1 ps=38.6
xdegp sinkp_source sinkp_switch 0 sky130_fd_pr__res_high_po w=5.7 l=2.2
xdegn sinkn_source sinkn_switch 0 sky130_fd_pr__res_high_po w=5.7 l=2.2
xcutp sinkp_switch pdib 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=1.74 as=2.32 pd=13.2 ps=17.6
xcutn sinkn_switch pdib 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=1.74 as=2.32 pd=13.2 ps=17.6

* TIA stand-in, 3 kOhm with a pole at 800 MHz
btia 0 tia I={-(V(iph) + i(vinp) - i(vinn))}
rtia tia 0 3k
ctia tia 0 66.3f

* LA stand-in, 0.3 V a side, gain 20, pole at 2 GHz, 300 ohm outputs
bla 0 la I={0.6*tanh(20*V(tia)/0.6)/1k}
rla la 0 1k
cla la 0 79.6f
blop lop_source 0 V={vdd - 0.3 + V(la)/2}
blon lon_source 0 V={vdd - 0.3 - V(la)/2}
rlop lop_source lop 300
rlon lon_source lon 300
clop lop 0 50f
clon lon 0 50f

* threshold error in uA
berr err 0 V={1e6*abs((time < tstart ? 0 : iavg) + i(vinp) - i(vinn))}

* TIA output stand-in for the acquisition hold: 1.2 V less the stand-in's error, held above 0.1 V
btop top 0 V={max(0.1, 1.2 + V(tia))}
xdut lop lon top vgp vgn fast fastb hold holdb ib pdi pdib vdd 0 az_loop

.control
set num_threads=1
save lop lon err vgp vgn

* acquire steps with FAST held 50 ns; the acquisition time is the last exit from a 10 % band
foreach case step500 step50 data500 data50
  strcmp high $case step500
  strcmp low $case step50
  strcmp datahigh $case data500
  if $high = 0 or $datahigh = 0
    alterparam iavg=500u
    let band = 50
  else
    alterparam iavg=50u
    let band = 5
  end
  if $high = 0 or $low = 0
    alterparam withdata=0
  else
    alterparam withdata=1
  end
  alterparam holdrun=0
  reset
  * step at most 20 ps, since the acquisition time is the last exit from a narrow band
  tran 10p 420n 0 20p
  let diff = v(lop) - v(lon)
  let outside = time*(v(err) gt band)
  let acq_s = vecmax(outside)
  meas tran offset_v avg diff from=170n to=271.6n
  meas tran final_v find diff at=420n
  let acq_ns = 1e9*(acq_s - 20e-9)
  let offset_mv = 1000*offset_v
  let final_mv = 1000*final_v
  echo "acq_ns_$case = $&acq_ns"
  echo "offset_mv_$case = $&offset_mv"
  echo "residual_mv_$case = $&final_mv"
end

* freeze at zero input and watch the integrators for 10 us
alterparam iavg=0
alterparam withdata=0
alterparam holdrun=1
reset
tran 1n 10.2u 0 10n
meas tran vgp_start find v(vgp) at=150n
meas tran vgp_end find v(vgp) at=10.15u
meas tran vgn_start find v(vgn) at=150n
meas tran vgn_end find v(vgn) at=10.15u
let droop_p = 1000*abs(vgp_end - vgp_start)
let droop_n = 1000*abs(vgn_end - vgn_start)
let droop_diff = 1000*abs(vgp_end - vgp_start - vgn_end + vgn_start)
let droop_mv = max(droop_p, droop_n)
echo "droop_mv = $&droop_mv"
echo "droop_diff_mv = $&droop_diff"
.endc

.end

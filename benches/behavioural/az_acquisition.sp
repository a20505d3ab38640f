AZ loop acquisition with data, behavioural design study outside CI

* supply of the study, which runs alone in ngspice
.param vdd=1.8

* burst cases
.param iprev=50u iavg=500u wake=0
.param tburst={wake > 0.5 ? 0 : 225.6n}

* sink model, square law with a weak-inversion tail
.param sink_n=1.5 sink_ut=0.02585 sink_vt=0.45 sink_beta=0.02 sink_rs=200
.param sink_is={2*sink_n*sink_beta*sink_ut*sink_ut}
.param sink_vg_standing={sink_vt + 2*sink_n*sink_ut*ln(exp(sqrt(8u/sink_is)) - 1) + 8u*sink_rs}
.param sink_vg_loaded={sink_vt + 2*sink_n*sink_ut*ln(exp(sqrt((iprev+8u)/sink_is)) - 1) + (iprev+8u)*sink_rs}

* loop numbers chosen for the transistor loop
* linear pair: 12 nA tail in track (0.15 uS a node), 1.2 uA in fast (15 uS)
* linear folding: 12 nA a side in track, 200 uA in fast, so the min-select
* pulls can lift both integrators from VSS after power-down
* dead-zone pair: 300 uA tail, 120 uA folding a side split into a push on
* its own node and a mirrored pull on the other, 60 uA each at the limited
* swing (120 uA a node in all), nothing within about 60 mV of balance
* fast currents decay as exp(-t/60 ns) after FAST falls
* integrators: 10 pF a side, parked at VSS in power-down
.param gm_ut=0.0388
.param tail_track=12n tail_fast=1.2u
.param big_fast=60u fold_ratio=0.4 big_switch=0.2
.param fold_track=12n fold_fast=200u
.param pull_swing=0.1
.param decay=60n
.param cint=10p
.param vpark=0

* fast control with its decay
vfast fast 0 PWL(0 1 50n 1 50.1n 0 {max(tburst, 100n)} 0 {max(tburst, 100n)+0.1n} {wake > 0.5 ? 0 : 1}
+ {max(tburst, 100n)+50n} {wake > 0.5 ? 0 : 1} {max(tburst, 100n)+50.1n} 0)
cgear gear 0 1p
bgear 0 gear I={V(fast) > 0.5 ? (1 - V(gear))*1m : -1p*V(gear)/decay}

* bias enable after power-down release
venable enable 0 PWL(0 {wake > 0.5 ? 0 : 1} 5n {wake > 0.5 ? 0 : 1} 20n 1)

* photocurrent, PRBS7 100 uApp on the burst level
.include ../../build/stimuli/burst_data.inc
bphoto photo 0 V={wake > 0.5 ? iavg : (time < 200n ? iprev : (time < tburst ? 0 : iavg))}
biph iph 0 V={V(photo) > 1u ? V(photo) - 50u + 100u*V(data) : 0}

* injection sinks, degenerated square law
bsinkp 0 sp I={V(enable) > 0.01 ? sink_is*ln(1 + exp((V(vgp) - V(sp) - sink_vt)/(2*sink_n*sink_ut)))^2 : 0}
rsinkp sp 0 {sink_rs}
bsinkn 0 sn I={V(enable) > 0.01 ? sink_is*ln(1 + exp((V(vgn) - V(sn) - sink_vt)/(2*sink_n*sink_ut)))^2 : 0}
rsinkn sn 0 {sink_rs}

* TIA, 3 kOhm with a pole at 800 MHz
btia 0 tia I={-V(enable)*(V(iph) - V(sp)/sink_rs + V(sn)/sink_rs)}
rtia tia 0 3k
ctia tia 0 66.3f

* limiting amplifier, 0.3 V a side, gain 20, pole at 2 GHz
bla 0 la I={V(enable)*0.6*tanh(20*V(tia)/0.6)/1k}
rla la 0 1k
cla la 0 79.6f
blop lop 0 V={vdd - 0.3 + V(la)/2}
blon lon 0 V={vdd - 0.3 - V(la)/2}

* transconductor, linear folded pair plus a folded pair with a dead zone
.func tail(gear) {tail_track + (tail_fast - tail_track)*gear}
.func fold(gear) {fold_track + (fold_fast - fold_track)*gear}
.func pushlin(vd, gear) {fold(gear) - tail(gear)/2*(1 + tanh(vd/(2*gm_ut)))}
.func pushbig(vd, gear) {max(0, big_fast*gear - big_fast*gear/fold_ratio/2*(1 + tanh(vd/big_switch)))}
bpushp pushp 0 V={V(enable)*(pushlin(V(lop) - V(lon), V(gear)) + pushbig(V(lop) - V(lon), V(gear)) - pushbig(V(lon) - V(lop), V(gear)))}
bpushn pushn 0 V={V(enable)*(pushlin(V(lon) - V(lop), V(gear)) + pushbig(V(lon) - V(lop), V(gear)) - pushbig(V(lop) - V(lon), V(gear)))}

* common mode, min-select pulls against the replica level
bpull pull 0 V={V(enable)*2*(fold_track + (fold_fast - fold_track)*V(gear))*(1 + tanh((min(V(vgp), V(vgn)) - sink_vg_standing)/pull_swing))/2}

* integrators with the output compliance of the folded stage
.func room(i, v) {i > 0 ? i*min(1, max(0, (vdd - 0.35 - v)/0.05)) : i*min(1, max(0, (v - 0.1)/0.05))}
bintp 0 vgp I={room(V(pushp) - V(pull), V(vgp))}
bintn 0 vgn I={room(V(pushn) - V(pull), V(vgn))}
cintp vgp 0 {cint}
cintn vgn 0 {cint}

* threshold error in uA
berr err 0 V={1e6*((time < tburst ? iprev : iavg) - V(sp)/sink_rs + V(sn)/sink_rs)}

.ic V(vgp)={wake > 0.5 ? vpark : (iprev > iavg ? sink_vg_loaded : sink_vg_standing)}
+ V(vgn)={wake > 0.5 ? vpark : sink_vg_standing} V(gear)=0

.control
set num_threads=1
save la err

* run each case, with the chosen decay and without one
foreach case up500 down50 wake500 wake50 up500_nodecay down50_nodecay
  strcmp up $case up500
  strcmp down $case down50
  strcmp high $case wake500
  strcmp low $case wake50
  strcmp upfast $case up500_nodecay
  alterparam decay=60n
  alterparam wake=0
  let start = 225.6e-9
  if $up = 0 or $upfast = 0
    alterparam iprev=50u
    alterparam iavg=500u
  else
    alterparam iprev=500u
    alterparam iavg=50u
  end
  if $upfast = 0 or $up <> 0 and $down <> 0 and $high <> 0 and $low <> 0
    alterparam decay=0.5n
  end
  if $high = 0
    alterparam iprev=500u
    alterparam iavg=500u
  end
  if $low = 0
    alterparam iprev=50u
    alterparam iavg=50u
  end
  if $high = 0 or $low = 0
    alterparam wake=1
    let start = 0
  end
  reset
  tran 20p 500n 0 20p uic

  let fall = start + 50e-9
  let open = start + 150e-9
  let close = open + 101.6e-9
  meas tran offset_v avg v(la) from=$&open to=$&close
  meas tran error_fall find v(err) at=$&fall
  meas tran error_open find v(err) at=$&open
  let offset_mv = 1000*offset_v
  echo "offset_mv_$case = $&offset_mv"
  echo "error_fall_ua_$case = $&error_fall"
  echo "error_held_ua_$case = $&error_open"
end
.endc

.end

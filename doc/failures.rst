Design failures
===============

Each entry is a failure met while the receiver was designed, with its cause and the fix that was made.
Figures are from the schematic, in the block benches of ``signoff/blocks.toml`` or the receiver benches of ``signoff/bourx.toml``, as each entry says.

Limiting amplifier, output buffer, monitor and injector
-------------------------------------------------------

CML buffer swing short at small input
   At 25 mVpp into the limiter the buffer gave 311 mVppd at tt (``la_tran``).
   A pair of W = 60 um could not steer 9 mA from the limiter's +-0.27 V. The pair was widened to W = 150 um.

First limiter tail near triode at ff_hot
   With 2 um tail fingers Vdsat was 0.216 V against 0.24 V of room (``la_ac``, ff_hot).
   The fingers were widened to 4 um, which brought Vdsat to 0.16 V.

Monitor response below its estimate
   The monitor gave about two thirds of the weak-inversion estimate (``pk_tran``, tt).
   The pair runs in moderate inversion with a slope factor near 1.5, and a longer channel made it worse because the current density rose.
   The pair was kept at L = 0.15 um and 10 uA, and the gain stage after it was raised.

Injector error with short cascodes
   Cascodes of L = 0.25 um gave a 2.7 to 3.5 % code error (``dac_dc``), because narrow short devices did not track the reference cascode.
   The cascodes were moved to L = 0.5 um with the reference's finger width, which holds the error within 1.3 %.

Bench vectors filled with a ramp
   The ``la_tran`` swings read negative, because ``vector(16)`` in ngspice fills with 0 to 15, not with zeros.
   The bench now starts from ``0 * vector(16)``.

Bench vectors lost between analyses
   ``dac_dc`` failed with "no such variable", because each ``op`` or ``ac`` starts a new plot and the earlier vectors drop out of scope.
   The bench now keeps its results in ``set`` variables.

Injector sinking from INP
   The first injector was an NMOS DAC that sank its code current from INP. That lifts TOP by the code current times Rf, about 0.28 V at code 7 at ss_cold, where the TIA load had only tens of millivolts of room, and its steered cells put 12.4 fF on INP at tt and 18.1 fF at ff_hot (``dac_dc``, 2026-12-20, schematic).
   The cells now steer into a cascoded PMOS mirror whose output drives INP, so the code current enters like photocurrent and moves TOP down, and INP sees only the drain of the mirror's output cascode, 2.6 to 4.9 fF in both states.

Folding mirror short of 70 uA at ss_cold
   A first mirror of standard-Vt W = 4 um, L = 0.5 um devices delivered only 35.6 uA at code 7 at ss_cold and 44 uA at tt (``dac_dc``, 2026-12-20, schematic copy).
   A standard-Vt PMOS needs 1.2 to 1.4 V of Vsg for 70 uA at ss_cold, so the fold node fell onto the NMOS cells. The mirror devices are W = 16 um, L = 0.25 um, which leaves the fold node at 0.50 V at code 7 and ss_cold.

Low-Vt folding mirror
   Low-Vt mirror devices need only 0.1 to 0.25 V of Vsg for 5 uA at ff_hot, so a gate at VDD would not hold them off, and with low-Vt cascodes the capacitance on OUT with no cell steered rose to 8 to 15 fF at ss_hot and 19 fF at ff_hot, with OUT at 0.8 V (``dac_dc``, 2026-12-20, schematic copy). The low-Vt cascode turned on from INP once INP rose above its gate plus Vt, which showed its source node on INP.
   Every mirror device is now standard-Vt, with the cascode gate from a standard-Vt diode. The current into INP with no cell steered is at most 11 pA (ff_hot) and the capacitance at most 4.9 fF (ss_hot).

TIA core and bias
-----------------

TIA load in triode at the slow corners
   The bandwidth fell to 566 MHz at ss_cold and 774 MHz at ss_hot (``tia_ac``).
   The input Vgs and the follower's Vgs with body effect put TOP at 1.59 V, which left 0.11 V across the PMOS load.
   Each follower was moved into its own p-well with its body on its source, the follower was widened, and the input device became low-Vt, which lowered TOP by about 0.1 V.

Transient stalled on the p-well diode
   ``tia_tran`` stopped with "Timestep too small" with the kit's ``pw2dn`` diode of about 50 fF on each follower's well; at 5 fF it ran, and an ideal 50 fF capacitor ran too.
   The diode model itself stalls the step control at this area. The junction is an estimated 50 fF capacitor from each follower output to VDD inside ``tia_core``, and the drawn core's extraction will replace it.

Slow wake of the follower sinks
   The TIA settled 31.8 ns after PD release (``tia_tran``), because the follower-sink mirror gates (about 0.9 pF) were charged by the 25 uA from IB.
   The mirror was moved to L = 0.25 um at half the width, and it now settles in 16.5 ns.

Slow bias outputs
   The bias outputs settled 11 to 12 ns after PD release (``bias_dc``), because 25 uA slewed the large PMOS output gates.
   A 50 uA reference leg and smaller outputs bring this to 4.5 ns.

Noise at ss_hot over the target
   ``tia_noise`` gave 205 to 214 nA at ss_hot against a 200 nA target, because the input device's gm was too low at 0.5 to 0.58 mA.
   More load current (0.6 mA in the PMOS and a 1.2 kohm resistor) gives 198 nA.

Follower bodies on one net
   A net-name slip put both followers' bodies on one floating net, which raised Zt by about 0.8 dB (``tia_ac``).
   Each body is now tied to its own source.

TIA output above 1.45 V at ss_cold
   ``tia_ac`` put TOP at 1.521 V at ss_cold with the idle sinks at their standing current of 8.2 uA, which left the PMOS load 35 mV above its Vdsat (2026-12-20, schematic).
   The low-Vt input device and follower both ran near 12 uA/um, and at -40 C their Vt is 0.65 to 0.67 V, so each Vgs was 0.74 to 0.75 V.
   The follower was widened to 192 um at 0.65 mA, which lowered TOP by about 55 mV. The load PMOS was narrowed to 32 um and its reference cut to 37 uA, so the load resistor carries most of the input current, which runs at 0.34 mA at ss_cold and 0.65 mA at tt. This lowered TOP by about 40 mV more, to 1.429 V, with 163 mV of load margin.
   The lower input current raises the noise at ss_hot from 198 to 208 nA (``tia_noise``), because the input devices now make about half of the noise power.
   The overload clamp across Rf was narrowed from 5 to 2 um, because its gate is on INP. This takes 10 to 12 fF off the input, and INP under 550 uA of overload rises from 1.08 to 1.32 V at ss_cold (``tia_tran``).

Peaking with the wide follower
   With the 192 um follower the transimpedance peaked by 1.9 to 2.1 dB at every corner, with 56 to 57 deg of loop margin (``tia_ac``, 2026-12-20, schematic).
   The follower's gate and its p-well junction load TOP and the Rf end, which brought the second pole of the loop closer to its crossover at a loop gain of about 18.
   The load resistor was shortened from 1.2 to 0.88 kohm, which lowers the loop gain to 15 to 17 and raises the pole at TOP. The peaking is now 0.33 to 0.74 dB and the margin 67.5 to 70.5 deg.

Auto-zero loop, first cut
-------------------------

BRST loop holding the data's last bits
   In ``benches/behavioural/az_acquisition.sp`` a loop whose fast currents stop when BRST falls held up to 39 uA of threshold error at 500 uA, because two equal bits pull the threshold toward a level.
   The fast currents now decay exponentially with a time constant of about 60 ns, which holds the error within about 21 mV over six burst phases.

Loaded integrator unable to come down
   With push-only outputs and the min-select, the loaded node could fall only through the common-mode loop, and the wake case held -48 uA (behavioural deck).
   Each output now pushes on its own node and pulls on the other.

Drift after BRST in the transistor loop
   The first transistor loop acquired 500 uA in about 45 ns, but the limiter output walked to the rail about 200 ns after BRST, giving 87 bit errors at 500 uA in ``burst`` at tt and offsets of -73 to -242 mV in ``az_tran``.
   Its push and pull chains decayed at different ratios once FAST fell, so both integrators sagged while the 0.15 uS track path could not correct them. The loop was rebuilt as a symmetrical transconductor, whose common-mode output is zero at every current, with a common-mode control that is switched by FAST and does not decay.

Dead zone lost at ss_cold
   The fast transconductance at the origin reached 805 uS at ss_cold (``az_ac``), which left 5 deg of phase margin in FAST at 500 uA (``stability``, tt).
   The clamp that formed the dead zone was referred to VDD through a high-Vt device, whose threshold rises at cold. The rebuilt loop forms the dead zone from resistor level shifts, and ``az_ac`` gives 13 to 31 uS at the four corners.

Integrator droop at ff_hot
   A frozen integrator drooped 146 mV in 10 us at ff_hot (``az_tran``), from the off-leakage of wide low-Vt PMOS cascodes at 85 C.
   The rebuilt loop cuts the output devices' supplies in HOLD. Its droop is still 2 mV at tt, from the parked low-Vt PMOS copies leaking through their biased cascodes, and this stays open.

Model bins of long devices
   The netlist failed to load, because pfet_01v8 takes L up to 20 um and pfet_01v8_lvt needs L of 0.35 um or more.
   Long devices are series stacks, and low-Vt PMOS devices use L = 0.35 um.

Title line read as a device
   A first line "AZ loop" in an included block file became an XSPICE device, because an included file has no title line.
   Every block file begins with a comment line.

Receiver benches and measurements
---------------------------------

Loop probe left driving
   In the ``stability`` bench the TIA half P at 500 uA read a loop gain of 0.85 and the wrong sign, because the auto-zero loop's 1 V injection source stayed on during the TIA runs and drove the loaded sink's gate.
   Each run now turns on only its own probe.

Eye taken at the edge of its opening
   The eye measure returned a sampling delay of 0 for a stream delayed by 0.3 ns, because every delay across the open eye gave the same height and the first one won (``tests/test_signal.py``).
   It now takes the middle of the widest-open run of delays.

Bench parameter not seen
   ``signoff`` refused the burst deck because it used iavg inside a B-source without braces.
   The deck writes ``{iavg}``, which is also what ngspice substitutes at parse time.

Loop margins in file-name order
   The ``stability`` post script read the loop gains in the order of their file names, so pm_deg came out with the BRST loops first, and it only counted eight files, so a renamed or extra loop gain would have been judged unread.
   It now reads the eight loops by name in the deck's order, fails on a missing or unknown one, and prints each loop's crossover_mhz in the same order as its pm_deg.

Release times computed twice
   The ``wake`` post script imported the stimulus generator and recomputed the PD release times from the bits, so it agreed with the deck only while both calls did.
   It now reads the release times from the parameter file that the deck includes, and a missing or garbled file fails the run.

Wake park taken from zero input
   The ``wake`` bench raised PD from the operating point at zero input, so the integrators never had to park from a loaded level, and the park after a 500 uA burst was not simulated.
   Each wake run now starts settled at 550 uA less iavg, holds PD for about 340 ns and prints park_vgp_mv and park_vgn_mv against the replica level just before release.
   On the second loop both integrators parked at -623 mV from the replica at tt and both levels of iavg (``wake``, 2026-12-20, schematic), because they were pulled to VSS while the replica sat at 0.66 V in power-down against 0.58 V in operation.
   The third loop parks both integrators on the replica through two long switches. In the sign-off run of 2026-12-21 VGN ends within 37 mV of the replica at every corner. VGP, parked from the 500 uA level before a wake into 50 uA, is still 126 mV (tt) to 240 mV (ss_hot) above it after the 340 ns of power-down, because the switches are small to keep their leakage low. The wake rows are met from there, and a longer power-down parks it further.

Park too slow after a burst at 500 uA
   In the sign-off run of 2026-12-21 (``wake``, extracted core) the park of about 340 ns left VGP 126 mV (tt) to 241 mV (ss_hot) above vref, and vref itself 23 to 81 mV above the level that a long power-down ends at.
   The switches of W = 0.42 um, L = 1 um discharged 10 pF with a time constant of about 300 ns. Wider switches alone do not fix it, because the loaded integrator's charge then lands on vref, and the replica drains the last of it with a time constant of C nUT / I, about 0.75 us for the 21 pF of both integrators and vref at 1 uA and tt.
   Attempt 1 widened the switches to W = 2 um, L = 0.15 um. At tt and 50 uA VGP came within 5 mV of vref 114 ns after PD rose, but vref was still 82 mV above its level 230 ns after PD rose, and both integrators with it. Attempt 2 scaled the replica's feed, device, degeneration and cut switch together to 4 and 8 uA, which keeps its level, and left vref 69 and 45 mV high 80 ns after PD rose at tt. Keeping VGN's switch small while VGP's was widened left VGN 18 to 32 mV above the level at release, because the small switch could not bring it back once vref had lifted it. These attempts were run in copies of the wake run, cut to the park, with KLU and a 40 ps step.
   The replica is now a full copy of the injection sink, with its 200 ohm degeneration and cut switch, fed about 6 uA, and both switches are W = 10 um, L = 0.15 um. WAKE_PARK_S is 100 ns, which places the releases 133.6 and 138.4 ns after PD rises. In the wake runs (2026-12-21, extracted core) VGP and VGN are within 5 mV of vref 22 ns (tt), 47 ns (ss_hot), 63 ns (ss_cold) and 15 ns (ff_hot) after PD rises at 50 uA, and within 14 ns at 500 uA, and park_vgp_mv and park_vgn_mv read 0.1 to 1.2 mV at every corner and level. When PD falls the switches move both integrators by -0.1 to -0.9 mV, within 0.3 mV of each other, and vref is back within 3 mV in 20 ns. The power-down current is 7.5 uA at tt and 14.2 uA at ff_hot (``powerdown``).
   The replica level itself is not back by release. vref, and both integrators with it, are still 12 to 50 mV above the level that a long power-down ends at, against 23 to 81 mV for vref in the design before, so a short power-down still does not end where a long one does. By the same time constant a resistor-fed replica would need about 20 uA, more than the power-down current allows, to bring 21 pF within 5 mV in 100 ns, so that would take amplifier gain in the park path, which is not done.
   The long-park wake offset, which starts from the power-down operating point, rose from 36.9 to 37.2 mV at ss_cold and 50 uA, and at ff_hot from 31.9 to 33.4 mV (50 uA) and from 25.1 to 27.4 mV (500 uA). In copies at ff_hot and 500 uA about 1.7 mV of that came from the replica and 0.6 mV from the switches. The stronger replica no longer sits 2.5 mV higher in power-down than in operation at ff_hot, and VGP no longer parks 1.5 mV above it, and the loop's residual after the gear decay depends on where the integrators start.

Block stand-ins keyed on the supply
   At the corner crossings the ``la_ac`` and ``pk_tran`` benches took their TIA output level from the supply alone, so slow and cold at 1.89 V was fed the fast and hot level of 0.95 V, where the TIA block gives 1.53 V (``tia_ac``), and the first limiter tail sat at 0.12 V.
   Their figures at the crossings therefore did not show those corners.
   The stand-in level of ``la_ac``, ``la_tran`` and ``pk_tran`` now comes from a dark TIA core with its bias at the same corner (``benches/blocks/tia_level.inc``).

Held-gate worst kept by sign
   ``az_hold`` compared each reading's magnitude with the signed value kept so far, so a later small positive reading could replace an earlier larger negative one and the printed worst could read low.
   It now compares magnitudes on both sides. A rerun at all four corners after the change gave the same figures, 2.4 to 3.9 mV (2026-12-21, schematic).

Plot script on the removed import
   ``doc/plots.py`` still took the wake release time from the stimulus generator through ``measure.bench``, which no longer imports it, so the wake plot failed.
   It now reads the release time with ``measure.bench.wake_releases``, the same reader as the wake post script.

Auto-zero loop, rebuilt
-----------------------

Offset during the decay from dead-zone loads
   After FAST the offset drifted by 150 mV in the first symmetrical cut (``az_tran``), because each shared load carried 60 uA of the dead-zone pairs at balance, so a few percent of push and pull mismatch was a common-mode error of microamperes.
   Only the outer half of each dead-zone pair now feeds a load; the other half goes to VDD.

No headroom for the dead-zone tails at ss_cold
   Low-Vt followers dropped 0.66 to 0.78 V with body effect, which left 0.10 V across the dead-zone tails at ss_cold.
   The level shift is now a resistor string straight from the limiter outputs, which sit on 240 ohm loads.

Limit cycle after FAST
   The limiter output kept swinging +-0.6 V well after FAST ended (``az_tran``), because 30 kohm of level shift and the pairs' gates delayed the 120 uA dead-zone path by about 4 ns.
   MIM bypass capacitors now sit across the shift resistors, and the dead-zone devices are smaller.

Integrators sagging during the decay
   Both integrators sagged as the fast currents decayed, first because low-Vt copies at different drain voltages mismatched by 15 to 28 %, then because the pull path's extra node lagged by about C nUT / tau.
   The copies are cascoded, the pull diode node is cut to about 20 fF, and a gear-sense inverter parks the fast mirrors once the gear has run down.

Cut supplies joining the integrators
   Cutting the fast mirrors' supplies made the drift worse, because the floating source node was shared by the VGP and VGN devices and joined the two integrators.
   The mirror gates are parked at the rails instead.

No acquisition after power-down
   In ``wake`` at tt both integrators stayed within 60 mV of VSS through the whole BRST pulse after release, so the receiver never acquired 500 uA.
   The fast common-mode copies hold about 1.1 pF of gate on ``pc``, which a 12.5 uA reference took about 100 ns to bring down from VDD. The ``pc`` and ``pb`` references now run at 100 and 50 uA, and the integrators then rise together within 20 ns of release.
   The differential push still did not start, because the push cascode gate (about 2 pF) was charged to VDD in power-down by its own diode and was fed only 1.6 uA, so it needed microseconds to return. A 1 Mohm divider now holds it at a quarter of VDD through power-down.
   With both fixes the loaded integrator rises at about 14 V/us once the bias is back, 20 ns after release, but it starts from VSS and needs about 0.9 V at 500 uA, so it reaches the level about 470 ns after release (``wake``, tt), against 150 ns. The idle integrator falls to VSS after BRST, because the track references (``pt``, about 3.5 pF fed 0.78 uA) also take microseconds to return. More dead-zone current, a park level nearer the standing level, and a faster track reference are the next steps. This stays open.

Integrators floating at ff_hot
   At ff_hot the operating point put both integrators at 1.45 V and both inputs at 0.1 V, so the TIA was dead at zero input (``ac``, ff_hot).
   The parked low-Vt PMOS copies of the fast path leaked more than the 12 nA push of the track common-mode stage can hold. The copies are now standard-Vt, which gives 70.4 dBohm and 1460 MHz at ff_hot. The idle integrator still sinks to 50 mV at ff_hot under load, because the low-Vt NMOS pull cascodes leak against the same 12 nA, and the offset there is 135 mV. This stays open.

Track loop without phase margin
   The auto-zero loop in track mode had 4 deg of margin at 500 uA and 38 deg at 50 uA (``stability``, tt), because the W = 2 um, L = 4 um track mirrors put their poles near 100 kHz at 3.5 nA, below the 214 kHz crossover.
   The track mirrors are now W = 1 um, L = 1 um, which gives 68 deg at 50 uA. At 500 uA the margin is still 5 deg with the crossover at 620 kHz, and the loop gain flattens at about 7 between 10 and 50 kHz, which points to a second, non-integrating path that is not found yet. This stays open.

Fast loop at the dead-zone edge
   In BRST at 500 uA the loop had 14 to 17 deg of margin at a 94 to 103 MHz crossover (``stability``, tt).
   The 200 uA common-mode pushes and pulls have no cascodes, so their output conductance differs between the loaded and the idle node and leaves a differential error of several microamperes, which parks the operating point on the dead-zone edge where the transconductance is several times too high. Cascoding them is the next step, and this stays open.

Auto-zero loop, third design
----------------------------

The third loop pulls both integrators from a small track pair and holds the lower gate at the replica level with a common push, and its fast path acts on VGP alone, because only INP carries photocurrent.
Its figures are from the schematic on 2026-12-21, at the bench and corner each entry names.

Operating point lost at the slow corners
   ``az_ac`` and ``stability`` at ss_cold, and ``az_ac`` at ss_hot, ended in "Transient op failed, timestep too small" with every node at NaN.
   Bisecting the loop traced it to the track tail, four W = 0.42 um, L = 20 um devices in series on IB. A single L = 14 um tail of 130 nA on IB, with the pulls a fourteenth of their mirror, converges at every corner.

Held gate high with a PMOS hold pair
   A PMOS pair on VGP, VGN and vref with one tail held the idle gate 19 to 21 mV above the replica at tt (receiver operating point), from the short pair's drain-voltage dependence. At L = 0.5 um it came within 2 mV, but in BRST at ss_cold its tail kept 7 mV of headroom and carried 2.6 uA of 125 uA, because a standard PMOS needs about 1 V of gate drive at the 0.6 V replica level.
   The hold now compares common-source NMOS copies of the replica sink, one on each gate and one on vref, with no tail.

Track pair in triode while geared
   In BRST the standard-Vt PMOS loads left the track pair 0.09 V across it at 9 uA (receiver operating point, tt), and ``az_ac`` read 6 uS at the origin.
   The loads that touch no integrator node are now low-Vt.

Fast mirrors leaking into VGP at ff_hot
   Attempt 1 on the offset row gave 468 mV at ff_hot (``offset``), and 11 of its 12 mismatch samples failed. With no current the fast mirror gates floated, and the geared tails' leakage reached VGP through them as 229 nA of push against 169 nA of pull.
   A gear sense now parks the fast mirrors at the rails once the geared tails are below about 2 uA, and attempt 2 gives 6.6 mV at ff_hot.

Track crossover too high
   The track loop crossed at 612 kHz at tt and 500 uA (``stability``), against 500 kHz. Pull copies of W = 0.5 um carried about twice their share of a W = 3.5 um diode, and a diode of seven fingers drawn like the pull still gave 646 kHz.
   The diode is now fourteen such fingers, which gives 239 kHz.

Mismatch offset at ff_hot
   Attempt 2 on the offset_mismatch row gave 41.1 mV at ff_hot sample 9 (``offset``).
   Attempt 3 enlarged the track pair to W = 4 um, L = 2 um, the low-Vt loads to W = 8 um, L = 1 um and the push copies to L = 2 um, which gives 22.3 mV at ff_hot and 19.8 to 24.8 mV at the other corners.

No phase margin in BRST from the dead zone's tail
   Attempt 1 on the stability row gave 11.6 deg, and -0.5 deg once the track path was resized, in BRST at 500 uA at tt, crossing near 31 MHz (``stability``). At balance the dead-zone pairs' outer halves still conduct, about 30 nA by estimate at tt and 0.9 uA measured at ff_hot, through mirrors of about 100 fF. Widening the dead zone cut the crossover from 31 to 7 MHz, so that slow path, not the linear pair, had set the loop gain.
   Attempt 2 widened the dead zone to 0.4 V (38.2 deg at ss_hot) and then 0.45 V (78.2 deg at ss_hot). In ``wake`` at tt and 500 uA the limiter's 0.5 V swing then drove only about 70 uA, and VGP stopped at 0.934 V against 0.970 V once the gear had run down.
   Attempt 3 kept the 0.3 V dead zone and subtracted 3 uA ahead of each fast NMOS diode. That gave 83.1 deg at ss_hot but -19.9 deg at ff_hot, because the low-Vt copies' output conductance lifted the outer current above the threshold. With 12 uA subtracted every loop gain has 61.8 deg or more at all four corners.

Gear sense tripping early
   With the sense device a tenth of a unit against a 0.5 uA load, the fast path was parked while its tails still carried about 50 uA, which shortened the acquisition in ``wake`` at tt and 500 uA.
   The sense device is now 2.5 units.

Wake offset at ss_cold
   Attempt 1 on the wake_offset row with 150 uA dead-zone tails gave 41.0 mV at ss_cold and 500 uA (``wake``), because VGP reached its level only about 150 ns after release, as the first window opened.
   Attempt 2 widened the tails to fifteen units, 220 uA at tt, which gives 28.3 mV there.

Wake offset after a long power-down at ss_cold
   The wake bench now also releases from the operating point in power-down with the burst's average light present, which is where a power-down of any length ends. There both integrators sit within 0.01 mV of the replica at ss_cold and within 1.6 mV at ff_hot. At ss_cold and 50 uA the offset from 150 ns on is 38.6 mV with BRST ending after the ones and 40.2 mV after the zeros, against 20.2 and 24.5 mV after the 340 ns park (``wake``, 2026-12-21, schematic), so the wake_offset row is missed there.
   The loaded integrator starts to rise only about 30 ns after release, once the TIA is back (about 24 ns) and the gear gate has charged, so the geared path has about 20 ns of BRST to lift VGP by about 86 mV and the decay must finish the acquisition. Once the gear has run down, the offset that it leaves stays (35.5 mV from 140 to 460 ns after release), so with limited data the loop has almost no restoring force and the figure depends on where the integrators started. After the short park VGN ends 27 mV above the replica, where the hold pushed it as it rose from its park, and the residual is about 20 mV.
   Attempt 1 kept the design and gave the figures above. Attempt 2, a gear source and unit of twice the width, which charge the gear gate sooner, gave 42.0 mV after the zeros in a copy. A gear discharge device of L = 20 um failed the operating point at ss_cold, as the long track tail's had.
   Attempt 3 lengthens the gear discharge device from L = 9.5 to 15 um, so the geared currents decay over about 95 ns instead of 60 ns, as estimated from the discharge current and the loop keeps its fast currents until the offset has been pulled in. On the extracted core (``wake``, 2026-12-21) the worst offset at ss_cold went from 40.7 mV at 50 uA to 36.9 mV, while 500 uA rose from 29.0 to 34.9 mV, and ff_hot at 50 uA rose from 29.3 to 32.9 mV. The burst bench at ss_cold and ff_hot and the held-gate bench kept their figures. This is taken into the design, and its margin is small.

The rows that the loop's rules bind stand as follows, each at its worst corner and level. Figures marked A are from the design before the dead-zone tails were widened, which changed only the geared path, and figures marked B from the design as committed.

=========================  ==========  =============================  ==========  =====
Row                        Bench       Corners and levels             Figure      Limit
=========================  ==========  =============================  ==========  =====
stability                  stability   every corner (B)               61.8 deg    45
offset                     offset      ff_hot (B), others (A)         5.2 mV      40
offset_mismatch            offset      ff_hot (B), others (A)         24.8 mV     40
wake_offset                wake        tt 50 and 500 uA (B)           13.2 mV     40
wake_offset                wake        ss_cold 50 and 500 uA (B)      34.3 mV     40
wake_offset                wake        ss_cold 50 uA, long park       36.9 mV     40
wake_amplitude             wake        tt and ss_cold (B)             1.7 %       10
receiver                   burst       ss_hot 50 uA (B)               492 mV      200
receiver                   burst       tt 50 and 500 uA (A)           445 mV      200
receiver_typical           burst       tt 50 and 500 uA (A)           0 errors    0
powerdown_current          powerdown   ff_hot and tt (B)              5.7 uA      20
az_hold_droop              az_tran     ff_hot (B)                     0.05 mV     1
az_held_gate               az_hold     every corner, A and B          3.9 mV      10
test_mode                  testmode    ss_cold (B)                    13.8 mV     3
=========================  ==========  =============================  ==========  =====

Auto-zero loop over a long burst
--------------------------------

The wake rows judge the first three 127-bit windows after release. The ``wake_long`` bench holds the burst for 2 us after a release from the power-down operating point and judges every window from 150 ns on, each taken less the pattern's own mean.

Offset drifting through a long burst
   On the loop as it stood, ``wake_long`` read 44.4 mV at ff_hot and 50 uA and 54.2 mV at 500 uA in the windows that end 2 us after release, still rising, against 40 mV (``signoff sim``, extracted core, 2026-12-22). A copy of the bench at tt and 500 uA was still rising at 2 us as well, while one at ss_cold held near 20 mV.
   With data the limited swing switches the track pair fully, so the pair balances the time that the limiter spends on each side, and a current error of one part in a hundred on VGP costs about 2.5 mV of mean. The pair's gain for the mean is then so low that the loop corrects almost nothing within microseconds, and VGP moves with whatever else reaches it.
   Two currents reached it. The hold pushed both integrators by what VGN lacked, so VGP followed every move of VGN, and VGN's held level moved by 5 to 7 mV after the 150 ns mark, because the hold's shortfall is the geared pull on VGN over the geared hold's gain, and both decay with the gear over about 2 us. Each millivolt of VGP is about 5 mV of mean. The unit copies that pulled VGP and VGN also had their drains 0.1 to 0.45 V apart, which put 2.7 % (50 uA) to 9 % (500 uA) between the two chains at ff_hot, from the copies' output conductance. These were found in copies of the receiver with VGP held by a source and every device current on VGP and VGN read over whole PRBS periods.
   Attempt 1, taken into the design: VGP now takes the LOP side as a pull and the LON side as a push of its own, through a unit copy and a PMOS mirror, and the hold acts on VGN alone, so its moves no longer reach VGP. The pull copy and the push copy each work into a cascode, so their drains sit at the same level (about 0.3 V) whatever VGP and VGN are. Without data the pair now splits its current within 0.2 % at ff_hot and 500 uA, against 10 % before (receiver operating point, with the diodes of fourteen units). With the mirror diodes of the next entry, ``make wake-long`` on the extracted core (2026-12-22) gives at most 35.4 mV at ff_hot and 50 uA, in the window that ends 518 ns after release, and at every corner and level the offset is level or falling from about 500 ns on, to 34.1 mV at 2 us there.
   What stays is the offset that the acquisition leaves when the gear runs down, 23 to 35 mV at ss_cold and ff_hot at 50 uA.

Track crossover up with the direct push
   With the LON side pushing VGP through its own mirror, the track loop crossed at 416 kHz at ss_cold and 500 uA (``stability``), against 273 kHz before, and the model's track-mode cutoff read 530.9 kHz there, over the stretch row's 500 kHz. The hold had passed the LON side on to VGP only below its own bandwidth, and the direct push passes all of it.
   The mirror diodes now have twenty units to each copy instead of fourteen, which gives 294 kHz and 375.8 kHz there and 244 kHz and 316.2 kHz at tt (``stability`` and ``model``, 2026-12-22).

Leaking switches on the track push
   The first cut of the push mirror read 48 mV of offset without data at ff_hot (receiver operating point), with the pair split 36 to 104 nA. Its two off switches, W = 1 um and L = 0.15 um PMOS devices, leaked about 10 nA into a diode that carries about 15 nA.
   The switches are now L = 1 um, and the offset at zero light is 0.46 mV there.

Loop break resonating below the band
   With the track push on VGP the ``stability`` bench read -274.8 deg for the track loop at ss_hot and 50 uA, against 85 deg at its 87 kHz crossover. The 1 GH choke of the loop break and the 10 pF integrator resonate at 1.6 Hz, and with the node's lower conductance the loop gain's phase at the sweep's first point was +45 deg, one step past the measurement's reference.
   The choke is now 1 TH, which moves the resonance to 0.05 Hz, below the sweep. At ss_hot and ss_cold every other loop's margin is the same with either choke.

Auto-zero loop in the first tens of nanoseconds
-----------------------------------------------

The wake rows average 127-bit windows from 150 ns after release, which dilutes the first 10 to 30 ns with settled data. The ``wake`` bench now also reads every 32-bit window that starts in the 127 bits from the mark, each less the same bits one PRBS7 period later and plus the balanced 127-bit mean centred there (row ``wake_offset_short``).

Offset out of the limit just after the mark
   On the loop as it stood, with 0.2 pF on the IBIAS pin, the short windows read 51.1 mV at ss_hot and 500 uA, 43.0 mV at ss_cold and 500 uA and 41.0 mV at ss_cold and 50 uA, against 40 mV, while the 127-bit windows read at most 38.2 mV (``signoff sim``, every corner, extracted core, 2026-12-22). The worst windows started 160 to 165 ns after release at every corner.
   With data the dead-zone pairs switch on every bit, so while the gear decays the fast path is the loop, and the offset followed the fast path's null and its tracking of the pattern. The fast push mirror (W = 10 um, L = 0.3 um) ran its diode at up to 1.36 V against 0.7 V on VGP at ss_cold, and its NMOS copies (L = 0.5 um) sat at drains from 0.35 to 1 V, so the push and the pull differed by several percent and the null moved with the gear. A copy with an ideal push mirror read 20 mV less at ss_cold and 500 uA. At ss_hot the gear still carried about a third of its current at 150 ns, and the loop followed the zero-rich bits that fall 140 to 160 ns after release, which the window one period later no longer saw. At ss_cold the gear gate, about 0.6 pF of geared tails, rose on 25 uA until 30 ns after release.
   These were found in single wake runs of copies of the receiver, with the integrators, the gear gate and the fast mirror nodes saved. The figures of each attempt below are the worst short window in the runs at ss_cold, ss_hot and ff_hot that had missed or come nearest, extracted core, 2026-12-22.
   Attempt 1: fast mirrors sized for matching (NMOS W = 12 um, L = 1 um, push mirror W = 40 um, L = 0.6 um). ss_cold read 27.7 mV (500 uA) and 32.4 mV (50 uA), but ss_hot at 500 uA still 49.8 mV.
   Attempt 2: as 1, with twice the gear discharge (L = 7.5 um). Met at every corner, at worst 38.1 mV at ss_hot and 500 uA and 36.8 mV at ss_cold and 50 uA.
   Attempt 3: as 2, with twice the gear source, so the gear gate is up 20 ns after release instead of 27. ss_cold at 50 uA fell to 23.3 mV, but ss_hot at 500 uA rose to 41.3 mV.
   Attempt 4, taken into the design: as 3, with 2.5 times the old gear discharge (L = 6 um), a decay of about 45 ns. At worst 32.7 mV at ff_hot and 500 uA, where the window at the mark holds the fast path's null frozen as the gear dies. With three times the discharge (L = 5 um) that window read 41.2 mV.

No wake with 2 pF on IBIAS
   With the IBIAS pin at 2 pF the receiver did not wake at ss_cold (546 mV at 500 uA), while 1 pF held the wake rows at every corner (``signoff sim signoff/bourx.toml wake --at cibias=...``, 2026-12-22, extracted core). The pin then charges so slowly that the bias, and with it the gear, comes up after most of BRST has passed, and without the gear the loop cannot lift the loaded gate.
   Not mended in the circuit. The datasheet limits the pin to 1 pF, and the benches carry 0.2 pF.

Wake offset with mismatch
   ``make wake-mismatch`` (six fixed-seed samples at ss_cold and ff_hot, 50 and 500 uA, extracted core, 2026-12-22) reads at most 65.7 mV at ss_cold and 500 uA, with 6 of 24 samples over 40 mV. The same run on the loop before the four attempts above read 72.5 mV, with 11 of 24 over.
   The worst samples hold about -60 mV from the mark to the end of the run and grow as the gear fades, which points at the track pair's null rather than the acquisition. With data the track pair switches fully, and its null is where the pull and push chains, unit copies of a few nanoamperes in weak inversion, carry equal charge, so mirror mismatch moves it by about a quarter of the limited swing per unit of ratio error. This was not isolated sample by sample.
   Not yet mended. A track pair that senses low-pass filtered limiter outputs, in its linear range, would turn the same ratio error into about nUT per unit. The row ``wake_offset_mismatch`` stays in ``signoff/pending``.

Wake offset at other release points
   The ``wake_point`` bench releases PD from the power-down operating point at the start of a chosen bit of the data. Released at bit 41 at 500 uA, the worst 32-bit window read 58.6 mV at ss_hot and 56.1 mV at ff_hot on the loop above (``signoff sim``, extracted core, 2026-12-22), while the wake bench's own two release points held.
   Two causes were found in single runs of copies of the receiver with the gear gate, the limiter and bias nodes saved (ss_hot, bit 41). The last limiter stage's tail gate, 400 um of gate fed 25 uA, came up about 45 ns after release, so the slew of VGP began 36 ns after release and ended 22 ns after BRST, and the decaying gear finished the acquisition. After that the geared dead-zone path, a relay with data, followed the bits: in the 1/t part of the decay its tails carried about 286 times the shape diode's current, so at 150 ns the loop weighed only about the last 20 bits, and VGP moved by 10 mV between 160 and 200 ns.
   The attempts below were single runs of copies at 500 uA unless said, extracted core, 2026-12-22, with the worst 32-bit window of each.
   Attempt 1: the shape diode four times wider (W = 1.68 um), so the tails copy a quarter of the current. ff_hot at bit 41 read 9.2 mV, but the acquisition no longer ended in time: 162.5 mV at ss_hot and 42.1 mV at tt.
   Attempt 2, taken into the design in part: the limiter legs of the bias at 100 uA into four-finger tail diodes, so every tail gate is up within a few ns of the bias. With the 1.68 um shape diode, bit 41 read 8.8 to 15.0 mV at ss_hot, ff_hot and tt, but ss_cold read 66.1 mV, ss_cold with 1 pF on IBIAS did not wake (546 mV at bit 10), and ss_hot at bit 89 read -57.1 mV. With 1.0 um, ss_cold with 1 pF read 73.0 mV and ss_hot at bit 89 -43.4 mV.
   Attempt 3, taken into the design: an acquisition hold that keeps the gear at full while TOP sits low. With a 1.26 um shape diode ss_cold with 1 pF read 14.4 mV, but eight release points at ss_hot and ff_hot still read down to -50.3 mV (ss_hot, bit 89), and with 0.84 um down to -48.8 mV (ff_hot, bit 57). Ending the gear at once below 20 uA in the tails froze the loop earlier and read worse (-61.7 mV at ss_hot, bit 89).
   Attempt 4: the fast push copy at 0.9 of its diode (W = 36 um), which moves the null with data by about +20 mV. Four points at ss_hot and ff_hot read within 31 mV, but in ``make wake-points`` ss_cold at bit 41 read 48.3 mV and tt at 50 uA and bit 73 56.5 mV, where the acquisition had not ended.
   Attempt 5, taken into the design: a 0.84 um shape diode and the push copy at 0.95 (W = 38 um). The copies at bits 41, 73 and 89 read 17.9 to 33.6 mV at ss_cold, ss_hot, ff_hot and tt at 50 uA. ``make wake-points`` gives every corner, level and release point, in *Wake at every release point*.
   Attempt 6, taken into the design: the CI run of that design (``bash .ci/run`` on a clean clone of f40679b, 2026-12-22) gave no wake value at ss_hot and 50 uA, because the settled burst's operating point failed in gmin and source stepping; with the acquisition hold's gate tied to VDD in a copy it was found, so the hold's switch on TOP makes it hard. The wake benches now allow 500 Newton iterations a gmin step and put 1e15 ohm from every node to ground (``benches/wake_op.inc``); without the shunt the wake bench at tt, ff_hot and ss_cold gave the same figures within 0.001 mV. The same run found the planted fault ``crossed_integrator`` no longer applying, because the loop's instance line had gained TOP; the patch now carries it. The wake bench then read 52.7 mV at ss_cold and 50 uA, where it had held at 36.9 mV: the gear ended before VGP had finished its acquisition. With the shape diode at 0.42, 0.63 and 0.84 um the wake rows read at worst 28.6, 38.3 and 52.7 mV, and the worst 32-bit window at bit 41 (ss_hot and ff_hot, 500 uA) 50.4, 44.1 and 24.9 mV (``signoff sim`` of 2026-12-22 on copies of the receiver, extracted core, other blocks schematic). A small copy of the INP sink on VGP that speeds the decay at high light (W = 0.42 um, L = 8 to 16 um) kept ss_cold at 50 uA within 35 mV but read 45 to 55 mV at ss_hot and ff_hot and 500 uA in the wake bench. The shape diode is now 0.63 um; the bit 41 window at ss_hot is the miss that stands.

Wake at ss_cold and 500 uA, released at bit 9
   Released at the start of bit 9 at ss_cold and 500 uA, the worst 32-bit window read 43.5 mV (``signoff sim`` of 2026-12-22 on 3fdf1a3, extracted core, other blocks schematic). The loop before the acquisition repair (e511083) was reported to hold the same release at 36.3 mV; that run was not repeated here. CI released only at bit 41 at ss_hot and ff_hot, and ``make wake-points`` had listed the case without a comparison or an attempt. CI now runs it (rows ``wake_point_cold_offset``, ``wake_point_cold_amplitude`` and ``wake_point_cold_offset_short``).
   A copy of the receiver with the fast push and pull currents saved (``signoff sim``, 2026-12-22, extracted core, other blocks schematic) showed VGP at 1.030 V 60 to 80 ns after release, pulled to 1.008 V at 110 to 130 ns while the geared path still carried 5 to 25 uA and followed the bits, and 5 mV short of its level at 465 ns when the windows begin. Two sizes of the repair each lowered that level: with the push copy at 1.0 of its diode the window read 36.4 mV, and with the shape diode at 0.84 um 34.5 mV, but the first read 53.2 and 46.0 mV at bit 41 at ss_hot and ff_hot, and the second 52.7 mV in the wake bench at ss_cold and 50 uA. A DC run of the loop's schematic alone, with its nodes held at each corner's levels, gave push over pull of 0.88 at ss_cold, 0.90 at ss_hot and 0.93 at ff_hot at mid gear, with the push diode's drain at 0.48 V at ss_cold against 1.017 V on its copy's.
   The attempts below are single ``signoff sim`` runs of copies of the receiver at 500 uA (2026-12-22, extracted core, other blocks schematic), with the worst 32-bit window at bit 9 at ss_cold and at bit 41 at ss_hot and ff_hot, against 43.4, 44.3 and 36.2 mV before.
   Attempt 1: a cascode with its gate at VSS under the push diode, so the diode's drain sits a VSG above VSS; push over pull then moves by 2 % between ss_cold and ff_hot at mid gear, against 4.5 %. With the push copy at 37, 38 and 40 um the three cases read 42.2, 40.3 and 34.5 mV; 38.5, 45.4 and 39.3 mV; 31.6, 54.5 and 49.3 mV. The copy's ratio trades ss_cold against the hot corners, and no size held all three.
   Attempt 2: the gear at a third of its current while BRST alone is high, and at full only in the acquisition hold, with a 0.84 um shape diode. The three cases read 38.5, 24.5 and 12.0 mV, but the wake bench at ss_cold and 50 uA read 92 mV (77 mV with the gear at half): at 50 uA TOP never sits low, and the acquisition needs the full gear while BRST is high.
   Attempt 3, taken into the design with attempt 1 at 37 um: a second shape diode (W = 0.42 um, L = 1 um) that joins the first only while a 1/96 copy of the INP sink carries more than 2.6 uA, so at 500 uA the tails copy about 115 times the 1/t current instead of 190, and at 50 uA the decay is as before. The three cases read 20.7, 7.3 and 11.3 mV; the wake bench read 36.9 mV at ss_cold and 50 uA, against 38.3 mV, and 39.1 mV in the worst 32-bit window at ff_hot and 500 uA, against 34.5 mV on the loop before (both ``signoff sim`` on copies, extracted core, other blocks schematic). Without attempt 1 the three cases read 20.8, 8.5 and 10.3 mV, and the wake bench 39.5 mV at ff_hot and 500 uA. The faster decay at high light leaves the fast path's null at a lower gear, where push over pull is 0.96 at ff_hot.
   The sign-off run (``bash .ci/run`` on a clean clone of 82b176d, 2026-12-22, extracted core) meets every row: the release at bit 9 at ss_cold reads 23.6 mV in the worst 32-bit window, bit 41 reads 8.6 and 11.3 mV at ss_hot and ff_hot, and the wake bench's worst window 38.9 mV at ff_hot and 500 uA. ``make wake-points`` on the same design holds all 64 releases with 0.2 pF on IBIAS, at worst 39.3 mV in the worst 32-bit window (ff_hot, 500 uA, bit 89), against 3 misses before. With 1 pF, 3 of 32 miss: ss_hot at bit 9 and ff_hot at bit 73, both at 500 uA, at 40.6 and 40.4 mV in the worst 32-bit window, and ss_cold at 50 uA and bit 73 at 40.1 mV in the 127-bit windows, against 4 misses up to 48.9 mV before. ``make wake-mismatch`` misses in 5 of 24 samples, at worst 56.7 mV, against 6 of 24 and 58.0 mV; the added devices draw other mismatch for each seed, so the samples do not pair with the earlier run's. Those rows stay in ``signoff/pending``.

Light mark of the gear decay over mismatch
   The 1/96 copy of the INP sink against 2.6 uA marks a sink of 380 to 440 uA at the four corners, and 385 to 534 uA (mean 447 uA, sigma 36 uA) over 40 mismatch samples at ss_cold (DC runs of the sink, the copy and the reference, 2026-12-22, schematic). In a sample whose mark lies above 500 uA the second shape diode stays off at 500 uA, and the decay there is that of the loop before the mend above; the release points were not simulated with mismatch.
   Attempt 1: a 1/24 copy against 8.4 uA (bbdd122), which marks 245 to 265 uA at the corners and 229 to 302 uA over 40 samples at each of ss_cold and ff_hot (DC runs, schematic). In its sign-off run (``bash .ci/run`` on a clean clone of bbdd122, extracted core) the wake bench's operating point of the settled 500 uA burst failed in gmin and source stepping at tt and ss_cold at 50 uA, so two of the four releases gave no value there; the bit 9 release at ss_cold read 16.8 mV.
   Attempt 2: a nodeset of the mark's nodes at the high-light state in the wake benches (dba6999). It found that point, but in the sign-off run of dba6999 (extracted core) the settled 50 uA point then failed at tt and 500 uA. A nodeset chosen by the bench's state found, in ngspice operating points of the bench's deck at ss_cold and 50 uA (extracted core), a point with VGP at 1.66 V for one data phase, which is not the receiver's.
   Not mended. Both were reverted, and the design keeps the 1/96 copy of 82b176d, whose sign-off run met every row. A mark with the wider copy needs an operating point that the solver finds unaided, for example a comparator whose output does not drive a second high-gain stage.

Wake at ff_hot and 500 uA, released between bits 73 and 89
   The second gear shape diode of the mend above joins at 500 uA at every corner, not only at ss_cold. At ff_hot, 500 uA and 0.2 pF on IBIAS, releases at every second bit from 73 to 89 read 38.9, 39.5, 40.0, 40.3, 40.7, 40.7, 40.3, 39.8 and 39.3 mV in the worst 32-bit window, all negative, in windows that begin 233 to 252 ns after release, by which time VGP has stopped moving (``signoff sim`` of 2026-12-23 on 4576566, extracted core, other blocks schematic). ``make wake-points`` had released only at bits 73 and 89 there. With the diode's switch held off in a copy, bit 81 read 22.9 mV. With 1 pF on IBIAS, ss_hot at bits 9 and 10 read 40.6 and 40.1 mV, both worst in the first window from 150 ns. CI now releases at bit 81 at ff_hot (the ``wake_point_hot`` rows), and ``make wake-points`` at bits 10, 77, 81 and 85 with 0.2 pF and at bit 10 with 1 pF, at every corner and 500 uA.
   The attempts below are ``signoff sim`` runs of copies of the receiver at 500 uA (2026-12-23, extracted core, other blocks schematic). Each was run, and is given in the worst 32-bit window, at ff_hot with 0.2 pF at bits 77, 81 and 85 (40.0, 40.7 and 40.3 mV on the design, runs above), ff_hot with 1 pF at bit 73 (40.4 mV), ss_hot with 1 pF at bits 9 and 10 (40.6 and 40.1 mV), ss_cold with 0.2 pF at bits 9, 10, 25 and 41 (23.6, 24.8, 38.0 and 30.2 mV), ss_cold with 1 pF at bit 9 (39.7 mV) and tt at bit 89 (35.5 mV). The design's figures at bits 9 at ss_cold, 73 with 1 pF, 25, 41 and 89 are from the sign-off run and ``make wake-points`` of 2026-12-22 on 82b176d, the others from the runs above.
   Attempt 1: the second diode longer, L = 2 um and L = 3 um. The ff_hot cases read 35.6 to 37.7 and 31.7 to 34.9 mV, and ss_hot with 1 pF 39.8 and 38.0 mV at bit 9. But ss_cold with 1 pF at bit 9, worst in its first window, read 42.8 and 44.6 mV.
   Attempt 2: the fast push copy at 36 um, 0.9 of its diode, with the diode as it is. The ff_hot cases read 34.4 to 34.9 mV, but ss_hot with 1 pF read 44.7 mV at bits 9 and 10, ss_cold with 1 pF at bit 9 44.7 mV, and ss_cold at bit 25 42.0 mV.
   Attempt 3: the second diode low-Vt (W = 0.42 um, L = 10 um and 12 um). In DC runs of the diodes alone (a scratch deck, not committed), the L = 12 um device carries 0.80, 0.46 and 0.55 of the first diode's current at ss_cold, ss_hot and ff_hot with 0.1 uA in the first diode, and 0.47, 0.31 and 0.37 with 0.3 uA, where the present diode carries 0.72 to 0.77 at every corner. The ff_hot cases read 31.1 to 34.8 and 28.8 to 32.7 mV, and ss_hot with 1 pF 37.3 and 36.0 mV. But at 0.3 uA and more, earlier in the decay, the low-Vt diode is weaker at ss_cold too, and ss_cold with 1 pF at bit 9 read 43.2 and 43.9 mV, and ss_cold at bit 25 40.04 and 39.0 mV.
   In every attempt ss_cold with 0.2 pF at bits 9 and 10 held (27.4 to 36.2 mV), and tt at bit 89 (27.7 to 32.5 mV).
   Not mended. Each attempt held the ff_hot cases and lost the release at ss_cold with 1 pF at bit 9, which holds at 39.7 mV on the design, and attempts 1 and 3 also held ss_hot with 1 pF; the cases lost by the design miss by at most 0.7 mV; both are the same wake row at corners where it binds, and the loop before the second diode missed the ss_cold release at bit 9 with 0.2 pF by more (43.5 mV). The release at bit 10 at ss_cold with 1 pF, first run in ``make wake-points`` after the attempts (run of 2026-12-23 on a8c3ebb, extracted core, other blocks schematic), misses at 41.4 mV on the design as it is, and was not run in the attempts. The design keeps the loop of 82b176d, and the lost cases stand in ``signoff/pending`` as unmet.

Failures of the first sign-off run
----------------------------------

These were met in the sign-off run of 2026-12-20 on the second loop, and their causes were found afterwards in copies of the receiver.

Receiver bandwidth at ss_cold
   The whole receiver gave 478 MHz at ss_cold (``ac``), where the TIA block bench gave 1225 MHz at the same corner.
   The second loop held both integrators about 55 mV above the replica level, so each idle sink carried 32.6 uA instead of about 8 uA. Through Rf that lifted TOP to 1.61 V and put the PMOS load into triode.
   The third loop holds the lower gate at the replica level, and the TIA was moved to a lower TOP. The receiver gives 1115 MHz and TOP at 1.42 V at ss_cold (``ac``, 2026-12-21, schematic).

Monitor steps at the slow corners
   The smallest monitor step was -0.002 mV at ss_cold and 0.46 mV at ss_hot (``testmode``).
   After BRST the second loop left each idle sink near 76 uA, HOLD froze that level, and the injector, which then sank its current from INP, lifted TOP further into the load's triode region.
   The injector now drives its current into INP through a PMOS mirror, and the third loop holds the idle gate at the replica level in hold. The smallest step is 16.0 mV at ss_cold (``testmode``, 2026-12-21, schematic).

Eye at ss_hot and 50 uA
   ``burst`` gave 88 bit errors and an eye of -46.5 mV at ss_hot and 50 uA, after a first burst at 500 uA.
   The cause was not isolated in the second loop. That loop lacked phase margin in BRST at 500 uA (5 deg at tt) and lifted TOP through the idle sinks at ss_hot, and it was replaced as a whole.
   The third loop gives 0 errors and 492 mV there (``burst``, 2026-12-21, schematic).

Power-down current
   ``powerdown`` read 666 uA at ff_hot, dark and lit alike, against the 20 uA stretch row.
   Six park switches in the second loop pulled diode-connected gates toward VDD against their own diodes, and its pull supply switch stayed on because HOLDB is high in power-down.
   The third loop parks both integrators on the replica level through two long switches and fights no diode. It draws 5.7 uA at ff_hot (``powerdown``, 2026-12-21, schematic).

Drawn TIA core
--------------

The core is drawn by ``layout/tia_core.py`` and checked with ``signoff run signoff/tia_core.toml --only drawn``. These failures were met on 2026-12-21 while the script was written.

Cascode sources shorted to TOP
   The first extraction merged DP into TOP, and netgen reported DP and DN unmatched with two extra source/drain terminals on TOP.
   The follower's gate track and the input row's DP track lay 0.1 um apart and overlapped in the trunk channel, because each set of tracks was checked only against itself.
   The script now checks every wire against every other net's wires before it writes the GDS, and the trunks of the nets that enter from the tubs sit outside those that only the centre rows use.

Replica capacitor top plate open
   LVS found INN without the capacitor's top plate.
   The via3 array over the capacitor was placed with the x positions on both axes, so the cuts landed far from the plate. The array now takes its rows from the plate's own y range.

Metal slivers between dummy strips
   Magic and KLayout reported met1.2 between a sink dummy's source, drain and gate strips, 0.11 um apart beside the L = 0.5 um gate.
   The strips of a dummy all carry VSS and run to the same track, so they are now covered by one met1 plate from the gate contact to the track.

Vias closer than their spacing
   KLayout reported via.2 and via.1a_b where a tap's own vias and the terminal vias on the same track overlapped, and where three dummy strips ended 0.255 um apart.
   A via is now skipped where a strip of the same net already has one within 0.32 um, since those strips overlap on met1, and a tap's vias keep 0.5 um from every terminal via.

Tap contacts at the strip ends
   li.5 failed at the ends of the tap strips, where the centred contact row left less than 0.08 um of li beyond the last contact.
   The tap contacts now start 0.12 um inside the tap.

Simulation budget
-----------------

The plan budgets ``bash .ci/run`` at 120 CPU-minutes, with no single ngspice process over 8 minutes. These were met on 2026-12-21 while each bench's step and solver were chosen, on the receiver benches with the drawn TIA core's extraction and the other blocks as schematics. The CPU times are from this machine, an 8-core guest shared with other jobs at a load of about 6, and vary by about 30 % with that load. The steps, the solvers and every figure before and after are given in *Simulation budget*.

Wake run over 8 minutes
   A wake run, five transients in one ngspice process, took 17.7 to 20.8 CPU-minutes at a 20 ps step, and with KLU and a 30 ps step it takes 13.2 to 15.6 minutes (``wake``, every corner and level).
   Attempt 1, a 40 ps step, moved the amplitude error after the long park at ss_cold and 50 uA from 0.41 to 0.54 %, beyond the 0.1 % resolution of that figure, and a 60 ps step moved it to 0.75 %. Sparse 1.3 at 40 ps gave the same figures as KLU, so the step alone moves them.
   Attempt 2, an 80 ps step with KLU, still took 8.2 minutes at tt and moved the offset there by 0.8 mV.
   Attempt 3, a 0.2 ns step with trtol = 1, which lets the truncation error set the step, took 10.2 minutes at tt and moved the long-park offset by 0.56 mV.
   Attempt 4, device bypass (``option bypass=1``) with KLU and a 40 ps step, parked VGP 33 mV above the replica at tt and 50 uA against 128 mV, and read an amplitude error of 3.4 % against 0.05 %. The cause was not isolated, and bypass is used in no bench.
   No step that keeps every wake figure within its resolution brings a run under 8 minutes here, and this stays open.

Sign-off over 120 CPU-minutes
   ``bash .ci/run`` is estimated at 341 CPU-minutes before the steps and solvers were chosen and 180 after, from every bench's runs measured one by one, and the eight wake runs take 116 of them.
   On the machine of the plan's estimate, where the same sign-off took 186 CPU-minutes, the same cut would give about 98. Here the wake bench alone nearly fills the budget, and this stays open.

Wake run past the time-out on a shared machine
   ``bash .ci/run`` on a clean clone of 3cea975 (2026-12-23), run while ``make wake-points`` kept eight more ngspice processes busy on this 8-core machine, took 61.8 minutes and 272.7 CPU-minutes, and the wake run at ss_cold and 50 uA had not finished after signoff's 30-minute limit, so the three wake rows gave no value there. Alone a wake run takes 13.2 to 15.6 CPU-minutes (*Wake run over 8 minutes*, above).
   Nothing in the design changed. The next run, on a clean clone of 615ab76 with nothing else on the machine, gave every wake value and took 40.5 minutes and 265.4 CPU-minutes, still over the plan's 120 on this machine, with wake runs of 16 to 20 minutes each.

Design review
=============

The plan was reviewed against the specification and the locked limits before any circuit was drawn.
Each finding below is a failing case worked by hand from the kit's model files, with the fix that the plan took and the bench or test that shows it closed.
Findings 11 and 12 come from a second review after the first transistor receiver, findings 13 to 15 from a reading of the plan's second revision, finding 23 from a long-burst run, and findings 25 to 27 from wake runs released at other bits of the data.
A finding whose covering run has not passed yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Integrator common mode held at its mean: at 500 uA the idle sink gate would need 0.15 V to -0.06 V, below the 0.2 V floor, so the loaded sink stops at 145 to 390 uA and the limiter rails.
     - high
     - The common-mode control holds the lower sink gate (min-select) at the level of a replica sink, so only the loaded side rises.
     - ``offset`` bench at 0 to 500 uA, every corner and 12 mismatch samples (rows ``offset``, ``offset_mismatch``), met in the sign-off run of 2026-12-21
   * - 2
     - A linear 15 uS BRST transconductor gives about 4.5 uA at the limited swing, so taking 450 uA takes about 1 us.
     - high
     - Expansive transconductor: small linear Gm at the origin, large current at the limited swing. Acquisition worked out first in ``benches/behavioural/az_acquisition.sp``.
     - ``wake`` and ``burst`` benches at 50 and 500 uA; ``stability`` bench in BRST mode, met in the sign-off run of 2026-12-21
   * - 3
     - The loop budget used the linear limiter gain. With data the mean of the limited output moves 0.5 to 1 V per volt of TIA offset, so the planned BRST crossover drops 30 to 60 times.
     - high
     - Both regimes budgeted; the expansive path gives a 10 to 15 ns time constant with data at 50 uA.
     - ``wake`` bench at 50 uA (row ``wake_offset``), met in the sign-off run of 2026-12-21; the model bench prints ``wander_mv``
   * - 4
     - Input capacitance without the Miller term, and TOP without the follower's body effect: bandwidth 650 to 730 MHz at ss_hot and 380 to 640 MHz at ss_cold.
     - high
     - Cascoded input device, devices on INP within 150 fF, PMOS current-source load. The follower sits in its own p-well with its body on its source.
     - ``ac`` bench, every corner (row ``bandwidth``), met on the extracted core in the sign-off run of 2026-12-21, 879 MHz at ss_hot; ``tia_ac`` block bench prints the INP capacitance on the schematic
   * - 5
     - Until the loop acquires, up to 550 uA through Rf lifts INP to 2.1 to 2.4 V; at the PD edge the clamp let go before the bias was up.
     - medium
     - Overload clamp across each Rf; follower biased above the overload current; the PD clamp releases only once the TIA bias is up.
     - ``wake`` bench prints ``inp_peak_v``; ``tia_tran`` block bench prints ``inp_max_v``
   * - 6
     - Wake figures taken against the run's last window read zero for a receiver that never wakes.
     - medium
     - Offset is the absolute window mean; the final amplitude comes from a second transient from the settled point, and the script fails when it is below the limited swing.
     - ``tests/test_signal.py`` (rail waveform and dead final run); ``wake`` bench
   * - 7
     - With PD high and light present a 1 kOhm clamp lets INP reach 0.55 V, which turns the input stage on at ff_hot.
     - medium
     - Clamp of about 65 ohm and a PMOS switch in each TIA load.
     - ``powerdown`` bench, dark and lit (rows ``powerdown_current`` and ``powerdown_typical``), met in the sign-off run of 2026-12-21
   * - 8
     - A gain of 3.5 at 2.5 GHz per limiter stage from 1.5 and 2 mA needs more gm/Id than the devices give.
     - medium
     - About 2.7 a stage at 2 GHz or more from 1.5, 2 and 2.5 mA.
     - ``la_ac`` block bench; ``ac`` and ``burst`` benches
   * - 9
     - 8 mA into 43.7 ohm of back-termination at ff_hot gives 373 mVppd.
     - medium
     - Buffer tail raised to 9 mA.
     - ``burst`` bench, every corner (row ``receiver``)
   * - 10
     - The smallest monitor step falls to about 3.2 mV at ff_hot from a 6 mV target at tt.
     - medium
     - Target of 8 mV or more at tt; gain stage set by a ratio of like devices.
     - ``testmode`` bench, every corner (row ``test_mode``), met in the sign-off run of 2026-12-21
   * - 11
     - With data, the BRST loop follows the last bits: two equal bits pull the threshold toward a level, and if BRST falls there about 45 uA of error is held, 80 to 160 mV at the limiter. A wake bench with one PRBS phase can pass by luck.
     - high
     - The fast currents decay exponentially with a time constant of about 95 ns after BRST, estimated from the discharge current (60 ns until a release from a long power-down showed the need for more), so the loop averages the data before it holds. The wake bench runs twice, with BRST ending just after PRBS7's run of seven ones and just after its run of six zeros.
     - ``wake`` bench (rows ``wake_offset``, ``wake_amplitude``); ``benches/behavioural/az_acquisition.sp`` over six burst phases
   * - 12
     - After a long power-down at ff_hot the integrators leak toward VSS, and 30 ns of BRST cannot lift the loaded gate to 0.85 V.
     - medium
     - Both integrators are parked in power-down on the level of a replica sink that is fed from VDD through a poly resistor and needs no IBIAS, so a long power-down ends at that level and only the loaded gate has to rise on release. Two wake runs start from a settled burst at the other level and hold PD for about 135 ns. Two more start from the operating point in power-down with the burst's average light present, which is where a power-down of any length ends. Light in power-down reaches only the clamped input, and a dark operating point with the burst arriving 12 ns before release gave the same figures within 0.1 mV at ff_hot and ss_cold. Each run prints the integrators against the replica.
     - ``wake`` bench (``park_vgp_mv``, ``park_vgn_mv``, ``long_park_vgp_mv``, ``long_park_vgn_mv``, ``long_offset_mv``). From the power-down operating point both integrators start within 1.6 mV of the replica at every corner. The wake_offset row first missed there at ss_cold and 50 uA (40.2 mV), and with the gear decay lengthened to about 95 ns it is met at 36.9 mV in the sign-off run of 2026-12-21 (extracted core)
   * - 13
     - The plan first asked for TOP at or below 1.26 V at ss_cold, to leave room above TOP for an injector that sinks its code current from INP (0.28 V at code 7). Two low-Vt Vgs cannot lose 0.26 V without about ten times lower current density, which costs about 0.8 pF on INP and the bandwidth with it. Left at 1.52 V, the load's 35 mV of margin covers about 9 uA, so codes 5 to 7 give almost no step.
     - high
     - The injector's output is folded through a cascoded PMOS mirror, so the code current enters INP like photocurrent and moves TOP down. TOP at zero light is held at or below 1.45 V at ss_cold in the whole receiver.
     - ``testmode`` bench, every corner (row ``test_mode``); ``ac`` bench, every corner (rows ``bandwidth`` and ``tia_top_level``), met in the sign-off run of 2026-12-21
   * - 14
     - A hold that feeds both integrator nodes leaves its copy mismatch on the loaded node. At tt and 50 uA the hold needs about 10 uS, at least 0.33 uA a branch, and the 0.12 uS track transconductance cancels 3 % of that only at about 80 mV of limiter-output offset. A soft min-select also moves the held level by 18 to 28 mV between zero input and 500 uA.
     - high
     - The loop compares each gate with the replica level through common-source copies of the replica sink and pushes both integrators by the lower gate's shortfall. In track that push equals the track pulls' own standing current of about 9 nA, so its copy mismatch reaches the loaded node only at that level. A one-sided clamp was not used, because it needs a standing bleed that lands on the loaded node.
     - ``offset`` bench with 12 samples at every corner (row ``offset_mismatch``); ``az_hold`` block bench prints the held gate's distance from the replica in track, after BRST and in hold (row ``az_held_gate``), met in the sign-off run of 2026-12-21
   * - 15
     - A bound on each device's fT does not bound the BRST phase margin. At ss_hot and 500 uA the BRST crossover is 36 to 46 MHz, a mirror node with a diode and two copies sits near fT/3, and the lags together with the hold's pole-zero pair leave 5 to 35 deg.
     - medium
     - Every non-dominant node's pole, counting every gate and junction on it, sits at least five times above the crossover of its mode, and the lags together leave at least 45 deg at every corner. The loop as built crosses at 5.4 to 11.4 MHz in BRST at 500 uA and 2.1 to 4.6 MHz at 50 uA (``stability``, sign-off run of 2026-12-21, extracted core), below the plan's 30 MHz, because a larger linear BRST transconductance cost margin at ff_hot, and the acquisition comes from the dead-zone currents.
     - ``stability`` bench in BRST at 50 and 500 uA, every corner (row ``stability``), which also prints each loop's crossover, met in the sign-off run of 2026-12-21
   * - 23
     - A 2 us burst at ff_hot ends at 54 mV, because the common push carries VGN's gear-dependent level onto VGP.
     - high
     - VGP gets its own cascoded push and pull, and the hold pushes VGN alone.
     - ``wake_long`` (row ``burst_offset``), ``make wake-long``
   * - 24
     - 32-bit windows from 150 ns read 51.1 mV at ss_hot, while the decaying fast path still tracked the pattern.
     - high
     - Matched fast mirrors, the gear up sooner, a 45 ns decay, since replaced by finding 25's 1/t decay.
     - ``wake`` (row ``wake_offset_short``)
   * - 25
     - Released at bit 41, the worst 32-bit window read 58.6 mV at ss_hot, 500 uA (2026-12-22, extracted core).
     - high
     - Limiter tails up with the bias, gear full while TOP is low, 1/t decay.
     - ``wake_point`` rows, passed in the sign-off run of 2026-12-22 on 82b176d; ``make wake-points`` of 2026-12-23 misses 8 of 116 runs (finding 27)
   * - 26
     - Released at bit 9 at ss_cold and 500 uA, the worst 32-bit window read 43.5 mV, where it held before finding 25's repair.
     - high
     - A second gear shape diode at high light; cascoded push diode.
     - ``wake_point_cold`` rows
   * - 27
     - Finding 26's diode joins at 500 uA at every corner: ff_hot releases at bits 77 to 85 read up to 40.7 mV (2026-12-23, extracted core).
     - medium
     - Not mended; three attempts lost ss_cold with 1 pF.
     - ``wake_point_hot`` rows, unmet, in ``signoff/pending``

The reading of the second revision left open whether netgen flags the planted layout fault, the two injection sinks' gates crossed in the core's common-centroid wiring.
It does: with ``tests/faults/crossed_sink_gates.patch`` applied, LVS reports the INP sink on VGN and the INN sink on VGP, and the fault entry of ``signoff/tia_core.toml`` was caught in the sign-off run of 2026-12-21.

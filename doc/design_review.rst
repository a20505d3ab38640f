Design review
=============

The plan was reviewed against the specification and the locked limits before any circuit was drawn.
Each finding below is a failing case worked by hand from the kit's model files, with the fix that the plan took and the bench or test that shows it closed.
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
     - ``offset`` bench at 0 to 500 uA, every corner and 12 mismatch samples (rows ``offset``, ``offset_mismatch``). Met at tt, ss_hot and ss_cold; at ff_hot the idle integrator leaks down and the rows are open
   * - 2
     - A linear 15 uS BRST transconductor gives about 4.5 uA at the limited swing, so taking 450 uA takes about 1 us.
     - high
     - Expansive transconductor: small linear Gm at the origin, large current at the limited swing. Acquisition worked out first in ``benches/behavioural/az_acquisition.sp``.
     - ``wake`` and ``burst`` benches at 50 and 500 uA; ``stability`` bench in BRST mode. Not closed: the wake and stability rows fail and are open in ``signoff/pending``
   * - 3
     - The loop budget used the linear limiter gain. With data the mean of the limited output moves 0.5 to 1 V per volt of TIA offset, so the planned BRST crossover drops 30 to 60 times.
     - high
     - Both regimes budgeted; the expansive path gives a 10 to 15 ns time constant with data at 50 uA.
     - ``wake`` bench at 50 uA (row ``wake_offset``, open); the model bench prints ``wander_mv``
   * - 4
     - Input capacitance without the Miller term, and TOP without the follower's body effect: bandwidth 650 to 730 MHz at ss_hot and 380 to 640 MHz at ss_cold.
     - high
     - Cascoded input device, devices on INP within 150 fF, PMOS current-source load. The follower sits in its own p-well with its body on its source.
     - ``ac`` bench, every corner (row ``bandwidth``); ``tia_ac`` block bench prints the INP capacitance. Not closed: the whole receiver gives 478 MHz at ss_cold, and the extracted core is not drawn yet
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
     - ``powerdown`` bench, dark and lit (row ``powerdown_current``). Not closed: 666 uA at ff_hot from a path not found yet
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
     - ``testmode`` bench, every corner (row ``test_mode``). Not closed: the step is below 3 mV at ss_hot and ss_cold
   * - 11
     - With data, the BRST loop follows the last bits: two equal bits pull the threshold toward a level, and if BRST falls there about 45 uA of error is held, 80 to 160 mV at the limiter. A wake bench with one PRBS phase can pass by luck.
     - high
     - The fast currents decay exponentially with a time constant of about 60 ns after BRST, so the loop averages the data before it holds. The wake bench runs twice, with BRST ending just after PRBS7's run of seven ones and just after its run of six zeros.
     - ``wake`` bench (rows ``wake_offset``, ``wake_amplitude``); ``benches/behavioural/az_acquisition.sp`` over six burst phases
   * - 12
     - After a long power-down at ff_hot the integrators leak toward VSS, and 30 ns of BRST cannot lift the loaded gate to 0.85 V.
     - medium
     - Both integrators are parked at VSS in power-down through the output devices, with no switch on an integrator node, and a 400 uA common-mode stage lifts them while BRST is high. Each wake run holds PD long enough to park them and prints the parked level.
     - ``wake`` bench; a power-down of milliseconds is not simulated

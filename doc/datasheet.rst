BOURX datasheet
===============

BOURX is a 1.25 Gb/s burst-mode optical receiver front end for SKY130, built from 1.8 V devices on a 1.71 to 1.89 V supply over -40 to 85 C.
Photocurrent from a reverse-biased photodiode enters INP, and limited CML data leaves on OUTP and OUTN into 100 ohm differential.
An auto-zero loop removes up to 500 uA of average photocurrent at the TIA inputs, so the receiver takes bursts whose average level changes by a factor of ten from one burst to the next.

Operation
---------

The photocurrent enters a pseudo-differential shunt-feedback TIA.
Each half is a cascoded low-Vt common-source stage whose load is a 0.88 kohm poly resistor in parallel with a small PMOS current source, a wide low-Vt source follower in its own p-well, and a 3.6 kohm ``res_high_po`` feedback resistor.
The follower runs at a low current density and the resistor carries most of the input stage's current, so TOP stays at or below 1.45 V at zero light at the slow, cold corner and the load keeps its headroom.
The second half's input INN carries a 250 fF MIM replica of the photodiode, so both halves see the same input pole.
The differential TIA output TOP - TON falls as light rises.

Three resistively loaded NMOS pairs at 1.5, 2 and 2.5 mA limit the signal, and a CML buffer with 50 ohm back-termination and a 9 mA tail drives the output.
A one (light) drives OUTP above OUTN.

The auto-zero loop senses LOP - LON at the last limiter stage and drives the gates VGP and VGN of two degenerated injection sinks at INP and INN, each held on a 10 pF MIM integrator.
When LOP - LON is negative on average, VGP rises and the INP sink removes more current.
A replica sink at a sixth of the injection sink's size, fed about 1.2 uA from VDD through a poly resistor, sets the level ``vref`` of the idle gate, so the idle sink keeps a standing current of about 7 to 10 uA by design.
A hold stage compares each gate with ``vref`` through common-source copies of the replica and pushes both integrators by what the lower gate lacks, so only the loaded gate moves away from the replica level.

In track mode a small pair on the limiter outputs pulls the integrators through mirrors that divide its current by fourteen, which sets the track crossover between 75 and 274 kHz over the corners at 50 and 500 uA (``stability``, sign-off run of 2026-12-21, schematic). In BRST the loop crosses at 2.1 to 11.3 MHz in the same run.
While BRST is high, a gear current adds 30 uA to that pair and enables two dead-zone pairs that see the limiter outputs through 0.3 V resistor level shifts.
They add nothing near balance and, by design, up to about 150 uA (ss_cold) to 220 uA (tt) once the limiter swings, and they act on VGP alone, because only INP carries photocurrent.
After BRST falls the geared currents decay with a time constant of about 60 ns, so the loop averages the data before it settles, and a gear sense then parks the fast mirrors at the rails.
TEST_EN cuts the track pair, the fast path and the hold, which freezes both integrators.
In power-down two long switches park both integrators on ``vref``, which needs no IBIAS, so on release only the loaded gate has to rise.
The switches are small to keep their leakage low, so 340 ns of power-down after a burst at 500 uA leaves VGP 126 to 240 mV above ``vref`` (sign-off run of 2026-12-21), and a longer power-down parks it further.

In test mode the injector steers 10, 20 and 40 uA NMOS cells into a cascoded PMOS mirror, whose output enters INP like photocurrent and moves TOP down.
Outside test mode the mirror's gate is held at VDD, and no current reaches INP.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP
     - input
     - Photodiode anode. Photocurrent flows into the pin. DC level 0.5 to 0.8 V
   * - OUTP, OUTN
     - output
     - CML data into 100 ohm differential
   * - MON, REFMON
     - output
     - Signal-level monitor, read as MON - REFMON
   * - PD
     - input
     - Power-down, high is off
   * - BRST
     - input
     - Burst reset, high selects the fast loop
   * - TEST_EN
     - input
     - Test mode. High freezes the loop and enables the injector
   * - TEST_CLK
     - input
     - 10 MHz injector clock
   * - TEST_CODE0 to TEST_CODE2
     - input
     - Injector code, LSB first
   * - IBIAS
     - input
     - 50 uA reference drawn from VDD. It stops while PD is high
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V

Modes
-----

.. list-table::
   :header-rows: 1

   * - PD
     - BRST
     - TEST_EN
     - Mode
   * - 1
     - x
     - x
     - Power-down. Every mirror gate is off, the TIA loads open, both inputs are clamped below 0.2 V, and both integrators park at the replica level.
   * - 0
     - 1
     - 0
     - Burst acquisition. The loop runs with its fast currents.
   * - 0
     - 0
     - 0
     - Track. The loop follows slow changes of the average photocurrent.
   * - 0
     - x
     - 1
     - Test. The loop is frozen and the injector drives code x 10 uA into INP while TEST_CLK is high.

After PD falls, the TIA's input clamps let go only once the TIA's own bias mirror is up.
You should hold BRST high for 50 ns after the release, which is what the specification's wake row assumes.

Production test
---------------

You run the test with the loop settled at zero input and PD low, with BRST pulsed once.
Raise TEST_EN, which freezes the loop, then drive TEST_CLK at 10 MHz and step TEST_CODE through 1 to 7.
The control logic registers the code on each rising edge of TEST_CLK and clears it while TEST_EN is low.
Read MON - REFMON for each code once it has settled, about 0.8 us after the code changes.
The steps must be monotonic and at least 3 mV each.

Control logic
-------------

The logic in ``rtl/bourx_ctrl.sv`` is mapped by Yosys to sky130_fd_sc_hd cells, and ``circuits/ctrl.spice`` is generated from that mapping by ``make ctrl``.
The receiver benches simulate those cells' transistors.

.. list-table::
   :header-rows: 1

   * - Output
     - Function
   * - PDI, PDIB
     - PD and its complement
   * - FAST, FASTB
     - BRST and not TEST_EN and not PD
   * - HOLD, HOLDB
     - TEST_EN and not PD
   * - STEER0 to STEER2, STEERB0 to STEERB2
     - code register bit and TEST_CLK and TEST_EN

Performance
-----------

Every figure below is from the schematic, in the sign-off run of 2026-12-21 (``bash .ci/run`` on a clean clone, SIGNOFF PASS), at the four corners tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 85 C), with 12 fixed-seed mismatch samples a corner on the offset.
Rows marked "model" are judged on the Verilog-A model, whose parameters come from block simulations at the same corner.
The specification sets transimpedance and bandwidth on the extracted core, which is not drawn yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical (tt)
     - Worst (corner)
     - Status
   * - transimpedance, dBohm at 100 MHz
     - ≥ 68
     - 71.0
     - 70.3 (ff_hot)
     - met
   * - bandwidth, MHz
     - ≥ 650
     - 1395
     - 1030 (ss_hot)
     - met
   * - noise, nA rms, 1 MHz to 1 GHz
     - ≤ 350
     - 176
     - 211 (ss_hot)
     - met
   * - offset, mV, 0 to 500 uA
     - ≤ 40
     - 4.1
     - 5.2 (ss_hot)
     - met
   * - offset_mismatch, mV, 12 samples a corner
     - ≤ 40
     - 21.8
     - 24.8 (ss_hot, sample 9)
     - met
   * - wake_offset, mV
     - ≤ 40
     - 13.5 (500 uA)
     - 28.0 (ff_hot, 50 uA)
     - met
   * - wake_amplitude, %
     - ≤ 10
     - 0.08 (500 uA)
     - 0.86 (ss_cold, 500 uA)
     - met
   * - test_mode, smallest step, mV
     - ≥ 3
     - 12.3
     - 8.7 (ff_hot)
     - met
   * - receiver_typical, bit errors at tt
     - 0
     - 0 at 50 and 500 uA
     - —
     - met
   * - receiver, eye at the CML output, mV
     - ≥ 200
     - 446 (both levels)
     - 434 (ff_hot, 500 uA)
     - met
   * - power, mW at tt
     - ≤ 65
     - 32.3
     - —
     - met
   * - stability, smallest phase margin, deg
     - ≥ 45
     - 61.7
     - 61.7 (tt)
     - met
   * - model_agreement, dB, model against transistors
     - ≤ 1
     - 0.28
     - 0.30 (ss_hot)
     - met (model)
   * - model_transimpedance, dBohm
     - ≥ 68
     - 70.7
     - 70.0 (ff_hot)
     - met (model)
   * - lf_cutoff, kHz (stretch)
     - ≤ 500
     - 316
     - 398 (ss_cold)
     - met (model)
   * - powerdown_current, uA at ff_hot (stretch)
     - ≤ 20
     - —
     - 6.5 (ff_hot)
     - met
   * - logic_bench, failures
     - 0
     - 0
     - —
     - met
   * - logic_reset, unknown outputs
     - 0
     - 0
     - —
     - met
   * - flow_setup, ns, slow and fast with 5% derate
     - ≥ 0
     - 27.8
     - —
     - met
   * - flow_hold, ns
     - ≥ 0
     - 18.8
     - —
     - met
   * - flow_violations
     - 0
     - 0
     - —
     - met

In the same run the TIA output at zero light stayed at or below 1.42 V (ss_cold), and the power-down current was 1.3 uA at tt and 6.5 uA at ff_hot.

.. image:: transimpedance.png
.. image:: eye_500ua.png
.. image:: wake_500ua.png

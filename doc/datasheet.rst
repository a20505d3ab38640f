BOURX 1.25 Gb/s burst-mode optical receiver front end
=====================================================

BOURX is the analog front end of a passive-optical-network unit's receiver, built in SKY130 from the kit's 1.8 V devices.
Photocurrent from a reverse-biased photodiode enters INP, and limited CML data leaves on OUTP and OUTN into 100 ohm differential.
An auto-zero loop removes the burst's average photocurrent at the TIA inputs, so the receiver takes bursts whose average level changes by a factor of ten from one burst to the next.
The receiver powers down between bursts, wakes into a burst that is already present, and has a production test mode that injects a known current and reads it back on a signal-level monitor.

Features
--------

The figures below are the specification's limits.
The values measured against them, with their corners and the run that made them, are in `Electrical characteristics`_.

* 1.25 Gb/s NRZ burst reception, tested with 2^7-1 PRBS bursts of 100 uApp
* Differential transimpedance of at least 68 dBohm (2.5 kohm) at 100 MHz
* A -3 dB bandwidth of at least 650 MHz with a 250 fF photodiode
* Average photocurrent from 0 to 500 uA, removed by auto-zero DC feedback at the TIA inputs
* Offset at the limiting-amplifier output of at most 40 mV after auto-zero, with no trim
* Input-referred noise of at most 350 nA rms, integrated to 1 GHz
* Wake from power-down into a burst, judged from 150 ns after release; the offset misses its limit at some release points of the data, at ff_hot and 500 uA with 0.2 pF on the IBIAS pin and at more points with 1 pF (*Known limitations*)
* Supply power of at most 65 mW at 1.8 V and 27 C, and a power-down mode
* Supply of 1.71 to 1.89 V over -40 to 85 C
* Production test mode with a 3-bit injector of 10 uA a step, read on MON and REFMON

Block diagram
-------------

::

    VPD ─[Iph ∥ 250 fF]─15 Ω─ INP ──┐  tia_core             TOP/TON   la_stage ×3   LOP/LON   cml_buffer
                                    ├─ 2 halves, Rf, sinks ──────┬──► ─►─►─► ──────┬──────► ───────────► OUTP/OUTN
           replica 250 fF MIM ─ INN ┘        ▲ VGP/VGN           │                 │
    test_dac ─► INP                          └──── az_loop ◄─────┼─────────────────┘
    (code × 10 µA at TEST_CLK)                                   └──► peak_detector ──► MON, REFMON
    bias ◄─ IBIAS (bench)        ctrl ◄─ PD, BRST, TEST_EN, TEST_CLK, TEST_CODE[2:0]

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - ``tia_core``
     - Pseudo-differential shunt-feedback TIA. The INP half takes the photocurrent, and the INN half carries a 250 fF MIM replica of the photodiode so that both halves see the same input pole. The core also holds the two injection sinks of the auto-zero loop and the power-down input clamps.
   * - ``la_stage``
     - Limiting amplifier of three resistively loaded NMOS differential pairs.
   * - ``cml_buffer``
     - CML output buffer with 50 ohm back-termination, driving 100 ohm differential.
   * - ``az_loop``
     - Auto-zero loop. It senses the limiter output, integrates on MIM capacitors and drives the sink gates VGP and VGN. BRST selects its fast mode for burst acquisition.
   * - ``peak_detector``
     - Signal-level monitor. A source-coupled peak detector on the TIA outputs, read as MON against REFMON.
   * - ``test_dac``
     - Test injector. A 3-bit binary-weighted current DAC of 10, 20 and 40 uA, switched by TEST_CLK, whose current enters INP like photocurrent.
   * - ``bias``
     - Mirrors IBIAS to every block, and turns every mirror off in power-down.
   * - ``ctrl``
     - Control logic on sky130_fd_sc_hd cells. It decodes PD, BRST and TEST_EN into the blocks' modes and registers the injector code.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 46 26

   * - Name
     - Direction
     - Description
     - Level
   * - INP
     - input
     - Photodiode anode. Photocurrent flows into the pin.
     - 0.5 to 0.8 V DC, 0 to 500 uA average
   * - OUTP, OUTN
     - output
     - Limited data. A one (light) drives OUTP above OUTN.
     - CML, 50 ohm to VDD on chip, into 100 ohm differential
   * - MON, REFMON
     - output
     - Signal-level monitor, read as MON - REFMON. The difference grows with the signal at the TIA output.
     - Analog DC, into a high-impedance tester input
   * - PD
     - input
     - Power-down, high is off.
     - CMOS, 0 and VDD
   * - BRST
     - input
     - Burst reset, high selects the fast loop.
     - CMOS, 0 and VDD
   * - TEST_EN
     - input
     - Test mode. High freezes the loop and enables the injector.
     - CMOS, 0 and VDD
   * - TEST_CLK
     - input
     - Injector clock, 10 MHz in test.
     - CMOS, 0 and VDD
   * - TEST_CODE0 to TEST_CODE2
     - input
     - Injector code, LSB first, registered on the rising edge of TEST_CLK.
     - CMOS, 0 and VDD
   * - IBIAS
     - input
     - Bias reference. The current is drawn from VDD into the pin, and must stop while PD is high. At most 1 pF on the pin.
     - 50 uA
   * - VDD, VSS
     - supply
     - Supply and ground.
     - 1.71 to 1.89 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Condition
   * - Supply VDD
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Photodiode
     - A current source in parallel with 250 fF, with 15 ohm in series to INP. The cathode is held at 3.3 V, so the photodiode stays reverse-biased by 2.5 V or more.
   * - Average photocurrent
     - 0 to 500 uA, with 100 uApp of data on top
   * - IBIAS
     - 50 uA from VDD, stopped while PD is high, with at most 1 pF on the pin
   * - Output load
     - 100 ohm differential across OUTP and OUTN, with 200 fF of pad on each
   * - Monitor load
     - 2 pF on each of MON and REFMON
   * - Control inputs
     - Driven through 50 ohm with edges of about 100 ps

The receiver is signed off at the four corners below.
A row of the electrical characteristics that names fewer corners is judged at those only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.89 V
     - 85 C
     - low

Electrical characteristics
--------------------------

The table holds every row of the specification and the design's own rows, each with the run that measured it.
Typical is the value nearest to the limit at tt, over the row's light levels and samples.
Worst is the value nearest to the limit over every corner, light level and mismatch sample, with the place where it occurs.
Basis says what was simulated: the schematic (with junction areas and estimated wire loads), the extracted core in place of its schematic, or the Verilog-A model fitted to block simulations at the same corner.
Status is the sign-off verdict on the row. The sign-off table itself calls every receiver row "met on the schematic", because the other blocks are schematics, so the Basis column is read from each bench's own netlist instead.
A stretch row is printed and gates nothing.

.. include:: spec_table.rst

Typical performance curves
--------------------------

The curves come from the same run as the table, and each caption names the run, the bench and what was simulated.

.. include:: curves.rst

Operation
---------

The photocurrent enters a pseudo-differential shunt-feedback TIA.
Each half is a cascoded low-Vt common-source stage whose load is a 0.88 kohm poly resistor in parallel with a small PMOS current source, followed by a wide low-Vt source follower in its own p-well and a 3.6 kohm ``res_high_po`` feedback resistor drawn in two halves.
The follower runs at a low current density and the load resistor carries most of the input stage's current, so the TIA output stays low enough at the slow, cold corner for the load to keep its headroom.
The differential TIA output TOP - TON falls as light rises.

Three resistively loaded NMOS pairs limit the signal, and the CML buffer drives the output.
The auto-zero loop nulls the mean of the limiter output by sinking the average photocurrent at INP, so the feedback resistors carry only the data.

.. list-table::
   :header-rows: 1
   :widths: 8 8 10 74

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
     - Test. The loop is frozen and the injector drives the code times 10 uA into INP while TEST_CLK is high.

In normal use you raise BRST for the first 50 ns of each burst, as the benches do, and leave the receiver in track mode for the rest of it.
In the ``stability`` bench of the sign-off run of 2026-12-22 (extracted core, other blocks schematic) the loop crossed over at 61 to 291 kHz in track mode and at 2.4 to 12.9 MHz in burst acquisition, over the corners at 50 and 500 uA, and each TIA half's own loop at 406 to 650 MHz.

Power-down and wake
-------------------

While PD is high every bias mirror is off, and the IBIAS source must stop.
The TIA loads open, and both loop integrators park at the replica sink's level through a path that needs no IBIAS.
Once VDD is up, an NMOS clamp holds each TIA input below 0.2 V, so photocurrent cannot lift a node above the supply.
While VDD rises, light lifts INP above VDD, by up to 1.07 V with PD high in the power-up runs below.

To wake the receiver, start IBIAS, release PD and hold BRST high for 50 ns.
The input clamps let go only once the TIA's own bias is up.
The loop's fast path is geared while BRST is high, and after it for as long as TOP sits low while the loop is still far short of a high light level, so IBIAS must charge its pin and bring the bias up well within those 50 ns.
With 2 pF on the IBIAS pin the receiver does not wake at ss_cold (289 mV at 50 uA, ``signoff sim signoff/bourx.toml wake --corner ss_cold --at cibias=2p`` of 2026-12-22, extracted core, other blocks schematic), and every bench carries 0.2 pF.
With 0.2 pF or 1 pF on the IBIAS pin the wake does not meet the specification's offset limit at every release point of the data.
``make wake-points`` releases PD from the power-down operating point at every 16th bit of the PRBS7 period with 0.2 pF on the IBIAS pin, and at every 32nd with 1 pF, at every corner and at 50 and 500 uA, and at 500 uA also at bits 10, 77, 81 and 85 with 0.2 pF and at bit 10 with 1 pF (*Wake at every release point*, run of 2026-12-23 on a8c3ebb, the loop of 82b176d, extracted core, other blocks schematic).
With 0.2 pF all 64 runs at every 16th bit hold the wake rows, and the worst 32-bit window reads 39.3 mV (ff_hot, 500 uA, release at bit 89).
Releases between those points fail at ff_hot and 500 uA, between bits 73 and 89: bits 77, 81 and 85 read 40.0, 40.7 and 40.3 mV in the worst 32-bit window.
With 1 pF, 29 of 32 runs at every 32nd bit hold, and three fail: ss_hot at 500 uA with the release at bit 9 (40.6 mV) and ff_hot at 500 uA at bit 73 (40.4 mV) in the worst 32-bit window, and ss_cold at 50 uA at bit 73 in the 127-bit windows (40.1 mV). The release at bit 10 with 1 pF fails at ss_hot (40.1 mV) and ss_cold (41.4 mV).
CI releases at bit 41 at ss_hot and ff_hot, at bit 81 at ff_hot and at bit 9 at ss_cold, all at 500 uA with 0.2 pF (``wake_point``, ``wake_point_hot`` and ``wake_point_cold`` rows), where the worst 32-bit window reads 8.6, 11.3, 40.7 and 23.6 mV, and the 127-bit windows 8.2, 7.8, 36.9 and 21.5 mV (sign-off run of 2026-12-23 on 615ab76, extracted core, other blocks schematic); the bit 81 release fails.
The ``wake_offset_short`` row also reads every 32-bit window that starts in the 127 bits from that mark, each less the same bits one PRBS7 period later and plus the balanced 127-bit mean centred there, so that the first tens of nanoseconds are not diluted by settled data.
In the wake bench its worst window reads 38.9 mV at ff_hot and 500 uA, and the 127-bit windows at worst 36.9 mV at ss_cold and 50 uA (sign-off run of 2026-12-22 on 82b176d, extracted core, other blocks schematic).
The wake bench releases PD twice in each data phase.
The first release follows about 135 ns of power-down after a settled burst at the other light level.
The park switches are W = 10 um, so that even this short park leaves VGP within 1.2 mV of the replica level.
The second release starts from the operating point in power-down, the state that a power-down of any length ends in, where both integrators sit within 0.01 mV of the replica level.
Both figures are from the ``wake`` bench of the sign-off run of 2026-12-22 on 82b176d (extracted core, other blocks schematic).

The offset stays within the same limit for the rest of the burst.
The ``burst_offset`` row holds a burst for 2 us after a release from the power-down operating point and takes every 127-bit window from 150 ns on, less the pattern's own mean.
CI runs it at ff_hot, and ``make wake-long`` runs it at every corner (*Long burst after a wake*, run of 2026-12-22 on 0fda8eb, extracted core, other blocks schematic).
There the worst window is 34.9 mV at ff_hot and 500 uA, about 500 ns after the release, and from about 500 ns on the offset stays within 1.6 mV of its level at every corner and level.

Hold PD high while VDD comes up and for at least 3 us after VDD is in range, so that both integrators have parked at the replica level before the first release.
In the power-up runs (``make powerup`` of 2026-12-23 on 8a9e6db, extracted core, other blocks schematic) VDD rises from 0 in 100 ns with 500 uA of light present, and both integrators come within 2 mV of the replica level 1.2 us (ff_hot) to 2.3 us (ss_cold) after VDD reaches 99 % of its level.
That is the power-down operating point from which the wake bench's second release starts.
Powering up with PD low fails, with or without light (uncommitted copies of the power-up bench with PD low at tt, 12 us, 2026-12-22, on the loop before the second shape diode; not repeated on this loop), because both integrators start empty: the hold lifts VGN to the replica level, while VGP gets only the track path's nanoamperes and, with light, the fast path's lift to the level that the light needs, so the INN sink's standing current meets no matching current at INP and drives the limiter output negative.

Production test
---------------

Run the test with the loop settled at zero input and PD low, with BRST pulsed once.
Raise TEST_EN, which freezes the loop, then drive TEST_CLK at 10 MHz and step TEST_CODE through 1 to 7.
The control logic registers the code on each rising edge of TEST_CLK and clears it while TEST_EN is low.
Each code step adds 10 uA to the square wave at INP, which enters like photocurrent and moves the TIA output down.
Read MON - REFMON for each code once it has settled, about 0.8 us after the code changes.
The readings must rise with the code, by at least 3 mV a step (the ``test_mode`` row).
Outside test mode the injector's mirror gate is held at VDD, so no current reaches INP.

Control logic
-------------

The logic is mapped by Yosys to sky130_fd_sc_hd cells, and the receiver's benches simulate those cells' transistors.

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
     - Code register bit and TEST_CLK and TEST_EN

Layout
------

The TIA core is the drawn block of the receiver, 93.3 by 101.0 um (9424 um2, ``signoff run signoff/tia_core.toml`` of 2026-12-21).
The input devices with their cascodes, the two feedback resistors and the two injection sinks are each drawn in common-centroid, A B B A with dummies, on the cell's centre line.
The feedback resistors are four ``res_high_po`` strips, each resistor in two series halves on either side of the other's.
Each follower sits in its own p-well over deep n-well, ringed by n-well on VDD.
The PMOS loads and bias devices share one n-well at the top, the clamps and bias mirrors sit below the sinks, and the replica capacitor is at the bottom.
Only VSS taps the substrate, and every port is labelled on metal in the top cell.

The core passes KLayout's and Magic's DRC and matches its schematic in LVS.
Its C-only extraction takes the schematic's place in every receiver bench, and the core alone is held to the transimpedance limit with the photodiode model (the ``core_transimpedance`` row).
The extraction of 2026-12-21 adds about 680 fF of wiring in all, most of it on the follower outputs (about 87 fF each) and the TIA outputs (about 48 fF each), which lowers the bandwidth of the core alone at tt from 1437 MHz on the schematic with estimated wires (``tia_ac`` block bench) to 1209 MHz extracted (``core_ac``), both run on 2026-12-21.
The rest of the receiver is simulated as schematics with estimated wire loads.

.. figure:: tia_core_layout.png
   :alt: tia core layout

   The TIA core's layout, rendered by ``layout/tia_core.py --png`` from the same script that draws the core's GDS.

Known limitations
-----------------

The project's pending list holds the rows that this section names as failing; in the table, every row passes but the 32-bit window of the release at bit 81 at ff_hot (``wake_point_hot_offset_short``).
The wake with mismatch misses the 40 mV offset limit in 5 of 24 fixed-seed samples, at worst 56.7 mV at ss_cold and 50 uA and 54.4 mV at ff_hot and 500 uA (``make wake-mismatch`` of 2026-12-22 on 82b176d, extracted core, other blocks schematic, *Wake with mismatch*), and its row stays in ``signoff/pending``.
The wake with 0.2 pF on the IBIAS pin fails at ff_hot and 500 uA for releases between bits 73 and 89, at up to 40.7 mV in the worst 32-bit window (bit 81), and with 1 pF it fails at more release points: ss_hot at bits 9 and 10, ff_hot at bit 73 and ss_cold at bit 10, all at 500 uA, at up to 41.4 mV, and ss_cold at 50 uA and bit 73 at 40.1 mV in the 127-bit windows (*Wake at every release point*, run of 2026-12-23 on a8c3ebb, the loop of 82b176d, extracted core, other blocks schematic), as *Power-down and wake* says. Three changes to the loop, each of which held the ff_hot releases, failed the ss_cold release with 1 pF at bit 9 (*Design failures*). Those rows stay in ``signoff/pending``.
The second gear shape diode joins while the INP sink carries more than 380 to 440 uA, by corner, and over 40 mismatch samples at ss_cold the mark spreads from 385 to 534 uA (DC runs of the sink, its copy and the reference, 2026-12-22, schematic). In a receiver whose mark lies above 500 uA the decay at 500 uA stays that of the low light, where the release at bit 9 at ss_cold read 43.5 mV before the second diode was added; the release points were not simulated with mismatch. The wake is simulated at 50 and 500 uA, as the specification judges it, and not at light levels near the mark.

Only the TIA core is drawn. The limiting amplifier, the buffer, the loop, the monitor, the injector and the bias are simulated as schematics with junction areas and estimated wire loads.
Over a long burst the offset stays near where the acquisition leaves it and falls only slowly, because with data the track loop's gain for the mean is low; *Long burst after a wake* gives its level at every corner.
Noise is taken from ``.noise``, because ngspice's devices are silent in transient.
The mismatch figure is the worst of 12 fixed-seed samples at each corner, not a yield.
The 2.5 Gb/s range is not part of this release.

Auto-zero loop
--------------

The loop senses LOP - LON at the last limiter stage and drives the gates VGP and VGN of two degenerated injection sinks at INP and INN, each held on a 10 pF MIM integrator.
When LOP - LON is negative on average, VGP rises and the INP sink removes more current.
A replica sink, a full copy of the injection sink fed about 6 uA from VDD through a poly resistor, sets the level ``vref`` of the idle gate, so the idle sink keeps the same standing current by design.
Only INP carries photocurrent, so VGN is always the idle gate.
A hold stage compares VGN with ``vref`` through common-source copies of the replica and pushes VGN by what it lacks, so the idle sink stays at its standing current.

In track mode a small pair on the limiter outputs drives VGP through mirrors that divide its current by twenty, with its LOP side as a pull and its LON side as a push, and its LON side also pulls VGN against the hold.
With data the pair switches fully and balances the time that the limiter spends on each side, so its gain for the mean is low and the offset over a long burst rests on how well the two chains into VGP match.
The unit copies that feed both chains therefore work into cascodes at the same drain level, whatever the level of VGP, and the hold, whose level moves with the gear, does not reach VGP.
While BRST is high, a gear current adds 30 uA to that pair and enables two dead-zone pairs that see the limiter outputs through 0.3 V resistor level shifts.
They add nothing near balance and, by design, up to about 150 to 220 uA once the limiter swings, and they act on VGP alone, because only INP carries photocurrent.
With data the dead-zone pairs switch on every bit, so while they are geared they are the loop, and their pull and push copies are long devices sized to match over the range of VGP.
The push diode works over a cascode whose gate is at VSS, which holds its drain nearer the level of its copy's drain on VGP, so that push over pull changes by about 2 % between ss_cold and ff_hot at the gear's middle instead of 4.5 % (DC runs of the loop at each corner's levels, 2026-12-22, schematic).
The gear is up about 20 ns after the release. While TOP sits below about a Vt, which it does until the loop has sunk most of a high light level, an acquisition hold keeps the gear at full after BRST falls.
Then a subthreshold shape diode discharges the gear gate so that the geared currents fall about as 1/t, and the loop weighs the bits since the decay began about evenly, until a 0.22 uA sink ends the decay.
By that estimate the fast path is down to about a tenth of its current at 150 ns, 100 ns after BRST falls.
While the INP sink carries more than 380 to 440 uA, by corner, which a 1/96 copy of the sink marks against 2.6 uA, a second shape diode joins the first, and the geared currents are then about 0.6 times as large at the same time into the decay.
At a high light level the acquisition hold carries the slew, and with the shorter decay the loop follows fewer bits of the pattern in the first windows after 150 ns; at a low level TOP does not sit low, the hold does not act, and the longer decay finishes the acquisition.
A gear sense then parks the fast mirrors at the rails.
TEST_EN cuts the track pair, the fast path and the hold, which freezes both integrators.
In power-down two W = 10 um switches park both integrators on ``vref``, so on release only the loaded gate has to rise.

# BOURX

BOURX is a 1.25 Gb/s burst-mode optical receiver front end in SKY130 for the receiver of a passive-optical-network unit.
Photodiode current goes in at INP and limited CML data comes out on OUTP and OUTN, with 2.5 kohm (68 dBohm) or more of differential transimpedance.
An auto-zero loop removes up to 500 uA of average photocurrent at the TIA inputs, BRST speeds the loop up for burst acquisition, PD powers the receiver down between bursts, and a test mode injects a known current and reads it back on a signal-level monitor.
It runs from 1.71 to 1.89 V over -40 to 85 C on the kit's 1.8 V devices.

```
 VPD ─[Iph ∥ 250 fF]─15 Ω─ INP ──┐  tia_core             TOP/TON   la_stage ×3   LOP/LON   cml_buffer
                                 ├─ 2 halves, Rf, sinks ──────┬──► ─►─►─► ──────┬──────► ───────────► OUTP/OUTN
        replica 250 fF MIM ─ INN ┘        ▲ VGP/VGN           │                 │
 test_dac ─► INP                          └──── az_loop ◄─────┼─────────────────┘
 (code × 10 µA at TEST_CLK)                                   └──► peak_detector ──► MON, REFMON
 bias ◄─ IBIAS (bench)        ctrl ◄─ PD, BRST, TEST_EN, TEST_CLK, TEST_CODE[2:0]
```

The design is described in [doc/datasheet.rst](doc/datasheet.rst), the plan's review in [doc/design_review.rst](doc/design_review.rst), and each design failure met on the way in [doc/failures.rst](doc/failures.rst).

## Results

The results of the latest sign-off run are in [doc/spec_table.md](doc/spec_table.md), whose caption names the run.

In that run, the sign-off run of 2026-12-23 (`time bash .ci/run` on a clean clone of 615ab76 with an empty HOME, alone on this 8-core machine), `signoff/blocks.toml` and `signoff/tia_core.toml` ended in SIGNOFF PASS and `signoff/bourx.toml` in SIGNOFF OPEN, and all five planted faults were caught.
It took 40.5 minutes and 265.4 CPU-minutes of user and system time, over the plan's 120: the budget is not met on this machine. The sign-off run before it, of the same circuits with one wake_point run fewer (4576566, on the machine of that session), took 13.7 minutes and 81.7 CPU-minutes, and the table of the run on 82b176d, the same circuits, has the same figures in every row that both runs have, so the difference is the machine's.
The open row is `wake_point_hot_offset_short`: released at bit 81 at ff_hot and 500 uA, the worst 32-bit window reads 40.7 mV against 40, and it stays in `signoff/pending`.
`signoff/pending` also lists the wake bench with mismatch (`make wake-mismatch`, outside CI, [doc/wake_mismatch.rst](doc/wake_mismatch.rst)), which misses the 40 mV offset limit in 5 of 24 samples, and `make wake-points` ([doc/wake_points.rst](doc/wake_points.rst)), which misses the wake offset limit in 8 of its 116 cases: at ff_hot and 500 uA with 0.2 pF on IBIAS for releases between bits 73 and 89, and at five points with 1 pF. It also lists the plan's simulation budget, which this machine does not meet: 265.4 CPU-minutes for the whole run against 120, and wake runs of 16 to 20 minutes against 8.
Every receiver row was simulated with the drawn TIA core's C-only extraction and the other blocks' schematics: the transimpedance was 70.3 dBohm at its worst corner (ff_hot) and the bandwidth 874 MHz (ss_hot).
The model rows are the Verilog-A model fitted to that netlist, and the block design rows of `signoff/blocks.toml` are on the schematics.
It is the same table as the datasheet's electrical characteristics: every row of the specification and the design's own rows, each with its limit, its value at tt, its worst corner, what was simulated (schematic, extracted core or model) and the verdict.
The datasheet also has the typical curves of that run, and its known limitations follow the open items in `signoff/pending`.

The table, its reStructuredText copy and the plots are all written by one script from the run's folders:

    python3 doc/plots.py build/signoff/bourx/spec build/signoff/tia_core/spec --run 'sign-off run of YYYY-MM-DD, `bash .ci/run` on a clean clone'

The `--run` text goes into every caption.
Without the second folder the core's row is printed as not in this run.
A missing file, corner or row stops the script with its path before it writes anything, and so does a raw file that can't be read.

## Set-up

You need a machine with the sky130A kit under `$PDK_ROOT`, ngspice, Yosys (with `read_slang`), Icarus Verilog, OpenVAF, Magic, Netgen, KLayout, the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off command.
Python 3 with NumPy runs the stimuli and measurements, and with KLayout's `klayout` module it draws the TIA core (`make layout`). pytest runs the tests, and matplotlib draws the datasheet's plots (`doc/plots.py`, not part of CI).

This command builds the stimuli, the control logic's transistor netlist, the model and the TIA core's layout, and runs the whole receiver's burst bench at the typical corner:

    make burst

This command installs the packages that the tests use, then runs the tests and the whole sign-off, which is what CI runs:

    bash .ci/run

Its test command is `make check`: the pytest tests, then `signoff run` on each configuration in `signoff/`, then the list of open items.

## Sign-off

`signoff` judges every figure against the limits in `signoff/bourx.limits.toml`, which is a locked copy of the specification's limits, and the blocks' design targets in `signoff/blocks.toml`.
The TIA core is drawn, and `signoff/tia_core.toml` checks it in KLayout's and Magic's DRC, LVS and C-only extraction, with one row on the core alone.
Every bench of `signoff/bourx.toml` simulates that extraction in place of the core's schematic, with the other blocks as schematics, while the block benches of `signoff/blocks.toml` simulate the core's schematic with estimated wire and well capacitance.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, so a release can't be cut from it.

You can run one bench at one corner while you work, for example `make wake CORNER=ff_hot`, which runs `signoff sim signoff/bourx.toml wake --corner ff_hot`.

`make crossings` runs each block's shortest bench once at the crossings of the supply, temperature and passive ranges that the sign-off corners leave out (slow and cold at 1.89 V, fast and hot at 1.71 V, and slow or fast devices with the opposite passives). It is not part of CI, and it rewrites [doc/crossings.rst](doc/crossings.rst) with every line that `signoff sim` printed.

`make wake-mismatch` runs the wake bench with six fixed-seed mismatch samples at ss_cold and ff_hot, at 50 and 500 uA (`benches/wake_mismatch.toml`), and rewrites [doc/wake_mismatch.rst](doc/wake_mismatch.rst) with every sample's figures, failures included. It is not part of CI, because it takes 28 wake runs.

`make wake-points` releases PD at every 16th bit of the data with 0.2 pF on IBIAS, and at every 32nd with 1 pF, at every corner and at 50 and 500 uA, and at 500 uA also at bits 10, 77, 81 and 85 with 0.2 pF and at bit 10 with 1 pF (`benches/wake_points.toml`), and rewrites [doc/wake_points.rst](doc/wake_points.rst). It is not part of CI, which releases at bit 41 at ss_hot and ff_hot, at bit 81 at ff_hot and at bit 9 at ss_cold, because it takes 128 runs, about 75 minutes with `JOBS=8` on this 8-core machine (run of 2026-12-23).

`make wake-long` runs the long-burst bench (`benches/wake_long.sp`) at every corner, at 50 and 500 uA, and rewrites [doc/wake_long.rst](doc/wake_long.rst) with every line that `signoff sim` printed. CI runs it at ff_hot alone, because each run takes about 4 CPU-minutes (copies of the run timed on 2026-12-22, in *Simulation budget*).

`make powerup` runs the power-up bench (`benches/powerup.sp`, `benches/powerup.toml`) at every corner. VDD rises from 0 in 100 ns with 500 uA of light present and PD held high, and the post script prints how long after VDD reaches 99 % of its level both integrators take to come within 2 mV of the replica level (park_after_ns), and how far INP rises above VDD (inp_over_vdd_v). It is not part of CI, and its runs are left in `build/powerup`.

`make az-study` runs the behavioural acquisition study of the auto-zero loop (`benches/behavioural/az_acquisition.sp`) in ngspice alone. It is a design study outside CI.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written SPICE on the kit's devices. `bourx.spice` is the top. `ctrl.spice` is generated from `rtl/` by `make ctrl` |
| `benches/` | ngspice decks of the whole receiver, block benches in `blocks/`, the behavioural acquisition study in `behavioural/`, and `stimuli.py` |
| `measure/` | The raw-file reader and the figures that the decks' scripts print |
| `model/` | The Verilog-A receiver model and `extract.py`, which fits it to block simulations at each corner and prints the model's figures |
| `rtl/`, `tb/`, `flow/` | The control logic, its testbench and reset test, and its stock OpenROAD flow on sky130hd |
| `layout/` | `tia_core.py`, the KLayout script that draws the TIA core and renders its picture |
| `signoff/` | The locked limits and corners, the configurations `bourx.toml`, `blocks.toml` and `tia_core.toml`, and `pending` |
| `tests/` | pytest for `measure/`, inputs in `cases/`, planted faults in `faults/` |
| `doc/` | Datasheet, review table, failure log, and the results table and plots that `doc/plots.py` writes |

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| ac | AC of the whole receiver with the photodiode model, zero average current | zt_dbohm, bw_mhz, top_zero_v |
| noise | `.noise` at zero average current, input-referred, 1 MHz to 1 GHz | in_rms_na |
| offset | DC sweep of 0 to 500 uA, closed loop | vos_mv |
| stability | Loop gain of each TIA half at 0 and 500 uA, and of the auto-zero loop in track and BRST at 50 and 500 uA | pm_deg, crossover_mhz |
| burst | PRBS7 of 100 uApp at `iavg` after 200 ns at the other extreme and 25.6 ns dark, BRST at each burst start | bit_errors, eye_mv, supply_mw |
| wake | Settled at the other level (550 uA less iavg), PD held for about 135 ns, then released into a burst at iavg with BRST ending after the longest run of ones and, in a second run, of zeros. Two more runs start from the operating point in power-down with the burst's average light present, the state that a power-down of any length ends in, and are released the same way about 50 ns later. A last run from the settled point gives the final amplitude. Each run is read in 127-bit windows from 150 ns after release, and in every 32-bit window that starts in the 127 bits from that mark, less the same bits one PRBS7 period later and plus the balanced 127-bit mean centred there | offset_mv, amplitude_error_pct and short_offset_mv (the worst of the four runs), inp_peak_v, park_vgp_mv, park_vgn_mv, long_offset_mv, long_amplitude_error_pct, long_park_vgp_mv, long_park_vgn_mv |
| wake_long | Released from the power-down operating point into a burst at iavg, BRST ending after the longest run of ones, and the burst held for 2 us. Every 127-bit window from 150 ns after release to the end of the burst is taken less the pattern's own mean | offset_mv (the worst window), end_offset_mv |
| testmode | The tester procedure, codes 1 to 7 | min_step_mv |
| powerdown | PD high, dark and with 500 uA present | ipd_ua |
| model | Block simulations at the corner, the fitted Verilog-A model, and its figures | zt_error_db, zt_model_dbohm, lf_cutoff_khz, wander_mv |
| logic, flow | The logic's testbench and reset test in Icarus on the RTL and the mapped cells; the stock flow with slow and fast corners and a 5% derate | failures, unknown_outputs, setup_slack_ns, hold_slack_ns, violations |

Every corner of `signoff/corners.toml` is run: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C), both with high resistance and capacitance, and ff_hot (1.89 V, 85 C) with low.
The offset row also runs 12 fixed-seed mismatch samples at each corner.
The schematics carry junction areas and estimated wire loads, and every bench drives the receiver through real source impedances and edges.

The PRBS stimuli come from `benches/stimuli.py` at build time. The raw files are read by a small reader in `measure/raw.py`, in place of a package.

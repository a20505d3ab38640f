Simulation budget
=================

The sign-off, ``bash .ci/run``, is budgeted at 120 CPU-minutes (user plus system time) and 30 minutes on 8 cores, and no single ngspice process may take more than 8 minutes.
Each bench's maximum time step follows from what the bench measures, and the benches that simulate the whole receiver in a transient or a DC sweep use the KLU solver.
No row, corner, mismatch sample, fault, run or measurement window was dropped to save time, and no figure's definition changed.

Every figure and time below is from runs of 2026-12-21 on this machine, an 8-core guest shared with other jobs at a load of about 6.
The receiver benches of ``signoff/bourx.toml`` simulate the drawn TIA core's C-only extraction with the other blocks as schematics, and the block benches of ``signoff/blocks.toml`` simulate the schematics.
CPU times are those of each ngspice process, and they vary by about 30 % with the machine's load.

Steps and solvers
-----------------

=========  ===============================================  ===========  ========  ===================================
Bench      Analysis                                         Step before  Step now  Solver now
=========  ===============================================  ===========  ========  ===================================
wake       five transients, 3.02 us in all                  20 ps        30 ps     KLU
burst      transient, 630 ns                                20 ps        80 ps     KLU
testmode   transient, 9.4 us                                0.2 ns       2 ns      KLU
powerdown  two transients, 200 ns each                      0.1 ns       1 ns      KLU
offset     DC sweep, 11 points                                                     KLU, Newton from the previous point
model      DC sweep of the closed loop, 21 points, then AC                         KLU, Newton from the previous point
az_tran    four transients of 420 ns, then 10.2 us          10 ps        20 ps     Sparse 1.3
az_hold    two transients, 2 us each                        0.2 ns       1 ns      KLU
=========  ===============================================  ===========  ========  ===================================

The wake step is the largest that keeps every wake figure within its resolution. At 40 ps the amplitude error after the long park at ss_cold and 50 uA moved by 0.13 %, and at 30 ps by 0.01 %.
The burst bench reads its eye at bit centres and its power over 300 bits, so it steps at most a tenth of a bit.
The testmode bench reads the monitor as a mean over the last 0.4 us of each code and steps at most 2 ns, a fiftieth of the test clock's period.
The power-down bench reads a settled current, and ``az_hold`` reads slow gate levels at three instants, so both step at most 1 ns.
``az_tran`` stays at 20 ps, because its acquisition time is the last exit from a 10 % band, and at 40 ps that of the 50 uA data case at ss_cold moved from 186.2 to 205.5 ns.
The step of the model's wander run stays at 50 ps, because 100 ps moved ``wander_mv`` at ff_hot by 1.1 mV.
The data and clock sources' breakpoints still put time points on every edge.
KLU gives the same time points as Sparse 1.3, so it moves no figure (a wake run at ss_cold and 20 ps gave the same figures to the last digit).
It is left out of ``az_tran``, whose circuit is too small to gain from it, out of ``stability``, where it took longer, and out of ``noise``, which it breaks.

Two behaviours of ngspice shape the decks:

- ``reset`` drops ``option klu``, so a deck that resets sets KLU again before each analysis. If you add an analysis after a ``reset``, repeat the option there.
- signoff's start-up file selects ngspice's HSPICE mode (``ngbehavior=hsa``), in which a DC sweep solves every point as a new operating point through gmin stepping. The offset bench and the model's closed-loop sweep leave that mode with ``set ngbehavior=a`` and ``source /dev/null``, since ngspice reads the mode again only when it reads a file. Newton then starts each point from the one before, and a sweep takes about a quarter of the time with the same ``vos_mv`` to 0.00001 mV.

Device bypass (``option bypass=1``) is used in no bench. It cut the burst bench by a further 31 %, but in the wake bench it parked VGP 33 mV above the replica at tt and 50 uA against 128 mV.

Cost
----

The table gives each bench's runs in one sign-off and their CPU time, before and after the change.
The two fault rows rerun their bench with the fault planted. The model fault's runs before the change are from a copy of the project with the old model script.

=============================================================================================  ====  ======================  =====================  ==================  =================
Bench                                                                                          Runs  CPU per run before (s)  CPU per run after (s)  Total before (min)  Total after (min)
=============================================================================================  ====  ======================  =====================  ==================  =================
wake                                                                                           8     1061 to 1248            793 to 937             157.0               115.6
burst                                                                                          8     320 to 385              120 to 155             47.6                18.9
testmode                                                                                       4     541 to 598              66 to 86               37.9                5.0
offset                                                                                         52    45 to 88                9 to 22                53.5                13.0
offset, crossed_integrator fault                                                               4     40 to 78                12 to 22               3.7                 1.2
powerdown                                                                                      2     26                      6                      0.9                 0.2
model                                                                                          4     82 to 105               53 to 60               6.2                 3.8
model, rf_half_length_model fault                                                              4     83 to 116               46 to 51               6.3                 3.2
az_tran                                                                                        4     127 to 162              58 to 72               9.8                 4.3
az_hold                                                                                        4     63 to 91                23 to 32               4.8                 1.8
unchanged: ac with its fault, noise, stability, logic, flow, other block benches, core checks  52                                                   9.1                 9.1
all of the above                                                                                                                                    337                 176
=============================================================================================  ====  ======================  =====================  ==================  =================

The unchanged group was measured once and counts the same before and after.
The table leaves out the set-up of ``.ci/run`` (``make build`` and the tests take about 5 CPU-seconds, the package downloads aside), the logic and layout faults, which take seconds, and signoff's own work around the simulations (extraction, copies of the project for the faults, the measurement scripts and the model's fits), which came to 1 to 10 % of each measured group and is taken as 4 CPU-minutes.
The whole ``.ci/run`` is therefore estimated at about 180 CPU-minutes after the change, against about 341 before.
On 8 cores of its own the receiver configuration needs about 21 minutes for its CPU time, and the longest run, a wake run at ss_hot and 500 uA, takes 15.6 minutes, so the whole run should end in about 26 minutes.

At that load the budget is not met. The eight wake runs take 116 CPU-minutes, and each takes 13.2 to 15.6 minutes against the 8-minute limit. The steps that were tried are in *Design failures*, section Simulation budget. The whole run of 2026-12-22 on the idle machine, in *Long burst bench* below, met the CPU budget, and its single runs were not timed.
On the machine of the plan's estimate, where the sign-off took 186 CPU-minutes before the change, the same cut would give about 98.

Long burst bench
----------------

The ``wake_long`` bench came after the steps and solvers above were chosen, and takes the wake bench's choices: one transient of 2.06 us with KLU and a 30 ps maximum step.
CI runs it at ff_hot alone, two runs a sign-off, and ``make wake-long`` runs all four corners outside CI.
Copies of the run timed with ``/usr/bin/time`` on this machine at a load of about 4 (2026-12-22) took 220 to 263 CPU-seconds a run over the four corners and both levels, so the bench adds about 7.5 CPU-minutes to a sign-off.
The whole ``time bash .ci/run`` of 2026-12-22 on a clean clone, with this bench, took 14.1 minutes and 79.8 CPU-minutes (78.7 user and 1.1 system) on this machine, which was otherwise idle, against the 120 CPU-minutes of the budget.

Figures before and after
------------------------

Each figure of a changed bench was taken before and after at every corner, with every level and, for the offset bench, every mismatch sample.
The largest change of each figure over all its runs is within its resolution.
The planted faults are still caught: with ``crossed_integrator`` the offset bench reads 468.4 to 583.4 mV at the four corners before and after, and with ``rf_half_length`` the model's transimpedance reads 65.47 to 67.00 dBohm before and after.

=========  ========================  ==========  ==============
Bench      Figure                    Resolution  Largest change
=========  ========================  ==========  ==============
wake       offset_mv                 1 mV        0.1383
wake       long_offset_mv            1 mV        0.1824
wake       amplitude_error_pct       0.1 %       0.0160
wake       long_amplitude_error_pct  0.1 %       0.0160
wake       inp_peak_v                1 mV        0.036 mV
wake       park_vgp_mv               0.1 mV      0.0042
wake       park_vgn_mv               0.1 mV      0.0008
wake       long_park_vgp_mv          0.1 mV      0.0000
wake       long_park_vgn_mv          0.1 mV      0.0000
burst      bit_errors                none        0
burst      eye_mv                    1 mV        0.5310
burst      supply_mw                 0.1 mW      0.0014
testmode   step1_mv                  0.1 mV      0.0191
testmode   step2_mv                  0.1 mV      0.0154
testmode   step3_mv                  0.1 mV      0.0257
testmode   step4_mv                  0.1 mV      0.0514
testmode   step5_mv                  0.1 mV      0.0586
testmode   step6_mv                  0.1 mV      0.0163
testmode   min_step_mv               0.1 mV      0.0191
offset     vos_mv                    1 mV        0.0000
powerdown  ipd_ua                    0.1 uA      0.0000
model      zt_model_dbohm            0.1 dB      0.0000
model      zt_error_db               0.1 dB      0.0000
model      lf_cutoff_khz             1 %         0.00 %
model      wander_mv                 0.1 mV      0.0010
az_tran    acq_ns_step500            0.1 ns      0.0050
az_tran    acq_ns_step50             0.1 ns      0.0050
az_tran    acq_ns_data500            0.1 ns      0.0050
az_tran    acq_ns_data50             0.1 ns      0.0050
az_tran    offset_mv_step500         1 mV        0.0646
az_tran    offset_mv_step50          1 mV        0.0121
az_tran    offset_mv_data500         1 mV        0.1278
az_tran    offset_mv_data50          1 mV        0.0959
az_tran    residual_mv_step500       1 mV        0.0323
az_tran    residual_mv_step50        1 mV        0.0189
az_tran    residual_mv_data500       1 mV        0.0000
az_tran    residual_mv_data50        1 mV        0.0010
az_tran    droop_mv                  0.01 mV     0.0000
az_tran    droop_diff_mv             0.01 mV     0.0000
az_hold    held_track_mv             0.1 mV      0.0000
az_hold    held_brst_mv              0.1 mV      0.0394
az_hold    held_hold_mv              0.1 mV      0.0385
az_hold    held_gate_mv              0.1 mV      0.0385
=========  ========================  ==========  ==============

``wake``, the four runs of each level taken together as the bench prints them:

=======  =========  ======  =========  ===================  ==========  ==============  ========================  =======
Corner   iavg (uA)  Run     offset_mv  amplitude_error_pct  inp_peak_v  long_offset_mv  long_amplitude_error_pct  CPU (s)
=======  =========  ======  =========  ===================  ==========  ==============  ========================  =======
tt       50         before  10.38      0.052                0.7430      6.32            0.039                     1159
tt       50         after   10.45      0.050                0.7430      6.23            0.041                     793
tt       500        before  18.98      0.101                1.2138      18.66           0.101                     1122
tt       500        after   19.10      0.110                1.2138      18.84           0.110                     866
ss_hot   50         before  10.65      0.068                0.7586      8.65            0.062                     1248
ss_hot   50         after   10.76      0.068                0.7586      8.51            0.063                     847
ss_hot   500        before  27.44      0.213                1.2876      27.10           0.213                     1239
ss_hot   500        after   27.36      0.222                1.2876      26.95           0.222                     937
ss_cold  50         before  36.94      0.410                0.7899      36.94           0.410                     1242
ss_cold  50         after   36.88      0.424                0.7900      36.88           0.424                     903
ss_cold  500        before  34.91      0.499                1.2882      34.41           0.499                     1199
ss_cold  500        after   35.05      0.515                1.2882      34.40           0.515                     893
ff_hot   50         before  32.93      0.383                0.7120      31.89           0.383                     1061
ff_hot   50         after   32.84      0.386                0.7121      31.86           0.386                     809
ff_hot   500        before  25.13      0.278                1.1266      25.13           0.278                     1152
ff_hot   500        after   25.13      0.279                1.1266      25.13           0.279                     888
=======  =========  ======  =========  ===================  ==========  ==============  ========================  =======

``wake``, the integrators against the replica level, one value for each of the two short or long runs:

=======  =========  ======  ==============  ==============  ================  ================
Corner   iavg (uA)  Run     park_vgp_mv     park_vgn_mv     long_park_vgp_mv  long_park_vgn_mv
=======  =========  ======  ==============  ==============  ================  ================
tt       50         before  127.70, 126.04  -14.70, -14.15  -0.0001, -0.0001  -0.0001, -0.0001
tt       50         after   127.70, 126.04  -14.70, -14.15  -0.0001, -0.0001  -0.0001, -0.0001
tt       500        before  24.12, 23.82    -3.53, -3.32    -0.0001, -0.0001  -0.0001, -0.0001
tt       500        after   24.12, 23.82    -3.53, -3.32    -0.0001, -0.0001  -0.0001, -0.0001
ss_hot   50         before  241.37, 239.74  -37.24, -36.76  0.0518, 0.0518    -0.0005, -0.0005
ss_hot   50         after   241.37, 239.74  -37.24, -36.76  0.0518, 0.0518    -0.0005, -0.0005
ss_hot   500        before  48.56, 48.18    -13.31, -13.05  0.0518, 0.0518    -0.0005, -0.0005
ss_hot   500        after   48.56, 48.18    -13.31, -13.05  0.0518, 0.0518    -0.0005, -0.0005
ss_cold  50         before  233.22, 231.93  -24.82, -24.56  0.0000, 0.0000    0.0000, 0.0000
ss_cold  50         after   233.22, 231.93  -24.82, -24.56  0.0000, 0.0000    0.0000, 0.0000
ss_cold  500        before  39.00, 38.68    -9.36, -9.16    0.0000, 0.0000    0.0000, 0.0000
ss_cold  500        after   39.00, 38.68    -9.36, -9.16    0.0000, 0.0000    0.0000, 0.0000
ff_hot   50         before  78.30, 76.94    -1.86, -1.35    1.5048, 1.5048    -0.0133, -0.0133
ff_hot   50         after   78.30, 76.94    -1.86, -1.35    1.5048, 1.5048    -0.0133, -0.0133
ff_hot   500        before  16.37, 16.14    0.15, 0.31      1.5048, 1.5048    -0.0133, -0.0133
ff_hot   500        after   16.37, 16.14    0.15, 0.31      1.5048, 1.5048    -0.0133, -0.0133
=======  =========  ======  ==============  ==============  ================  ================

``burst``:

=======  =========  ======  ==========  ======  =========  =======
Corner   iavg (uA)  Run     bit_errors  eye_mv  supply_mw  CPU (s)
=======  =========  ======  ==========  ======  =========  =======
tt       50         before  0           446.33  32.357     351
tt       50         after   0           446.50  32.357     155
tt       500        before  0           446.35  32.359     385
tt       500        after   0           446.43  32.358     155
ss_hot   50         before  0           492.08  30.207     353
ss_hot   50         after   0           492.20  30.206     141
ss_hot   500        before  0           492.08  30.214     320
ss_hot   500        after   0           491.55  30.213     153
ss_cold  50         before  0           454.23  28.832     349
ss_cold  50         after   0           454.41  28.831     147
ss_cold  500        before  0           454.22  28.840     335
ss_cold  500        after   0           454.01  28.839     131
ff_hot   50         before  0           434.03  36.123     381
ff_hot   50         after   0           433.81  36.122     129
ff_hot   500        before  0           433.28  36.127     381
ff_hot   500        after   0           433.11  36.126     120
=======  =========  ======  ==========  ======  =========  =======

``testmode``:

=======  ======  ========  ========  ========  ========  ========  ========  ===========  =======
Corner   Run     step1_mv  step2_mv  step3_mv  step4_mv  step5_mv  step6_mv  min_step_mv  CPU (s)
=======  ======  ========  ========  ========  ========  ========  ========  ===========  =======
tt       before  12.224    19.058    23.382    25.643    26.788    27.217    12.224       541
tt       after   12.205    19.060    23.374    25.592    26.795    27.233    12.205       74
ss_hot   before  11.747    19.167    24.400    27.321    28.927    29.562    11.747       598
ss_hot   after   11.739    19.157    24.403    27.291    28.928    29.572    11.739       86
ss_cold  before  15.961    24.550    29.502    31.512    32.464    32.587    15.961       593
ss_cold  after   15.950    24.534    29.519    31.515    32.406    32.600    15.950       74
ff_hot   before  8.628     13.637    17.034    19.202    20.360    20.952    8.628        541
ff_hot   after   8.630     13.633    17.008    19.210    20.355    20.937    8.630        66
=======  ======  ========  ========  ========  ========  ========  ========  ===========  =======

``offset``, the corner's own run and its twelve mismatch samples. Every one of the 52 sweeps kept its ``vos_mv`` within 0.00001 mV:

=======  ======  ======  =======================  =================
Corner   Run     vos_mv  vos_mv, samples 1 to 12  CPU per sweep (s)
=======  ======  ======  =======================  =================
tt       before  4.120   2.569 to 20.598          62
tt       after   4.120   2.569 to 20.598          16
ss_hot   before  5.213   2.874 to 22.514          61
ss_hot   after   5.213   2.874 to 22.514          15
ss_cold  before  3.780   2.411 to 19.243          66
ss_cold  after   3.780   2.411 to 19.243          15
ff_hot   before  4.732   3.110 to 22.531          57
ff_hot   after   4.732   3.110 to 22.531          15
=======  ======  ======  =======================  =================

``powerdown``:

======  ======  ======  =======
Corner  Run     ipd_ua  CPU (s)
======  ======  ======  =======
tt      before  1.337   26
tt      after   1.337   6
ff_hot  before  6.596   26
ff_hot  after   6.596   6
======  ======  ======  =======

``model``, with the fitted model's figures:

=======  ======  ==============  ===========  =============  =========  =======
Corner   Run     zt_model_dbohm  zt_error_db  lf_cutoff_khz  wander_mv  CPU (s)
=======  ======  ==============  ===========  =============  =========  =======
tt       before  70.83           0.1848       316.2          3.551      82
tt       after   70.83           0.1848       316.2          3.550      53
ss_hot   before  71.69           0.2599       199.5          3.995      90
ss_hot   after   71.69           0.2599       199.5          3.995      55
ss_cold  before  71.29           0.1972       398.1          2.291      105
ss_cold  after   71.29           0.1972       398.1          2.292      59
ff_hot   before  70.13           0.1639       237.1          13.310     96
ff_hot   after   70.13           0.1639       237.1          13.310     60
=======  ======  ==============  ===========  =============  =========  =======

``az_tran``, each acquisition case:

=======  =======  ======  ======  =========  ===========
Corner   Case     Run     acq_ns  offset_mv  residual_mv
=======  =======  ======  ======  =========  ===========
tt       step500  before  36.47   -18.56     66.47
tt       step500  after   36.47   -18.50     66.45
tt       step50   before  24.54   -64.05     -9.99
tt       step50   after   24.53   -64.05     -9.99
tt       data500  before  97.42   4.54       599.83
tt       data500  after   97.41   4.63       599.83
tt       data50   before  400.00  6.45       599.84
tt       data50   after   400.00  6.47       599.84
ss_hot   step500  before  47.34   -47.34     -2.10
ss_hot   step500  after   47.35   -47.37     -2.10
ss_hot   step50   before  25.48   -39.43     -29.80
ss_hot   step50   after   25.47   -39.44     -29.80
ss_hot   data500  before  97.36   -3.73      599.77
ss_hot   data500  after   97.37   -3.65      599.77
ss_hot   data50   before  400.00  4.03       599.79
ss_hot   data50   after   400.00  4.07       599.79
ss_cold  step500  before  55.59   -79.57     6.51
ss_cold  step500  after   55.59   -79.55     6.52
ss_cold  step50   before  29.75   -23.46     -12.00
ss_cold  step50   after   29.75   -23.47     -12.00
ss_cold  data500  before  55.59   -18.81     599.68
ss_cold  data500  after   55.59   -18.68     599.68
ss_cold  data50   before  186.19  -12.25     599.75
ss_cold  data50   after   186.19  -12.15     599.75
ff_hot   step500  before  30.23   23.03      -51.57
ff_hot   step500  after   30.23   23.02      -51.60
ff_hot   step50   before  20.71   1.51       22.04
ff_hot   step50   after   20.71   1.50       22.06
ff_hot   data500  before  97.50   18.26      599.86
ff_hot   data500  after   97.49   18.32      599.86
ff_hot   data50   before  400.00  24.76      599.87
ff_hot   data50   after   400.00  24.76      599.87
=======  =======  ======  ======  =========  ===========

``az_tran``, the frozen integrators over 10 us:

=======  ======  ========  =============
Corner   Run     droop_mv  droop_diff_mv
=======  ======  ========  =============
tt       before  0.0544    0.0002
tt       after   0.0544    0.0002
ss_hot   before  0.1353    0.0099
ss_hot   after   0.1353    0.0099
ss_cold  before  0.1057    0.0005
ss_cold  after   0.1057    0.0005
ff_hot   before  0.0465    0.0233
ff_hot   after   0.0465    0.0233
=======  ======  ========  =============

``az_hold``:

=======  ======  =============  ============  ============  ============  =======
Corner   Run     held_track_mv  held_brst_mv  held_hold_mv  held_gate_mv  CPU (s)
=======  ======  =============  ============  ============  ============  =======
tt       before  2.442          2.368         2.715         2.715         63
tt       after   2.442          2.407         2.753         2.753         23
ss_hot   before  3.122          2.445         2.740         3.122         65
ss_hot   after   3.122          2.474         2.768         3.122         25
ss_cold  before  0.312          3.700         4.021         4.021         69
ss_cold  after   0.312          3.701         4.022         4.022         28
ff_hot   before  3.853          1.474         1.853         3.853         91
ff_hot   after   3.853          1.471         1.858         3.853         32
=======  ======  =============  ============  ============  ============  =======

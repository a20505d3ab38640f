Wake at every release point
===========================

The specification's wake rows name no point of the data at which PD is released, so they must hold for a release anywhere in the pattern.
This run releases PD from the power-down operating point, with the burst's average light present, at the start of every 16th bit of the PRBS7 period (bit 0 starts at t = 0, the data at 2 ns), with BRST held until 50 ns after the release and IBIAS started at the release, at every corner, at 50 and 500 uA, with 0.2 pF on the IBIAS pin, and at every 32nd bit with 1 pF, the datasheet's largest. It also releases at bits 10, 77, 81 and 85 with 0.2 pF and at bit 10 with 1 pF, at every corner and 500 uA.
Each run is read as the wake bench reads its own: three 127-bit windows from 150 ns after release for the offset and the amplitude against the final run's, and every 32-bit window that starts in the 127 bits from 150 ns, less the same bits one period later and plus the balanced 127-bit mean centred there.
CI runs the release at bit 41 at ss_hot and ff_hot, the release at bit 81 at ff_hot and the release at bit 9 at ss_cold, at 500 uA with 0.2 pF (rows ``wake_point_offset``, ``wake_point_amplitude``, ``wake_point_offset_short``, the ``wake_point_hot`` rows and the ``wake_point_cold`` rows).

You can repeat the run with ``make wake-points``, which rewrites this page. The figures below are from the run of 2026-12-23, on the drawn TIA core's C-only extraction with the other blocks as schematics.
``signoff sim`` ended with failed, exit status 1. 8 of 116 runs miss a limit or print no figure.

Worst 32-bit window (mV), limit 40
----------------------------------

.. list-table::
   :header-rows: 1

   * - Corner, light, IBIAS pin
     - bit 9
     - bit 10
     - bit 25
     - bit 41
     - bit 57
     - bit 73
     - bit 77
     - bit 81
     - bit 85
     - bit 89
     - bit 105
     - bit 121
   * - tt, 50 uA, 0.2pF
     - 10.1
     - not run
     - 5.1
     - 5.2
     - 17.3
     - 19.3
     - not run
     - not run
     - not run
     - 4.7
     - 13.9
     - 12.2
   * - tt, 50 uA, 1pF
     - 6.7
     - not run
     - not run
     - 13.6
     - not run
     - 20.0
     - not run
     - not run
     - not run
     - not run
     - 10.8
     - not run
   * - tt, 500 uA, 0.2pF
     - 11.2
     - 13.0
     - 22.6
     - 17.3
     - 11.1
     - 27.0
     - 30.4
     - 32.7
     - 34.4
     - 35.5
     - 29.2
     - 20.9
   * - tt, 500 uA, 1pF
     - 24.3
     - 24.3
     - not run
     - 6.3
     - not run
     - 34.3
     - not run
     - not run
     - not run
     - not run
     - 23.2
     - not run
   * - ss_hot, 50 uA, 0.2pF
     - 11.5
     - not run
     - 6.2
     - 8.7
     - 16.4
     - 24.1
     - not run
     - not run
     - not run
     - 12.5
     - 10.6
     - 9.5
   * - ss_hot, 50 uA, 1pF
     - 15.6
     - not run
     - not run
     - 18.9
     - not run
     - 29.3
     - not run
     - not run
     - not run
     - not run
     - 7.2
     - not run
   * - ss_hot, 500 uA, 0.2pF
     - 33.7
     - 34.4
     - 26.8
     - 8.6
     - 27.5
     - 32.9
     - 32.9
     - 32.6
     - 30.7
     - 29.3
     - 19.0
     - 19.2
   * - ss_hot, 500 uA, 1pF
     - 40.6 (over)
     - 40.1 (over)
     - not run
     - 24.9
     - not run
     - 30.1
     - not run
     - not run
     - not run
     - not run
     - 19.3
     - not run
   * - ss_cold, 50 uA, 0.2pF
     - 10.4
     - not run
     - 10.6
     - 12.6
     - 22.8
     - 36.3
     - not run
     - not run
     - not run
     - 16.6
     - 5.6
     - 4.2
   * - ss_cold, 50 uA, 1pF
     - 14.3
     - not run
     - not run
     - 25.8
     - not run
     - 39.0
     - not run
     - not run
     - not run
     - not run
     - 7.0
     - not run
   * - ss_cold, 500 uA, 0.2pF
     - 23.6
     - 24.8
     - 38.0
     - 30.2
     - 4.3
     - 18.3
     - 21.9
     - 26.2
     - 27.9
     - 26.8
     - 18.9
     - 7.0
   * - ss_cold, 500 uA, 1pF
     - 39.7
     - 41.4 (over)
     - not run
     - 8.4
     - not run
     - 28.5
     - not run
     - not run
     - not run
     - not run
     - 7.4
     - not run
   * - ff_hot, 50 uA, 0.2pF
     - 15.7
     - not run
     - 9.9
     - 3.9
     - 10.5
     - 5.9
     - not run
     - not run
     - not run
     - 15.4
     - 20.4
     - 18.2
   * - ff_hot, 50 uA, 1pF
     - 14.1
     - not run
     - not run
     - 2.5
     - not run
     - 6.5
     - not run
     - not run
     - not run
     - not run
     - 18.8
     - not run
   * - ff_hot, 500 uA, 0.2pF
     - 10.6
     - 11.3
     - 14.2
     - 11.3
     - 27.4
     - 38.9
     - 40.0 (over)
     - 40.7 (over)
     - 40.3 (over)
     - 39.3
     - 30.4
     - 21.3
   * - ff_hot, 500 uA, 1pF
     - 17.5
     - 16.7
     - not run
     - 20.6
     - not run
     - 40.4 (over)
     - not run
     - not run
     - not run
     - not run
     - 26.2
     - not run

Worst 127-bit window (mV), limit 40
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Corner, light, IBIAS pin
     - bit 9
     - bit 10
     - bit 25
     - bit 41
     - bit 57
     - bit 73
     - bit 77
     - bit 81
     - bit 85
     - bit 89
     - bit 105
     - bit 121
   * - tt, 50 uA, 0.2pF
     - 6.5
     - not run
     - 1.9
     - 8.0
     - 18.5
     - 19.9
     - not run
     - not run
     - not run
     - 4.3
     - 10.2
     - 8.7
   * - tt, 50 uA, 1pF
     - 3.0
     - not run
     - not run
     - 16.2
     - not run
     - 20.6
     - not run
     - not run
     - not run
     - not run
     - 7.0
     - not run
   * - tt, 500 uA, 0.2pF
     - 7.1
     - 8.5
     - 15.2
     - 14.2
     - 7.5
     - 23.1
     - 26.5
     - 28.8
     - 30.6
     - 31.6
     - 25.2
     - 17.4
   * - tt, 500 uA, 1pF
     - 17.2
     - 17.0
     - not run
     - 3.7
     - not run
     - 30.4
     - not run
     - not run
     - not run
     - not run
     - 19.3
     - not run
   * - ss_hot, 50 uA, 0.2pF
     - 4.7
     - not run
     - 5.5
     - 8.8
     - 14.7
     - 21.7
     - not run
     - not run
     - not run
     - 10.1
     - 8.3
     - 7.4
   * - ss_hot, 50 uA, 1pF
     - 8.6
     - not run
     - not run
     - 19.1
     - not run
     - 26.8
     - not run
     - not run
     - not run
     - not run
     - 5.5
     - not run
   * - ss_hot, 500 uA, 0.2pF
     - 19.1
     - 19.7
     - 14.5
     - 8.2
     - 23.9
     - 31.7
     - 32.0
     - 32.0
     - 30.4
     - 29.0
     - 18.3
     - 9.5
   * - ss_hot, 500 uA, 1pF
     - 20.8
     - 20.4
     - not run
     - 21.5
     - not run
     - 29.9
     - not run
     - not run
     - not run
     - not run
     - 11.8
     - not run
   * - ss_cold, 50 uA, 0.2pF
     - 8.5
     - not run
     - 9.8
     - 15.9
     - 24.7
     - 37.4
     - not run
     - not run
     - not run
     - 16.6
     - 2.7
     - 3.6
   * - ss_cold, 50 uA, 1pF
     - 12.3
     - not run
     - not run
     - 29.0
     - not run
     - 40.1 (over)
     - not run
     - not run
     - not run
     - not run
     - 7.8
     - not run
   * - ss_cold, 500 uA, 0.2pF
     - 21.5
     - 22.4
     - 31.7
     - 28.3
     - 7.3
     - 13.7
     - 17.4
     - 22.0
     - 23.7
     - 22.7
     - 14.8
     - 3.2
   * - ss_cold, 500 uA, 1pF
     - 32.8
     - 33.9
     - not run
     - 8.5
     - not run
     - 22.5
     - not run
     - not run
     - not run
     - not run
     - 3.1
     - not run
   * - ff_hot, 50 uA, 0.2pF
     - 12.3
     - not run
     - 6.7
     - 2.0
     - 11.0
     - 5.3
     - not run
     - not run
     - not run
     - 11.8
     - 16.9
     - 14.7
   * - ff_hot, 50 uA, 1pF
     - 10.7
     - not run
     - not run
     - 4.8
     - not run
     - 5.9
     - not run
     - not run
     - not run
     - not run
     - 15.4
     - not run
   * - ff_hot, 500 uA, 0.2pF
     - 5.7
     - 5.0
     - 4.2
     - 7.8
     - 23.7
     - 35.1
     - 36.2
     - 36.9
     - 36.5
     - 35.6
     - 26.6
     - 17.6
   * - ff_hot, 500 uA, 1pF
     - 6.5
     - 6.1
     - not run
     - 17.2
     - not run
     - 36.7
     - not run
     - not run
     - not run
     - not run
     - 22.4
     - not run

Amplitude error (%), limit 10
-----------------------------

.. list-table::
   :header-rows: 1

   * - Corner, light, IBIAS pin
     - bit 9
     - bit 10
     - bit 25
     - bit 41
     - bit 57
     - bit 73
     - bit 77
     - bit 81
     - bit 85
     - bit 89
     - bit 105
     - bit 121
   * - tt, 50 uA, 0.2pF
     - 0.0
     - not run
     - 0.0
     - 0.0
     - 0.1
     - 0.1
     - not run
     - not run
     - not run
     - 0.0
     - 0.0
     - 0.0
   * - tt, 50 uA, 1pF
     - 0.0
     - not run
     - not run
     - 0.0
     - not run
     - 0.1
     - not run
     - not run
     - not run
     - not run
     - 0.0
     - not run
   * - tt, 500 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.0
   * - tt, 500 uA, 1pF
     - 0.0
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.1
     - not run
     - not run
     - not run
     - not run
     - 0.0
     - not run
   * - ss_hot, 50 uA, 0.2pF
     - 0.0
     - not run
     - 0.0
     - 0.0
     - 0.1
     - 0.1
     - not run
     - not run
     - not run
     - 0.0
     - 0.0
     - 0.0
   * - ss_hot, 50 uA, 1pF
     - 0.0
     - not run
     - not run
     - 0.1
     - not run
     - 0.1
     - not run
     - not run
     - not run
     - not run
     - 0.0
     - not run
   * - ss_hot, 500 uA, 0.2pF
     - 0.1
     - 0.1
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - ss_hot, 500 uA, 1pF
     - 0.1
     - 0.1
     - not run
     - 0.0
     - not run
     - 0.0
     - not run
     - not run
     - not run
     - not run
     - 0.0
     - not run
   * - ss_cold, 50 uA, 0.2pF
     - 0.0
     - not run
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - not run
     - not run
     - not run
     - 0.0
     - 0.0
     - 0.0
   * - ss_cold, 50 uA, 1pF
     - 0.0
     - not run
     - not run
     - 0.0
     - not run
     - 0.1
     - not run
     - not run
     - not run
     - not run
     - 0.0
     - not run
   * - ss_cold, 500 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - ss_cold, 500 uA, 1pF
     - 0.0
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.0
     - not run
     - not run
     - not run
     - not run
     - 0.0
     - not run
   * - ff_hot, 50 uA, 0.2pF
     - 0.0
     - not run
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - not run
     - not run
     - not run
     - 0.0
     - 0.0
     - 0.0
   * - ff_hot, 50 uA, 1pF
     - 0.0
     - not run
     - not run
     - 0.0
     - not run
     - 0.0
     - not run
     - not run
     - not run
     - not run
     - 0.0
     - not run
   * - ff_hot, 500 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.1
     - 0.0
   * - ff_hot, 500 uA, 1pF
     - 0.0
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.2
     - not run
     - not run
     - not run
     - not run
     - 0.1
     - not run

Rows
----

   ::

      row wake_point_offset, met on the schematic: 28.2795 mV (at most 40) at ss_cold iavg=0.0005 release_bit=41; 4 values from 7.8021 to 28.279
      row wake_point_amplitude, met on the schematic: 0.0338459 % (at most 10) at tt iavg=0.0005 release_bit=41; 4 values from 0.0043603 to 0.033846
      row wake_point_offset_short, met on the schematic: 30.2192 mV (at most 40) at ss_cold iavg=0.0005 release_bit=41; 4 values from 8.6041 to 30.219
      row wake_point_cold_offset, met on the schematic: 21.4631 mV (at most 40) at ss_cold iavg=0.0005 release_bit=9; 4 values from 5.6707 to 21.463
      row wake_point_cold_amplitude, met on the schematic: 0.0578177 % (at most 10) at ss_hot iavg=0.0005 release_bit=9; 4 values from 0.0022533 to 0.057818
      row wake_point_cold_offset_short, met on the schematic: 33.7386 mV (at most 40) at ss_hot iavg=0.0005 release_bit=9; 4 values from 10.556 to 33.739
      row wake_point_hot_offset, met on the schematic: 36.9117 mV (at most 40) at ff_hot iavg=0.0005 release_bit=81; 4 values from 22.046 to 36.912
      row wake_point_hot_amplitude, met on the schematic: 0.204402 % (at most 10) at ff_hot iavg=0.0005 release_bit=81; 4 values from 0.0048002 to 0.2044
      row wake_point_hot_offset_short, missed on the schematic: 40.6923 mV (at most 40) at ff_hot iavg=0.0005 release_bit=81; 4 values from 26.211 to 40.692, 1 outside
      row wake_points_offset, met on the schematic: 37.4226 mV (at most 40) at ss_cold cibias=0.2p iavg=5e-05 release_bit=73; 64 values from 1.8806 to 37.423
      row wake_points_amplitude, met on the schematic: 0.187089 % (at most 10) at ff_hot cibias=0.2p iavg=0.0005 release_bit=89; 64 values from 0.0022452 to 0.18709
      row wake_points_offset_short, met on the schematic: 39.3348 mV (at most 40) at ff_hot cibias=0.2p iavg=0.0005 release_bit=89; 64 values from 3.8913 to 39.335
      row wake_points_1p_offset, missed on the schematic: 40.1498 mV (at most 40) at ss_cold cibias=1p iavg=5e-05 release_bit=73; 32 values from 3.0028 to 40.15, 1 outside
      row wake_points_1p_amplitude, met on the schematic: 0.201287 % (at most 10) at ff_hot cibias=1p iavg=0.0005 release_bit=73; 32 values from 0.0029265 to 0.20129
      row wake_points_1p_offset_short, missed on the schematic: 40.6059 mV (at most 40) at ss_hot cibias=1p iavg=0.0005 release_bit=9; 32 values from 2.4541 to 40.606, 2 outside
      row wake_points_hot_offset, met on the schematic: 36.9117 mV (at most 40) at ff_hot cibias=0.2p iavg=0.0005 release_bit=81; 12 values from 17.421 to 36.912
      row wake_points_hot_amplitude, met on the schematic: 0.204402 % (at most 10) at ff_hot cibias=0.2p iavg=0.0005 release_bit=81; 12 values from 0.0027216 to 0.2044
      row wake_points_hot_offset_short, missed on the schematic: 40.6923 mV (at most 40) at ff_hot cibias=0.2p iavg=0.0005 release_bit=81; 12 values from 21.912 to 40.692, 3 outside
      row wake_points_cold_10_offset, met on the schematic: 22.4084 mV (at most 40) at ss_cold cibias=0.2p iavg=0.0005 release_bit=10; 4 values from 4.9594 to 22.408
      row wake_points_cold_10_amplitude, met on the schematic: 0.0604621 % (at most 10) at ss_hot cibias=0.2p iavg=0.0005 release_bit=10; 4 values from 0.0017976 to 0.060462
      row wake_points_cold_10_offset_short, met on the schematic: 34.4079 mV (at most 40) at ss_hot cibias=0.2p iavg=0.0005 release_bit=10; 4 values from 11.285 to 34.408
      row wake_points_1p_hot_10_offset, met on the schematic: 33.8808 mV (at most 40) at ss_cold cibias=1p iavg=0.0005 release_bit=10; 4 values from 6.1394 to 33.881
      row wake_points_1p_hot_10_amplitude, met on the schematic: 0.068998 % (at most 10) at ss_hot cibias=1p iavg=0.0005 release_bit=10; 4 values from 0.0064329 to 0.068998
      row wake_points_1p_hot_10_offset_short, missed on the schematic: 41.3846 mV (at most 40) at ss_cold cibias=1p iavg=0.0005 release_bit=10; 4 values from 16.677 to 41.385, 2 outside

Printed by signoff sim
----------------------

   ::

      wake_point tt iavg=0.0005 release_bit=41: release_bit=41, offset_mv=14.23, amplitude_error_pct=0.033846, short_offset_mv=17.328
      wake_point ss_hot iavg=0.0005 release_bit=41: release_bit=41, offset_mv=8.1829, amplitude_error_pct=0.016867, short_offset_mv=8.6041
      wake_point ss_cold iavg=0.0005 release_bit=41: release_bit=41, offset_mv=28.279, amplitude_error_pct=0.01983, short_offset_mv=30.219
      wake_point ff_hot iavg=0.0005 release_bit=41: release_bit=41, offset_mv=7.8021, amplitude_error_pct=0.0043603, short_offset_mv=11.265
      wake_point tt iavg=0.0005 release_bit=9: release_bit=9, offset_mv=7.0603, amplitude_error_pct=0.011831, short_offset_mv=11.175
      wake_point ss_hot iavg=0.0005 release_bit=9: release_bit=9, offset_mv=19.121, amplitude_error_pct=0.057818, short_offset_mv=33.739
      wake_point ss_cold iavg=0.0005 release_bit=9: release_bit=9, offset_mv=21.463, amplitude_error_pct=0.01243, short_offset_mv=23.632
      wake_point ff_hot iavg=0.0005 release_bit=9: release_bit=9, offset_mv=5.6707, amplitude_error_pct=0.0022533, short_offset_mv=10.556
      wake_point tt iavg=0.0005 release_bit=81: release_bit=81, offset_mv=28.782, amplitude_error_pct=0.076153, short_offset_mv=32.686
      wake_point ss_hot iavg=0.0005 release_bit=81: release_bit=81, offset_mv=31.969, amplitude_error_pct=0.0048002, short_offset_mv=32.578
      wake_point ss_cold iavg=0.0005 release_bit=81: release_bit=81, offset_mv=22.046, amplitude_error_pct=0.019116, short_offset_mv=26.211
      wake_point ff_hot iavg=0.0005 release_bit=81: release_bit=81, offset_mv=36.912, amplitude_error_pct=0.2044, short_offset_mv=40.692
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=6.4783, amplitude_error_pct=0.0094965, short_offset_mv=10.102
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=1.8806, amplitude_error_pct=0.011487, short_offset_mv=5.0745
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=8.0361, amplitude_error_pct=0.018842, short_offset_mv=5.228
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=18.544, amplitude_error_pct=0.051147, short_offset_mv=17.252
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=19.862, amplitude_error_pct=0.05898, short_offset_mv=19.339
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=4.3031, amplitude_error_pct=0.013729, short_offset_mv=4.742
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=10.17, amplitude_error_pct=0.0090971, short_offset_mv=13.876
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=8.7366, amplitude_error_pct=0.0091157, short_offset_mv=12.161
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=7.0603, amplitude_error_pct=0.011831, short_offset_mv=11.175
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=15.236, amplitude_error_pct=0.039725, short_offset_mv=22.551
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=14.23, amplitude_error_pct=0.033846, short_offset_mv=17.328
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=7.4557, amplitude_error_pct=0.0022452, short_offset_mv=11.075
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=23.082, amplitude_error_pct=0.040148, short_offset_mv=27.008
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=31.62, amplitude_error_pct=0.10015, short_offset_mv=35.486
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=25.219, amplitude_error_pct=0.052295, short_offset_mv=29.173
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=17.383, amplitude_error_pct=0.015772, short_offset_mv=20.923
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=4.7232, amplitude_error_pct=0.031756, short_offset_mv=11.527
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=5.4691, amplitude_error_pct=0.034119, short_offset_mv=6.2471
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=8.7815, amplitude_error_pct=0.040183, short_offset_mv=8.7397
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=14.675, amplitude_error_pct=0.052995, short_offset_mv=16.427
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=21.739, amplitude_error_pct=0.076752, short_offset_mv=24.07
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=10.128, amplitude_error_pct=0.043803, short_offset_mv=12.547
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=8.2612, amplitude_error_pct=0.029601, short_offset_mv=10.622
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=7.4335, amplitude_error_pct=0.029096, short_offset_mv=9.5221
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=19.121, amplitude_error_pct=0.057818, short_offset_mv=33.739
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=14.541, amplitude_error_pct=0.048018, short_offset_mv=26.789
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=8.1829, amplitude_error_pct=0.016867, short_offset_mv=8.6041
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=23.858, amplitude_error_pct=0.0047131, short_offset_mv=27.536
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=31.69, amplitude_error_pct=0.0043529, short_offset_mv=32.911
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=28.954, amplitude_error_pct=0.0034705, short_offset_mv=29.312
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=18.316, amplitude_error_pct=0.015017, short_offset_mv=18.965
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=9.4849, amplitude_error_pct=0.035124, short_offset_mv=19.196
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=8.5294, amplitude_error_pct=0.017551, short_offset_mv=10.404
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=9.8068, amplitude_error_pct=0.017804, short_offset_mv=10.561
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=15.867, amplitude_error_pct=0.017267, short_offset_mv=12.565
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=24.666, amplitude_error_pct=0.018775, short_offset_mv=22.844
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=37.423, amplitude_error_pct=0.046194, short_offset_mv=36.322
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=16.647, amplitude_error_pct=0.017933, short_offset_mv=16.553
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=2.6835, amplitude_error_pct=0.014986, short_offset_mv=5.6379
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=3.5521, amplitude_error_pct=0.01573, short_offset_mv=4.1553
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=21.463, amplitude_error_pct=0.01243, short_offset_mv=23.632
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=31.678, amplitude_error_pct=0.028755, short_offset_mv=37.978
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=28.279, amplitude_error_pct=0.01983, short_offset_mv=30.219
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=7.342, amplitude_error_pct=0.010177, short_offset_mv=4.3446
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=13.654, amplitude_error_pct=0.0070385, short_offset_mv=18.28
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=22.668, amplitude_error_pct=0.0203, short_offset_mv=26.806
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=14.773, amplitude_error_pct=0.0088196, short_offset_mv=18.901
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=3.1957, amplitude_error_pct=0.0075832, short_offset_mv=6.9735
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=12.343, amplitude_error_pct=0.012216, short_offset_mv=15.689
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=6.6528, amplitude_error_pct=0.010137, short_offset_mv=9.9467
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=2.0285, amplitude_error_pct=0.0045916, short_offset_mv=3.8913
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=11.007, amplitude_error_pct=0.019675, short_offset_mv=10.546
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=5.3346, amplitude_error_pct=0.010005, short_offset_mv=5.8774
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=11.809, amplitude_error_pct=0.011051, short_offset_mv=15.427
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=16.947, amplitude_error_pct=0.027683, short_offset_mv=20.417
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=14.684, amplitude_error_pct=0.018987, short_offset_mv=18.21
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=5.6707, amplitude_error_pct=0.0022533, short_offset_mv=10.556
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=4.1694, amplitude_error_pct=0.01547, short_offset_mv=14.217
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=7.8021, amplitude_error_pct=0.0043603, short_offset_mv=11.265
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=23.659, amplitude_error_pct=0.07152, short_offset_mv=27.364
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=35.135, amplitude_error_pct=0.18128, short_offset_mv=38.877
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=35.557, amplitude_error_pct=0.18709, short_offset_mv=39.335
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=26.623, amplitude_error_pct=0.094699, short_offset_mv=30.391
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=17.629, amplitude_error_pct=0.035781, short_offset_mv=21.29
      wake_point tt cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=3.0028, amplitude_error_pct=0.010822, short_offset_mv=6.6773
      wake_point tt cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=16.246, amplitude_error_pct=0.041665, short_offset_mv=13.611
      wake_point tt cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=20.631, amplitude_error_pct=0.062677, short_offset_mv=19.986
      wake_point tt cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=7.0178, amplitude_error_pct=0.0094373, short_offset_mv=10.763
      wake_point tt cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=17.211, amplitude_error_pct=0.044127, short_offset_mv=24.265
      wake_point tt cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=3.6685, amplitude_error_pct=0.0087892, short_offset_mv=6.3338
      wake_point tt cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=30.375, amplitude_error_pct=0.089088, short_offset_mv=34.261
      wake_point tt cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=19.347, amplitude_error_pct=0.023254, short_offset_mv=23.179
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=8.6077, amplitude_error_pct=0.037968, short_offset_mv=15.616
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=19.071, amplitude_error_pct=0.065692, short_offset_mv=18.934
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=26.766, amplitude_error_pct=0.097425, short_offset_mv=29.306
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=5.4889, amplitude_error_pct=0.034628, short_offset_mv=7.2265
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=20.785, amplitude_error_pct=0.069839, short_offset_mv=40.606
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=21.518, amplitude_error_pct=0.0063222, short_offset_mv=24.944
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=29.884, amplitude_error_pct=0.0029265, short_offset_mv=30.139
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=11.79, amplitude_error_pct=0.046088, short_offset_mv=19.29
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=12.306, amplitude_error_pct=0.017736, short_offset_mv=14.275
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=29.017, amplitude_error_pct=0.02122, short_offset_mv=25.803
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=40.15, amplitude_error_pct=0.061826, short_offset_mv=38.994
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=7.7733, amplitude_error_pct=0.01686, short_offset_mv=7.0405
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=32.838, amplitude_error_pct=0.02927, short_offset_mv=39.673
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=8.5087, amplitude_error_pct=0.012623, short_offset_mv=8.3894
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=22.5, amplitude_error_pct=0.02042, short_offset_mv=28.457
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=3.089, amplitude_error_pct=0.0096762, short_offset_mv=7.3802
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=10.742, amplitude_error_pct=0.008341, short_offset_mv=14.057
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=4.7702, amplitude_error_pct=0.0074907, short_offset_mv=2.4541
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=5.855, amplitude_error_pct=0.010747, short_offset_mv=6.45
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=15.394, amplitude_error_pct=0.021604, short_offset_mv=18.846
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=6.5008, amplitude_error_pct=0.0083918, short_offset_mv=17.5
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=17.201, amplitude_error_pct=0.032763, short_offset_mv=20.644
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=36.725, amplitude_error_pct=0.20129, short_offset_mv=40.446
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=22.433, amplitude_error_pct=0.06369, short_offset_mv=26.172
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=77: release_bit=77, offset_mv=26.487, amplitude_error_pct=0.059723, short_offset_mv=30.406
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=81: release_bit=81, offset_mv=28.782, amplitude_error_pct=0.076153, short_offset_mv=32.686
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=85: release_bit=85, offset_mv=30.559, amplitude_error_pct=0.09084, short_offset_mv=34.45
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=77: release_bit=77, offset_mv=31.978, amplitude_error_pct=0.0046905, short_offset_mv=32.935
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=81: release_bit=81, offset_mv=31.969, amplitude_error_pct=0.0048002, short_offset_mv=32.578
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=85: release_bit=85, offset_mv=30.413, amplitude_error_pct=0.0027216, short_offset_mv=30.692
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=77: release_bit=77, offset_mv=17.421, amplitude_error_pct=0.012826, short_offset_mv=21.912
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=81: release_bit=81, offset_mv=22.046, amplitude_error_pct=0.019116, short_offset_mv=26.211
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=85: release_bit=85, offset_mv=23.687, amplitude_error_pct=0.022156, short_offset_mv=27.857
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=77: release_bit=77, offset_mv=36.238, amplitude_error_pct=0.19564, short_offset_mv=40.02
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=81: release_bit=81, offset_mv=36.912, amplitude_error_pct=0.2044, short_offset_mv=40.692
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=85: release_bit=85, offset_mv=36.534, amplitude_error_pct=0.19892, short_offset_mv=40.263
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=10: release_bit=10, offset_mv=8.5259, amplitude_error_pct=0.015219, short_offset_mv=12.995
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=10: release_bit=10, offset_mv=19.717, amplitude_error_pct=0.060462, short_offset_mv=34.408
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=10: release_bit=10, offset_mv=22.408, amplitude_error_pct=0.012915, short_offset_mv=24.763
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=10: release_bit=10, offset_mv=4.9594, amplitude_error_pct=0.0017976, short_offset_mv=11.285
      wake_point tt cibias=1p iavg=0.0005 release_bit=10: release_bit=10, offset_mv=16.975, amplitude_error_pct=0.04335, short_offset_mv=24.347
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=10: release_bit=10, offset_mv=20.392, amplitude_error_pct=0.068998, short_offset_mv=40.074
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=10: release_bit=10, offset_mv=33.881, amplitude_error_pct=0.033714, short_offset_mv=41.385
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=10: release_bit=10, offset_mv=6.1394, amplitude_error_pct=0.0064329, short_offset_mv=16.677
      row wake_point_offset, met on the schematic: 28.2795 mV (at most 40) at ss_cold iavg=0.0005 release_bit=41; 4 values from 7.8021 to 28.279
      row wake_point_amplitude, met on the schematic: 0.0338459 % (at most 10) at tt iavg=0.0005 release_bit=41; 4 values from 0.0043603 to 0.033846
      row wake_point_offset_short, met on the schematic: 30.2192 mV (at most 40) at ss_cold iavg=0.0005 release_bit=41; 4 values from 8.6041 to 30.219
      row wake_point_cold_offset, met on the schematic: 21.4631 mV (at most 40) at ss_cold iavg=0.0005 release_bit=9; 4 values from 5.6707 to 21.463
      row wake_point_cold_amplitude, met on the schematic: 0.0578177 % (at most 10) at ss_hot iavg=0.0005 release_bit=9; 4 values from 0.0022533 to 0.057818
      row wake_point_cold_offset_short, met on the schematic: 33.7386 mV (at most 40) at ss_hot iavg=0.0005 release_bit=9; 4 values from 10.556 to 33.739
      row wake_point_hot_offset, met on the schematic: 36.9117 mV (at most 40) at ff_hot iavg=0.0005 release_bit=81; 4 values from 22.046 to 36.912
      row wake_point_hot_amplitude, met on the schematic: 0.204402 % (at most 10) at ff_hot iavg=0.0005 release_bit=81; 4 values from 0.0048002 to 0.2044
      row wake_point_hot_offset_short, missed on the schematic: 40.6923 mV (at most 40) at ff_hot iavg=0.0005 release_bit=81; 4 values from 26.211 to 40.692, 1 outside
      row wake_points_offset, met on the schematic: 37.4226 mV (at most 40) at ss_cold cibias=0.2p iavg=5e-05 release_bit=73; 64 values from 1.8806 to 37.423
      row wake_points_amplitude, met on the schematic: 0.187089 % (at most 10) at ff_hot cibias=0.2p iavg=0.0005 release_bit=89; 64 values from 0.0022452 to 0.18709
      row wake_points_offset_short, met on the schematic: 39.3348 mV (at most 40) at ff_hot cibias=0.2p iavg=0.0005 release_bit=89; 64 values from 3.8913 to 39.335
      row wake_points_1p_offset, missed on the schematic: 40.1498 mV (at most 40) at ss_cold cibias=1p iavg=5e-05 release_bit=73; 32 values from 3.0028 to 40.15, 1 outside
      row wake_points_1p_amplitude, met on the schematic: 0.201287 % (at most 10) at ff_hot cibias=1p iavg=0.0005 release_bit=73; 32 values from 0.0029265 to 0.20129
      row wake_points_1p_offset_short, missed on the schematic: 40.6059 mV (at most 40) at ss_hot cibias=1p iavg=0.0005 release_bit=9; 32 values from 2.4541 to 40.606, 2 outside
      row wake_points_hot_offset, met on the schematic: 36.9117 mV (at most 40) at ff_hot cibias=0.2p iavg=0.0005 release_bit=81; 12 values from 17.421 to 36.912
      row wake_points_hot_amplitude, met on the schematic: 0.204402 % (at most 10) at ff_hot cibias=0.2p iavg=0.0005 release_bit=81; 12 values from 0.0027216 to 0.2044
      row wake_points_hot_offset_short, missed on the schematic: 40.6923 mV (at most 40) at ff_hot cibias=0.2p iavg=0.0005 release_bit=81; 12 values from 21.912 to 40.692, 3 outside
      row wake_points_cold_10_offset, met on the schematic: 22.4084 mV (at most 40) at ss_cold cibias=0.2p iavg=0.0005 release_bit=10; 4 values from 4.9594 to 22.408
      row wake_points_cold_10_amplitude, met on the schematic: 0.0604621 % (at most 10) at ss_hot cibias=0.2p iavg=0.0005 release_bit=10; 4 values from 0.0017976 to 0.060462
      row wake_points_cold_10_offset_short, met on the schematic: 34.4079 mV (at most 40) at ss_hot cibias=0.2p iavg=0.0005 release_bit=10; 4 values from 11.285 to 34.408
      row wake_points_1p_hot_10_offset, met on the schematic: 33.8808 mV (at most 40) at ss_cold cibias=1p iavg=0.0005 release_bit=10; 4 values from 6.1394 to 33.881
      row wake_points_1p_hot_10_amplitude, met on the schematic: 0.068998 % (at most 10) at ss_hot cibias=1p iavg=0.0005 release_bit=10; 4 values from 0.0064329 to 0.068998
      row wake_points_1p_hot_10_offset_short, missed on the schematic: 41.3846 mV (at most 40) at ss_cold cibias=1p iavg=0.0005 release_bit=10; 4 values from 16.677 to 41.385, 2 outside
      Not a sign-off. Schematic of bias, la_stage, cml_buffer, az_loop, peak_detector and 10 more; runs in build/wake_points/spec

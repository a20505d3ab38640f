Wake at every release point
===========================

The specification's wake rows name no point of the data at which PD is released, so they must hold for a release anywhere in the pattern.
This run releases PD from the power-down operating point, with the burst's average light present, at the start of every 16th bit of the PRBS7 period (bit 0 starts at t = 0, the data at 2 ns), with BRST held until 50 ns after the release and IBIAS started at the release, at every corner, at 50 and 500 uA, with 0.2 pF on the IBIAS pin, and at every 32nd bit with 1 pF, the datasheet's largest.
Each run is read as the wake bench reads its own: three 127-bit windows from 150 ns after release for the offset and the amplitude against the final run's, and every 32-bit window that starts in the 127 bits from 150 ns, less the same bits one period later and plus the balanced 127-bit mean centred there.
CI runs the release at bit 41 at ss_hot and ff_hot with 0.2 pF (rows ``wake_point_offset``, ``wake_point_amplitude`` and ``wake_point_offset_short``).

You can repeat the run with ``make wake-points``, which rewrites this page. The figures below are from the run of 2026-12-22, on the drawn TIA core's C-only extraction with the other blocks as schematics.
``signoff sim`` ended with rows missed, as printed below (the exit status was not kept). 4 of 96 runs miss a limit or print no figure.

Worst 32-bit window (mV), limit 40
----------------------------------

.. list-table::
   :header-rows: 1

   * - Corner, light, IBIAS pin
     - bit 9
     - bit 25
     - bit 41
     - bit 57
     - bit 73
     - bit 89
     - bit 105
     - bit 121
   * - tt, 50 uA, 0.2pF
     - 15.6
     - 11.0
     - 2.1
     - 15.9
     - 28.1
     - 6.1
     - 16.3
     - 15.8
   * - tt, 50 uA, 1pF
     - 9.9
     - not run
     - 13.6
     - not run
     - 29.2
     - not run
     - 11.7
     - not run
   * - tt, 500 uA, 0.2pF
     - 23.3
     - 21.8
     - 8.9
     - 25.2
     - 30.4
     - 28.9
     - 19.6
     - 10.2
   * - tt, 500 uA, 1pF
     - 26.9
     - not run
     - 13.9
     - not run
     - 31.5
     - not run
     - 15.6
     - not run
   * - ss_hot, 50 uA, 0.2pF
     - 11.3
     - 8.0
     - 3.9
     - 17.6
     - 36.0
     - 15.3
     - 14.7
     - 13.8
   * - ss_hot, 50 uA, 1pF
     - 8.0
     - not run
     - 21.2
     - not run
     - 45.1 (over)
     - not run
     - 8.3
     - not run
   * - ss_hot, 500 uA, 0.2pF
     - 33.1
     - 17.8
     - 17.6
     - 34.6
     - 29.0
     - 23.2
     - 12.8
     - 23.6
   * - ss_hot, 500 uA, 1pF
     - 35.7
     - not run
     - 33.0
     - not run
     - 24.1
     - not run
     - 23.8
     - not run
   * - ss_cold, 50 uA, 0.2pF
     - 5.4
     - 6.8
     - 14.0
     - 27.0
     - 51.8 (over)
     - 26.7
     - 4.1
     - 5.8
   * - ss_cold, 50 uA, 1pF
     - 13.1
     - not run
     - 33.2
     - not run
     - 56.1 (over)
     - not run
     - 8.5
     - not run
   * - ss_cold, 500 uA, 0.2pF
     - 34.6
     - 37.4
     - 17.8
     - 11.8
     - 20.9
     - 21.2
     - 10.9
     - 16.4
   * - ss_cold, 500 uA, 1pF
     - 45.3 (over)
     - not run
     - 11.1
     - not run
     - 22.6
     - not run
     - 16.9
     - not run
   * - ff_hot, 50 uA, 0.2pF
     - 21.3
     - 14.2
     - 6.9
     - 11.3
     - 10.4
     - 13.0
     - 24.1
     - 22.5
   * - ff_hot, 50 uA, 1pF
     - 18.3
     - not run
     - 2.1
     - not run
     - 11.4
     - not run
     - 21.6
     - not run
   * - ff_hot, 500 uA, 0.2pF
     - 19.8
     - 11.4
     - 24.9
     - 39.0
     - 33.6
     - 27.1
     - 19.9
     - 12.3
   * - ff_hot, 500 uA, 1pF
     - 21.0
     - not run
     - 29.3
     - not run
     - 32.7
     - not run
     - 18.6
     - not run

Worst 127-bit window (mV), limit 40
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Corner, light, IBIAS pin
     - bit 9
     - bit 25
     - bit 41
     - bit 57
     - bit 73
     - bit 89
     - bit 105
     - bit 121
   * - tt, 50 uA, 0.2pF
     - 11.5
     - 7.3
     - 3.7
     - 18.9
     - 30.4
     - 7.4
     - 12.2
     - 12.1
   * - tt, 50 uA, 1pF
     - 5.7
     - not run
     - 15.3
     - not run
     - 31.6
     - not run
     - 7.5
     - not run
   * - tt, 500 uA, 0.2pF
     - 14.7
     - 12.3
     - 5.3
     - 19.5
     - 26.5
     - 25.0
     - 15.7
     - 6.7
   * - tt, 500 uA, 1pF
     - 16.3
     - not run
     - 9.9
     - not run
     - 27.7
     - not run
     - 11.8
     - not run
   * - ss_hot, 50 uA, 0.2pF
     - 8.0
     - 4.9
     - 7.1
     - 19.1
     - 36.4
     - 14.7
     - 11.6
     - 11.0
   * - ss_hot, 50 uA, 1pF
     - 5.3
     - not run
     - 24.3
     - not run
     - 45.5 (over)
     - not run
     - 5.0
     - not run
   * - ss_hot, 500 uA, 0.2pF
     - 17.0
     - 8.4
     - 12.8
     - 25.8
     - 28.2
     - 22.5
     - 11.6
     - 12.4
   * - ss_hot, 500 uA, 1pF
     - 15.5
     - not run
     - 22.8
     - not run
     - 23.7
     - not run
     - 15.3
     - not run
   * - ss_cold, 50 uA, 0.2pF
     - 5.9
     - 6.4
     - 15.9
     - 30.3
     - 54.6 (over)
     - 28.4
     - 2.8
     - 1.5
   * - ss_cold, 50 uA, 1pF
     - 13.4
     - not run
     - 34.8
     - not run
     - 58.8 (over)
     - not run
     - 10.0
     - not run
   * - ss_cold, 500 uA, 0.2pF
     - 27.1
     - 28.2
     - 17.0
     - 6.1
     - 16.7
     - 17.0
     - 6.8
     - 12.9
   * - ss_cold, 500 uA, 1pF
     - 32.6
     - not run
     - 5.1
     - not run
     - 18.4
     - not run
     - 12.7
     - not run
   * - ff_hot, 50 uA, 0.2pF
     - 17.4
     - 10.6
     - 3.2
     - 13.3
     - 11.3
     - 9.1
     - 20.2
     - 18.6
   * - ff_hot, 50 uA, 1pF
     - 14.4
     - not run
     - 3.1
     - not run
     - 12.3
     - not run
     - 17.7
     - not run
   * - ff_hot, 500 uA, 0.2pF
     - 5.9
     - 8.0
     - 19.7
     - 29.5
     - 29.8
     - 23.4
     - 16.2
     - 8.7
   * - ff_hot, 500 uA, 1pF
     - 5.8
     - not run
     - 23.2
     - not run
     - 29.0
     - not run
     - 14.9
     - not run

Amplitude error (%), limit 10
-----------------------------

.. list-table::
   :header-rows: 1

   * - Corner, light, IBIAS pin
     - bit 9
     - bit 25
     - bit 41
     - bit 57
     - bit 73
     - bit 89
     - bit 105
     - bit 121
   * - tt, 50 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.0
     - 0.0
     - 0.0
   * - tt, 50 uA, 1pF
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.1
     - not run
     - 0.0
     - not run
   * - tt, 500 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.1
     - 0.0
     - 0.0
   * - tt, 500 uA, 1pF
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.1
     - not run
     - 0.0
     - not run
   * - ss_hot, 50 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.1
     - 0.0
     - 0.0
     - 0.0
   * - ss_hot, 50 uA, 1pF
     - 0.0
     - not run
     - 0.1
     - not run
     - 0.2
     - not run
     - 0.0
     - not run
   * - ss_hot, 500 uA, 0.2pF
     - 0.1
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - ss_hot, 500 uA, 1pF
     - 0.1
     - not run
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.1
     - not run
   * - ss_cold, 50 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.3
     - 0.0
     - 0.0
     - 0.0
   * - ss_cold, 50 uA, 1pF
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.4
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
   * - ss_cold, 500 uA, 1pF
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.0
     - not run
   * - ff_hot, 50 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - ff_hot, 50 uA, 1pF
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.0
     - not run
   * - ff_hot, 500 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.1
     - 0.1
     - 0.0
     - 0.0
   * - ff_hot, 500 uA, 1pF
     - 0.0
     - not run
     - 0.1
     - not run
     - 0.1
     - not run
     - 0.0
     - not run

Rows
----

   ::

      row wake_point_offset, met on the schematic: 19.6795 mV (at most 40) at ff_hot iavg=0.0005 release_bit=41; 4 values from 5.3287 to 19.68
      row wake_point_amplitude, met on the schematic: 0.0453978 % (at most 10) at ff_hot iavg=0.0005 release_bit=41; 4 values from 0.0053863 to 0.045398
      row wake_point_offset_short, met on the schematic: 24.9324 mV (at most 40) at ff_hot iavg=0.0005 release_bit=41; 4 values from 8.8965 to 24.932
      row wake_points_offset, missed on the schematic: 54.627 mV (at most 40) at ss_cold cibias=0.2p iavg=5e-05 release_bit=73; 64 values from 1.5311 to 54.627, 1 outside
      row wake_points_amplitude, met on the schematic: 0.257487 % (at most 10) at ss_cold cibias=0.2p iavg=5e-05 release_bit=73; 64 values from 0.00069411 to 0.25749
      row wake_points_offset_short, missed on the schematic: 51.8103 mV (at most 40) at ss_cold cibias=0.2p iavg=5e-05 release_bit=73; 64 values from 2.0675 to 51.81, 1 outside
      row wake_points_1p_offset, missed on the schematic: 58.8435 mV (at most 40) at ss_cold cibias=1p iavg=5e-05 release_bit=73; 32 values from 3.0654 to 58.843, 2 outside
      row wake_points_1p_amplitude, met on the schematic: 0.370497 % (at most 10) at ss_cold cibias=1p iavg=5e-05 release_bit=73; 32 values from 0.0024742 to 0.3705
      row wake_points_1p_offset_short, missed on the schematic: 56.0902 mV (at most 40) at ss_cold cibias=1p iavg=5e-05 release_bit=73; 32 values from 2.1285 to 56.09, 3 outside

Printed by signoff sim
----------------------

   ::

      wake_point tt iavg=0.0005 release_bit=41: release_bit=41, offset_mv=5.3287, amplitude_error_pct=0.0053863, short_offset_mv=8.8965
      wake_point ss_hot iavg=0.0005 release_bit=41: release_bit=41, offset_mv=12.841, amplitude_error_pct=0.01049, short_offset_mv=17.605
      wake_point ss_cold iavg=0.0005 release_bit=41: release_bit=41, offset_mv=17.027, amplitude_error_pct=0.014786, short_offset_mv=17.801
      wake_point ff_hot iavg=0.0005 release_bit=41: release_bit=41, offset_mv=19.68, amplitude_error_pct=0.045398, short_offset_mv=24.932
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=11.532, amplitude_error_pct=0.0039436, short_offset_mv=15.551
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=7.2657, amplitude_error_pct=0.0043126, short_offset_mv=11.004
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=3.6762, amplitude_error_pct=0.008007, short_offset_mv=2.0675
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=18.859, amplitude_error_pct=0.048221, short_offset_mv=15.908
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=30.389, amplitude_error_pct=0.13585, short_offset_mv=28.106
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=7.3785, amplitude_error_pct=0.013591, short_offset_mv=6.0624
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=12.228, amplitude_error_pct=0.0047334, short_offset_mv=16.287
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=12.103, amplitude_error_pct=0.0046064, short_offset_mv=15.848
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=14.668, amplitude_error_pct=0.035923, short_offset_mv=23.258
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=12.3, amplitude_error_pct=0.032555, short_offset_mv=21.818
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=5.3287, amplitude_error_pct=0.0053863, short_offset_mv=8.8965
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=19.521, amplitude_error_pct=0.023121, short_offset_mv=25.157
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=26.515, amplitude_error_pct=0.060076, short_offset_mv=30.437
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=24.981, amplitude_error_pct=0.050472, short_offset_mv=28.859
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=15.744, amplitude_error_pct=0.0125, short_offset_mv=19.606
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=6.6543, amplitude_error_pct=0.0081764, short_offset_mv=10.19
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=8.0376, amplitude_error_pct=0.011899, short_offset_mv=11.326
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=4.8614, amplitude_error_pct=0.016014, short_offset_mv=7.9774
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=7.1112, amplitude_error_pct=0.027468, short_offset_mv=3.9401
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=19.125, amplitude_error_pct=0.056479, short_offset_mv=17.649
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=36.414, amplitude_error_pct=0.14593, short_offset_mv=36.016
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=14.691, amplitude_error_pct=0.045076, short_offset_mv=15.31
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=11.554, amplitude_error_pct=0.011257, short_offset_mv=14.683
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=10.987, amplitude_error_pct=0.010396, short_offset_mv=13.815
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=16.985, amplitude_error_pct=0.053728, short_offset_mv=33.059
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=8.4366, amplitude_error_pct=0.033736, short_offset_mv=17.777
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=12.841, amplitude_error_pct=0.01049, short_offset_mv=17.605
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=25.818, amplitude_error_pct=0.0042402, short_offset_mv=34.648
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=28.201, amplitude_error_pct=0.0041562, short_offset_mv=28.969
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=22.453, amplitude_error_pct=0.010133, short_offset_mv=23.239
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=11.639, amplitude_error_pct=0.026793, short_offset_mv=12.821
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=12.368, amplitude_error_pct=0.044688, short_offset_mv=23.599
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=5.8578, amplitude_error_pct=0.010934, short_offset_mv=5.4477
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=6.3988, amplitude_error_pct=0.011596, short_offset_mv=6.8088
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=15.896, amplitude_error_pct=0.012304, short_offset_mv=14.008
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=30.312, amplitude_error_pct=0.017541, short_offset_mv=26.969
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=54.627, amplitude_error_pct=0.25749, short_offset_mv=51.81
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=28.381, amplitude_error_pct=0.017285, short_offset_mv=26.695
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=2.7843, amplitude_error_pct=0.0094684, short_offset_mv=4.0594
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=1.5311, amplitude_error_pct=0.0086949, short_offset_mv=5.8224
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=27.132, amplitude_error_pct=0.018985, short_offset_mv=34.603
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=28.206, amplitude_error_pct=0.025655, short_offset_mv=37.433
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=17.027, amplitude_error_pct=0.014786, short_offset_mv=17.801
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=6.061, amplitude_error_pct=0.0055829, short_offset_mv=11.805
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=16.72, amplitude_error_pct=0.011953, short_offset_mv=20.879
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=17.048, amplitude_error_pct=0.012625, short_offset_mv=21.194
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=6.7591, amplitude_error_pct=0.0090187, short_offset_mv=10.861
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=12.894, amplitude_error_pct=0.014492, short_offset_mv=16.419
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=17.42, amplitude_error_pct=0.028942, short_offset_mv=21.274
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=10.56, amplitude_error_pct=0.011161, short_offset_mv=14.209
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=3.2449, amplitude_error_pct=0.00069411, short_offset_mv=6.9341
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=13.271, amplitude_error_pct=0.023848, short_offset_mv=11.3
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=11.331, amplitude_error_pct=0.020231, short_offset_mv=10.366
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=9.0596, amplitude_error_pct=0.0050878, short_offset_mv=12.988
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=20.152, amplitude_error_pct=0.042041, short_offset_mv=24.075
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=18.631, amplitude_error_pct=0.034211, short_offset_mv=22.477
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=5.9116, amplitude_error_pct=0.0099404, short_offset_mv=19.787
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=8.0132, amplitude_error_pct=0.0161, short_offset_mv=11.422
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=19.68, amplitude_error_pct=0.045398, short_offset_mv=24.932
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=29.505, amplitude_error_pct=0.12006, short_offset_mv=38.997
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=29.85, amplitude_error_pct=0.12351, short_offset_mv=33.575
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=23.392, amplitude_error_pct=0.070374, short_offset_mv=27.136
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=16.212, amplitude_error_pct=0.02991, short_offset_mv=19.943
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=8.7454, amplitude_error_pct=0.012452, short_offset_mv=12.335
      wake_point tt cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=5.7087, amplitude_error_pct=0.0036224, short_offset_mv=9.8968
      wake_point tt cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=15.292, amplitude_error_pct=0.034369, short_offset_mv=13.636
      wake_point tt cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=31.582, amplitude_error_pct=0.14932, short_offset_mv=29.151
      wake_point tt cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=7.4627, amplitude_error_pct=0.0038812, short_offset_mv=11.674
      wake_point tt cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=16.348, amplitude_error_pct=0.045316, short_offset_mv=26.926
      wake_point tt cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=9.8763, amplitude_error_pct=0.0056972, short_offset_mv=13.916
      wake_point tt cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=27.676, amplitude_error_pct=0.067852, short_offset_mv=31.511
      wake_point tt cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=11.832, amplitude_error_pct=0.0077889, short_offset_mv=15.643
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=5.3322, amplitude_error_pct=0.022373, short_offset_mv=8.0134
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=24.293, amplitude_error_pct=0.075017, short_offset_mv=21.179
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=45.455, amplitude_error_pct=0.22867, short_offset_mv=45.109
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=5.0436, amplitude_error_pct=0.01874, short_offset_mv=8.2933
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=15.535, amplitude_error_pct=0.055161, short_offset_mv=35.704
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=22.826, amplitude_error_pct=0.006421, short_offset_mv=33.047
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=23.707, amplitude_error_pct=0.0088972, short_offset_mv=24.078
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=15.259, amplitude_error_pct=0.060308, short_offset_mv=23.848
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=13.444, amplitude_error_pct=0.012293, short_offset_mv=13.051
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=34.839, amplitude_error_pct=0.028606, short_offset_mv=33.182
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=58.843, amplitude_error_pct=0.3705, short_offset_mv=56.09
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=9.9644, amplitude_error_pct=0.01205, short_offset_mv=8.4755
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=32.609, amplitude_error_pct=0.035873, short_offset_mv=45.342
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=5.0549, amplitude_error_pct=0.0099949, short_offset_mv=11.124
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=18.387, amplitude_error_pct=0.014348, short_offset_mv=22.59
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=12.652, amplitude_error_pct=0.016129, short_offset_mv=16.853
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=14.437, amplitude_error_pct=0.017771, short_offset_mv=18.27
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=3.0654, amplitude_error_pct=0.0024742, short_offset_mv=2.1285
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=12.281, amplitude_error_pct=0.022953, short_offset_mv=11.35
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=17.666, amplitude_error_pct=0.030179, short_offset_mv=21.581
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=5.8466, amplitude_error_pct=0.011394, short_offset_mv=20.995
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=23.187, amplitude_error_pct=0.066908, short_offset_mv=29.297
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=29.005, amplitude_error_pct=0.11532, short_offset_mv=32.678
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=14.944, amplitude_error_pct=0.024667, short_offset_mv=18.648
      row wake_point_offset, met on the schematic: 19.6795 mV (at most 40) at ff_hot iavg=0.0005 release_bit=41; 4 values from 5.3287 to 19.68
      row wake_point_amplitude, met on the schematic: 0.0453978 % (at most 10) at ff_hot iavg=0.0005 release_bit=41; 4 values from 0.0053863 to 0.045398
      row wake_point_offset_short, met on the schematic: 24.9324 mV (at most 40) at ff_hot iavg=0.0005 release_bit=41; 4 values from 8.8965 to 24.932
      row wake_points_offset, missed on the schematic: 54.627 mV (at most 40) at ss_cold cibias=0.2p iavg=5e-05 release_bit=73; 64 values from 1.5311 to 54.627, 1 outside
      row wake_points_amplitude, met on the schematic: 0.257487 % (at most 10) at ss_cold cibias=0.2p iavg=5e-05 release_bit=73; 64 values from 0.00069411 to 0.25749
      row wake_points_offset_short, missed on the schematic: 51.8103 mV (at most 40) at ss_cold cibias=0.2p iavg=5e-05 release_bit=73; 64 values from 2.0675 to 51.81, 1 outside
      row wake_points_1p_offset, missed on the schematic: 58.8435 mV (at most 40) at ss_cold cibias=1p iavg=5e-05 release_bit=73; 32 values from 3.0654 to 58.843, 2 outside
      row wake_points_1p_amplitude, met on the schematic: 0.370497 % (at most 10) at ss_cold cibias=1p iavg=5e-05 release_bit=73; 32 values from 0.0024742 to 0.3705
      row wake_points_1p_offset_short, missed on the schematic: 56.0902 mV (at most 40) at ss_cold cibias=1p iavg=5e-05 release_bit=73; 32 values from 2.1285 to 56.09, 3 outside
      Not a sign-off. Schematic of bias, la_stage, cml_buffer, az_loop, peak_detector and 10 more; runs in build/wake_points/spec

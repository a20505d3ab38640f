Wake at every release point
===========================

The specification's wake rows name no point of the data at which PD is released, so they must hold for a release anywhere in the pattern.
This run releases PD from the power-down operating point, with the burst's average light present, at the start of every 16th bit of the PRBS7 period (bit 0 starts at t = 0, the data at 2 ns), with BRST held until 50 ns after the release and IBIAS started at the release, at every corner, at 50 and 500 uA, with 0.2 pF on the IBIAS pin, and at every 32nd bit with 1 pF, the datasheet's largest.
Each run is read as the wake bench reads its own: three 127-bit windows from 150 ns after release for the offset and the amplitude against the final run's, and every 32-bit window that starts in the 127 bits from 150 ns, less the same bits one period later and plus the balanced 127-bit mean centred there.
CI runs the release at bit 41 at ss_hot and ff_hot with 0.2 pF (rows ``wake_point_offset``, ``wake_point_amplitude`` and ``wake_point_offset_short``).

You can repeat the run with ``make wake-points``, which rewrites this page. The figures below are from the run of 2026-12-22, on the drawn TIA core's C-only extraction with the other blocks as schematics.
``signoff sim`` ended with failed, exit status 1. 7 of 96 runs miss a limit or print no figure.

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
     - 11.6
     - 6.6
     - 3.0
     - 15.3
     - 17.1
     - 6.4
     - 15.5
     - 13.7
   * - tt, 50 uA, 1pF
     - 8.2
     - not run
     - 10.7
     - not run
     - 17.8
     - not run
     - 12.3
     - not run
   * - tt, 500 uA, 0.2pF
     - 28.8
     - 10.9
     - 22.7
     - 32.8
     - 24.1
     - 17.5
     - 11.7
     - 23.5
   * - tt, 500 uA, 1pF
     - 29.3
     - not run
     - 28.5
     - not run
     - 21.8
     - not run
     - 17.6
     - not run
   * - ss_hot, 50 uA, 0.2pF
     - 9.4
     - 7.0
     - 6.2
     - 13.5
     - 21.1
     - 9.9
     - 12.9
     - 11.8
   * - ss_hot, 50 uA, 1pF
     - 12.8
     - not run
     - 15.8
     - not run
     - 26.6
     - not run
     - 9.5
     - not run
   * - ss_hot, 500 uA, 0.2pF
     - 30.2
     - 28.9
     - 44.1 (over)
     - 33.6
     - 16.1
     - 32.0
     - 33.5
     - 36.5
   * - ss_hot, 500 uA, 1pF
     - 24.7
     - not run
     - 48.9 (over)
     - not run
     - 26.2
     - not run
     - 39.2
     - not run
   * - ss_cold, 50 uA, 0.2pF
     - 11.4
     - 11.9
     - 13.3
     - 24.1
     - 37.8
     - 18.1
     - 4.9
     - 5.2
   * - ss_cold, 50 uA, 1pF
     - 15.7
     - not run
     - 26.7
     - not run
     - 40.4 (over)
     - not run
     - 7.5
     - not run
   * - ss_cold, 500 uA, 0.2pF
     - 43.5 (over)
     - 24.9
     - 14.0
     - 23.7
     - 16.5
     - 11.9
     - 24.8
     - 37.8
   * - ss_cold, 500 uA, 1pF
     - 43.9 (over)
     - not run
     - 24.9
     - not run
     - 9.2
     - not run
     - 37.0
     - not run
   * - ff_hot, 50 uA, 0.2pF
     - 17.0
     - 11.4
     - 5.2
     - 9.2
     - 4.0
     - 17.2
     - 22.0
     - 19.5
   * - ff_hot, 50 uA, 1pF
     - 15.5
     - not run
     - 3.1
     - not run
     - 4.3
     - not run
     - 20.6
     - not run
   * - ff_hot, 500 uA, 0.2pF
     - 20.3
     - 24.2
     - 36.1
     - 40.9 (over)
     - 25.0
     - 19.7
     - 13.5
     - 20.1
   * - ff_hot, 500 uA, 1pF
     - 19.7
     - not run
     - 40.6 (over)
     - not run
     - 23.5
     - not run
     - 16.5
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
     - 7.9
     - 3.0
     - 6.1
     - 16.7
     - 17.8
     - 2.7
     - 11.8
     - 10.2
   * - tt, 50 uA, 1pF
     - 4.5
     - not run
     - 13.7
     - not run
     - 18.7
     - not run
     - 8.5
     - not run
   * - tt, 500 uA, 0.2pF
     - 13.8
     - 3.8
     - 16.1
     - 22.8
     - 20.7
     - 14.3
     - 6.6
     - 12.9
   * - tt, 500 uA, 1pF
     - 12.7
     - not run
     - 19.9
     - not run
     - 18.9
     - not run
     - 11.2
     - not run
   * - ss_hot, 50 uA, 0.2pF
     - 5.9
     - 3.7
     - 6.0
     - 11.7
     - 18.7
     - 7.4
     - 9.4
     - 8.5
   * - ss_hot, 50 uA, 1pF
     - 6.0
     - not run
     - 15.9
     - not run
     - 24.0
     - not run
     - 6.2
     - not run
   * - ss_hot, 500 uA, 0.2pF
     - 9.8
     - 18.3
     - 23.1
     - 19.6
     - 11.9
     - 17.4
     - 20.6
     - 14.4
   * - ss_hot, 500 uA, 1pF
     - 15.5
     - not run
     - 21.4
     - not run
     - 13.7
     - not run
     - 22.7
     - not run
   * - ss_cold, 50 uA, 0.2pF
     - 9.2
     - 10.6
     - 16.7
     - 25.9
     - 38.8
     - 18.0
     - 3.7
     - 4.3
   * - ss_cold, 50 uA, 1pF
     - 13.4
     - not run
     - 29.6
     - not run
     - 41.4 (over)
     - not run
     - 8.0
     - not run
   * - ss_cold, 500 uA, 0.2pF
     - 28.0
     - 15.9
     - 6.4
     - 13.2
     - 13.0
     - 6.0
     - 19.2
     - 26.4
   * - ss_cold, 500 uA, 1pF
     - 24.9
     - not run
     - 11.2
     - not run
     - 6.1
     - not run
     - 29.4
     - not run
   * - ff_hot, 50 uA, 0.2pF
     - 13.3
     - 7.5
     - 1.4
     - 9.7
     - 3.4
     - 13.6
     - 18.5
     - 15.9
   * - ff_hot, 50 uA, 1pF
     - 11.8
     - not run
     - 2.7
     - not run
     - 3.9
     - not run
     - 17.1
     - not run
   * - ff_hot, 500 uA, 0.2pF
     - 9.2
     - 18.6
     - 25.8
     - 26.7
     - 21.9
     - 16.7
     - 10.3
     - 6.7
   * - ff_hot, 500 uA, 1pF
     - 10.6
     - not run
     - 27.6
     - not run
     - 20.9
     - not run
     - 8.8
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
     - 0.0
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
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - tt, 500 uA, 1pF
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.0
     - not run
   * - ss_hot, 50 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.0
     - 0.0
     - 0.0
   * - ss_hot, 50 uA, 1pF
     - 0.0
     - not run
     - 0.1
     - not run
     - 0.1
     - not run
     - 0.0
     - not run
   * - ss_hot, 500 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.1
     - 0.1
   * - ss_hot, 500 uA, 1pF
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.1
     - not run
     - 0.1
     - not run
   * - ss_cold, 50 uA, 0.2pF
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.0
     - 0.0
     - 0.0
   * - ss_cold, 50 uA, 1pF
     - 0.0
     - not run
     - 0.0
     - not run
     - 0.1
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
     - 0.1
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
     - 0.1
     - 0.1
     - 0.1
     - 0.0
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

      row wake_point_offset, met on the schematic: 25.7958 mV (at most 40) at ff_hot iavg=0.0005 release_bit=41; 4 values from 6.4087 to 25.796
      row wake_point_amplitude, met on the schematic: 0.086038 % (at most 10) at ff_hot iavg=0.0005 release_bit=41; 4 values from 0.012537 to 0.086038
      row wake_point_offset_short, missed on the schematic: 44.1185 mV (at most 40) at ss_hot iavg=0.0005 release_bit=41; 4 values from 14.039 to 44.118, 1 outside
      row wake_points_offset, met on the schematic: 38.774 mV (at most 40) at ss_cold cibias=0.2p iavg=5e-05 release_bit=73; 64 values from 1.3816 to 38.774
      row wake_points_amplitude, met on the schematic: 0.102163 % (at most 10) at ss_hot cibias=0.2p iavg=0.0005 release_bit=105; 64 values from 0.0034384 to 0.10216
      row wake_points_offset_short, missed on the schematic: 44.1185 mV (at most 40) at ss_hot cibias=0.2p iavg=0.0005 release_bit=41; 64 values from 2.9991 to 44.118, 3 outside
      row wake_points_1p_offset, missed on the schematic: 41.3776 mV (at most 40) at ss_cold cibias=1p iavg=5e-05 release_bit=73; 32 values from 2.7064 to 41.378, 1 outside
      row wake_points_1p_amplitude, met on the schematic: 0.135754 % (at most 10) at ss_hot cibias=1p iavg=0.0005 release_bit=105; 32 values from 0.0047938 to 0.13575
      row wake_points_1p_offset_short, missed on the schematic: 48.8579 mV (at most 40) at ss_hot cibias=1p iavg=0.0005 release_bit=41; 32 values from 3.1419 to 48.858, 4 outside

Printed by signoff sim
----------------------

   ::

      wake_point tt iavg=0.0005 release_bit=41: release_bit=41, offset_mv=16.078, amplitude_error_pct=0.016539, short_offset_mv=22.69
      wake_point ss_hot iavg=0.0005 release_bit=41: release_bit=41, offset_mv=23.106, amplitude_error_pct=0.021392, short_offset_mv=44.118
      wake_point ss_cold iavg=0.0005 release_bit=41: release_bit=41, offset_mv=6.4087, amplitude_error_pct=0.012537, short_offset_mv=14.039
      wake_point ff_hot iavg=0.0005 release_bit=41: release_bit=41, offset_mv=25.796, amplitude_error_pct=0.086038, short_offset_mv=36.07
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=7.9418, amplitude_error_pct=0.0087549, short_offset_mv=11.633
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=2.985, amplitude_error_pct=0.010191, short_offset_mv=6.5985
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=6.079, amplitude_error_pct=0.015258, short_offset_mv=2.9991
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=16.734, amplitude_error_pct=0.043571, short_offset_mv=15.27
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=17.799, amplitude_error_pct=0.049174, short_offset_mv=17.07
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=2.6535, amplitude_error_pct=0.011343, short_offset_mv=6.4354
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=11.766, amplitude_error_pct=0.0090104, short_offset_mv=15.511
      wake_point tt cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=10.18, amplitude_error_pct=0.0089077, short_offset_mv=13.674
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=13.819, amplitude_error_pct=0.045966, short_offset_mv=28.809
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=3.8083, amplitude_error_pct=0.016046, short_offset_mv=10.903
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=16.078, amplitude_error_pct=0.016539, short_offset_mv=22.69
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=22.777, amplitude_error_pct=0.042174, short_offset_mv=32.754
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=20.746, amplitude_error_pct=0.029163, short_offset_mv=24.073
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=14.285, amplitude_error_pct=0.010501, short_offset_mv=17.455
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=6.5699, amplitude_error_pct=0.022432, short_offset_mv=11.741
      wake_point tt cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=12.942, amplitude_error_pct=0.039399, short_offset_mv=23.479
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=5.9172, amplitude_error_pct=0.027886, short_offset_mv=9.42
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=3.7396, amplitude_error_pct=0.029888, short_offset_mv=7.0191
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=6.0491, amplitude_error_pct=0.035004, short_offset_mv=6.2069
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=11.717, amplitude_error_pct=0.045574, short_offset_mv=13.477
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=18.675, amplitude_error_pct=0.066032, short_offset_mv=21.081
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=7.3502, amplitude_error_pct=0.038095, short_offset_mv=9.8706
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=9.4401, amplitude_error_pct=0.025882, short_offset_mv=12.852
      wake_point ss_hot cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=8.532, amplitude_error_pct=0.025432, short_offset_mv=11.767
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=9.7733, amplitude_error_pct=0.046616, short_offset_mv=30.221
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=18.25, amplitude_error_pct=0.019913, short_offset_mv=28.922
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=23.106, amplitude_error_pct=0.021392, short_offset_mv=44.118
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=19.623, amplitude_error_pct=0.025729, short_offset_mv=33.593
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=11.928, amplitude_error_pct=0.038433, short_offset_mv=16.137
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=17.418, amplitude_error_pct=0.076262, short_offset_mv=32.029
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=20.638, amplitude_error_pct=0.10216, short_offset_mv=33.504
      wake_point ss_hot cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=14.43, amplitude_error_pct=0.069543, short_offset_mv=36.544
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=9.1594, amplitude_error_pct=0.0176, short_offset_mv=11.375
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=10.64, amplitude_error_pct=0.017841, short_offset_mv=11.867
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=16.672, amplitude_error_pct=0.017227, short_offset_mv=13.344
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=25.889, amplitude_error_pct=0.019087, short_offset_mv=24.077
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=38.774, amplitude_error_pct=0.053481, short_offset_mv=37.797
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=18.008, amplitude_error_pct=0.018013, short_offset_mv=18.147
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=3.7433, amplitude_error_pct=0.015411, short_offset_mv=4.9074
      wake_point ss_cold cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=4.2834, amplitude_error_pct=0.016044, short_offset_mv=5.2121
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=28.035, amplitude_error_pct=0.031744, short_offset_mv=43.483
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=15.914, amplitude_error_pct=0.02077, short_offset_mv=24.86
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=6.4087, amplitude_error_pct=0.012537, short_offset_mv=14.039
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=13.179, amplitude_error_pct=0.0054257, short_offset_mv=23.679
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=12.997, amplitude_error_pct=0.0085264, short_offset_mv=16.531
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=5.9777, amplitude_error_pct=0.017233, short_offset_mv=11.946
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=19.249, amplitude_error_pct=0.0234, short_offset_mv=24.778
      wake_point ss_cold cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=26.448, amplitude_error_pct=0.029691, short_offset_mv=37.824
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=13.284, amplitude_error_pct=0.014722, short_offset_mv=17.027
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=25: release_bit=25, offset_mv=7.5348, amplitude_error_pct=0.010608, short_offset_mv=11.412
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=1.3816, amplitude_error_pct=0.0034384, short_offset_mv=5.1991
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=57: release_bit=57, offset_mv=9.6858, amplitude_error_pct=0.016108, short_offset_mv=9.1877
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=3.3601, amplitude_error_pct=0.0067577, short_offset_mv=3.9501
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=89: release_bit=89, offset_mv=13.551, amplitude_error_pct=0.015723, short_offset_mv=17.22
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=18.495, amplitude_error_pct=0.034373, short_offset_mv=22.027
      wake_point ff_hot cibias=0.2p iavg=5e-05 release_bit=121: release_bit=121, offset_mv=15.941, amplitude_error_pct=0.023403, short_offset_mv=19.535
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=9.1759, amplitude_error_pct=0.015446, short_offset_mv=20.256
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=25: release_bit=25, offset_mv=18.587, amplitude_error_pct=0.045389, short_offset_mv=24.179
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=25.796, amplitude_error_pct=0.086038, short_offset_mv=36.07
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=57: release_bit=57, offset_mv=26.709, amplitude_error_pct=0.099094, short_offset_mv=40.856
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=21.943, amplitude_error_pct=0.060378, short_offset_mv=24.971
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=89: release_bit=89, offset_mv=16.74, amplitude_error_pct=0.032349, short_offset_mv=19.743
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=10.263, amplitude_error_pct=0.015833, short_offset_mv=13.487
      wake_point ff_hot cibias=0.2p iavg=0.0005 release_bit=121: release_bit=121, offset_mv=6.6927, amplitude_error_pct=0.022736, short_offset_mv=20.081
      wake_point tt cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=4.4797, amplitude_error_pct=0.0094911, short_offset_mv=8.2142
      wake_point tt cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=13.699, amplitude_error_pct=0.032808, short_offset_mv=10.738
      wake_point tt cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=18.657, amplitude_error_pct=0.052568, short_offset_mv=17.824
      wake_point tt cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=8.5083, amplitude_error_pct=0.0086583, short_offset_mv=12.311
      wake_point tt cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=12.662, amplitude_error_pct=0.046826, short_offset_mv=29.27
      wake_point tt cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=19.867, amplitude_error_pct=0.028272, short_offset_mv=28.513
      wake_point tt cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=18.874, amplitude_error_pct=0.021508, short_offset_mv=21.849
      wake_point tt cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=11.191, amplitude_error_pct=0.037708, short_offset_mv=17.55
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=5.9831, amplitude_error_pct=0.033212, short_offset_mv=12.791
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=15.868, amplitude_error_pct=0.056157, short_offset_mv=15.83
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=23.988, amplitude_error_pct=0.084907, short_offset_mv=26.617
      wake_point ss_hot cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=6.1734, amplitude_error_pct=0.030217, short_offset_mv=9.541
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=15.5, amplitude_error_pct=0.04158, short_offset_mv=24.668
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=21.38, amplitude_error_pct=0.03103, short_offset_mv=48.858
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=13.677, amplitude_error_pct=0.061263, short_offset_mv=26.198
      wake_point ss_hot cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=22.747, amplitude_error_pct=0.13575, short_offset_mv=39.25
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=13.379, amplitude_error_pct=0.017692, short_offset_mv=15.714
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=29.577, amplitude_error_pct=0.021746, short_offset_mv=26.683
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=41.378, amplitude_error_pct=0.070741, short_offset_mv=40.378
      wake_point ss_cold cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=7.9775, amplitude_error_pct=0.016875, short_offset_mv=7.5104
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=24.915, amplitude_error_pct=0.036475, short_offset_mv=43.881
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=11.221, amplitude_error_pct=0.0086878, short_offset_mv=24.853
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=6.1244, amplitude_error_pct=0.017555, short_offset_mv=9.2164
      wake_point ss_cold cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=29.42, amplitude_error_pct=0.05013, short_offset_mv=37.003
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=9: release_bit=9, offset_mv=11.796, amplitude_error_pct=0.010639, short_offset_mv=15.481
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=41: release_bit=41, offset_mv=2.7064, amplitude_error_pct=0.0047938, short_offset_mv=3.1419
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=73: release_bit=73, offset_mv=3.9238, amplitude_error_pct=0.0073629, short_offset_mv=4.3158
      wake_point ff_hot cibias=1p iavg=5e-05 release_bit=105: release_bit=105, offset_mv=17.082, amplitude_error_pct=0.028061, short_offset_mv=20.596
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=9: release_bit=9, offset_mv=10.604, amplitude_error_pct=0.017573, short_offset_mv=19.663
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=41: release_bit=41, offset_mv=27.591, amplitude_error_pct=0.10775, short_offset_mv=40.639
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=73: release_bit=73, offset_mv=20.854, amplitude_error_pct=0.05346, short_offset_mv=23.524
      wake_point ff_hot cibias=1p iavg=0.0005 release_bit=105: release_bit=105, offset_mv=8.8308, amplitude_error_pct=0.02064, short_offset_mv=16.533
      row wake_point_offset, met on the schematic: 25.7958 mV (at most 40) at ff_hot iavg=0.0005 release_bit=41; 4 values from 6.4087 to 25.796
      row wake_point_amplitude, met on the schematic: 0.086038 % (at most 10) at ff_hot iavg=0.0005 release_bit=41; 4 values from 0.012537 to 0.086038
      row wake_point_offset_short, missed on the schematic: 44.1185 mV (at most 40) at ss_hot iavg=0.0005 release_bit=41; 4 values from 14.039 to 44.118, 1 outside
      row wake_points_offset, met on the schematic: 38.774 mV (at most 40) at ss_cold cibias=0.2p iavg=5e-05 release_bit=73; 64 values from 1.3816 to 38.774
      row wake_points_amplitude, met on the schematic: 0.102163 % (at most 10) at ss_hot cibias=0.2p iavg=0.0005 release_bit=105; 64 values from 0.0034384 to 0.10216
      row wake_points_offset_short, missed on the schematic: 44.1185 mV (at most 40) at ss_hot cibias=0.2p iavg=0.0005 release_bit=41; 64 values from 2.9991 to 44.118, 3 outside
      row wake_points_1p_offset, missed on the schematic: 41.3776 mV (at most 40) at ss_cold cibias=1p iavg=5e-05 release_bit=73; 32 values from 2.7064 to 41.378, 1 outside
      row wake_points_1p_amplitude, met on the schematic: 0.135754 % (at most 10) at ss_hot cibias=1p iavg=0.0005 release_bit=105; 32 values from 0.0047938 to 0.13575
      row wake_points_1p_offset_short, missed on the schematic: 48.8579 mV (at most 40) at ss_hot cibias=1p iavg=0.0005 release_bit=41; 32 values from 3.1419 to 48.858, 4 outside
      Not a sign-off. Schematic of bias, la_stage, cml_buffer, az_loop, peak_detector and 10 more; runs in build/wake_points/spec

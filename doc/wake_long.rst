Long burst after a wake
=======================

The wake rows judge the first few hundred nanoseconds after PD release, while the loop is still geared.
This run holds the burst for 2 us after the release from the power-down operating point, with BRST ending after the longest run of ones, and judges the offset in every 127-bit window from 150 ns after release to the end of the burst.
Each window's mean is taken less the mean that a receiver with no offset shows for the same bits (half the amplitude over 127, as a PRBS7 period holds one more one than zeros).
CI runs this bench at ff_hot alone (row ``burst_offset``), and this page holds every corner at 50 and 500 uA against the same 40 mV limit (row ``burst_offset_every_corner``).

You can repeat the run with ``make wake-long``, which rewrites this page. The figures below are from the run of 2026-12-22, on the drawn TIA core's C-only extraction with the other blocks as schematics.
``signoff sim`` ended with exit status 0.

Rows
----

   ::

      row burst_offset, met on the schematic: 35.3578 mV (at most 40) at ff_hot iavg=5e-05; 8 values from 9.7641 to 35.358
      row burst_offset_every_corner, met on the schematic: 35.3578 mV (at most 40) at ff_hot iavg=5e-05; 8 values from 9.7641 to 35.358

Windows
-------

The post script's lines of each run, with the windows that end about 0.25, 0.5, 1, 1.5 and 2 us after release.

ff_hot_iavg_0.0005

   ::

      wake long: window ending 252 ns after release, offset -3.8 mV, amplitude 946.7 mV
      wake long: window ending 500 ns after release, offset -26.5 mV, amplitude 946.3 mV
      wake long: window ending 1000 ns after release, offset -26.4 mV, amplitude 946.4 mV
      wake long: window ending 1500 ns after release, offset -25.9 mV, amplitude 946.5 mV
      wake long: window ending 2000 ns after release, offset -25.5 mV, amplitude 946.5 mV
      wake long: 2185 windows from 150 ns after release, latency 450 ps, worst offset -26.7 mV in the window ending 552 ns after release

ff_hot_iavg_5e-05

   ::

      wake long: window ending 252 ns after release, offset -20.1 mV, amplitude 947.1 mV
      wake long: window ending 500 ns after release, offset -35.3 mV, amplitude 945.1 mV
      wake long: window ending 1000 ns after release, offset -34.9 mV, amplitude 945.2 mV
      wake long: window ending 1500 ns after release, offset -34.4 mV, amplitude 945.3 mV
      wake long: window ending 2000 ns after release, offset -34.1 mV, amplitude 945.4 mV
      wake long: 2185 windows from 150 ns after release, latency 450 ps, worst offset -35.4 mV in the window ending 518 ns after release

ss_cold_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset 25.9 mV, amplitude 1106.7 mV
      wake long: window ending 501 ns after release, offset 16.5 mV, amplitude 1110.5 mV
      wake long: window ending 1001 ns after release, offset 15.7 mV, amplitude 1110.6 mV
      wake long: window ending 1501 ns after release, offset 15.5 mV, amplitude 1110.6 mV
      wake long: window ending 2000 ns after release, offset 15.6 mV, amplitude 1110.6 mV
      wake long: 2185 windows from 150 ns after release, latency 600 ps, worst offset 28.1 mV in the window ending 265 ns after release

ss_cold_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 30.5 mV, amplitude 1109.5 mV
      wake long: window ending 501 ns after release, offset 23.2 mV, amplitude 1109.9 mV
      wake long: window ending 1001 ns after release, offset 23.2 mV, amplitude 1109.9 mV
      wake long: window ending 1501 ns after release, offset 23.1 mV, amplitude 1109.9 mV
      wake long: window ending 2000 ns after release, offset 23.1 mV, amplitude 1109.9 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset 30.9 mV in the window ending 259 ns after release

ss_hot_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset 17.8 mV, amplitude 1185.3 mV
      wake long: window ending 501 ns after release, offset -5.0 mV, amplitude 1187.6 mV
      wake long: window ending 1001 ns after release, offset -9.3 mV, amplitude 1187.6 mV
      wake long: window ending 1501 ns after release, offset -9.2 mV, amplitude 1187.7 mV
      wake long: window ending 2000 ns after release, offset -9.0 mV, amplitude 1187.7 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset 19.4 mV in the window ending 262 ns after release

ss_hot_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 2.1 mV, amplitude 1186.8 mV
      wake long: window ending 501 ns after release, offset -14.2 mV, amplitude 1187.5 mV
      wake long: window ending 1001 ns after release, offset -16.3 mV, amplitude 1187.5 mV
      wake long: window ending 1501 ns after release, offset -16.0 mV, amplitude 1187.5 mV
      wake long: window ending 2000 ns after release, offset -15.8 mV, amplitude 1187.5 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset -16.4 mV in the window ending 691 ns after release

tt_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset 9.5 mV, amplitude 1043.9 mV
      wake long: window ending 501 ns after release, offset -5.5 mV, amplitude 1044.9 mV
      wake long: window ending 1000 ns after release, offset -5.6 mV, amplitude 1044.9 mV
      wake long: window ending 1500 ns after release, offset -5.3 mV, amplitude 1044.9 mV
      wake long: window ending 2000 ns after release, offset -5.1 mV, amplitude 1044.9 mV
      wake long: 2185 windows from 150 ns after release, latency 500 ps, worst offset 11.6 mV in the window ending 262 ns after release

tt_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 0.7 mV, amplitude 1044.4 mV
      wake long: window ending 501 ns after release, offset -9.7 mV, amplitude 1044.8 mV
      wake long: window ending 1000 ns after release, offset -9.5 mV, amplitude 1044.8 mV
      wake long: window ending 1500 ns after release, offset -9.2 mV, amplitude 1044.8 mV
      wake long: window ending 2000 ns after release, offset -9.0 mV, amplitude 1044.8 mV
      wake long: 2185 windows from 150 ns after release, latency 500 ps, worst offset -9.8 mV in the window ending 522 ns after release

Printed by signoff sim
----------------------

   ::

      wake_long tt iavg=5e-05: offset_mv=9.7641, end_offset_mv=8.9863
      wake_long tt iavg=0.0005: offset_mv=11.554, end_offset_mv=5.1224
      wake_long ss_hot iavg=5e-05: offset_mv=16.362, end_offset_mv=15.803
      wake_long ss_hot iavg=0.0005: offset_mv=19.425, end_offset_mv=9.013
      wake_long ss_cold iavg=5e-05: offset_mv=30.858, end_offset_mv=23.053
      wake_long ss_cold iavg=0.0005: offset_mv=28.11, end_offset_mv=15.586
      wake_long ff_hot iavg=5e-05: offset_mv=35.358, end_offset_mv=34.078
      wake_long ff_hot iavg=0.0005: offset_mv=26.652, end_offset_mv=25.545
      row burst_offset, met on the schematic: 35.3578 mV (at most 40) at ff_hot iavg=5e-05; 8 values from 9.7641 to 35.358
      row burst_offset_every_corner, met on the schematic: 35.3578 mV (at most 40) at ff_hot iavg=5e-05; 8 values from 9.7641 to 35.358
      Not a sign-off. Schematic of bias, la_stage, cml_buffer, az_loop, peak_detector and 10 more; runs in build/wake_long/spec

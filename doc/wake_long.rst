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

      row burst_offset, met on the schematic: 28.4706 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 5.8837 to 28.471
      row burst_offset_every_corner, met on the schematic: 28.4706 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 5.8837 to 28.471

Windows
-------

The post script's lines of each run, with the windows that end about 0.25, 0.5, 1, 1.5 and 2 us after release.

ff_hot_iavg_0.0005

   ::

      wake long: window ending 252 ns after release, offset -24.0 mV, amplitude 953.3 mV
      wake long: window ending 500 ns after release, offset -28.5 mV, amplitude 952.5 mV
      wake long: window ending 1000 ns after release, offset -28.0 mV, amplitude 952.6 mV
      wake long: window ending 1500 ns after release, offset -27.5 mV, amplitude 952.7 mV
      wake long: window ending 2000 ns after release, offset -27.1 mV, amplitude 952.7 mV
      wake long: 2185 windows from 150 ns after release, latency 450 ps, worst offset -28.5 mV in the window ending 508 ns after release

ff_hot_iavg_5e-05

   ::

      wake long: window ending 252 ns after release, offset 5.5 mV, amplitude 956.9 mV
      wake long: window ending 500 ns after release, offset 2.7 mV, amplitude 957.0 mV
      wake long: window ending 1000 ns after release, offset 3.1 mV, amplitude 957.0 mV
      wake long: window ending 1500 ns after release, offset 3.4 mV, amplitude 957.0 mV
      wake long: window ending 1999 ns after release, offset 3.6 mV, amplitude 957.0 mV
      wake long: 2185 windows from 150 ns after release, latency 300 ps, worst offset 5.9 mV in the window ending 264 ns after release

ss_cold_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset -14.7 mV, amplitude 1097.0 mV
      wake long: window ending 501 ns after release, offset -19.0 mV, amplitude 1097.2 mV
      wake long: window ending 1001 ns after release, offset -19.6 mV, amplitude 1097.2 mV
      wake long: window ending 1501 ns after release, offset -19.6 mV, amplitude 1097.2 mV
      wake long: window ending 2000 ns after release, offset -19.4 mV, amplitude 1097.2 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset -19.7 mV in the window ending 1329 ns after release

ss_cold_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 28.1 mV, amplitude 1096.0 mV
      wake long: window ending 501 ns after release, offset 26.2 mV, amplitude 1096.1 mV
      wake long: window ending 1000 ns after release, offset 26.3 mV, amplitude 1096.1 mV
      wake long: window ending 1500 ns after release, offset 26.2 mV, amplitude 1096.1 mV
      wake long: window ending 2000 ns after release, offset 26.2 mV, amplitude 1096.1 mV
      wake long: 2185 windows from 150 ns after release, latency 500 ps, worst offset 28.4 mV in the window ending 264 ns after release

ss_hot_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset -6.5 mV, amplitude 1177.1 mV
      wake long: window ending 501 ns after release, offset -20.4 mV, amplitude 1177.6 mV
      wake long: window ending 1001 ns after release, offset -20.6 mV, amplitude 1177.6 mV
      wake long: window ending 1501 ns after release, offset -20.4 mV, amplitude 1177.6 mV
      wake long: window ending 2000 ns after release, offset -20.1 mV, amplitude 1177.7 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset -20.7 mV in the window ending 828 ns after release

ss_hot_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 9.6 mV, amplitude 1176.8 mV
      wake long: window ending 501 ns after release, offset 1.6 mV, amplitude 1177.2 mV
      wake long: window ending 1001 ns after release, offset 1.7 mV, amplitude 1177.2 mV
      wake long: window ending 1501 ns after release, offset 1.9 mV, amplitude 1177.2 mV
      wake long: window ending 2000 ns after release, offset 2.1 mV, amplitude 1177.2 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset 10.3 mV in the window ending 265 ns after release

tt_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset -23.1 mV, amplitude 1043.2 mV
      wake long: window ending 501 ns after release, offset -26.8 mV, amplitude 1043.2 mV
      wake long: window ending 1000 ns after release, offset -26.6 mV, amplitude 1043.2 mV
      wake long: window ending 1500 ns after release, offset -26.2 mV, amplitude 1043.2 mV
      wake long: window ending 2000 ns after release, offset -25.9 mV, amplitude 1043.3 mV
      wake long: 2185 windows from 150 ns after release, latency 500 ps, worst offset -26.8 mV in the window ending 587 ns after release

tt_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 15.9 mV, amplitude 1042.9 mV
      wake long: window ending 501 ns after release, offset 13.3 mV, amplitude 1043.1 mV
      wake long: window ending 1000 ns after release, offset 13.6 mV, amplitude 1043.1 mV
      wake long: window ending 1500 ns after release, offset 13.9 mV, amplitude 1043.1 mV
      wake long: window ending 2000 ns after release, offset 14.1 mV, amplitude 1043.1 mV
      wake long: 2185 windows from 150 ns after release, latency 500 ps, worst offset 16.2 mV in the window ending 264 ns after release

Printed by signoff sim
----------------------

   ::

      wake_long tt iavg=5e-05: offset_mv=16.199, end_offset_mv=14.064
      wake_long tt iavg=0.0005: offset_mv=26.831, end_offset_mv=25.891
      wake_long ss_hot iavg=5e-05: offset_mv=10.317, end_offset_mv=2.1288
      wake_long ss_hot iavg=0.0005: offset_mv=20.67, end_offset_mv=20.086
      wake_long ss_cold iavg=5e-05: offset_mv=28.392, end_offset_mv=26.154
      wake_long ss_cold iavg=0.0005: offset_mv=19.663, end_offset_mv=19.387
      wake_long ff_hot iavg=5e-05: offset_mv=5.8837, end_offset_mv=3.6128
      wake_long ff_hot iavg=0.0005: offset_mv=28.471, end_offset_mv=27.078
      row burst_offset, met on the schematic: 28.4706 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 5.8837 to 28.471
      row burst_offset_every_corner, met on the schematic: 28.4706 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 5.8837 to 28.471
      Not a sign-off. Schematic of bias, la_stage, cml_buffer, az_loop, peak_detector and 10 more; runs in build/wake_long/spec

Long burst after a wake
=======================

The wake rows judge the first few hundred nanoseconds after PD release, while the loop is still geared.
This run holds the burst for 2 us after the release from the power-down operating point, with BRST ending after the longest run of ones, and judges the offset in every 127-bit window from 150 ns after release to the end of the burst.
Each window's mean is taken less the mean that a receiver with no offset shows for the same bits (half the amplitude over 127, as a PRBS7 period holds one more one than zeros).
CI runs this bench at ff_hot alone (row ``burst_offset``), and this page holds every corner at 50 and 500 uA against the same 40 mV limit (row ``burst_offset_every_corner``).

You can repeat the run with ``make wake-long``, which rewrites this page. The figures below are from the run of 2026-12-23, on the drawn TIA core's C-only extraction with the other blocks as schematics.
``signoff sim`` ended with exit status 0.

Rows
----

   ::

      row burst_offset, met on the schematic: 34.9092 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 7.4352 to 34.909
      row burst_offset_every_corner, met on the schematic: 34.9092 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 7.4352 to 34.909

Windows
-------

The post script's lines of each run, with the windows that end about 0.25, 0.5, 1, 1.5 and 2 us after release.

ff_hot_iavg_0.0005

   ::

      wake long: window ending 252 ns after release, offset -32.9 mV, amplitude 951.7 mV
      wake long: window ending 500 ns after release, offset -34.9 mV, amplitude 951.3 mV
      wake long: window ending 1000 ns after release, offset -34.3 mV, amplitude 951.4 mV
      wake long: window ending 1500 ns after release, offset -33.7 mV, amplitude 951.6 mV
      wake long: window ending 2000 ns after release, offset -33.3 mV, amplitude 951.6 mV
      wake long: 2185 windows from 150 ns after release, latency 450 ps, worst offset -34.9 mV in the window ending 475 ns after release

ff_hot_iavg_5e-05

   ::

      wake long: window ending 252 ns after release, offset 7.2 mV, amplitude 956.9 mV
      wake long: window ending 500 ns after release, offset 3.8 mV, amplitude 957.0 mV
      wake long: window ending 1000 ns after release, offset 4.2 mV, amplitude 957.0 mV
      wake long: window ending 1500 ns after release, offset 4.5 mV, amplitude 957.0 mV
      wake long: window ending 1999 ns after release, offset 4.7 mV, amplitude 957.0 mV
      wake long: 2185 windows from 150 ns after release, latency 300 ps, worst offset 7.4 mV in the window ending 264 ns after release

ss_cold_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset -10.4 mV, amplitude 1097.1 mV
      wake long: window ending 501 ns after release, offset -11.4 mV, amplitude 1097.1 mV
      wake long: window ending 1001 ns after release, offset -11.9 mV, amplitude 1097.1 mV
      wake long: window ending 1501 ns after release, offset -12.1 mV, amplitude 1097.1 mV
      wake long: window ending 2000 ns after release, offset -11.9 mV, amplitude 1097.1 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset -12.1 mV in the window ending 1508 ns after release

ss_cold_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 27.0 mV, amplitude 1096.0 mV
      wake long: window ending 501 ns after release, offset 25.4 mV, amplitude 1096.1 mV
      wake long: window ending 1000 ns after release, offset 25.4 mV, amplitude 1096.1 mV
      wake long: window ending 1500 ns after release, offset 25.4 mV, amplitude 1096.1 mV
      wake long: window ending 2000 ns after release, offset 25.3 mV, amplitude 1096.1 mV
      wake long: 2185 windows from 150 ns after release, latency 500 ps, worst offset 27.3 mV in the window ending 264 ns after release

ss_hot_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset -25.2 mV, amplitude 1177.5 mV
      wake long: window ending 501 ns after release, offset -34.5 mV, amplitude 1177.5 mV
      wake long: window ending 1001 ns after release, offset -34.6 mV, amplitude 1177.6 mV
      wake long: window ending 1501 ns after release, offset -34.3 mV, amplitude 1177.6 mV
      wake long: window ending 2000 ns after release, offset -34.0 mV, amplitude 1177.6 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset -34.7 mV in the window ending 776 ns after release

ss_hot_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 12.7 mV, amplitude 1176.7 mV
      wake long: window ending 501 ns after release, offset 3.5 mV, amplitude 1177.1 mV
      wake long: window ending 1001 ns after release, offset 3.6 mV, amplitude 1177.2 mV
      wake long: window ending 1501 ns after release, offset 3.9 mV, amplitude 1177.2 mV
      wake long: window ending 2000 ns after release, offset 4.1 mV, amplitude 1177.2 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset 13.3 mV in the window ending 264 ns after release

tt_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset -18.7 mV, amplitude 1043.5 mV
      wake long: window ending 501 ns after release, offset -21.0 mV, amplitude 1043.4 mV
      wake long: window ending 1000 ns after release, offset -20.8 mV, amplitude 1043.4 mV
      wake long: window ending 1500 ns after release, offset -20.4 mV, amplitude 1043.5 mV
      wake long: window ending 2000 ns after release, offset -20.2 mV, amplitude 1043.5 mV
      wake long: 2185 windows from 150 ns after release, latency 500 ps, worst offset -21.0 mV in the window ending 568 ns after release

tt_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 17.7 mV, amplitude 1042.8 mV
      wake long: window ending 501 ns after release, offset 14.7 mV, amplitude 1043.0 mV
      wake long: window ending 1000 ns after release, offset 15.0 mV, amplitude 1043.0 mV
      wake long: window ending 1500 ns after release, offset 15.2 mV, amplitude 1043.0 mV
      wake long: window ending 2000 ns after release, offset 15.4 mV, amplitude 1043.0 mV
      wake long: 2185 windows from 150 ns after release, latency 500 ps, worst offset 17.9 mV in the window ending 264 ns after release

Printed by signoff sim
----------------------

   ::

      wake_long tt iavg=5e-05: offset_mv=17.933, end_offset_mv=15.414
      wake_long tt iavg=0.0005: offset_mv=21.046, end_offset_mv=20.169
      wake_long ss_hot iavg=5e-05: offset_mv=13.293, end_offset_mv=4.0667
      wake_long ss_hot iavg=0.0005: offset_mv=34.711, end_offset_mv=34.019
      wake_long ss_cold iavg=5e-05: offset_mv=27.338, end_offset_mv=25.331
      wake_long ss_cold iavg=0.0005: offset_mv=12.062, end_offset_mv=11.904
      wake_long ff_hot iavg=5e-05: offset_mv=7.4352, end_offset_mv=4.684
      wake_long ff_hot iavg=0.0005: offset_mv=34.909, end_offset_mv=33.318
      row burst_offset, met on the schematic: 34.9092 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 7.4352 to 34.909
      row burst_offset_every_corner, met on the schematic: 34.9092 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 7.4352 to 34.909
      Not a sign-off. Schematic of bias, la_stage, cml_buffer, az_loop, peak_detector and 10 more; runs in build/wake_long/spec

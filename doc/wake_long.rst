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

      row burst_offset, met on the schematic: 31.2967 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 3.6849 to 31.297
      row burst_offset_every_corner, met on the schematic: 31.2967 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 3.6849 to 31.297

Windows
-------

The post script's lines of each run, with the windows that end about 0.25, 0.5, 1, 1.5 and 2 us after release.

ff_hot_iavg_0.0005

   ::

      wake long: window ending 252 ns after release, offset -19.1 mV, amplitude 948.2 mV
      wake long: window ending 500 ns after release, offset -31.3 mV, amplitude 945.6 mV
      wake long: window ending 1000 ns after release, offset -30.8 mV, amplitude 945.7 mV
      wake long: window ending 1500 ns after release, offset -30.2 mV, amplitude 945.8 mV
      wake long: window ending 2000 ns after release, offset -29.7 mV, amplitude 945.9 mV
      wake long: 2185 windows from 150 ns after release, latency 450 ps, worst offset -31.3 mV in the window ending 513 ns after release

ff_hot_iavg_5e-05

   ::

      wake long: window ending 252 ns after release, offset -10.3 mV, amplitude 948.3 mV
      wake long: window ending 500 ns after release, offset -16.3 mV, amplitude 947.8 mV
      wake long: window ending 1000 ns after release, offset -15.8 mV, amplitude 947.9 mV
      wake long: window ending 1500 ns after release, offset -15.4 mV, amplitude 947.9 mV
      wake long: window ending 2000 ns after release, offset -15.2 mV, amplitude 948.0 mV
      wake long: 2185 windows from 150 ns after release, latency 450 ps, worst offset -16.4 mV in the window ending 383 ns after release

ss_cold_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset -15.6 mV, amplitude 1110.5 mV
      wake long: window ending 501 ns after release, offset -23.3 mV, amplitude 1110.8 mV
      wake long: window ending 1001 ns after release, offset -24.0 mV, amplitude 1110.7 mV
      wake long: window ending 1501 ns after release, offset -24.0 mV, amplitude 1110.8 mV
      wake long: window ending 2000 ns after release, offset -23.7 mV, amplitude 1110.8 mV
      wake long: 2185 windows from 150 ns after release, latency 600 ps, worst offset -24.1 mV in the window ending 1264 ns after release

ss_cold_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 19.6 mV, amplitude 1110.0 mV
      wake long: window ending 501 ns after release, offset 15.4 mV, amplitude 1110.7 mV
      wake long: window ending 1001 ns after release, offset 15.2 mV, amplitude 1110.7 mV
      wake long: window ending 1501 ns after release, offset 15.1 mV, amplitude 1110.7 mV
      wake long: window ending 2000 ns after release, offset 15.1 mV, amplitude 1110.7 mV
      wake long: 2185 windows from 150 ns after release, latency 600 ps, worst offset 20.0 mV in the window ending 264 ns after release

ss_hot_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset -1.2 mV, amplitude 1187.2 mV
      wake long: window ending 501 ns after release, offset -21.9 mV, amplitude 1187.6 mV
      wake long: window ending 1001 ns after release, offset -22.1 mV, amplitude 1187.7 mV
      wake long: window ending 1501 ns after release, offset -21.9 mV, amplitude 1187.7 mV
      wake long: window ending 2000 ns after release, offset -21.6 mV, amplitude 1187.7 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset -22.2 mV in the window ending 853 ns after release

ss_hot_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 4.9 mV, amplitude 1187.0 mV
      wake long: window ending 501 ns after release, offset -6.4 mV, amplitude 1187.4 mV
      wake long: window ending 1001 ns after release, offset -6.3 mV, amplitude 1187.4 mV
      wake long: window ending 1501 ns after release, offset -6.0 mV, amplitude 1187.5 mV
      wake long: window ending 2000 ns after release, offset -5.8 mV, amplitude 1187.5 mV
      wake long: 2185 windows from 150 ns after release, latency 550 ps, worst offset -6.5 mV in the window ending 585 ns after release

tt_iavg_0.0005

   ::

      wake long: window ending 253 ns after release, offset -19.5 mV, amplitude 1044.7 mV
      wake long: window ending 501 ns after release, offset -27.9 mV, amplitude 1044.3 mV
      wake long: window ending 1000 ns after release, offset -27.7 mV, amplitude 1044.3 mV
      wake long: window ending 1500 ns after release, offset -27.3 mV, amplitude 1044.4 mV
      wake long: window ending 2000 ns after release, offset -27.0 mV, amplitude 1044.4 mV
      wake long: 2185 windows from 150 ns after release, latency 500 ps, worst offset -28.0 mV in the window ending 595 ns after release

tt_iavg_5e-05

   ::

      wake long: window ending 253 ns after release, offset 3.2 mV, amplitude 1044.6 mV
      wake long: window ending 501 ns after release, offset -1.9 mV, amplitude 1044.8 mV
      wake long: window ending 1000 ns after release, offset -1.6 mV, amplitude 1044.8 mV
      wake long: window ending 1500 ns after release, offset -1.2 mV, amplitude 1044.8 mV
      wake long: window ending 2000 ns after release, offset -1.0 mV, amplitude 1044.8 mV
      wake long: 2185 windows from 150 ns after release, latency 500 ps, worst offset 3.7 mV in the window ending 264 ns after release

Printed by signoff sim
----------------------

   ::

      wake_long tt iavg=5e-05: offset_mv=3.6849, end_offset_mv=1.0419
      wake_long tt iavg=0.0005: offset_mv=27.96, end_offset_mv=26.963
      wake_long ss_hot iavg=5e-05: offset_mv=6.4656, end_offset_mv=5.8071
      wake_long ss_hot iavg=0.0005: offset_mv=22.154, end_offset_mv=21.555
      wake_long ss_cold iavg=5e-05: offset_mv=20.049, end_offset_mv=15.071
      wake_long ss_cold iavg=0.0005: offset_mv=24.058, end_offset_mv=23.721
      wake_long ff_hot iavg=5e-05: offset_mv=16.388, end_offset_mv=15.158
      wake_long ff_hot iavg=0.0005: offset_mv=31.297, end_offset_mv=29.733
      row burst_offset, met on the schematic: 31.2967 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 3.6849 to 31.297
      row burst_offset_every_corner, met on the schematic: 31.2967 mV (at most 40) at ff_hot iavg=0.0005; 8 values from 3.6849 to 31.297
      Not a sign-off. Schematic of bias, la_stage, cml_buffer, az_loop, peak_detector and 10 more; runs in build/wake_long/spec

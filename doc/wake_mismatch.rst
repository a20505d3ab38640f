Wake with mismatch
==================

The wake offset depends on the auto-zero loop's fast path, whose null must not rest on the ratio of separate current chains.
To show how it holds with mismatch, the wake bench is run outside CI with fixed-seed mismatch samples at the two corners where the fast path is most sensitive.
Each sample runs the bench's four releases (after a short park that follows the ones or the zeros, and from the power-down operating point after the ones or the zeros) and its final run, and the figure is the worst of the four, as in the sign-off row ``wake_offset``.
The limit is the specification's 40 mV for the offset and 10 % for the amplitude error.

You can repeat the run with ``make wake-mismatch``, which rewrites this page. The figures below are from the run of 2026-12-22, with 6 samples at each corner and level, on the drawn TIA core's C-only extraction with the other blocks as schematics.
``signoff sim`` ended with failed, exit status 1.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Average light
     - Worst offset (mV)
     - Mean offset (mV)
     - Sigma (mV)
     - Worst amplitude error (%)
     - Samples over 40 mV
   * - ss_cold
     - 50 uA
     - 56.7
     - 39.7
     - 11.4
     - 0.66
     - 3 of 6
   * - ss_cold
     - 500 uA
     - 33.5
     - 17.5
     - 9.0
     - 0.04
     - 0 of 6
   * - ff_hot
     - 50 uA
     - 21.2
     - 14.3
     - 4.8
     - 0.13
     - 0 of 6
   * - ff_hot
     - 500 uA
     - 54.4
     - 34.8
     - 12.6
     - 0.31
     - 2 of 6

Samples
-------

Offsets in millivolts of each release, and the worst amplitude error of the four.

.. list-table::
   :header-rows: 1

   * - Corner
     - Average light
     - Sample
     - Short park, ones
     - Short park, zeros
     - Long park, ones
     - Long park, zeros
     - Amplitude error (%)
   * - ss_cold
     - 50 uA
     - 1
     - 28.9
     - 33.0
     - 37.7
     - 45.4
     - 0.11
   * - ss_cold
     - 50 uA
     - 2
     - 42.6
     - 44.2
     - 52.8
     - 56.7
     - 0.66
   * - ss_cold
     - 50 uA
     - 3
     - 18.2
     - 20.6
     - 27.4
     - 33.5
     - 0.04
   * - ss_cold
     - 50 uA
     - 4
     - 26.1
     - 27.9
     - 35.1
     - 40.8
     - 0.17
   * - ss_cold
     - 50 uA
     - 5
     - 5.7
     - 8.7
     - 17.6
     - 22.6
     - 0.05
   * - ss_cold
     - 50 uA
     - 6
     - 27.0
     - 27.6
     - 35.8
     - 39.3
     - 0.16
   * - ss_cold
     - 500 uA
     - 1
     - 14.4
     - 16.4
     - 13.4
     - 15.6
     - 0.04
   * - ss_cold
     - 500 uA
     - 2
     - 9.5
     - 5.6
     - 10.9
     - 5.7
     - 0.01
   * - ss_cold
     - 500 uA
     - 3
     - 11.5
     - 16.5
     - 12.4
     - 16.8
     - 0.03
   * - ss_cold
     - 500 uA
     - 4
     - 17.7
     - 19.9
     - 17.5
     - 19.2
     - 0.02
   * - ss_cold
     - 500 uA
     - 5
     - 25.9
     - 31.7
     - 26.0
     - 33.5
     - 0.04
   * - ss_cold
     - 500 uA
     - 6
     - 5.2
     - 7.4
     - 5.4
     - 7.7
     - 0.02
   * - ff_hot
     - 50 uA
     - 1
     - 12.2
     - 8.5
     - 15.7
     - 13.0
     - 0.04
   * - ff_hot
     - 50 uA
     - 2
     - 16.6
     - 13.3
     - 21.2
     - 17.9
     - 0.13
   * - ff_hot
     - 50 uA
     - 3
     - 2.9
     - 6.8
     - 8.3
     - 4.2
     - 0.01
   * - ff_hot
     - 50 uA
     - 4
     - 3.7
     - 3.5
     - 9.1
     - 4.6
     - 0.12
   * - ff_hot
     - 50 uA
     - 5
     - 12.0
     - 16.0
     - 8.0
     - 11.1
     - 0.02
   * - ff_hot
     - 50 uA
     - 6
     - 11.9
     - 9.5
     - 15.8
     - 13.5
     - 0.07
   * - ff_hot
     - 500 uA
     - 1
     - 27.4
     - 34.7
     - 26.7
     - 34.2
     - 0.13
   * - ff_hot
     - 500 uA
     - 2
     - 17.4
     - 20.7
     - 16.8
     - 20.1
     - 0.01
   * - ff_hot
     - 500 uA
     - 3
     - 38.5
     - 40.5
     - 37.5
     - 39.5
     - 0.21
   * - ff_hot
     - 500 uA
     - 4
     - 35.9
     - 36.9
     - 35.6
     - 36.6
     - 0.04
   * - ff_hot
     - 500 uA
     - 5
     - 50.3
     - 54.4
     - 49.9
     - 54.1
     - 0.31
   * - ff_hot
     - 500 uA
     - 6
     - 21.4
     - 21.5
     - 21.2
     - 21.3
     - 0.04

Printed by signoff sim
----------------------

   ::

      wake ss_cold iavg=5e-05: offset_mv=36.853, amplitude_error_pct=0.049769, short_offset_mv=35.736, inp_peak_v=0.79213, long_offset_mv=36.853, long_amplitude_error_pct=0.042761, park_vgp_mv=1.1071..1.144, park_vgn_mv=1.0758..1.1832, long_park_vgp_mv=-1.487e-08, long_park_vgn_mv=-1.5982e-07
      wake ss_cold iavg=0.0005: offset_mv=12.491, amplitude_error_pct=0.025602, short_offset_mv=18.553, inp_peak_v=1.2999, long_offset_mv=11.812, long_amplitude_error_pct=0.0043121, park_vgp_mv=0.37456..0.38069, park_vgn_mv=0.35901..0.39345, long_park_vgp_mv=-1.487e-08, long_park_vgn_mv=-1.5982e-07
      wake ff_hot iavg=5e-05: offset_mv=10.797, amplitude_error_pct=0.020229, short_offset_mv=11.193, inp_peak_v=0.71005, long_offset_mv=10.797, long_amplitude_error_pct=0.020229, park_vgp_mv=0.31375..0.34609, park_vgn_mv=0.29676..0.36545, long_park_vgp_mv=0.0023181, long_park_vgn_mv=-7.3049e-05
      wake ff_hot iavg=0.0005: offset_mv=35.482, amplitude_error_pct=0.181, short_offset_mv=38.929, inp_peak_v=1.0844, long_offset_mv=34.408, long_amplitude_error_pct=0.17299, park_vgp_mv=0.13896..0.16764, park_vgn_mv=0.13094..0.17194, long_park_vgp_mv=0.0023181, long_park_vgn_mv=-7.3049e-05
      wake ss_cold iavg=5e-05 mismatch: offset_mv=22.627..56.736(sigma 11.4), amplitude_error_pct=0.04083..0.65578(sigma 0.23), short_offset_mv=21.804..54.303(sigma 10.8), inp_peak_v=0.78605..0.79871(sigma 0.00518), long_offset_mv=22.627..56.736(sigma 11.4), long_amplitude_error_pct=0.032888..0.65578(sigma 0.233), park_vgp_mv=1.1005..1.1944(sigma 0.0285), park_vgn_mv=1.0482..1.1937(sigma 0.0581), long_park_vgp_mv=-3.3984e-08..5.5553e-09(sigma 1.26e-08), long_park_vgn_mv=-1.8931e-07..-1.241e-07(sigma 2.22e-08)
      wake ss_cold iavg=0.0005 mismatch: offset_mv=7.6564..33.47(sigma 8.98), amplitude_error_pct=0.01168..0.044339(sigma 0.0133), short_offset_mv=8.0869..40.416(sigma 11.1), inp_peak_v=1.2327..1.3684(sigma 0.0502), long_offset_mv=7.6564..33.47(sigma 8.97), long_amplitude_error_pct=0.004793..0.026237(sigma 0.00871), park_vgp_mv=0.35133..0.39109(sigma 0.0128), park_vgn_mv=0.33088..0.38976(sigma 0.0198), long_park_vgp_mv=-3.3983e-08..5.5638e-09(sigma 1.26e-08), long_park_vgn_mv=-1.8931e-07..-1.2409e-07(sigma 2.22e-08)
      wake ff_hot iavg=5e-05 mismatch: offset_mv=8.3431..21.168(sigma 4.84), amplitude_error_pct=0.014706..0.1325(sigma 0.0509), short_offset_mv=8.5127..20.647(sigma 5.02), inp_peak_v=0.70437..0.71899(sigma 0.0052), long_offset_mv=8.3431..21.168(sigma 4.91), long_amplitude_error_pct=0.0074761..0.1325(sigma 0.0528), park_vgp_mv=0.31252..0.34835(sigma 0.017), park_vgn_mv=0.29435..0.36494(sigma 0.0357), long_park_vgp_mv=0.00028919..0.005026(sigma 0.00168), long_park_vgn_mv=-7.6203e-05..-6.0361e-05(sigma 6.35e-06)
      wake ff_hot iavg=0.0005 mismatch: offset_mv=20.736..54.429(sigma 12.6), amplitude_error_pct=0.012047..0.30709(sigma 0.118), short_offset_mv=25.073..57.972(sigma 12.2), inp_peak_v=1.0494..1.1491(sigma 0.0369), long_offset_mv=20.073..54.081(sigma 12.6), long_amplitude_error_pct=0.0076952..0.30709(sigma 0.117), park_vgp_mv=0.12911..0.16767(sigma 0.0157), park_vgn_mv=0.12167..0.17052(sigma 0.0215), long_park_vgp_mv=0.00028919..0.005026(sigma 0.00168), long_park_vgn_mv=-7.6203e-05..-6.0361e-05(sigma 6.35e-06)
      row wake_offset, met on the schematic: 36.8528 mV (at most 40) at ss_cold iavg=5e-05; 4 values from 10.797 to 36.853
      row wake_amplitude, met on the schematic: 0.180999 % (at most 10) at ff_hot iavg=0.0005; 4 values from 0.020229 to 0.181
      row wake_offset_short, met on the schematic: 38.9286 mV (at most 40) at ff_hot iavg=0.0005; 4 values from 11.193 to 38.929
      row wake_offset_mismatch, missed on the schematic: 56.7355 mV (at most 40) at ss_cold iavg=5e-05 sample 2; 24 values from 7.6564 to 56.736, 5 outside
      row wake_amplitude_mismatch, met on the schematic: 0.655782 % (at most 10) at ss_cold iavg=5e-05 sample 2; 24 values from 0.01168 to 0.65578
      Not a sign-off. Schematic of bias, la_stage, cml_buffer, az_loop, peak_detector and 10 more; runs in build/wake_mismatch/spec

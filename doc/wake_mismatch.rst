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
     - 57.2
     - 38.0
     - 15.1
     - 0.44
     - 3 of 6
   * - ss_cold
     - 500 uA
     - 57.1
     - 28.4
     - 18.3
     - 0.15
     - 1 of 6
   * - ff_hot
     - 50 uA
     - 23.5
     - 16.8
     - 6.2
     - 0.10
     - 0 of 6
   * - ff_hot
     - 500 uA
     - 58.0
     - 31.5
     - 16.6
     - 0.25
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
     - 40.1
     - 44.9
     - 48.7
     - 57.2
     - 0.34
   * - ss_cold
     - 50 uA
     - 2
     - 13.6
     - 17.7
     - 24.6
     - 31.2
     - 0.06
   * - ss_cold
     - 50 uA
     - 3
     - 16.7
     - 18.7
     - 25.5
     - 31.5
     - 0.04
   * - ss_cold
     - 50 uA
     - 4
     - 6.2
     - 3.2
     - 7.7
     - 15.2
     - 0.05
   * - ss_cold
     - 50 uA
     - 5
     - 28.0
     - 30.6
     - 38.7
     - 43.4
     - 0.29
   * - ss_cold
     - 50 uA
     - 6
     - 39.2
     - 38.2
     - 46.9
     - 49.4
     - 0.44
   * - ss_cold
     - 500 uA
     - 1
     - 5.5
     - 6.1
     - 4.5
     - 5.1
     - 0.02
   * - ss_cold
     - 500 uA
     - 2
     - 38.3
     - 38.5
     - 37.2
     - 37.4
     - 0.05
   * - ss_cold
     - 500 uA
     - 3
     - 17.0
     - 14.8
     - 16.1
     - 14.0
     - 0.03
   * - ss_cold
     - 500 uA
     - 4
     - 57.1
     - 56.9
     - 56.0
     - 55.7
     - 0.08
   * - ss_cold
     - 500 uA
     - 5
     - 18.4
     - 18.0
     - 17.3
     - 17.1
     - 0.02
   * - ss_cold
     - 500 uA
     - 6
     - 30.0
     - 33.3
     - 30.0
     - 33.5
     - 0.15
   * - ff_hot
     - 50 uA
     - 1
     - 18.3
     - 13.9
     - 22.9
     - 19.3
     - 0.06
   * - ff_hot
     - 50 uA
     - 2
     - 8.6
     - 13.4
     - 3.6
     - 8.4
     - 0.02
   * - ff_hot
     - 50 uA
     - 3
     - 4.5
     - 9.1
     - 4.7
     - 4.3
     - 0.01
   * - ff_hot
     - 50 uA
     - 4
     - 18.1
     - 23.5
     - 11.2
     - 16.6
     - 0.03
   * - ff_hot
     - 50 uA
     - 5
     - 7.3
     - 4.0
     - 11.7
     - 8.9
     - 0.07
   * - ff_hot
     - 50 uA
     - 6
     - 15.9
     - 13.9
     - 20.4
     - 18.0
     - 0.10
   * - ff_hot
     - 500 uA
     - 1
     - 18.4
     - 16.3
     - 17.0
     - 14.9
     - 0.02
   * - ff_hot
     - 500 uA
     - 2
     - 45.6
     - 43.4
     - 45.5
     - 43.3
     - 0.15
   * - ff_hot
     - 500 uA
     - 3
     - 25.4
     - 22.9
     - 25.1
     - 22.7
     - 0.07
   * - ff_hot
     - 500 uA
     - 4
     - 58.0
     - 55.4
     - 56.4
     - 53.8
     - 0.25
   * - ff_hot
     - 500 uA
     - 5
     - 24.8
     - 23.1
     - 23.6
     - 21.9
     - 0.02
   * - ff_hot
     - 500 uA
     - 6
     - 12.2
     - 16.4
     - 12.6
     - 16.8
     - 0.12

Printed by signoff sim
----------------------

   ::

      wake ss_cold iavg=5e-05: offset_mv=38.264, amplitude_error_pct=0.049842, short_offset_mv=37.25, inp_peak_v=0.79214, long_offset_mv=38.264, long_amplitude_error_pct=0.049744, park_vgp_mv=1.1069..1.1438, park_vgn_mv=1.0757..1.1831, long_park_vgp_mv=-1.4877e-08, long_park_vgn_mv=-1.5982e-07
      wake ss_cold iavg=0.0005: offset_mv=15.614, amplitude_error_pct=0.030294, short_offset_mv=24.729, inp_peak_v=1.298, long_offset_mv=14.706, long_amplitude_error_pct=0.0079405, park_vgp_mv=0.37461..0.38075, park_vgn_mv=0.35911..0.39356, long_park_vgp_mv=-1.4866e-08, long_park_vgn_mv=-1.5981e-07
      wake ff_hot iavg=5e-05: offset_mv=9.155, amplitude_error_pct=0.015446, short_offset_mv=9.3982, inp_peak_v=0.70971, long_offset_mv=9.155, long_amplitude_error_pct=0.015446, park_vgp_mv=0.31367..0.34603, park_vgn_mv=0.29673..0.36542, long_park_vgp_mv=0.0029077, long_park_vgn_mv=-7.3051e-05
      wake ff_hot iavg=0.0005: offset_mv=25.793, amplitude_error_pct=0.081761, short_offset_mv=34.312, inp_peak_v=1.0784, long_offset_mv=24.848, long_amplitude_error_pct=0.080208, park_vgp_mv=0.13897..0.16766, park_vgn_mv=0.13098..0.17198, long_park_vgp_mv=0.0029077, long_park_vgn_mv=-7.3051e-05
      wake ss_cold iavg=5e-05 mismatch: offset_mv=15.151..57.207(sigma 15.1), amplitude_error_pct=0.042468..0.43664(sigma 0.173), short_offset_mv=14.245..55.087(sigma 14.8), inp_peak_v=0.78606..0.79871(sigma 0.00514), long_offset_mv=15.151..57.207(sigma 15.1), long_amplitude_error_pct=0.018817..0.43664(sigma 0.181), park_vgp_mv=1.0964..1.2095(sigma 0.0321), park_vgn_mv=1.0442..1.2152(sigma 0.0601), long_park_vgp_mv=-2.7854e-08..-7.0285e-09(sigma 7.19e-09), long_park_vgn_mv=-2.0476e-07..-1.0882e-07(sigma 3.4e-08)
      wake ss_cold iavg=0.0005 mismatch: offset_mv=6.0931..57.066(sigma 18.3), amplitude_error_pct=0.017992..0.15349(sigma 0.0515), short_offset_mv=13.081..64.166(sigma 18), inp_peak_v=1.231..1.3656(sigma 0.0498), long_offset_mv=5.1365..55.987(sigma 18.3), long_amplitude_error_pct=0.012524..0.15349(sigma 0.0546), park_vgp_mv=0.36503..0.41151(sigma 0.0133), park_vgn_mv=0.34384..0.40751(sigma 0.0204), long_park_vgp_mv=-2.7849e-08..-7.0262e-09(sigma 7.19e-09), long_park_vgn_mv=-2.0476e-07..-1.0882e-07(sigma 3.4e-08)
      wake ff_hot iavg=5e-05 mismatch: offset_mv=9.1397..23.541(sigma 6.2), amplitude_error_pct=0.0094935..0.10144(sigma 0.0356), short_offset_mv=11.625..27.199(sigma 6.15), inp_peak_v=0.70393..0.71889(sigma 0.00531), long_offset_mv=4.7274..22.927(sigma 7.08), long_amplitude_error_pct=0.0067885..0.10144(sigma 0.0393), park_vgp_mv=0.31346..0.35041(sigma 0.017), park_vgn_mv=0.29498..0.36785(sigma 0.0358), long_park_vgp_mv=-0.0021923..0.0040349(sigma 0.00234), long_park_vgn_mv=-0.0001022..-5.417e-05(sigma 1.47e-05)
      wake ff_hot iavg=0.0005 mismatch: offset_mv=16.821..58.033(sigma 16.6), amplitude_error_pct=0.016242..0.24699(sigma 0.0877), short_offset_mv=26.357..63.942(sigma 15.2), inp_peak_v=1.044..1.1424(sigma 0.0358), long_offset_mv=16.821..56.427(sigma 16.4), long_amplitude_error_pct=0.015053..0.23098(sigma 0.0834), park_vgp_mv=0.13629..0.17565(sigma 0.0154), park_vgn_mv=0.12776..0.17836(sigma 0.0216), long_park_vgp_mv=-0.0021923..0.0040349(sigma 0.00234), long_park_vgn_mv=-0.0001022..-5.417e-05(sigma 1.47e-05)
      row wake_offset, met on the schematic: 38.2636 mV (at most 40) at ss_cold iavg=5e-05; 4 values from 9.155 to 38.264
      row wake_amplitude, met on the schematic: 0.0817614 % (at most 10) at ff_hot iavg=0.0005; 4 values from 0.015446 to 0.081761
      row wake_offset_short, met on the schematic: 37.2498 mV (at most 40) at ss_cold iavg=5e-05; 4 values from 9.3982 to 37.25
      row wake_offset_mismatch, missed on the schematic: 58.0333 mV (at most 40) at ff_hot iavg=0.0005 sample 4; 24 values from 6.0931 to 58.033, 6 outside
      row wake_amplitude_mismatch, met on the schematic: 0.436637 % (at most 10) at ss_cold iavg=5e-05 sample 6; 24 values from 0.0094935 to 0.43664
      Not a sign-off. Schematic of bias, la_stage, cml_buffer, az_loop, peak_detector and 10 more; runs in build/wake_mismatch/spec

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
     - 41.3
     - 34.8
     - 8.9
     - 1.36
     - 2 of 6
   * - ss_cold
     - 500 uA
     - 65.7
     - 27.6
     - 19.7
     - 0.97
     - 1 of 6
   * - ff_hot
     - 50 uA
     - 43.7
     - 18.9
     - 16.5
     - 0.52
     - 1 of 6
   * - ff_hot
     - 500 uA
     - 64.7
     - 29.6
     - 20.1
     - 1.10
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
     - 27.2
     - 27.0
     - 4.2
     - 8.4
     - 0.02
   * - ss_cold
     - 50 uA
     - 2
     - 22.9
     - 24.5
     - 41.0
     - 38.7
     - 1.14
   * - ss_cold
     - 50 uA
     - 3
     - 24.9
     - 26.1
     - 38.7
     - 41.3
     - 0.45
   * - ss_cold
     - 50 uA
     - 4
     - 22.7
     - 22.8
     - 39.2
     - 36.9
     - 1.01
   * - ss_cold
     - 50 uA
     - 5
     - 21.9
     - 23.0
     - 39.8
     - 37.0
     - 1.36
   * - ss_cold
     - 50 uA
     - 6
     - 20.2
     - 19.8
     - 7.3
     - 7.2
     - 0.04
   * - ss_cold
     - 500 uA
     - 1
     - 65.7
     - 62.9
     - 63.8
     - 61.7
     - 0.97
   * - ss_cold
     - 500 uA
     - 2
     - 12.2
     - 11.7
     - 15.9
     - 12.6
     - 0.02
   * - ss_cold
     - 500 uA
     - 3
     - 20.9
     - 27.2
     - 20.2
     - 26.4
     - 0.19
   * - ss_cold
     - 500 uA
     - 4
     - 14.9
     - 13.4
     - 16.5
     - 15.3
     - 0.02
   * - ss_cold
     - 500 uA
     - 5
     - 11.7
     - 10.1
     - 12.6
     - 11.2
     - 0.03
   * - ss_cold
     - 500 uA
     - 6
     - 27.6
     - 25.6
     - 27.7
     - 25.8
     - 0.15
   * - ff_hot
     - 50 uA
     - 1
     - 38.1
     - 43.7
     - 30.6
     - 34.5
     - 0.52
   * - ff_hot
     - 50 uA
     - 2
     - 6.3
     - 9.7
     - 1.9
     - 5.9
     - 0.03
   * - ff_hot
     - 50 uA
     - 3
     - 6.6
     - 8.5
     - 3.1
     - 5.7
     - 0.03
   * - ff_hot
     - 50 uA
     - 4
     - 5.2
     - 8.0
     - 4.5
     - 2.7
     - 0.06
   * - ff_hot
     - 50 uA
     - 5
     - 4.4
     - 7.3
     - 5.2
     - 2.4
     - 0.06
   * - ff_hot
     - 50 uA
     - 6
     - 34.6
     - 36.0
     - 30.0
     - 32.0
     - 0.31
   * - ff_hot
     - 500 uA
     - 1
     - 64.7
     - 62.1
     - 63.4
     - 60.8
     - 1.10
   * - ff_hot
     - 500 uA
     - 2
     - 21.6
     - 19.7
     - 21.1
     - 19.3
     - 0.07
   * - ff_hot
     - 500 uA
     - 3
     - 7.9
     - 11.5
     - 7.9
     - 11.4
     - 0.06
   * - ff_hot
     - 500 uA
     - 4
     - 19.0
     - 16.8
     - 17.5
     - 15.3
     - 0.05
   * - ff_hot
     - 500 uA
     - 5
     - 18.4
     - 16.8
     - 16.8
     - 15.3
     - 0.05
   * - ff_hot
     - 500 uA
     - 6
     - 42.3
     - 41.2
     - 41.1
     - 39.9
     - 0.46

Printed by signoff sim
----------------------

   ::

      wake ss_cold iavg=5e-05: offset_mv=25.564, amplitude_error_pct=0.12133, short_offset_mv=26.592, inp_peak_v=0.79265, long_offset_mv=25.564, long_amplitude_error_pct=0.12133, park_vgp_mv=1.1069..1.1437, park_vgn_mv=1.0756..1.183, long_park_vgp_mv=-1.384e-08, long_park_vgn_mv=-1.5901e-07
      wake ss_cold iavg=0.0005: offset_mv=19.013, amplitude_error_pct=0.06507, short_offset_mv=28.291, inp_peak_v=1.3, long_offset_mv=19.013, long_amplitude_error_pct=0.06507, park_vgp_mv=0.37462..0.38076, park_vgn_mv=0.35911..0.39355, long_park_vgp_mv=-1.3838e-08, long_park_vgn_mv=-1.5901e-07
      wake ff_hot iavg=5e-05: offset_mv=20.563, amplitude_error_pct=0.16972, short_offset_mv=22.424, inp_peak_v=0.71334, long_offset_mv=16.103, long_amplitude_error_pct=0.12451, park_vgp_mv=0.31369..0.34604, park_vgn_mv=0.29674..0.36542, long_park_vgp_mv=0.0040857, long_park_vgn_mv=-7.3056e-05
      wake ff_hot iavg=0.0005: offset_mv=28.625, amplitude_error_pct=0.32754, short_offset_mv=32.883, inp_peak_v=1.1389, long_offset_mv=27.697, long_amplitude_error_pct=0.32267, park_vgp_mv=0.13899..0.16767, park_vgn_mv=0.13098..0.17199, long_park_vgp_mv=0.0040857, long_park_vgn_mv=-7.3056e-05
      wake ss_cold iavg=5e-05 mismatch: offset_mv=20.221..41.339(sigma 8.89), amplitude_error_pct=0.022725..1.363(sigma 0.58), short_offset_mv=22.503..42.221(sigma 7.44), inp_peak_v=0.78292..0.79651(sigma 0.00467), long_offset_mv=7.3017..41.339(sigma 16.8), long_amplitude_error_pct=0.016876..1.363(sigma 0.582), park_vgp_mv=1.0808..1.2163(sigma 0.0388), park_vgn_mv=1.029..1.2149(sigma 0.0629), long_park_vgp_mv=-1.7205e-08..-1.9718e-09(sigma 6.4e-09), long_park_vgn_mv=-1.8301e-07..-1.3657e-07(sigma 2e-08)
      wake ss_cold iavg=0.0005 mismatch: offset_mv=12.6..65.685(sigma 19.7), amplitude_error_pct=0.01761..0.97335(sigma 0.372), short_offset_mv=22.434..75.169(sigma 20), inp_peak_v=1.2347..1.4124(sigma 0.0665), long_offset_mv=12.6..63.784(sigma 18.9), long_amplitude_error_pct=0.012065..0.97335(sigma 0.373), park_vgp_mv=0.33985..0.41997(sigma 0.0239), park_vgn_mv=0.32028..0.41599(sigma 0.0274), long_park_vgp_mv=-1.7212e-08..-1.9688e-09(sigma 6.4e-09), long_park_vgn_mv=-1.8301e-07..-1.3657e-07(sigma 2e-08)
      wake ff_hot iavg=5e-05 mismatch: offset_mv=7.3282..43.724(sigma 16.5), amplitude_error_pct=0.029128..0.51865(sigma 0.202), short_offset_mv=10.024..45.578(sigma 16), inp_peak_v=0.70727..0.71459(sigma 0.00292), long_offset_mv=4.4749..34.475(sigma 14.4), long_amplitude_error_pct=0.024839..0.36005(sigma 0.141), park_vgp_mv=0.31091..0.35114(sigma 0.0171), park_vgn_mv=0.29257..0.36781(sigma 0.0359), long_park_vgp_mv=-0.0003742..0.0068176(sigma 0.00254), long_park_vgn_mv=-8.9898e-05..-6.9173e-05(sigma 7.15e-06)
      wake ff_hot iavg=0.0005 mismatch: offset_mv=11.481..64.681(sigma 20.1), amplitude_error_pct=0.046761..1.0973(sigma 0.423), short_offset_mv=24.831..66.775(sigma 16.3), inp_peak_v=1.0943..1.2274(sigma 0.0491), long_offset_mv=11.441..63.367(sigma 19.9), long_amplitude_error_pct=0.042707..1.0761(sigma 0.416), park_vgp_mv=0.12741..0.17784(sigma 0.0165), park_vgn_mv=0.11928..0.18053(sigma 0.0223), long_park_vgp_mv=-0.0003742..0.0068176(sigma 0.00254), long_park_vgn_mv=-8.9898e-05..-6.9173e-05(sigma 7.15e-06)
      row wake_offset, met on the schematic: 28.6248 mV (at most 40) at ff_hot iavg=0.0005; 4 values from 19.013 to 28.625
      row wake_amplitude, met on the schematic: 0.327538 % (at most 10) at ff_hot iavg=0.0005; 4 values from 0.06507 to 0.32754
      row wake_offset_short, met on the schematic: 32.8833 mV (at most 40) at ff_hot iavg=0.0005; 4 values from 22.424 to 32.883
      row wake_offset_mismatch, missed on the schematic: 65.6854 mV (at most 40) at ss_cold iavg=0.0005 sample 1; 24 values from 7.3282 to 65.685, 6 outside
      row wake_amplitude_mismatch, met on the schematic: 1.363 % (at most 10) at ss_cold iavg=5e-05 sample 5; 24 values from 0.01761 to 1.363
      Not a sign-off. Schematic of bias, la_stage, cml_buffer, az_loop, peak_detector and 10 more; runs in /work/scratch/wm/spec

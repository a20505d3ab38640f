Corner crossings
================

The blocks are judged at four sign-off corners that pair slow devices with low supply and high passives, and fast devices with high supply and low passives.
The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them, outside CI.
``signoff sim`` judges every figure against the block's design rows, and its lines are copied here as it printed them, failures included.

You can repeat the run with ``make crossings``, which rewrites this page. The figures below are from the run of 2026-12-23, on the schematic.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Reason
   * - ss_cold_high_supply
     - ss
     - 1.89 V
     - -40 °C
     - high
     - Slow and cold at the highest supply.
   * - ff_hot_low_supply
     - ff
     - 1.71 V
     - 85 °C
     - low
     - Fast and hot at the lowest supply.
   * - ss_low_rc
     - ss
     - 1.71 V
     - -40 °C
     - low
     - Slow devices with low passives, cold at low supply, where the TIA load has the least headroom.
   * - ff_high_rc
     - ff
     - 1.71 V
     - 85 °C
     - high
     - Fast devices with high passives, hot at low supply, where the TIA bandwidth is lowest.

Runs
----

The exit status is that of ``signoff sim``, which is non-zero when a row is missed or the bench cannot run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_low_rc
     - ff_high_rc
   * - tia_ac
     - TIA core and bias
     - exit status 0
     - exit status 0
     - exit status 0
     - exit status 0
   * - bias_dc
     - Bias
     - exit status 0
     - exit status 0
     - exit status 0
     - exit status 0
   * - la_ac
     - Limiting amplifier and output buffer
     - exit status 0
     - exit status 0
     - exit status 0
     - exit status 0
   * - pk_tran
     - Signal-level monitor
     - exit status 0
     - exit status 0
     - exit status 0
     - exit status 0
   * - dac_dc
     - Test injector
     - exit status 0
     - exit status 0
     - exit status 0
     - exit status 0
   * - az_ac
     - Auto-zero loop
     - exit status 0
     - exit status 0
     - exit status 0
     - exit status 0

TIA core and bias (tia_ac)
--------------------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      tia_ac ss_cold_high_supply: inp_dc_v=0.74189, top_dc_v=1.4435, load_margin_mv=320.53, core_ma=2.4542, zt_dbohm=71.763, zt_ref=71.737, zt_max=72.847, bw_hz=1.4123e+09, peaking_db=1.11, bw_mhz=1412.3, cin_f=1.0859e-13, cin_ff=108.59, loop_dc=18.189, f_unity=6.573e+08, ph_unity=-116.4, pm_deg=63.596
      row tia_loop_margin, met on the schematic: 63.5965 deg (at least 45) at ss_cold_high_supply
      row tia_input_capacitance, met on the schematic: 108.5907 fF (at most 150) at ss_cold_high_supply
      row tia_load_headroom, met on the schematic: 320.5297 mV (at least 0) at ss_cold_high_supply
      Not a sign-off. Schematic of bias, tia_core; runs in build/crossings/tia_ac/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      tia_ac ff_hot_low_supply: inp_dc_v=0.63555, top_dc_v=1.1206, load_margin_mv=411.53, core_ma=2.9642, zt_dbohm=70.155, zt_ref=70.136, zt_max=70.46, bw_hz=1.4435e+09, peaking_db=0.32369, bw_mhz=1443.5, cin_f=1.2955e-13, cin_ff=129.55, loop_dc=15.735, f_unity=6.0819e+08, ph_unity=-107.24, pm_deg=72.764
      row tia_loop_margin, met on the schematic: 72.7642 deg (at least 45) at ff_hot_low_supply
      row tia_input_capacitance, met on the schematic: 129.5543 fF (at most 150) at ff_hot_low_supply
      row tia_load_headroom, met on the schematic: 411.5303 mV (at least 0) at ff_hot_low_supply
      Not a sign-off. Schematic of bias, tia_core; runs in build/crossings/tia_ac/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      tia_ac ss_low_rc: inp_dc_v=0.73035, top_dc_v=1.4308, load_margin_mv=160.57, core_ma=2.2043, zt_dbohm=68.912, zt_ref=68.897, zt_max=69.174, bw_hz=1.4324e+09, peaking_db=0.27695, bw_mhz=1432.4, cin_f=1.0733e-13, cin_ff=107.33, loop_dc=14.988, f_unity=6.4002e+08, ph_unity=-107.96, pm_deg=72.038
      row tia_loop_margin, met on the schematic: 72.0377 deg (at least 45) at ss_low_rc
      row tia_input_capacitance, met on the schematic: 107.3318 fF (at most 150) at ss_low_rc
      row tia_load_headroom, met on the schematic: 160.5714 mV (at least 0) at ss_low_rc
      Not a sign-off. Schematic of bias, tia_core; runs in build/crossings/tia_ac/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      tia_ac ff_high_rc: inp_dc_v=0.61853, top_dc_v=1.1112, load_margin_mv=420.63, core_ma=2.6701, zt_dbohm=72.697, zt_ref=72.678, zt_max=73.225, bw_hz=1.1635e+09, peaking_db=0.54705, bw_mhz=1163.5, cin_f=1.303e-13, cin_ff=130.3, loop_dc=16.616, f_unity=5.1127e+08, ph_unity=-109.99, pm_deg=70.009
      row tia_loop_margin, met on the schematic: 70.0089 deg (at least 45) at ff_high_rc
      row tia_input_capacitance, met on the schematic: 130.301 fF (at most 150) at ff_high_rc
      row tia_load_headroom, met on the schematic: 420.6325 mV (at least 0) at ff_high_rc
      Not a sign-off. Schematic of bias, tia_core; runs in build/crossings/tia_ac/ff_high_rc/spec

Bias (bias_dc)
--------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      bias_dc ss_cold_high_supply: i_tia_ua=24.385, i_la1_ua=97.995, i_la2_ua=97.995, i_la3_ua=97.995, i_cml_ua=24.385, i_az_ua=24.385, i_pk_ua=24.385, i_dac_ua=24.385, isup_ua=539.07, i_tia_05_a=2.452e-05, i_tia_10_a=2.4151e-05, i_tia_05_ua=24.52, i_tia_10_ua=24.151, isup_pd=-1.3306e-11, ipd_ua=1.3306e-05, i_final=2.4385e-05, settled_at=2.733e-08, bias_settle_ns=7.3298
      row bias_settling, met on the schematic: 7.3298 ns (at most 10) at ss_cold_high_supply
      Not a sign-off. Schematic of bias; runs in build/crossings/bias_dc/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      bias_dc ff_hot_low_supply: i_tia_ua=24.837, i_la1_ua=98.963, i_la2_ua=98.963, i_la3_ua=98.963, i_cml_ua=24.837, i_az_ua=24.837, i_pk_ua=24.837, i_dac_ua=24.837, isup_ua=545.21, i_tia_05_a=2.4942e-05, i_tia_10_a=2.4641e-05, i_tia_05_ua=24.942, i_tia_10_ua=24.641, isup_pd=-6.671e-11, ipd_ua=6.671e-05, i_final=2.4837e-05, settled_at=2.6417e-08, bias_settle_ns=6.4171
      row bias_settling, met on the schematic: 6.41709 ns (at most 10) at ff_hot_low_supply
      Not a sign-off. Schematic of bias; runs in build/crossings/bias_dc/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      bias_dc ss_low_rc: i_tia_ua=23.777, i_la1_ua=95.553, i_la2_ua=95.553, i_la3_ua=95.553, i_cml_ua=23.777, i_az_ua=23.777, i_pk_ua=23.777, i_dac_ua=23.777, isup_ua=527.12, i_tia_05_a=2.3926e-05, i_tia_10_a=2.351e-05, i_tia_05_ua=23.926, i_tia_10_ua=23.51, isup_pd=-1.1502e-11, ipd_ua=1.1502e-05, i_final=2.3777e-05, settled_at=2.7422e-08, bias_settle_ns=7.4219
      row bias_settling, met on the schematic: 7.42189 ns (at most 10) at ss_low_rc
      Not a sign-off. Schematic of bias; runs in build/crossings/bias_dc/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      bias_dc ff_high_rc: i_tia_ua=24.837, i_la1_ua=98.963, i_la2_ua=98.963, i_la3_ua=98.963, i_cml_ua=24.837, i_az_ua=24.837, i_pk_ua=24.837, i_dac_ua=24.837, isup_ua=545.21, i_tia_05_a=2.4942e-05, i_tia_10_a=2.4641e-05, i_tia_05_ua=24.942, i_tia_10_ua=24.641, isup_pd=-6.671e-11, ipd_ua=6.671e-05, i_final=2.4837e-05, settled_at=2.6417e-08, bias_settle_ns=6.4171
      row bias_settling, met on the schematic: 6.41709 ns (at most 10) at ff_high_rc
      Not a sign-off. Schematic of bias; runs in build/crossings/bias_dc/ff_high_rc/spec

Limiting amplifier and output buffer (la_ac)
--------------------------------------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      la_ac ss_cold_high_supply: tail1_v=0.52678, tail2_v=0.5271, tail3_v=0.67123, tailc_v=0.72848, cin_ff=28.547, stage1_db=10.397, stage2_db=10.753, stage3_db=10.969, la_gain_db=32.119, cml_gain_db=1.8651, la_bw=1.3811e+09, bw1=3.3163e+09, bw2=2.6315e+09, bw3=3.0669e+09, la_bw_mhz=1381.2, stage1_bw_mhz=3316.3, stage2_bw_mhz=2631.5, stage3_bw_mhz=3066.9
      row la_bandwidth, met on the schematic: 1381.15 MHz (at least 1000) at ss_cold_high_supply
      row la_gain, met on the schematic: 32.11853 dB (at least 20) at ss_cold_high_supply
      Not a sign-off. Schematic of bias, tia_core, la_stage, cml_buffer; runs in build/crossings/la_ac/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      la_ac ff_hot_low_supply: tail1_v=0.36357, tail2_v=0.58161, tail3_v=0.70923, tailc_v=0.74797, cin_ff=26.164, stage1_db=7.544, stage2_db=7.5967, stage3_db=7.4534, la_gain_db=22.594, cml_gain_db=-0.46519, la_bw=1.8976e+09, bw1=4.288e+09, bw2=3.857e+09, bw3=3.9679e+09, la_bw_mhz=1897.6, stage1_bw_mhz=4288, stage2_bw_mhz=3857, stage3_bw_mhz=3967.9
      row la_bandwidth, met on the schematic: 1897.62 MHz (at least 1000) at ff_hot_low_supply
      row la_gain, met on the schematic: 22.59402 dB (at least 20) at ff_hot_low_supply
      Not a sign-off. Schematic of bias, tia_core, la_stage, cml_buffer; runs in build/crossings/la_ac/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      la_ac ss_low_rc: tail1_v=0.51281, tail2_v=0.47324, tail3_v=0.5938, tailc_v=0.62409, cin_ff=26.637, stage1_db=8.3366, stage2_db=8.7254, stage3_db=9.003, la_gain_db=26.065, cml_gain_db=0.65472, la_bw=1.8335e+09, bw1=4.2357e+09, bw2=3.6496e+09, bw3=3.8799e+09, la_bw_mhz=1833.5, stage1_bw_mhz=4235.7, stage2_bw_mhz=3649.6, stage3_bw_mhz=3879.9
      row la_bandwidth, met on the schematic: 1833.45 MHz (at least 1000) at ss_low_rc
      row la_gain, met on the schematic: 26.06496 dB (at least 20) at ss_low_rc
      Not a sign-off. Schematic of bias, tia_core, la_stage, cml_buffer; runs in build/crossings/la_ac/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      la_ac ff_high_rc: tail1_v=0.34735, tail2_v=0.46584, tail3_v=0.62019, tailc_v=0.68502, cin_ff=27.921, stage1_db=9.3677, stage2_db=9.4885, stage3_db=9.3, la_gain_db=28.156, cml_gain_db=0.57509, la_bw=1.4394e+09, bw1=3.3988e+09, bw2=2.8078e+09, bw3=3.1249e+09, la_bw_mhz=1439.4, stage1_bw_mhz=3398.8, stage2_bw_mhz=2807.8, stage3_bw_mhz=3124.9
      row la_bandwidth, met on the schematic: 1439.38 MHz (at least 1000) at ff_high_rc
      row la_gain, met on the schematic: 28.15629 dB (at least 20) at ff_high_rc
      Not a sign-off. Schematic of bias, tia_core, la_stage, cml_buffer; runs in build/crossings/la_ac/ff_high_rc/spec

Signal-level monitor (pk_tran)
------------------------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      pk_tran ss_cold_high_supply: pk_cin_ff=9.0892, average=0.002959..0.11315, step1=9.1536, step2=14.845, step3=18.881, step4=21.337, step5=22.662, step6=23.31, code1_mv=2.959, min_step_mv=9.1536
      row monitor_step, met on the schematic: 9.1536 mV (at least 3) at ss_cold_high_supply
      Not a sign-off. Schematic of bias, tia_core, peak_detector; runs in build/crossings/pk_tran/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      pk_tran ff_hot_low_supply: pk_cin_ff=8.1271, average=0.0023286..0.084855, step1=6.9435, step2=10.991, step3=13.952, step4=15.899, step5=17.061, step6=17.68, code1_mv=2.3286, min_step_mv=6.9435
      row monitor_step, met on the schematic: 6.94346 mV (at least 3) at ff_hot_low_supply
      Not a sign-off. Schematic of bias, tia_core, peak_detector; runs in build/crossings/pk_tran/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      pk_tran ss_low_rc: pk_cin_ff=8.214, average=0.0044133..0.13111, step1=12.599, step2=18.692, step3=22.186, step4=23.868, step5=24.557, step6=24.791, code1_mv=4.4133, min_step_mv=12.599
      row monitor_step, met on the schematic: 12.5986 mV (at least 3) at ss_low_rc
      Not a sign-off. Schematic of bias, tia_core, peak_detector; runs in build/crossings/pk_tran/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      pk_tran ff_high_rc: pk_cin_ff=8.9384, average=0.0013952..0.053158, step1=4.313, step2=7.0217, step3=8.9611, step4=10.115, step5=10.638, step6=10.714, code1_mv=1.3952, min_step_mv=4.313
      row monitor_step, met on the schematic: 4.31297 mV (at least 3) at ff_high_rc
      Not a sign-off. Schematic of bias, tia_core, peak_detector; runs in build/crossings/pk_tran/ff_high_rc/spec

Test injector (dac_dc)
----------------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      dac_dc ss_cold_high_supply: i_0v5_code0=3.2035e-06, i_0v5_code1=9.9188, i_0v5_code2=19.836, i_0v5_code3=29.741, i_0v5_code4=39.666, i_0v5_code5=49.57, i_0v5_code6=59.484, i_0v5_code7=69.393, i_0v8_code0=2.8935e-06, i_0v8_code1=9.8974, i_0v8_code2=19.795, i_0v8_code3=29.679, i_0v8_code4=39.578, i_0v8_code5=49.452, i_0v8_code6=59.328, i_0v8_code7=69.183, lsb_error_pct=1.1671, off_na=0.0032035, cout_on_ff=2.9383, cout_off_ff=2.443, cout_max_ff=2.9383, ipd_na=0.039003, out_pd_na=0.016164
      row injector_error, met on the schematic: 1.16709 % (at most 3) at ss_cold_high_supply
      row injector_capacitance, met on the schematic: 2.93826 fF (at most 10) at ss_cold_high_supply
      row injector_off_current, met on the schematic: 0.00320348 nA (at most 1) at ss_cold_high_supply
      row injector_powerdown, met on the schematic: 0.0390027 nA (at most 10) at ss_cold_high_supply
      Not a sign-off. Schematic of test_dac; runs in build/crossings/dac_dc/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      dac_dc ff_hot_low_supply: i_0v5_code0=1.111e-05, i_0v5_code1=10.146, i_0v5_code2=20.228, i_0v5_code3=30.349, i_0v5_code4=40.398, i_0v5_code5=50.51, i_0v5_code6=60.576, i_0v5_code7=70.682, i_0v8_code0=9.9668e-06, i_0v8_code1=10.119, i_0v8_code2=20.177, i_0v8_code3=30.272, i_0v8_code4=40.293, i_0v8_code5=50.373, i_0v8_code6=60.403, i_0v8_code7=70.467, lsb_error_pct=1.4546, off_na=0.011111, cout_on_ff=3.0707, cout_off_ff=5.0948, cout_max_ff=5.0948, ipd_na=0.078722, out_pd_na=0.0083921
      row injector_error, met on the schematic: 1.4546 % (at most 3) at ff_hot_low_supply
      row injector_capacitance, met on the schematic: 5.09475 fF (at most 10) at ff_hot_low_supply
      row injector_off_current, met on the schematic: 0.0111105 nA (at most 1) at ff_hot_low_supply
      row injector_powerdown, met on the schematic: 0.0787222 nA (at most 10) at ff_hot_low_supply
      Not a sign-off. Schematic of test_dac; runs in build/crossings/dac_dc/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      dac_dc ss_low_rc: i_0v5_code0=3.0015e-06, i_0v5_code1=9.8866, i_0v5_code2=19.778, i_0v5_code3=29.643, i_0v5_code4=39.549, i_0v5_code5=49.401, i_0v5_code6=59.267, i_0v5_code7=69.103, i_0v8_code0=2.6766e-06, i_0v8_code1=9.8638, i_0v8_code2=19.734, i_0v8_code3=29.575, i_0v8_code4=39.452, i_0v8_code5=49.269, i_0v8_code6=59.087, i_0v8_code7=68.854, lsb_error_pct=1.6368, off_na=0.0030015, cout_on_ff=3.0733, cout_off_ff=2.5844, cout_max_ff=3.0733, ipd_na=0.034035, out_pd_na=0.013915
      row injector_error, met on the schematic: 1.63681 % (at most 3) at ss_low_rc
      row injector_capacitance, met on the schematic: 3.07334 fF (at most 10) at ss_low_rc
      row injector_off_current, met on the schematic: 0.00300152 nA (at most 1) at ss_low_rc
      row injector_powerdown, met on the schematic: 0.0340349 nA (at most 10) at ss_low_rc
      Not a sign-off. Schematic of test_dac; runs in build/crossings/dac_dc/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      dac_dc ff_high_rc: i_0v5_code0=1.1062e-05, i_0v5_code1=10.133, i_0v5_code2=20.232, i_0v5_code3=30.345, i_0v5_code4=40.429, i_0v5_code5=50.538, i_0v5_code6=60.63, i_0v5_code7=70.738, i_0v8_code0=9.9666e-06, i_0v8_code1=10.106, i_0v8_code2=20.181, i_0v8_code3=30.268, i_0v8_code4=40.324, i_0v8_code5=50.401, i_0v8_code6=60.455, i_0v8_code7=70.519, lsb_error_pct=1.3278, off_na=0.011062, cout_on_ff=3.0705, cout_off_ff=4.9046, cout_max_ff=4.9046, ipd_na=0.078722, out_pd_na=0.0083921
      row injector_error, met on the schematic: 1.32779 % (at most 3) at ff_high_rc
      row injector_capacitance, met on the schematic: 4.90463 fF (at most 10) at ff_high_rc
      row injector_off_current, met on the schematic: 0.0110623 nA (at most 1) at ff_high_rc
      row injector_powerdown, met on the schematic: 0.0787222 nA (at most 10) at ff_high_rc
      Not a sign-off. Schematic of test_dac; runs in build/crossings/dac_dc/ff_high_rc/spec

Auto-zero loop (az_ac)
----------------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      az_ac ss_cold_high_supply: gm_low=0.15126..6.6404, f_cm=54843..2.3239e+05, phase_cm=-97.972..-90.693, gm_track_us=0.15126, pm_cm_deg=82.028, f_cm_track_khz=54.843, gm_fast_us=6.6404, pm_cm_fast_deg=89.307, f_cm_fast_khz=232.4
      row az_cm_margin, met on the schematic: 82.0279 deg (at least 45) at ss_cold_high_supply
      row az_cm_margin_fast, met on the schematic: 89.3069 deg (at least 45) at ss_cold_high_supply
      row az_fast_gm, met on the schematic: 6.64037 uS (at most 40) at ss_cold_high_supply
      Not a sign-off. Schematic of az_loop; runs in build/crossings/az_ac/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      az_ac ff_hot_low_supply: gm_low=0.17823..6.2355, f_cm=62472..2.4417e+05, phase_cm=-95.251..-90.728, gm_track_us=0.17823, pm_cm_deg=84.749, f_cm_track_khz=62.472, gm_fast_us=6.2355, pm_cm_fast_deg=89.272, f_cm_fast_khz=244.17
      row az_cm_margin, met on the schematic: 84.7492 deg (at least 45) at ff_hot_low_supply
      row az_cm_margin_fast, met on the schematic: 89.2721 deg (at least 45) at ff_hot_low_supply
      row az_fast_gm, met on the schematic: 6.23547 uS (at most 40) at ff_hot_low_supply
      Not a sign-off. Schematic of az_loop; runs in build/crossings/az_ac/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      az_ac ss_low_rc: gm_low=0.14047..5.8433, f_cm=67358..2.9609e+05, phase_cm=-100.12..-91.018, gm_track_us=0.14047, pm_cm_deg=79.878, f_cm_track_khz=67.358, gm_fast_us=5.8433, pm_cm_fast_deg=88.982, f_cm_fast_khz=296.09
      row az_cm_margin, met on the schematic: 79.8783 deg (at least 45) at ss_low_rc
      row az_cm_margin_fast, met on the schematic: 88.9817 deg (at least 45) at ss_low_rc
      row az_fast_gm, met on the schematic: 5.84325 uS (at most 40) at ss_low_rc
      Not a sign-off. Schematic of az_loop; runs in build/crossings/az_ac/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      az_ac ff_high_rc: gm_low=0.17804..6.2242, f_cm=40570..1.4335e+05, phase_cm=-93.471..-90.437, gm_track_us=0.17804, pm_cm_deg=86.529, f_cm_track_khz=40.57, gm_fast_us=6.2242, pm_cm_fast_deg=89.563, f_cm_fast_khz=143.35
      row az_cm_margin, met on the schematic: 86.5293 deg (at least 45) at ff_high_rc
      row az_cm_margin_fast, met on the schematic: 89.5633 deg (at least 45) at ff_high_rc
      row az_fast_gm, met on the schematic: 6.2242 uS (at most 40) at ff_high_rc
      Not a sign-off. Schematic of az_loop; runs in build/crossings/az_ac/ff_high_rc/spec

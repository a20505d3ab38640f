Corner crossings
================

The blocks are judged at four sign-off corners that pair slow devices with low supply and high passives, and fast devices with high supply and low passives.
The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them, outside CI.
``signoff sim`` judges every figure against the block's design rows, and its lines are copied here as it printed them, failures included.

You can repeat the run with ``make crossings``, which rewrites this page. The figures below are from the run of 2026-12-21, on the schematic.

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

      tia_ac ss_cold_high_supply: inp_dc_v=0.76911, top_dc_v=1.5334, load_margin_mv=195.19, core_ma=3.3991, zt_dbohm=72.028, zt_ref=72.005, zt_max=73.063, bw_hz=1.5837e+09, peaking_db=1.0577, bw_mhz=1583.7, cin_f=1.2853e-13, cin_ff=128.53, loop_dc=20.514, f_unity=7.1782e+08, ph_unity=-118.08, pm_deg=61.924
      row tia_loop_margin, met on the schematic: 61.9242 deg (at least 45) at ss_cold_high_supply
      row tia_input_capacitance, met on the schematic: 128.5284 fF (at most 150) at ss_cold_high_supply
      row tia_load_headroom, met on the schematic: 195.1884 mV (at least 0) at ss_cold_high_supply
      Not a sign-off. Schematic of bias, tia_core; runs in build/crossings/tia_ac/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      tia_ac ff_hot_low_supply: inp_dc_v=0.65817, top_dc_v=1.2278, load_margin_mv=272.43, core_ma=3.8032, zt_dbohm=70.267, zt_ref=70.268, zt_max=70.279, bw_hz=1.379e+09, peaking_db=0.01177, bw_mhz=1379, cin_f=1.3419e-13, cin_ff=134.19, loop_dc=16.33, f_unity=6.2155e+08, ph_unity=-105.6, pm_deg=74.401
      row tia_loop_margin, met on the schematic: 74.4007 deg (at least 45) at ff_hot_low_supply
      row tia_input_capacitance, met on the schematic: 134.1877 fF (at most 150) at ff_hot_low_supply
      row tia_load_headroom, met on the schematic: 272.4338 mV (at least 0) at ff_hot_low_supply
      Not a sign-off. Schematic of bias, tia_core; runs in build/crossings/tia_ac/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      tia_ac ss_low_rc: inp_dc_v=0.75479, top_dc_v=1.5171, load_margin_mv=39.211, core_ma=2.9898, zt_dbohm=69.152, zt_ref=69.144, zt_max=69.265, bw_hz=1.4989e+09, peaking_db=0.12042, bw_mhz=1498.9, cin_f=1.1756e-13, cin_ff=117.56, loop_dc=16.549, f_unity=6.7682e+08, ph_unity=-108.1, pm_deg=71.903
      row tia_loop_margin, met on the schematic: 71.9035 deg (at least 45) at ss_low_rc
      row tia_input_capacitance, met on the schematic: 117.5646 fF (at most 150) at ss_low_rc
      row tia_load_headroom, met on the schematic: 39.21078 mV (at least 0) at ss_low_rc
      Not a sign-off. Schematic of bias, tia_core; runs in build/crossings/tia_ac/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      tia_ac ff_high_rc: inp_dc_v=0.64911, top_dc_v=1.2275, load_margin_mv=272.72, core_ma=3.6107, zt_dbohm=72.807, zt_ref=72.814, zt_max=72.815, bw_hz=1.1314e+09, peaking_db=0.00058, bw_mhz=1131.4, cin_f=1.3575e-13, cin_ff=135.75, loop_dc=17.175, f_unity=5.2395e+08, ph_unity=-108.41, pm_deg=71.586
      row tia_loop_margin, met on the schematic: 71.5858 deg (at least 45) at ff_high_rc
      row tia_input_capacitance, met on the schematic: 135.7535 fF (at most 150) at ff_high_rc
      row tia_load_headroom, met on the schematic: 272.7208 mV (at least 0) at ff_high_rc
      Not a sign-off. Schematic of bias, tia_core; runs in build/crossings/tia_ac/ff_high_rc/spec

Bias (bias_dc)
--------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      bias_dc ss_cold_high_supply: i_tia_ua=24.385, i_la1_ua=24.385, i_la2_ua=24.385, i_la3_ua=24.385, i_cml_ua=24.385, i_az_ua=24.385, i_pk_ua=24.385, i_dac_ua=24.385, isup_ua=318.24, i_tia_05_a=2.452e-05, i_tia_10_a=2.4151e-05, i_tia_05_ua=24.52, i_tia_10_ua=24.151, isup_pd=-1.3303e-11, ipd_ua=1.3303e-05, i_final=2.4385e-05, settled_at=2.4742e-08, bias_settle_ns=4.7417
      row bias_settling, met on the schematic: 4.74166 ns (at most 10) at ss_cold_high_supply
      Not a sign-off. Schematic of bias; runs in build/crossings/bias_dc/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      bias_dc ff_hot_low_supply: i_tia_ua=24.837, i_la1_ua=24.837, i_la2_ua=24.837, i_la3_ua=24.837, i_cml_ua=24.837, i_az_ua=24.837, i_pk_ua=24.837, i_dac_ua=24.837, isup_ua=322.83, i_tia_05_a=2.4942e-05, i_tia_10_a=2.4641e-05, i_tia_05_ua=24.942, i_tia_10_ua=24.641, isup_pd=-6.7499e-11, ipd_ua=6.7499e-05, i_final=2.4837e-05, settled_at=2.4204e-08, bias_settle_ns=4.2044
      row bias_settling, met on the schematic: 4.20443 ns (at most 10) at ff_hot_low_supply
      Not a sign-off. Schematic of bias; runs in build/crossings/bias_dc/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      bias_dc ss_low_rc: i_tia_ua=23.777, i_la1_ua=23.777, i_la2_ua=23.777, i_la3_ua=23.777, i_cml_ua=23.777, i_az_ua=23.777, i_pk_ua=23.777, i_dac_ua=23.777, isup_ua=311.79, i_tia_05_a=2.3926e-05, i_tia_10_a=2.351e-05, i_tia_05_ua=23.926, i_tia_10_ua=23.51, isup_pd=-1.1502e-11, ipd_ua=1.1502e-05, i_final=2.3777e-05, settled_at=2.4795e-08, bias_settle_ns=4.7953
      row bias_settling, met on the schematic: 4.79531 ns (at most 10) at ss_low_rc
      Not a sign-off. Schematic of bias; runs in build/crossings/bias_dc/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      bias_dc ff_high_rc: i_tia_ua=24.837, i_la1_ua=24.837, i_la2_ua=24.837, i_la3_ua=24.837, i_cml_ua=24.837, i_az_ua=24.837, i_pk_ua=24.837, i_dac_ua=24.837, isup_ua=322.83, i_tia_05_a=2.4942e-05, i_tia_10_a=2.4641e-05, i_tia_05_ua=24.942, i_tia_10_ua=24.641, isup_pd=-6.7499e-11, ipd_ua=6.7499e-05, i_final=2.4837e-05, settled_at=2.4204e-08, bias_settle_ns=4.2044
      row bias_settling, met on the schematic: 4.20443 ns (at most 10) at ff_high_rc
      Not a sign-off. Schematic of bias; runs in build/crossings/bias_dc/ff_high_rc/spec

Limiting amplifier and output buffer (la_ac)
--------------------------------------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      la_ac ss_cold_high_supply: tail1_v=0.11746, tail2_v=0.58867, tail3_v=0.662, tailc_v=0.72503, cin_ff=28.019, stage1_db=10.326, stage2_db=10.773, stage3_db=11.028, la_gain_db=32.127, cml_gain_db=1.865, la_bw=1.3741e+09, bw1=3.249e+09, bw2=2.6388e+09, bw3=3.0707e+09, la_bw_mhz=1374.2, stage1_bw_mhz=3249, stage2_bw_mhz=2638.8, stage3_bw_mhz=3070.7
      row la_bandwidth, met on the schematic: 1374.15 MHz (at least 1000) at ss_cold_high_supply
      row la_gain, met on the schematic: 32.12684 dB (at least 20) at ss_cold_high_supply
      Not a sign-off. Schematic of la_stage, cml_buffer; runs in build/crossings/la_ac/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      la_ac ff_hot_low_supply: tail1_v=0.51874, tail2_v=0.57764, tail3_v=0.71367, tailc_v=0.75019, cin_ff=26.138, stage1_db=7.3786, stage2_db=7.5667, stage3_db=7.4003, la_gain_db=22.346, cml_gain_db=-0.46589, la_bw=1.9041e+09, bw1=4.3376e+09, bw2=3.8599e+09, bw3=3.9634e+09, la_bw_mhz=1904.1, stage1_bw_mhz=4337.6, stage2_bw_mhz=3859.9, stage3_bw_mhz=3963.4
      row la_bandwidth, met on the schematic: 1904.06 MHz (at least 1000) at ff_hot_low_supply
      row la_gain, met on the schematic: 22.34559 dB (at least 20) at ff_hot_low_supply
      Not a sign-off. Schematic of la_stage, cml_buffer; runs in build/crossings/la_ac/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      la_ac ss_low_rc: tail1_v=0.52751, tail2_v=0.46628, tail3_v=0.58916, tailc_v=0.6214, cin_ff=26.669, stage1_db=8.3538, stage2_db=8.7679, stage3_db=9.0649, la_gain_db=26.187, cml_gain_db=0.65444, la_bw=1.8322e+09, bw1=4.2352e+09, bw2=3.6401e+09, bw3=3.8844e+09, la_bw_mhz=1832.2, stage1_bw_mhz=4235.2, stage2_bw_mhz=3640.1, stage3_bw_mhz=3884.4
      row la_bandwidth, met on the schematic: 1832.23 MHz (at least 1000) at ss_low_rc
      row la_gain, met on the schematic: 26.18661 dB (at least 20) at ss_low_rc
      Not a sign-off. Schematic of la_stage, cml_buffer; runs in build/crossings/la_ac/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      la_ac ff_high_rc: tail1_v=0.50937, tail2_v=0.45917, tail3_v=0.62589, tailc_v=0.68783, cin_ff=27.74, stage1_db=9.0785, stage2_db=9.464, stage3_db=9.2493, la_gain_db=27.792, cml_gain_db=0.57415, la_bw=1.4482e+09, bw1=3.4795e+09, bw2=2.8082e+09, bw3=3.1208e+09, la_bw_mhz=1448.2, stage1_bw_mhz=3479.5, stage2_bw_mhz=2808.2, stage3_bw_mhz=3120.8
      row la_bandwidth, met on the schematic: 1448.22 MHz (at least 1000) at ff_high_rc
      row la_gain, met on the schematic: 27.79178 dB (at least 20) at ff_high_rc
      Not a sign-off. Schematic of la_stage, cml_buffer; runs in build/crossings/la_ac/ff_high_rc/spec

Signal-level monitor (pk_tran)
------------------------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      pk_tran ss_cold_high_supply: pk_cin_ff=9.2629, average=0.0025777..0.10225, step1=8.0164, step2=13.139, step3=16.905, step4=19.324, step5=20.744, step6=21.548, code1_mv=2.5777, min_step_mv=8.0164
      row monitor_step, met on the schematic: 8.01636 mV (at least 3) at ss_cold_high_supply
      Not a sign-off. Schematic of peak_detector; runs in build/crossings/pk_tran/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      pk_tran ff_hot_low_supply: pk_cin_ff=8.077, average=0.0024807..0.093215, step1=7.4371, step2=11.866, step3=15.189, step4=17.467, step5=18.933, step6=19.843, code1_mv=2.4808, min_step_mv=7.4371
      row monitor_step, met on the schematic: 7.43713 mV (at least 3) at ff_hot_low_supply
      Not a sign-off. Schematic of peak_detector; runs in build/crossings/pk_tran/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      pk_tran ss_low_rc: pk_cin_ff=8.2102, average=0.0044239..0.13137, step1=12.63, step2=18.75, step3=22.256, step4=23.932, step5=24.596, step6=24.782, code1_mv=4.4239, min_step_mv=12.63
      row monitor_step, met on the schematic: 12.6301 mV (at least 3) at ss_low_rc
      Not a sign-off. Schematic of peak_detector; runs in build/crossings/pk_tran/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      pk_tran ff_high_rc: pk_cin_ff=8.8889, average=0.0020633..0.093085, step1=6.6095, step2=11.243, step3=15.004, step4=17.74, step5=19.602, step6=20.823, code1_mv=2.0633, min_step_mv=6.6095
      row monitor_step, met on the schematic: 6.6095 mV (at least 3) at ff_high_rc
      Not a sign-off. Schematic of peak_detector; runs in build/crossings/pk_tran/ff_high_rc/spec

Test injector (dac_dc)
----------------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      dac_dc ss_cold_high_supply: i_0v5_code0=1.5e-06, i_0v5_code1=9.8769, i_0v5_code2=19.756, i_0v5_code3=29.633, i_0v5_code4=39.531, i_0v5_code5=49.408, i_0v5_code6=59.287, i_0v5_code7=69.164, i_0v8_code0=2.4e-06, i_0v8_code1=9.8923, i_0v8_code2=19.789, i_0v8_code3=29.681, i_0v8_code4=39.596, i_0v8_code5=49.489, i_0v8_code6=59.385, i_0v8_code7=69.277, lsb_error_pct=1.2313, cout_on_ff=12.329, cout_off_ff=1.3458
      row injector_error, met on the schematic: 1.23128 % (at most 3) at ss_cold_high_supply
      Not a sign-off. Schematic of test_dac; runs in build/crossings/dac_dc/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      dac_dc ff_hot_low_supply: i_0v5_code0=2.5264e-06, i_0v5_code1=10.036, i_0v5_code2=20.009, i_0v5_code3=30.044, i_0v5_code4=39.988, i_0v5_code5=50.023, i_0v5_code6=59.996, i_0v5_code7=70.032, i_0v8_code0=3.4264e-06, i_0v8_code1=10.087, i_0v8_code2=20.122, i_0v8_code3=30.21, i_0v8_code4=40.211, i_0v8_code5=50.299, i_0v8_code6=60.334, i_0v8_code7=70.421, lsb_error_pct=0.87367, cout_on_ff=11.776, cout_off_ff=1.1394
      row injector_error, met on the schematic: 0.873669 % (at most 3) at ff_hot_low_supply
      Not a sign-off. Schematic of test_dac; runs in build/crossings/dac_dc/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      dac_dc ss_low_rc: i_0v5_code0=1.5e-06, i_0v5_code1=9.852, i_0v5_code2=19.708, i_0v5_code3=29.56, i_0v5_code4=39.466, i_0v5_code5=49.318, i_0v5_code6=59.175, i_0v5_code7=69.026, i_0v8_code0=2.4e-06, i_0v8_code1=9.8728, i_0v8_code2=19.752, i_0v8_code3=29.624, i_0v8_code4=39.56, i_0v8_code5=49.433, i_0v8_code6=59.311, i_0v8_code7=69.184, lsb_error_pct=1.4804, cout_on_ff=4.3012, cout_off_ff=1.3458
      row injector_error, met on the schematic: 1.48044 % (at most 3) at ss_low_rc
      Not a sign-off. Schematic of test_dac; runs in build/crossings/dac_dc/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      dac_dc ff_high_rc: i_0v5_code0=2.5264e-06, i_0v5_code1=10.058, i_0v5_code2=20.08, i_0v5_code3=30.137, i_0v5_code4=40.151, i_0v5_code5=50.209, i_0v5_code6=60.231, i_0v5_code7=70.289, i_0v8_code0=3.4264e-06, i_0v8_code1=10.084, i_0v8_code2=20.147, i_0v8_code3=30.232, i_0v8_code4=40.282, i_0v8_code5=50.366, i_0v8_code6=60.429, i_0v8_code7=70.513, lsb_error_pct=0.84132, cout_on_ff=11.528, cout_off_ff=1.1394
      row injector_error, met on the schematic: 0.841318 % (at most 3) at ff_high_rc
      Not a sign-off. Schematic of test_dac; runs in build/crossings/dac_dc/ff_high_rc/spec

Auto-zero loop (az_ac)
----------------------

ss_cold_high_supply
   Result: exit status 0.

   ::

      az_ac ss_cold_high_supply: gm_low=0.36638..16.177, f_cm=2740.5..9.142e+06, phase_cm=-91.567..-90.81, gm_track_us=0.36638, pm_cm_deg=89.19, f_cm_track_khz=2.7405, gm_fast_us=16.177, pm_cm_fast_deg=88.433, f_cm_fast_khz=9142
      row az_cm_margin, met on the schematic: 89.1897 deg (at least 45) at ss_cold_high_supply
      row az_cm_margin_fast, met on the schematic: 88.4329 deg (at least 45) at ss_cold_high_supply
      row az_fast_gm, met on the schematic: 16.177 uS (at most 40) at ss_cold_high_supply
      Not a sign-off. Schematic of az_loop; runs in build/crossings/az_ac/ss_cold_high_supply/spec

ff_hot_low_supply
   Result: exit status 0.

   ::

      az_ac ff_hot_low_supply: gm_low=0.27356..21.311, f_cm=1752.5..8.6276e+06, phase_cm=-92.604..-90.51, gm_track_us=0.27356, pm_cm_deg=89.49, f_cm_track_khz=1.7525, gm_fast_us=21.311, pm_cm_fast_deg=87.396, f_cm_fast_khz=8627.6
      row az_cm_margin, met on the schematic: 89.4899 deg (at least 45) at ff_hot_low_supply
      row az_cm_margin_fast, met on the schematic: 87.3958 deg (at least 45) at ff_hot_low_supply
      row az_fast_gm, met on the schematic: 21.3106 uS (at most 40) at ff_hot_low_supply
      Not a sign-off. Schematic of az_loop; runs in build/crossings/az_ac/ff_hot_low_supply/spec

ss_low_rc
   Result: exit status 0.

   ::

      az_ac ss_low_rc: gm_low=0.3328..12.638, f_cm=3351..9.9711e+06, phase_cm=-91.772..-91.004, gm_track_us=0.3328, pm_cm_deg=88.996, f_cm_track_khz=3.351, gm_fast_us=12.638, pm_cm_fast_deg=88.228, f_cm_fast_khz=9971.1
      row az_cm_margin, met on the schematic: 88.9965 deg (at least 45) at ss_low_rc
      row az_cm_margin_fast, met on the schematic: 88.2278 deg (at least 45) at ss_low_rc
      row az_fast_gm, met on the schematic: 12.6377 uS (at most 40) at ss_low_rc
      Not a sign-off. Schematic of az_loop; runs in build/crossings/az_ac/ss_low_rc/spec

ff_high_rc
   Result: exit status 0.

   ::

      az_ac ff_high_rc: gm_low=0.27352..19.421, f_cm=1393..6.8721e+06, phase_cm=-92.104..-90.405, gm_track_us=0.27353, pm_cm_deg=89.595, f_cm_track_khz=1.393, gm_fast_us=19.421, pm_cm_fast_deg=87.896, f_cm_fast_khz=6872.1
      row az_cm_margin, met on the schematic: 89.5948 deg (at least 45) at ff_high_rc
      row az_cm_margin_fast, met on the schematic: 87.8958 deg (at least 45) at ff_high_rc
      row az_fast_gm, met on the schematic: 19.4213 uS (at most 40) at ff_high_rc
      Not a sign-off. Schematic of az_loop; runs in build/crossings/az_ac/ff_high_rc/spec

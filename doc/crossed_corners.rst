Crossed corners
===============

Written by ``scripts/crossed_corners.py`` (``make crossed``) from ``signoff sim corners/crossed.toml pixel_transfer column_line stability startup noise linearity convert_full --corner slow_hot_high,fast_cold_low,sf_low,sf_high,fs_low,fs_high,slow_cold_passives_fast,fast_hot_passives_slow -j 8 --out build/crossed``,
the extracted core where core or column is instantiated. The corners are those of
``corners/crossed.toml``. Do not edit by hand.

Verdicts
--------

::

    conversion_full_well: met on the schematic: 2.44 % FS (at most 5) at slow_cold_passives_fast; 8 values from 0.847 to 2.44
    linearity: met on the schematic: 0.3438 LSB (at most 1) at fs_low; 8 values from 0.1577 to 0.3438
    startup: not measured: 1 of 8 runs gave no value: at fast_hot_passives_slow, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/crossed/spec/startup/fast_hot_passives_slow/run.log
    stability: met on the schematic: 63.7061 deg (at least 60) at slow_cold_passives_fast; 8 values from 63.706 to 65.088
    noise: met on the schematic: 325.23 uV rms (at most 400) at slow_hot_high; 8 values from 303.68 to 325.23
    pixel_transfer: met on the schematic: 0.823415 (at least 0.8) at slow_cold_passives_fast; 8 values from 0.82342 to 0.83723
    column_settling: met on the schematic: 0.2489524 mV (at most 0.39) at fast_hot_passives_slow; 8 values from 0.0623 to 0.24895

Figures
-------

::

    convert_full slow_hot_high: rows=1, row0_code=990, row0_valid=1, row0_ideal=967.06, error_pct=2.24
    convert_full fast_cold_low: rows=1, row0_code=962, row0_valid=1, row0_ideal=937.03, error_pct=2.438
    convert_full sf_low: rows=1, row0_code=952, row0_valid=1, row0_ideal=929.97, error_pct=2.151
    convert_full sf_high: rows=1, row0_code=995, row0_valid=1, row0_ideal=970.88, error_pct=2.355
    convert_full fs_low: rows=1, row0_code=954, row0_valid=1, row0_ideal=931.94, error_pct=2.154
    convert_full fs_high: rows=1, row0_code=993, row0_valid=1, row0_ideal=971.22, error_pct=2.127
    convert_full slow_cold_passives_fast: rows=1, row0_code=933, row0_valid=1, row0_ideal=908.02, error_pct=2.44
    convert_full fast_hot_passives_slow: rows=1, row0_code=1004, row0_valid=1, row0_ideal=995.32, error_pct=0.847
    linearity slow_hot_high: comparator_delay_ns=88.457, inl_lsb=0.24, gain_ns_per_lsb=4.0731
    linearity fast_cold_low: comparator_delay_ns=81.079, inl_lsb=0.2086, gain_ns_per_lsb=4.0872
    linearity sf_low: comparator_delay_ns=85.551, inl_lsb=0.2489, gain_ns_per_lsb=4.0731
    linearity sf_high: comparator_delay_ns=83.916, inl_lsb=0.1577, gain_ns_per_lsb=4.0773
    linearity fs_low: comparator_delay_ns=83.709, inl_lsb=0.3438, gain_ns_per_lsb=4.0717
    linearity fs_high: comparator_delay_ns=82.636, inl_lsb=0.1849, gain_ns_per_lsb=4.0727
    linearity slow_cold_passives_fast: comparator_delay_ns=78.109, inl_lsb=0.3297, gain_ns_per_lsb=4.0901
    linearity fast_hot_passives_slow: comparator_delay_ns=88.097, inl_lsb=0.1836, gain_ns_per_lsb=4.0297
    startup slow_hot_high: settle_dis=0.00019368, settle_dis_us=193.68, settle_load=0.00017183, settle_load_us=171.83, settle_tail=0.00017059, settle_tail_us=170.59, settle_vc1=0.0001478, settle_vc1_us=147.8, settle_vc2=0.00015265, settle_vc2_us=152.65, settle_fine=0.00032086, full_scale_settled_us=320.86, settled=1
    startup fast_cold_low: settle_dis=0.00018594, settle_dis_us=185.94, settle_load=0.00015893, settle_load_us=158.93, settle_tail=0.00015633, settle_tail_us=156.33, settle_vc1=0.00013763, settle_vc1_us=137.63, settle_vc2=0.00014249, settle_vc2_us=142.49, settle_fine=0.00030463, full_scale_settled_us=304.63, settled=1
    startup sf_low: settle_dis=0.00018974, settle_dis_us=189.74, settle_load=0.00016626, settle_load_us=166.26, settle_tail=0.00016445, settle_tail_us=164.45, settle_vc1=0.0001415, settle_vc1_us=141.5, settle_vc2=0.00014714, settle_vc2_us=147.14, settle_fine=0.00031083, full_scale_settled_us=310.83, settled=1
    startup sf_high: settle_dis=0.00018973, settle_dis_us=189.73, settle_load=0.00016631, settle_load_us=166.31, settle_tail=0.0001645, settle_tail_us=164.5, settle_vc1=0.00014171, settle_vc1_us=141.71, settle_vc2=0.00014774, settle_vc2_us=147.74, settle_fine=0.00031082, full_scale_settled_us=310.82, settled=1
    startup fs_low: settle_dis=0.00018759, settle_dis_us=187.59, settle_load=0.00016233, settle_load_us=162.33, settle_tail=0.00016039, settle_tail_us=160.39, settle_vc1=0.00014087, settle_vc1_us=140.87, settle_vc2=0.00014472, settle_vc2_us=144.72, settle_fine=0.00030931, full_scale_settled_us=309.31, settled=1
    startup fs_high: settle_dis=0.00018758, settle_dis_us=187.58, settle_load=0.00016241, settle_load_us=162.41, settle_tail=0.00016048, settle_tail_us=160.48, settle_vc1=0.00014105, settle_vc1_us=141.05, settle_vc2=0.00014509, settle_vc2_us=145.09, settle_fine=0.0003093, full_scale_settled_us=309.3, settled=1
    startup slow_cold_passives_fast: settle_dis=0.00018534, settle_dis_us=185.34, settle_load=0.00016602, settle_load_us=166.02, settle_tail=0.00016405, settle_tail_us=164.05, settle_vc1=0.00013838, settle_vc1_us=138.38, settle_vc2=0.00014468, settle_vc2_us=144.68, settle_fine=0.00029562, full_scale_settled_us=295.62, settled=1
    startup fast_hot_passives_slow: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/crossed/spec/startup/fast_hot_passives_slow/run.log
    stability slow_hot_high: fu_conv=1.2866e+06, ph_conv=-97.538, phase_margin_conv_deg=82.462, unity_conv_hz=1.2866e+06, fu_az=1.4166e+06, ph_az=-115.1, phase_margin_az_deg=64.901, unity_az_hz=1.4166e+06, phase_margin_deg=64.901
    stability fast_cold_low: fu_conv=1.7562e+06, ph_conv=-96.659, phase_margin_conv_deg=83.341, unity_conv_hz=1.7562e+06, fu_az=1.9109e+06, ph_az=-115.15, phase_margin_az_deg=64.851, unity_az_hz=1.9109e+06, phase_margin_deg=64.851
    stability sf_low: fu_conv=1.4365e+06, ph_conv=-97.089, phase_margin_conv_deg=82.911, unity_conv_hz=1.4365e+06, fu_az=1.573e+06, ph_az=-115.08, phase_margin_az_deg=64.921, unity_az_hz=1.573e+06, phase_margin_deg=64.921
    stability sf_high: fu_conv=1.5765e+06, ph_conv=-97.073, phase_margin_conv_deg=82.927, unity_conv_hz=1.5765e+06, fu_az=1.7394e+06, ph_az=-115.06, phase_margin_az_deg=64.938, unity_az_hz=1.7394e+06, phase_margin_deg=64.938
    stability fs_low: fu_conv=1.4365e+06, ph_conv=-97.136, phase_margin_conv_deg=82.864, unity_conv_hz=1.4365e+06, fu_az=1.5415e+06, ph_az=-115.36, phase_margin_az_deg=64.643, unity_az_hz=1.5415e+06, phase_margin_deg=64.643
    stability fs_high: fu_conv=1.5848e+06, ph_conv=-97.147, phase_margin_conv_deg=82.853, unity_conv_hz=1.5848e+06, fu_az=1.7289e+06, ph_az=-115.15, phase_margin_az_deg=64.85, unity_az_hz=1.7289e+06, phase_margin_deg=64.85
    stability slow_cold_passives_fast: fu_conv=1.7021e+06, ph_conv=-96.962, phase_margin_conv_deg=83.038, unity_conv_hz=1.7021e+06, fu_az=1.7125e+06, ph_az=-116.29, phase_margin_az_deg=63.706, unity_az_hz=1.7125e+06, phase_margin_deg=63.706
    stability fast_hot_passives_slow: fu_conv=1.2971e+06, ph_conv=-93.975, phase_margin_conv_deg=86.025, unity_conv_hz=1.2971e+06, fu_az=1.4454e+06, ph_az=-114.91, phase_margin_az_deg=65.088, unity_az_hz=1.4454e+06, phase_margin_deg=65.088
    noise slow_hot_high: sampling_uv=119.08, column_uv=121.7, hold_uv=1.62, sink_uv=176.66, reference_uv=168.83, decision_uv=130.64, hold_offset_uv=59.02, steady_uv=325.23, first_row_uv=325.23, dark_uv=234.87, full_scale_uv=325.23, comparator_enbw_mhz=4.144, filter_corner_hz=12589, rppd_noise_ratio=1.011, total_uv=325.23
    noise fast_cold_low: sampling_uv=98.39, column_uv=98.39, hold_uv=0.8, sink_uv=181.93, reference_uv=179.83, decision_uv=90.19, hold_offset_uv=45.1, steady_uv=304.85, first_row_uv=304.85, dark_uv=190.6, full_scale_uv=304.85, comparator_enbw_mhz=4.083, filter_corner_hz=11220, rppd_noise_ratio=1.015, total_uv=304.85
    noise sf_low: sampling_uv=107.28, column_uv=109.25, hold_uv=1.21, sink_uv=169.02, reference_uv=173.17, decision_uv=108.33, hold_offset_uv=52.52, steady_uv=306.17, first_row_uv=306.17, dark_uv=208.65, full_scale_uv=306.17, comparator_enbw_mhz=4.042, filter_corner_hz=12589, rppd_noise_ratio=1.013, total_uv=306.17
    noise sf_high: sampling_uv=109.43, column_uv=111.08, hold_uv=1.98, sink_uv=169.05, reference_uv=173.17, decision_uv=103.5, hold_offset_uv=53.39, steady_uv=305.94, first_row_uv=305.94, dark_uv=208.3, full_scale_uv=305.94, comparator_enbw_mhz=4.17, filter_corner_hz=12589, rppd_noise_ratio=1.013, total_uv=305.94
    noise fs_low: sampling_uv=106.93, column_uv=108.01, hold_uv=1.11, sink_uv=170.01, reference_uv=176.22, decision_uv=110.63, hold_offset_uv=52.27, steady_uv=308.71, first_row_uv=308.71, dark_uv=209.36, full_scale_uv=308.71, comparator_enbw_mhz=4.076, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=308.71
    noise fs_high: sampling_uv=109, column_uv=109.64, hold_uv=1.82, sink_uv=170.02, reference_uv=176.22, decision_uv=106.33, hold_offset_uv=53.14, steady_uv=308.5, first_row_uv=308.5, dark_uv=209.05, full_scale_uv=308.5, comparator_enbw_mhz=4.206, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=308.5
    noise slow_cold_passives_fast: sampling_uv=100.37, column_uv=103.12, hold_uv=1.29, sink_uv=171.36, reference_uv=179.66, decision_uv=99.33, hold_offset_uv=47.25, steady_uv=303.68, first_row_uv=303.68, dark_uv=198.22, full_scale_uv=303.68, comparator_enbw_mhz=4.671, filter_corner_hz=14125, rppd_noise_ratio=1.014, total_uv=303.68
    noise fast_hot_passives_slow: sampling_uv=115.53, column_uv=115.9, hold_uv=1.71, sink_uv=167.69, reference_uv=166.11, decision_uv=123.43, hold_offset_uv=52.48, steady_uv=312.62, first_row_uv=312.62, dark_uv=224.06, full_scale_uv=312.62, comparator_enbw_mhz=3.704, filter_corner_hz=10000, rppd_noise_ratio=1.012, total_uv=312.62
    pixel_transfer slow_hot_high: pd_reset=3.7067, col_reset=2.1368, pd_low=2.7468, slope_worst=0.82498, pd_reset_v=3.7067, feedthrough_v=0.10674, col_reset_v=2.1368, pd_swing_v=0.95993, slope_min=0.82498
    pixel_transfer fast_cold_low: pd_reset=3.0944, col_reset=1.8386, pd_low=2.1466, slope_worst=0.83633, pd_reset_v=3.0944, feedthrough_v=0.09443, col_reset_v=1.8386, pd_swing_v=0.94781, slope_min=0.83633
    pixel_transfer sf_low: pd_reset=3.0902, col_reset=1.6955, pd_low=2.1277, slope_worst=0.82368, pd_reset_v=3.0902, feedthrough_v=0.09022, col_reset_v=1.6955, pd_swing_v=0.9625, slope_min=0.82368
    pixel_transfer sf_high: pd_reset=3.715, col_reset=2.2333, pd_low=2.7638, slope_worst=0.83038, pd_reset_v=3.7151, feedthrough_v=0.11505, col_reset_v=2.2333, pd_swing_v=0.95126, slope_min=0.83038
    pixel_transfer fs_low: pd_reset=3.087, col_reset=1.7548, pd_low=2.1315, slope_worst=0.83072, pd_reset_v=3.087, feedthrough_v=0.087, col_reset_v=1.7548, pd_swing_v=0.95551, slope_min=0.83072
    pixel_transfer fs_high: pd_reset=3.7102, col_reset=2.2949, pd_low=2.7654, slope_worst=0.83723, pd_reset_v=3.7102, feedthrough_v=0.11021, col_reset_v=2.2949, pd_swing_v=0.9448, slope_min=0.83723
    pixel_transfer slow_cold_passives_fast: pd_reset=3.0817, col_reset=1.7256, pd_low=2.1211, slope_worst=0.82342, pd_reset_v=3.0817, feedthrough_v=0.08172, col_reset_v=1.7256, pd_swing_v=0.96059, slope_min=0.82342
    pixel_transfer fast_hot_passives_slow: pd_reset=3.7172, col_reset=2.2592, pd_low=2.7696, slope_worst=0.83594, pd_reset_v=3.7172, feedthrough_v=0.11719, col_reset_v=2.2592, pd_swing_v=0.94756, slope_min=0.83594
    column_line slow_hot_high: iref_start=0.85332, iref_end=0.85345..0.85345, col_s=1.2336..1.5393, col_a=1.2336..1.5394, col_b=1.2336..1.5395, col_r=2.1835..2.1849, csb_s=1.2336..1.5393, csb_b=1.2336..1.5395, pd_s=2.643..3.0106, pd_a=2.6431..3.0107, pd_b=2.6431..3.0107, c_before=1.0998, c_open=1.1044, c_sample=1.1191, c_hold=1.1191, g_before=1.3924, g_open=1.3987, g_sample=1.4458, g_hold=1.4458, hold_v=0.0020165, icol_max_v=2.8415, settle_long_mid_mv=0.075, settle_long_full_mv=0.032, settle_short_mid_mv=0.02, settle_short_full_mv=0.127, settle_mv=0.127, pd_drift_mv_per_us=0.081333, step_mid_v=0.64422, step_full_v=0.95119, signal_mid_v=1.5393 and 7 more
    column_line fast_cold_low: iref_start=0.80376, iref_end=0.80386..0.80386, col_s=0.95694..1.2663, col_a=0.95686..1.2663, col_b=0.95686..1.2663, col_r=1.8921..1.8937, csb_s=0.95694..1.2663, csb_b=0.95686..1.2663, pd_s=2.0643..2.4316, pd_a=2.0642..2.4316, pd_b=2.0642..2.4316, c_before=0.94628, c_open=0.95099, c_sample=0.96249, c_hold=0.96249, g_before=1.3969, g_open=1.403, g_sample=1.4608, g_hold=1.4608, hold_v=0.00079105, icol_max_v=2.2755, settle_long_mid_mv=0.041, settle_long_full_mv=0.0541, settle_short_mid_mv=0.052, settle_short_full_mv=0.0643, settle_mv=0.0643, pd_drift_mv_per_us=0.0086667, step_mid_v=0.62607, step_full_v=0.93659, signal_mid_v=1.266 and 7 more
    column_line sf_low: iref_start=0.8592, iref_end=0.8593..0.8593, col_s=0.80426..1.1082, col_a=0.80414..1.1082, col_b=0.80415..1.1082, col_r=1.7405..1.7421, csb_s=0.80426..1.1082, csb_b=0.80415..1.1082, pd_s=2.0349..2.4019, pd_a=2.0349..2.402, pd_b=2.0349..2.402, c_before=1.049, c_open=1.0529, c_sample=1.0667, c_hold=1.0667, g_before=1.468, g_open=1.4738, g_sample=1.527, g_hold=1.527, hold_v=0.0012395, icol_max_v=2.276, settle_long_mid_mv=0.019, settle_long_full_mv=0.0375, settle_short_mid_mv=0.047, settle_short_full_mv=0.095, settle_mv=0.095, pd_drift_mv_per_us=0.012, step_mid_v=0.63256, step_full_v=0.93767, signal_mid_v=1.108 and 7 more
    column_line sf_high: iref_start=0.8592, iref_end=0.85932..0.85932, col_s=1.3439..1.654, col_a=1.3438..1.654, col_b=1.3438..1.654, col_r=2.2895..2.2908, csb_s=1.3439..1.654, csb_b=1.3438..1.654, pd_s=2.6746..3.0435, pd_a=2.6746..3.0435, pd_b=2.6746..3.0435, c_before=1.0501, c_open=1.0551, c_sample=1.0676, c_hold=1.0676, g_before=1.4687, g_open=1.4747, g_sample=1.5314, g_hold=1.5314, hold_v=0.0014049, icol_max_v=2.8763, settle_long_mid_mv=0.032, settle_long_full_mv=0.075, settle_short_mid_mv=0.063, settle_short_full_mv=0.104, settle_mv=0.104, pd_drift_mv_per_us=0.0013333, step_mid_v=0.63586, step_full_v=0.94668, signal_mid_v=1.6537 and 7 more
    column_line fs_low: iref_start=0.80682, iref_end=0.80693..0.80693, col_s=0.86198..1.1677, col_a=0.86185..1.1677, col_b=0.86185..1.1677, col_r=1.8018..1.8034, csb_s=0.86199..1.1677, csb_b=0.86185..1.1677, pd_s=2.0375..2.4038, pd_a=2.0375..2.4038, pd_b=2.0375..2.4038, c_before=0.98982, c_open=0.99409, c_sample=1.0075, c_hold=1.0075, g_before=1.3594, g_open=1.3654, g_sample=1.4161, g_hold=1.4161, hold_v=0.00087927, icol_max_v=2.2263, settle_long_mid_mv=0.031, settle_long_full_mv=0.0658, settle_short_mid_mv=0.068, settle_short_full_mv=0.103, settle_mv=0.103, pd_drift_mv_per_us=0.0046667, step_mid_v=0.63443, step_full_v=0.9413, signal_mid_v=1.1674 and 7 more
    column_line fs_high: iref_start=0.80682, iref_end=0.80694..0.80694, col_s=1.4036..1.7155, col_a=1.4035..1.7154, col_b=1.4035..1.7154, col_r=2.3574..2.3592, csb_s=1.4036..1.7155, csb_b=1.4035..1.7154, pd_s=2.6746..3.0429, pd_a=2.6746..3.0429, pd_b=2.6746..3.0429, c_before=0.99081, c_open=0.99638, c_sample=1.0082, c_hold=1.0082, g_before=1.36, g_open=1.3667, g_sample=1.4204, g_hold=1.4204, hold_v=0.0012246, icol_max_v=2.8265, settle_long_mid_mv=0.065, settle_long_full_mv=0.096, settle_short_mid_mv=0.087, settle_short_full_mv=0.118, settle_mv=0.118, pd_drift_mv_per_us=0.012667, step_mid_v=0.64233, step_full_v=0.95542, signal_mid_v=1.715 and 7 more
    column_line slow_cold_passives_fast: iref_start=0.89504, iref_end=0.89514..0.89515, col_s=0.84822..1.1532, col_a=0.84814..1.1532, col_b=0.84814..1.1532, col_r=1.769..1.7704, csb_s=0.84822..1.1532, csb_b=0.84814..1.1532, pd_s=2.0431..2.4104, pd_a=2.0431..2.4104, pd_b=2.0431..2.4104, c_before=1.0386, c_open=1.0433, c_sample=1.0555, c_hold=1.0555, g_before=1.6023, g_open=1.6093, g_sample=1.6771, g_hold=1.6771, hold_v=0.0001561, icol_max_v=2.1766, settle_long_mid_mv=0.038, settle_long_full_mv=0.0368, settle_short_mid_mv=0.054, settle_short_full_mv=0.0623, settle_mv=0.0623, pd_drift_mv_per_us=0.0073333, step_mid_v=0.61602, step_full_v=0.92206, signal_mid_v=1.153 and 7 more
    column_line fast_hot_passives_slow: iref_start=0.76354, iref_end=0.76367..0.76367, col_s=1.3205..1.6295, col_a=1.321..1.63, col_b=1.3213..1.6304, col_r=2.2539..2.2547, csb_s=1.3205..1.6296, csb_b=1.3213..1.6304, pd_s=2.6247..2.9919, pd_a=2.6255..2.9927, pd_b=2.6259..2.9931, c_before=1.0076, c_open=1.0119, c_sample=1.0256, c_hold=1.0256, g_before=1.1916, g_open=1.196, g_sample=1.2362, g_hold=1.2362, hold_v=0.0020984, icol_max_v=2.9363, settle_long_mid_mv=0.12525, settle_long_full_mv=0.20837, settle_short_mid_mv=0.17087, settle_short_full_mv=0.24895, settle_mv=0.24895, pd_drift_mv_per_us=0.77933, step_mid_v=0.62359, step_full_v=0.93342, signal_mid_v=1.6304 and 7 more

Crossed corners
===============

Written by ``scripts/crossed_corners.py`` (``make crossed``) from ``signoff sim corners/crossed.toml pixel_transfer column_line stability startup noise linearity convert_full --corner slow_hot_high,fast_cold_low,sf_low,sf_high,fs_low,fs_high,slow_cold_passives_fast,fast_hot_passives_slow -j 8 --out build/crossed``
on commit 74fde94, the extracted core where core or column is instantiated. The corners are those of
``corners/crossed.toml``. Do not edit by hand.

Verdicts
--------

::

    conversion_full_well: met on the schematic: 3.351 % FS (at most 5) at fast_cold_low; 8 values from 1.641 to 3.351
    linearity: met on the schematic: 0.1108 LSB (at most 1) at slow_hot_high; 8 values from 0.0511 to 0.1108
    startup: met on the schematic: 1 (at least 1) at slow_hot_high; 8 values from 1 to 1
    stability: met on the schematic: 62.9877 deg (at least 60) at slow_cold_passives_fast; 8 values from 62.988 to 64.468
    noise: met on the schematic: 331.42 uV rms (at most 400) at slow_hot_high; 8 values from 308.26 to 331.42
    pixel_transfer: met on the schematic: 0.823415 (at least 0.8) at slow_cold_passives_fast; 8 values from 0.82342 to 0.83723
    column_settling: met on the schematic: 0.2572762 mV (at most 0.39) at fast_hot_passives_slow; 8 values from 0.0479 to 0.25728
    reset_time_spread: met on the schematic: 0.1207 ns (at most 0.2) at fast_hot_passives_slow; 8 values from 0.0021 to 0.1207

Figures
-------

::

    convert_full slow_hot_high: rows=1, row0_code=998, row0_valid=1, row0_ideal=966.56, error_pct=3.071
    convert_full fast_cold_low: rows=1, row0_code=971, row0_valid=1, row0_ideal=936.69, error_pct=3.351
    convert_full sf_low: rows=1, row0_code=962, row0_valid=1, row0_ideal=929.92, error_pct=3.133
    convert_full sf_high: rows=1, row0_code=1004, row0_valid=1, row0_ideal=971.05, error_pct=3.218
    convert_full fs_low: rows=1, row0_code=962, row0_valid=1, row0_ideal=931.34, error_pct=2.994
    convert_full fs_high: rows=1, row0_code=1001, row0_valid=1, row0_ideal=970.84, error_pct=2.945
    convert_full slow_cold_passives_fast: rows=1, row0_code=941, row0_valid=1, row0_ideal=908.12, error_pct=3.211
    convert_full fast_hot_passives_slow: rows=1, row0_code=1012, row0_valid=1, row0_ideal=995.2, error_pct=1.641
    linearity slow_hot_high: comparator_delay_ns=89.11, inl_lsb=0.1108, gain_ns_per_lsb=4.1007, trst_spread_ns=0.006
    linearity fast_cold_low: comparator_delay_ns=81.563, inl_lsb=0.0547, gain_ns_per_lsb=4.1181, trst_spread_ns=0.0132
    linearity sf_low: comparator_delay_ns=86.17, inl_lsb=0.0662, gain_ns_per_lsb=4.1045, trst_spread_ns=0.0022
    linearity sf_high: comparator_delay_ns=84.467, inl_lsb=0.081, gain_ns_per_lsb=4.1043, trst_spread_ns=0.0042
    linearity fs_low: comparator_delay_ns=84.299, inl_lsb=0.0929, gain_ns_per_lsb=4.1042, trst_spread_ns=0.0021
    linearity fs_high: comparator_delay_ns=83.222, inl_lsb=0.0553, gain_ns_per_lsb=4.1001, trst_spread_ns=0.0044
    linearity slow_cold_passives_fast: comparator_delay_ns=78.823, inl_lsb=0.0923, gain_ns_per_lsb=4.1215, trst_spread_ns=0.0027
    linearity fast_hot_passives_slow: comparator_delay_ns=88.918, inl_lsb=0.0511, gain_ns_per_lsb=4.0546, trst_spread_ns=0.1207
    startup slow_hot_high: settle_dis=0.00019399, settle_dis_us=193.99, settle_load=0.0001721, settle_load_us=172.1, settle_tail=0.00017088, settle_tail_us=170.88, settle_vc1=0.00014755, settle_vc1_us=147.54, settle_vc2=0.00015212, settle_vc2_us=152.12, settle_fine=0.0003216, full_scale_settled_us=321.6, settled=1
    startup fast_cold_low: settle_dis=0.00018625, settle_dis_us=186.25, settle_load=0.00015917, settle_load_us=159.17, settle_tail=0.0001566, settle_tail_us=156.59, settle_vc1=0.00013743, settle_vc1_us=137.43, settle_vc2=0.00014207, settle_vc2_us=142.07, settle_fine=0.00030542, full_scale_settled_us=305.42, settled=1
    startup sf_low: settle_dis=0.00019005, settle_dis_us=190.05, settle_load=0.00016651, settle_load_us=166.51, settle_tail=0.00016472, settle_tail_us=164.72, settle_vc1=0.00014127, settle_vc1_us=141.27, settle_vc2=0.00014664, settle_vc2_us=146.64, settle_fine=0.00031162, full_scale_settled_us=311.62, settled=1
    startup sf_high: settle_dis=0.00019004, settle_dis_us=190.04, settle_load=0.00016657, settle_load_us=166.57, settle_tail=0.00016478, settle_tail_us=164.78, settle_vc1=0.00014148, settle_vc1_us=141.48, settle_vc2=0.00014723, settle_vc2_us=147.23, settle_fine=0.0003116, full_scale_settled_us=311.6, settled=1
    startup fs_low: settle_dis=0.00018788, settle_dis_us=187.88, settle_load=0.00016257, settle_load_us=162.57, settle_tail=0.00016065, settle_tail_us=160.65, settle_vc1=0.00014067, settle_vc1_us=140.67, settle_vc2=0.00014431, settle_vc2_us=144.31, settle_fine=0.00030993, full_scale_settled_us=309.94, settled=1
    startup fs_high: settle_dis=0.00018787, settle_dis_us=187.87, settle_load=0.00016266, settle_load_us=162.66, settle_tail=0.00016074, settle_tail_us=160.74, settle_vc1=0.00014084, settle_vc1_us=140.84, settle_vc2=0.00014468, settle_vc2_us=144.68, settle_fine=0.00030992, full_scale_settled_us=309.92, settled=1
    startup slow_cold_passives_fast: settle_dis=0.00018568, settle_dis_us=185.68, settle_load=0.0001663, settle_load_us=166.3, settle_tail=0.00016436, settle_tail_us=164.36, settle_vc1=0.00013822, settle_vc1_us=138.22, settle_vc2=0.00014426, settle_vc2_us=144.26, settle_fine=0.00029643, full_scale_settled_us=296.43, settled=1
    startup fast_hot_passives_slow: settle_dis=0.00019614, settle_dis_us=196.13, settle_load=0.00016675, settle_load_us=166.75, settle_tail=0.00016494, settle_tail_us=164.94, settle_vc1=0.0001478, settle_vc1_us=147.8, settle_vc2=0.00014731, settle_vc2_us=147.31, settle_fine=0.00033225, full_scale_settled_us=332.25, settled=1
    stability slow_hot_high: fu_conv=1.2219e+06, ph_conv=-98.555, phase_margin_conv_deg=81.445, unity_conv_hz=1.2219e+06, fu_az=1.3902e+06, ph_az=-115.75, phase_margin_az_deg=64.251, unity_az_hz=1.3902e+06, phase_margin_deg=64.251
    stability fast_cold_low: fu_conv=1.7562e+06, ph_conv=-97.615, phase_margin_conv_deg=82.385, unity_conv_hz=1.7562e+06, fu_az=1.9869e+06, ph_az=-115.82, phase_margin_az_deg=64.181, unity_az_hz=1.9869e+06, phase_margin_deg=64.181
    stability sf_low: fu_conv=1.4387e+06, ph_conv=-98.124, phase_margin_conv_deg=81.876, unity_conv_hz=1.4387e+06, fu_az=1.6287e+06, ph_az=-115.8, phase_margin_az_deg=64.196, unity_az_hz=1.6286e+06, phase_margin_deg=64.196
    stability sf_high: fu_conv=1.4816e+06, ph_conv=-98.057, phase_margin_conv_deg=81.943, unity_conv_hz=1.4816e+06, fu_az=1.6948e+06, ph_az=-115.66, phase_margin_az_deg=64.336, unity_az_hz=1.6948e+06, phase_margin_deg=64.336
    stability fs_low: fu_conv=1.4568e+06, ph_conv=-98.168, phase_margin_conv_deg=81.832, unity_conv_hz=1.4568e+06, fu_az=1.6182e+06, ph_az=-116.11, phase_margin_az_deg=63.894, unity_az_hz=1.6182e+06, phase_margin_deg=63.894
    stability fs_high: fu_conv=1.4981e+06, ph_conv=-98.123, phase_margin_conv_deg=81.877, unity_conv_hz=1.4981e+06, fu_az=1.7065e+06, ph_az=-115.76, phase_margin_az_deg=64.244, unity_az_hz=1.7065e+06, phase_margin_deg=64.244
    stability slow_cold_passives_fast: fu_conv=1.6893e+06, ph_conv=-97.943, phase_margin_conv_deg=82.057, unity_conv_hz=1.6893e+06, fu_az=1.778e+06, ph_az=-117.01, phase_margin_az_deg=62.988, unity_az_hz=1.778e+06, phase_margin_deg=62.988
    stability fast_hot_passives_slow: fu_conv=1.2277e+06, ph_conv=-94.07, phase_margin_conv_deg=85.93, unity_conv_hz=1.2277e+06, fu_az=1.4486e+06, ph_az=-115.53, phase_margin_az_deg=64.468, unity_az_hz=1.4486e+06, phase_margin_deg=64.468
    noise slow_hot_high: sampling_uv=127.79, column_uv=125.44, hold_uv=1.62, sink_uv=176.66, reference_uv=168.83, decision_uv=134.38, hold_offset_uv=59.02, steady_uv=331.42, first_row_uv=331.42, dark_uv=243.37, full_scale_uv=331.42, comparator_enbw_mhz=4.144, filter_corner_hz=12589, rppd_noise_ratio=1.011, total_uv=331.42
    noise fast_cold_low: sampling_uv=103.55, column_uv=100.78, hold_uv=0.8, sink_uv=181.93, reference_uv=179.83, decision_uv=93.32, hold_offset_uv=45.1, steady_uv=308.26, first_row_uv=308.26, dark_uv=196.01, full_scale_uv=308.26, comparator_enbw_mhz=4.084, filter_corner_hz=11220, rppd_noise_ratio=1.015, total_uv=308.26
    noise sf_low: sampling_uv=114.76, column_uv=112.62, hold_uv=1.21, sink_uv=169.02, reference_uv=173.17, decision_uv=111.83, hold_offset_uv=52.52, steady_uv=311.32, first_row_uv=311.32, dark_uv=216.14, full_scale_uv=311.32, comparator_enbw_mhz=4.042, filter_corner_hz=12589, rppd_noise_ratio=1.013, total_uv=311.32
    noise sf_high: sampling_uv=115.47, column_uv=113.65, hold_uv=1.98, sink_uv=169.05, reference_uv=173.17, decision_uv=106.87, hold_offset_uv=53.38, steady_uv=310.23, first_row_uv=310.23, dark_uv=214.56, full_scale_uv=310.23, comparator_enbw_mhz=4.171, filter_corner_hz=12589, rppd_noise_ratio=1.013, total_uv=310.23
    noise fs_low: sampling_uv=114.35, column_uv=111.42, hold_uv=1.11, sink_uv=170.01, reference_uv=176.22, decision_uv=114.11, hold_offset_uv=52.27, steady_uv=313.8, first_row_uv=313.8, dark_uv=216.8, full_scale_uv=313.8, comparator_enbw_mhz=4.076, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=313.8
    noise fs_high: sampling_uv=114.96, column_uv=112.25, hold_uv=1.82, sink_uv=170.02, reference_uv=176.22, decision_uv=109.66, hold_offset_uv=53.14, steady_uv=312.74, first_row_uv=312.74, dark_uv=215.26, full_scale_uv=312.74, comparator_enbw_mhz=4.206, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=312.74
    noise slow_cold_passives_fast: sampling_uv=108.2, column_uv=106.48, hold_uv=1.29, sink_uv=171.36, reference_uv=179.66, decision_uv=102.83, hold_offset_uv=47.24, steady_uv=308.65, first_row_uv=308.65, dark_uv=205.75, full_scale_uv=308.65, comparator_enbw_mhz=4.671, filter_corner_hz=14125, rppd_noise_ratio=1.014, total_uv=308.65
    noise fast_hot_passives_slow: sampling_uv=122.37, column_uv=118.98, hold_uv=1.71, sink_uv=167.69, reference_uv=166.11, decision_uv=128.96, hold_offset_uv=52.48, steady_uv=318.56, first_row_uv=318.56, dark_uv=232.27, full_scale_uv=318.56, comparator_enbw_mhz=3.708, filter_corner_hz=10000, rppd_noise_ratio=1.012, total_uv=318.56
    pixel_transfer slow_hot_high: pd_reset=3.7067, col_reset=2.1368, pd_low=2.7468, slope_worst=0.82498, pd_reset_v=3.7067, feedthrough_v=0.10674, col_reset_v=2.1368, pd_swing_v=0.95993, slope_min=0.82498
    pixel_transfer fast_cold_low: pd_reset=3.0944, col_reset=1.8386, pd_low=2.1466, slope_worst=0.83633, pd_reset_v=3.0944, feedthrough_v=0.09443, col_reset_v=1.8386, pd_swing_v=0.94781, slope_min=0.83633
    pixel_transfer sf_low: pd_reset=3.0902, col_reset=1.6955, pd_low=2.1277, slope_worst=0.82368, pd_reset_v=3.0902, feedthrough_v=0.09022, col_reset_v=1.6955, pd_swing_v=0.9625, slope_min=0.82368
    pixel_transfer sf_high: pd_reset=3.715, col_reset=2.2333, pd_low=2.7638, slope_worst=0.83038, pd_reset_v=3.715, feedthrough_v=0.11504, col_reset_v=2.2333, pd_swing_v=0.95126, slope_min=0.83038
    pixel_transfer fs_low: pd_reset=3.087, col_reset=1.7548, pd_low=2.1315, slope_worst=0.83072, pd_reset_v=3.087, feedthrough_v=0.087, col_reset_v=1.7548, pd_swing_v=0.95551, slope_min=0.83072
    pixel_transfer fs_high: pd_reset=3.7102, col_reset=2.2949, pd_low=2.7654, slope_worst=0.83723, pd_reset_v=3.7102, feedthrough_v=0.11021, col_reset_v=2.2949, pd_swing_v=0.9448, slope_min=0.83723
    pixel_transfer slow_cold_passives_fast: pd_reset=3.0817, col_reset=1.7256, pd_low=2.1211, slope_worst=0.82342, pd_reset_v=3.0817, feedthrough_v=0.08172, col_reset_v=1.7256, pd_swing_v=0.96059, slope_min=0.82342
    pixel_transfer fast_hot_passives_slow: pd_reset=3.7172, col_reset=2.2592, pd_low=2.7696, slope_worst=0.83594, pd_reset_v=3.7172, feedthrough_v=0.11719, col_reset_v=2.2592, pd_swing_v=0.94756, slope_min=0.83594
    column_line slow_hot_high: iref_start=0.85332, iref_end=0.85343..0.85343, col_s=1.2337..1.5392, col_a=1.2336..1.5394, col_b=1.2336..1.5395, col_r=2.1836..2.1849, csb_s=1.2337..1.5392, csb_b=1.2336..1.5395, pd_s=2.643..3.0107, pd_a=2.6431..3.0107, pd_b=2.6431..3.0107, c_before=1.0998, c_open=1.1044, c_sample=1.1191, c_hold=1.1191, g_before=1.3924, g_open=1.3987, g_sample=1.4458, g_hold=1.4458, hold_v=0.0020049, icol_max_v=2.8414, settle_long_mid_mv=0.081, settle_long_full_mv=0.042, settle_short_mid_mv=0.032, settle_short_full_mv=0.146, settle_mv=0.146, pd_drift_mv_per_us=0.082667, step_mid_v=0.64429, step_full_v=0.95113, signal_mid_v=1.5393 and 7 more
    column_line fast_cold_low: iref_start=0.80376, iref_end=0.80384..0.80385, col_s=0.95695..1.2663, col_a=0.95688..1.2663, col_b=0.95688..1.2663, col_r=1.892..1.894, csb_s=0.95695..1.2663, csb_b=0.95688..1.2663, pd_s=2.0643..2.4316, pd_a=2.0642..2.4316, pd_b=2.0642..2.4316, c_before=0.94628, c_open=0.95099, c_sample=0.96249, c_hold=0.96249, g_before=1.3969, g_open=1.403, g_sample=1.4608, g_hold=1.4608, hold_v=0.000781, icol_max_v=2.2751, settle_long_mid_mv=0.035, settle_long_full_mv=0.0482, settle_short_mid_mv=0.048, settle_short_full_mv=0.0587, settle_mv=0.0587, pd_drift_mv_per_us=0.0073333, step_mid_v=0.62596, step_full_v=0.93693, signal_mid_v=1.266 and 7 more
    column_line sf_low: iref_start=0.8592, iref_end=0.85929..0.85929, col_s=0.80425..1.1082, col_a=0.80416..1.1082, col_b=0.80416..1.1082, col_r=1.7405..1.742, csb_s=0.80425..1.1082, csb_b=0.80416..1.1082, pd_s=2.0349..2.4019, pd_a=2.0349..2.402, pd_b=2.0349..2.402, c_before=1.049, c_open=1.0529, c_sample=1.0667, c_hold=1.0667, g_before=1.468, g_open=1.4738, g_sample=1.527, g_hold=1.527, hold_v=0.0012354, icol_max_v=2.2759, settle_long_mid_mv=0.032, settle_long_full_mv=0.0228, settle_short_mid_mv=0.033, settle_short_full_mv=0.0814, settle_mv=0.0814, pd_drift_mv_per_us=0.015333, step_mid_v=0.63254, step_full_v=0.93766, signal_mid_v=1.108 and 7 more
    column_line sf_high: iref_start=0.8592, iref_end=0.8593..0.8593, col_s=1.3439..1.6541, col_a=1.3438..1.654, col_b=1.3438..1.654, col_r=2.2895..2.2908, csb_s=1.3439..1.6541, csb_b=1.3438..1.654, pd_s=2.6747..3.0435, pd_a=2.6747..3.0435, pd_b=2.6747..3.0435, c_before=1.0501, c_open=1.0551, c_sample=1.0676, c_hold=1.0676, g_before=1.4687, g_open=1.4748, g_sample=1.5314, g_hold=1.5314, hold_v=0.0013998, icol_max_v=2.8761, settle_long_mid_mv=0.045, settle_long_full_mv=0.088, settle_short_mid_mv=0.077, settle_short_full_mv=0.117, settle_mv=0.117, pd_drift_mv_per_us=0.0013333, step_mid_v=0.63577, step_full_v=0.94674, signal_mid_v=1.6537 and 7 more
    column_line fs_low: iref_start=0.80682, iref_end=0.80691..0.80691, col_s=0.86198..1.1677, col_a=0.86187..1.1677, col_b=0.86187..1.1677, col_r=1.8018..1.8034, csb_s=0.86198..1.1677, csb_b=0.86187..1.1677, pd_s=2.0375..2.4038, pd_a=2.0375..2.4038, pd_b=2.0375..2.4038, c_before=0.98982, c_open=0.9941, c_sample=1.0075, c_hold=1.0075, g_before=1.3594, g_open=1.3655, g_sample=1.4161, g_hold=1.4161, hold_v=0.0008865, icol_max_v=2.2257, settle_long_mid_mv=0.01, settle_long_full_mv=0.0492, settle_short_mid_mv=0.051, settle_short_full_mv=0.0856, settle_mv=0.0856, pd_drift_mv_per_us=0.00066667, step_mid_v=0.63435, step_full_v=0.94133, signal_mid_v=1.1674 and 7 more
    column_line fs_high: iref_start=0.80682, iref_end=0.80692..0.80692, col_s=1.4036..1.7155, col_a=1.4034..1.7154, col_b=1.4034..1.7154, col_r=2.3574..2.3591, csb_s=1.4036..1.7155, csb_b=1.4034..1.7154, pd_s=2.6746..3.0429, pd_a=2.6746..3.0429, pd_b=2.6746..3.0429, c_before=0.99081, c_open=0.99636, c_sample=1.0082, c_hold=1.0082, g_before=1.36, g_open=1.3667, g_sample=1.4204, g_hold=1.4204, hold_v=0.0012105, icol_max_v=2.8259, settle_long_mid_mv=0.074, settle_long_full_mv=0.105, settle_short_mid_mv=0.095, settle_short_full_mv=0.126, settle_mv=0.126, pd_drift_mv_per_us=0.014, step_mid_v=0.64232, step_full_v=0.95534, signal_mid_v=1.715 and 7 more
    column_line slow_cold_passives_fast: iref_start=0.89504, iref_end=0.89513..0.89513, col_s=0.84822..1.1532, col_a=0.84815..1.1532, col_b=0.84815..1.1532, col_r=1.7689..1.7702, csb_s=0.84822..1.1532, csb_b=0.84815..1.1532, pd_s=2.0431..2.4104, pd_a=2.0431..2.4104, pd_b=2.0431..2.4104, c_before=1.0386, c_open=1.0433, c_sample=1.0555, c_hold=1.0555, g_before=1.6023, g_open=1.6093, g_sample=1.6771, g_hold=1.6771, hold_v=0.00016554, icol_max_v=2.1765, settle_long_mid_mv=0.001, settle_long_full_mv=0.0175, settle_short_mid_mv=0.038, settle_short_full_mv=0.0479, settle_mv=0.0479, pd_drift_mv_per_us=0, step_mid_v=0.61596, step_full_v=0.92186, signal_mid_v=1.153 and 7 more
    column_line fast_hot_passives_slow: iref_start=0.76354, iref_end=0.76365..0.76365, col_s=1.3205..1.6295, col_a=1.321..1.63, col_b=1.3213..1.6303, col_r=2.254..2.2547, csb_s=1.3205..1.6296, csb_b=1.3213..1.6303, pd_s=2.6247..2.9919, pd_a=2.6255..2.9926, pd_b=2.6259..2.993, c_before=1.0076, c_open=1.0119, c_sample=1.0256, c_hold=1.0256, g_before=1.1916, g_open=1.196, g_sample=1.2361, g_hold=1.2361, hold_v=0.0020984, icol_max_v=2.9361, settle_long_mid_mv=0.13141, settle_long_full_mv=0.21401, settle_short_mid_mv=0.17475, settle_short_full_mv=0.25728, settle_mv=0.25728, pd_drift_mv_per_us=0.77867, step_mid_v=0.62361, step_full_v=0.93341, signal_mid_v=1.6303 and 7 more

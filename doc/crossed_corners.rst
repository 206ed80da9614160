Crossed corners
===============

Written by ``scripts/crossed_corners.py`` (``make crossed``) from ``signoff sim corners/crossed.toml pixel_transfer column_line stability startup noise linearity convert_full --corner slow_hot_high,fast_cold_low,sf_low,sf_high,fs_low,fs_high,slow_cold_passives_fast,fast_hot_passives_slow -j 6 --out build/crossed``
on commit 50731f1, the extracted core where core or column is instantiated. The corners are those of
``corners/crossed.toml``. Do not edit by hand.

Verdicts
--------

::

    conversion_full_well: met on the schematic: 3.345 % FS (at most 5) at fast_cold_low; 8 values from 1.629 to 3.345
    linearity: met on the schematic: 0.1363 LSB (at most 1) at sf_high; 8 values from 0.0646 to 0.1363
    startup: met on the schematic: 1 (at least 1) at slow_hot_high; 8 values from 1 to 1
    stability: met on the schematic: 62.9775 deg (at least 60) at slow_cold_passives_fast; 8 values from 62.977 to 64.439
    noise: met on the schematic: 362.88 uV rms (at most 400) at slow_hot_high; 8 values from 333.76 to 362.88
    pixel_transfer: met on the schematic: 0.823415 (at least 0.8) at slow_cold_passives_fast; 8 values from 0.82342 to 0.83723
    column_settling: met on the schematic: 0.2775919 mV (at most 0.39) at fast_hot_passives_slow; 8 values from 0.053 to 0.27759
    reset_time_spread: met on the schematic: 0.0138 ns (at most 0.2) at fast_cold_low; 8 values from 0.0014 to 0.0138

Figures
-------

::

    convert_full slow_hot_high: rows=1, row0_code=999, row0_valid=1, row0_ideal=966.72, error_pct=3.152
    convert_full fast_cold_low: rows=1, row0_code=971, row0_valid=1, row0_ideal=936.75, error_pct=3.345
    convert_full sf_low: rows=1, row0_code=962, row0_valid=1, row0_ideal=929.88, error_pct=3.136
    convert_full sf_high: rows=1, row0_code=1003, row0_valid=1, row0_ideal=971.15, error_pct=3.111
    convert_full fs_low: rows=1, row0_code=962, row0_valid=1, row0_ideal=931.59, error_pct=2.97
    convert_full fs_high: rows=1, row0_code=1001, row0_valid=1, row0_ideal=970.73, error_pct=2.956
    convert_full slow_cold_passives_fast: rows=1, row0_code=941, row0_valid=1, row0_ideal=908.1, error_pct=3.213
    convert_full fast_hot_passives_slow: rows=1, row0_code=1012, row0_valid=1, row0_ideal=995.32, error_pct=1.629
    linearity slow_hot_high: comparator_delay_ns=135.24, inl_lsb=0.0816, gain_ns_per_lsb=4.1003, trst_spread_ns=0.0048
    linearity fast_cold_low: comparator_delay_ns=127.74, inl_lsb=0.1089, gain_ns_per_lsb=4.1174, trst_spread_ns=0.0138
    linearity sf_low: comparator_delay_ns=133.19, inl_lsb=0.0646, gain_ns_per_lsb=4.1043, trst_spread_ns=0.0025
    linearity sf_high: comparator_delay_ns=131.37, inl_lsb=0.1363, gain_ns_per_lsb=4.1037, trst_spread_ns=0.0058
    linearity fs_low: comparator_delay_ns=129.56, inl_lsb=0.0936, gain_ns_per_lsb=4.1038, trst_spread_ns=0.002
    linearity fs_high: comparator_delay_ns=128.49, inl_lsb=0.0896, gain_ns_per_lsb=4.0995, trst_spread_ns=0.0028
    linearity slow_cold_passives_fast: comparator_delay_ns=118.44, inl_lsb=0.1068, gain_ns_per_lsb=4.1213, trst_spread_ns=0.0014
    linearity fast_hot_passives_slow: comparator_delay_ns=138.71, inl_lsb=0.1333, gain_ns_per_lsb=4.0528, trst_spread_ns=0.0048
    startup slow_hot_high: settle_dis=0.00019429, settle_dis_us=194.29, settle_load=0.00017346, settle_load_us=173.46, settle_tail=0.00017223, settle_tail_us=172.23, settle_vc1=0.00014783, settle_vc1_us=147.83, settle_vc2=0.00015243, settle_vc2_us=152.43, settle_fine=0.00032205, full_scale_settled_us=322.05, settled=1
    startup fast_cold_low: settle_dis=0.00018653, settle_dis_us=186.53, settle_load=0.00016021, settle_load_us=160.21, settle_tail=0.00015761, settle_tail_us=157.61, settle_vc1=0.00013769, settle_vc1_us=137.69, settle_vc2=0.00014235, settle_vc2_us=142.35, settle_fine=0.00030583, full_scale_settled_us=305.83, settled=1
    startup sf_low: settle_dis=0.00019034, settle_dis_us=190.34, settle_load=0.00016769, settle_load_us=167.69, settle_tail=0.00016588, settle_tail_us=165.88, settle_vc1=0.00014154, settle_vc1_us=141.54, settle_vc2=0.00014694, settle_vc2_us=146.94, settle_fine=0.00031205, full_scale_settled_us=312.05, settled=1
    startup sf_high: settle_dis=0.00019033, settle_dis_us=190.33, settle_load=0.00016777, settle_load_us=167.77, settle_tail=0.00016596, settle_tail_us=165.96, settle_vc1=0.00014175, settle_vc1_us=141.75, settle_vc2=0.00014753, settle_vc2_us=147.53, settle_fine=0.00031204, full_scale_settled_us=312.04, settled=1
    startup fs_low: settle_dis=0.00018817, settle_dis_us=188.17, settle_load=0.00016372, settle_load_us=163.72, settle_tail=0.00016178, settle_tail_us=161.78, settle_vc1=0.00014093, settle_vc1_us=140.93, settle_vc2=0.0001446, settle_vc2_us=144.6, settle_fine=0.00031037, full_scale_settled_us=310.37, settled=1
    startup fs_high: settle_dis=0.00018816, settle_dis_us=188.16, settle_load=0.00016384, settle_load_us=163.84, settle_tail=0.0001619, settle_tail_us=161.9, settle_vc1=0.0001411, settle_vc1_us=141.1, settle_vc2=0.00014496, settle_vc2_us=144.96, settle_fine=0.00031036, full_scale_settled_us=310.36, settled=1
    startup slow_cold_passives_fast: settle_dis=0.00018599, settle_dis_us=185.99, settle_load=0.00016734, settle_load_us=167.34, settle_tail=0.00016539, settle_tail_us=165.39, settle_vc1=0.0001385, settle_vc1_us=138.5, settle_vc2=0.00014457, settle_vc2_us=144.57, settle_fine=0.00029687, full_scale_settled_us=296.87, settled=1
    startup fast_hot_passives_slow: settle_dis=0.00019641, settle_dis_us=196.41, settle_load=0.00016809, settle_load_us=168.09, settle_tail=0.00016626, settle_tail_us=166.26, settle_vc1=0.00014806, settle_vc1_us=148.06, settle_vc2=0.00014758, settle_vc2_us=147.58, settle_fine=0.0003327, full_scale_settled_us=332.7, settled=1
    stability slow_hot_high: fu_conv=1.1833e+06, ph_conv=-98.555, phase_margin_conv_deg=81.445, unity_conv_hz=1.1833e+06, fu_az=1.3475e+06, ph_az=-115.8, phase_margin_az_deg=64.195, unity_az_hz=1.3475e+06, phase_margin_deg=64.195
    stability fast_cold_low: fu_conv=1.7483e+06, ph_conv=-97.559, phase_margin_conv_deg=82.441, unity_conv_hz=1.7483e+06, fu_az=1.9782e+06, ph_az=-115.84, phase_margin_az_deg=64.16, unity_az_hz=1.9782e+06, phase_margin_deg=64.16
    stability sf_low: fu_conv=1.4073e+06, ph_conv=-98.113, phase_margin_conv_deg=81.887, unity_conv_hz=1.4073e+06, fu_az=1.5938e+06, ph_az=-115.84, phase_margin_az_deg=64.165, unity_az_hz=1.5938e+06, phase_margin_deg=64.165
    stability sf_high: fu_conv=1.4567e+06, ph_conv=-98.033, phase_margin_conv_deg=81.967, unity_conv_hz=1.4567e+06, fu_az=1.6661e+06, ph_az=-115.7, phase_margin_az_deg=64.303, unity_az_hz=1.6661e+06, phase_margin_deg=64.303
    stability fs_low: fu_conv=1.4275e+06, ph_conv=-98.151, phase_margin_conv_deg=81.849, unity_conv_hz=1.4275e+06, fu_az=1.5863e+06, ph_az=-116.13, phase_margin_az_deg=63.869, unity_az_hz=1.5863e+06, phase_margin_deg=63.869
    stability fs_high: fu_conv=1.4739e+06, ph_conv=-98.13, phase_margin_conv_deg=81.87, unity_conv_hz=1.4739e+06, fu_az=1.6784e+06, ph_az=-115.79, phase_margin_az_deg=64.213, unity_az_hz=1.6784e+06, phase_margin_deg=64.213
    stability slow_cold_passives_fast: fu_conv=1.6716e+06, ph_conv=-97.894, phase_margin_conv_deg=82.106, unity_conv_hz=1.6716e+06, fu_az=1.7604e+06, ph_az=-117.02, phase_margin_az_deg=62.977, unity_az_hz=1.7604e+06, phase_margin_deg=62.977
    stability fast_hot_passives_slow: fu_conv=1.1949e+06, ph_conv=-94.014, phase_margin_conv_deg=85.986, unity_conv_hz=1.1949e+06, fu_az=1.4087e+06, ph_az=-115.56, phase_margin_az_deg=64.439, unity_az_hz=1.4087e+06, phase_margin_deg=64.439
    noise slow_hot_high: sampling_uv=227.95, column_uv=115.14, hold_uv=1.83, sink_uv=177.81, reference_uv=162.62, decision_uv=91.64, hold_offset_uv=59.1, steady_uv=362.88, first_row_uv=362.88, dark_uv=287.66, full_scale_uv=362.88, comparator_enbw_mhz=2.286, filter_corner_hz=11220, rppd_noise_ratio=1.011, total_uv=362.88
    noise fast_cold_low: sampling_uv=187.26, column_uv=92.83, hold_uv=0.79, sink_uv=182.81, reference_uv=173.43, decision_uv=64.95, hold_offset_uv=45.11, steady_uv=333.76, first_row_uv=333.76, dark_uv=238.21, full_scale_uv=333.76, comparator_enbw_mhz=2.289, filter_corner_hz=11220, rppd_noise_ratio=1.015, total_uv=333.76
    noise sf_low: sampling_uv=207.1, column_uv=103.7, hold_uv=1.72, sink_uv=170.2, reference_uv=166.89, decision_uv=76.4, hold_offset_uv=52.98, steady_uv=341.03, first_row_uv=341.03, dark_uv=260.49, full_scale_uv=341.03, comparator_enbw_mhz=2.246, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=341.03
    noise sf_high: sampling_uv=206.23, column_uv=104.59, hold_uv=1.53, sink_uv=170.23, reference_uv=166.9, decision_uv=74.36, hold_offset_uv=53.4, steady_uv=340.34, first_row_uv=340.34, dark_uv=259.58, full_scale_uv=340.34, comparator_enbw_mhz=2.32, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=340.34
    noise fs_low: sampling_uv=208.41, column_uv=102.4, hold_uv=1.11, sink_uv=171.22, reference_uv=169.93, decision_uv=76.76, hold_offset_uv=52.33, steady_uv=343.53, first_row_uv=343.53, dark_uv=261.4, full_scale_uv=343.53, comparator_enbw_mhz=2.264, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=343.53
    noise fs_high: sampling_uv=205.8, column_uv=103.15, hold_uv=1.07, sink_uv=171.23, reference_uv=169.93, decision_uv=75.43, hold_offset_uv=52.73, steady_uv=341.88, first_row_uv=341.88, dark_uv=259.23, full_scale_uv=341.88, comparator_enbw_mhz=2.339, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=341.88
    noise slow_cold_passives_fast: sampling_uv=205.47, column_uv=98.01, hold_uv=1.26, sink_uv=172.64, reference_uv=172.95, decision_uv=70.06, hold_offset_uv=47.18, steady_uv=341.25, first_row_uv=341.25, dark_uv=255.86, full_scale_uv=341.25, comparator_enbw_mhz=2.63, filter_corner_hz=12589, rppd_noise_ratio=1.014, total_uv=341.25
    noise fast_hot_passives_slow: sampling_uv=216.22, column_uv=109.31, hold_uv=1.91, sink_uv=168.79, reference_uv=160.35, decision_uv=99.41, hold_offset_uv=52.98, steady_uv=350.41, first_row_uv=350.41, dark_uv=277.12, full_scale_uv=350.41, comparator_enbw_mhz=2.034, filter_corner_hz=10000, rppd_noise_ratio=1.012, total_uv=350.41
    pixel_transfer slow_hot_high: pd_reset=3.7067, col_reset=2.1368, pd_low=2.7468, slope_worst=0.82498, pd_reset_v=3.7067, feedthrough_v=0.10674, col_reset_v=2.1368, pd_swing_v=0.95993, slope_min=0.82498
    pixel_transfer fast_cold_low: pd_reset=3.0944, col_reset=1.8386, pd_low=2.1466, slope_worst=0.83633, pd_reset_v=3.0944, feedthrough_v=0.09443, col_reset_v=1.8386, pd_swing_v=0.94781, slope_min=0.83633
    pixel_transfer sf_low: pd_reset=3.0902, col_reset=1.6955, pd_low=2.1277, slope_worst=0.82368, pd_reset_v=3.0902, feedthrough_v=0.09022, col_reset_v=1.6955, pd_swing_v=0.9625, slope_min=0.82368
    pixel_transfer sf_high: pd_reset=3.715, col_reset=2.2333, pd_low=2.7638, slope_worst=0.83038, pd_reset_v=3.7151, feedthrough_v=0.11505, col_reset_v=2.2333, pd_swing_v=0.95126, slope_min=0.83038
    pixel_transfer fs_low: pd_reset=3.087, col_reset=1.7548, pd_low=2.1315, slope_worst=0.83072, pd_reset_v=3.087, feedthrough_v=0.087, col_reset_v=1.7548, pd_swing_v=0.95551, slope_min=0.83072
    pixel_transfer fs_high: pd_reset=3.7102, col_reset=2.2949, pd_low=2.7654, slope_worst=0.83723, pd_reset_v=3.7102, feedthrough_v=0.11021, col_reset_v=2.2949, pd_swing_v=0.9448, slope_min=0.83723
    pixel_transfer slow_cold_passives_fast: pd_reset=3.0817, col_reset=1.7256, pd_low=2.1211, slope_worst=0.82342, pd_reset_v=3.0817, feedthrough_v=0.08172, col_reset_v=1.7256, pd_swing_v=0.96059, slope_min=0.82342
    pixel_transfer fast_hot_passives_slow: pd_reset=3.7172, col_reset=2.2592, pd_low=2.7696, slope_worst=0.83594, pd_reset_v=3.7172, feedthrough_v=0.11719, col_reset_v=2.2592, pd_swing_v=0.94756, slope_min=0.83594
    column_line slow_hot_high: iref_start=0.85332, iref_end=0.85343..0.85343, col_s=1.2337..1.5393, col_a=1.2336..1.5394, col_b=1.2336..1.5395, col_r=2.1835..2.185, csb_s=1.2337..1.5393, csb_b=1.2336..1.5395, pd_s=2.6431..3.0107, pd_a=2.6431..3.0107, pd_b=2.6431..3.0107, c_before=1.0998, c_open=1.1044, c_sample=1.1191, c_hold=1.1191, g_before=1.3924, g_open=1.3988, g_sample=1.4458, g_hold=1.4458, hold_v=0.0020394, icol_max_v=2.8413, settle_long_mid_mv=0.053, settle_long_full_mv=0.071, settle_short_mid_mv=0.058, settle_short_full_mv=0.172, settle_mv=0.172, pd_drift_mv_per_us=0.076667, step_mid_v=0.64421, step_full_v=0.95131, signal_mid_v=1.5393 and 7 more
    column_line fast_cold_low: iref_start=0.80376, iref_end=0.80385..0.80385, col_s=0.95696..1.2663, col_a=0.95688..1.2663, col_b=0.95688..1.2663, col_r=1.892..1.8937, csb_s=0.95696..1.2663, csb_b=0.95688..1.2663, pd_s=2.0643..2.4316, pd_a=2.0642..2.4316, pd_b=2.0642..2.4316, c_before=0.94628, c_open=0.95099, c_sample=0.96248, c_hold=0.96248, g_before=1.3969, g_open=1.403, g_sample=1.4608, g_hold=1.4608, hold_v=0.00078136, icol_max_v=2.275, settle_long_mid_mv=0.037, settle_long_full_mv=0.0492, settle_short_mid_mv=0.047, settle_short_full_mv=0.0593, settle_mv=0.0593, pd_drift_mv_per_us=0.0073333, step_mid_v=0.62598, step_full_v=0.93657, signal_mid_v=1.266 and 7 more
    column_line sf_low: iref_start=0.8592, iref_end=0.85929..0.85929, col_s=0.80427..1.1082, col_a=0.80416..1.1082, col_b=0.80417..1.1082, col_r=1.7407..1.7421, csb_s=0.80427..1.1082, csb_b=0.80417..1.1082, pd_s=2.0349..2.4019, pd_a=2.0349..2.4019, pd_b=2.0349..2.4019, c_before=1.049, c_open=1.0529, c_sample=1.0667, c_hold=1.0667, g_before=1.468, g_open=1.4739, g_sample=1.527, g_hold=1.527, hold_v=0.0012488, icol_max_v=2.2758, settle_long_mid_mv=0.019, settle_long_full_mv=0.0368, settle_short_mid_mv=0.045, settle_short_full_mv=0.0929, settle_mv=0.0929, pd_drift_mv_per_us=0.012667, step_mid_v=0.63275, step_full_v=0.93774, signal_mid_v=1.108 and 7 more
    column_line sf_high: iref_start=0.8592, iref_end=0.8593..0.8593, col_s=1.3439..1.6541, col_a=1.3438..1.654, col_b=1.3438..1.654, col_r=2.2895..2.2908, csb_s=1.3439..1.6541, csb_b=1.3438..1.654, pd_s=2.6746..3.0435, pd_a=2.6746..3.0435, pd_b=2.6746..3.0435, c_before=1.0501, c_open=1.0551, c_sample=1.0676, c_hold=1.0676, g_before=1.4687, g_open=1.4748, g_sample=1.5314, g_hold=1.5314, hold_v=0.001402, icol_max_v=2.8761, settle_long_mid_mv=0.052, settle_long_full_mv=0.093, settle_short_mid_mv=0.083, settle_short_full_mv=0.122, settle_mv=0.122, pd_drift_mv_per_us=0.002, step_mid_v=0.63575, step_full_v=0.94668, signal_mid_v=1.6537 and 7 more
    column_line fs_low: iref_start=0.80682, iref_end=0.80691..0.80691, col_s=0.86199..1.1677, col_a=0.86187..1.1677, col_b=0.86187..1.1677, col_r=1.8018..1.8034, csb_s=0.86199..1.1677, csb_b=0.86187..1.1677, pd_s=2.0375..2.4038, pd_a=2.0375..2.4038, pd_b=2.0375..2.4038, c_before=0.98982, c_open=0.9941, c_sample=1.0075, c_hold=1.0075, g_before=1.3594, g_open=1.3655, g_sample=1.4161, g_hold=1.4161, hold_v=0.00087569, icol_max_v=2.2256, settle_long_mid_mv=0.022, settle_long_full_mv=0.0594, settle_short_mid_mv=0.06, settle_short_full_mv=0.0946, settle_mv=0.0946, pd_drift_mv_per_us=0.0026667, step_mid_v=0.63438, step_full_v=0.94133, signal_mid_v=1.1674 and 7 more
    column_line fs_high: iref_start=0.80682, iref_end=0.80692..0.80692, col_s=1.4036..1.7155, col_a=1.4034..1.7154, col_b=1.4034..1.7154, col_r=2.3574..2.3591, csb_s=1.4036..1.7155, csb_b=1.4034..1.7154, pd_s=2.6746..3.0429, pd_a=2.6746..3.0429, pd_b=2.6746..3.0429, c_before=0.99081, c_open=0.99635, c_sample=1.0082, c_hold=1.0082, g_before=1.36, g_open=1.3666, g_sample=1.4204, g_hold=1.4204, hold_v=0.0012084, icol_max_v=2.8259, settle_long_mid_mv=0.078, settle_long_full_mv=0.111, settle_short_mid_mv=0.1, settle_short_full_mv=0.13, settle_mv=0.13, pd_drift_mv_per_us=0.015333, step_mid_v=0.64233, step_full_v=0.95528, signal_mid_v=1.715 and 7 more
    column_line slow_cold_passives_fast: iref_start=0.89504, iref_end=0.89513..0.89513, col_s=0.84823..1.1532, col_a=0.84816..1.1532, col_b=0.84816..1.1532, col_r=1.769..1.7704, csb_s=0.84823..1.1532, csb_b=0.84816..1.1532, pd_s=2.0431..2.4105, pd_a=2.0431..2.4105, pd_b=2.0431..2.4105, c_before=1.0386, c_open=1.0433, c_sample=1.0555, c_hold=1.0555, g_before=1.6023, g_open=1.6094, g_sample=1.6771, g_hold=1.6771, hold_v=0.00016529, icol_max_v=2.1764, settle_long_mid_mv=0.012, settle_long_full_mv=0.0282, settle_short_mid_mv=0.044, settle_short_full_mv=0.053, settle_mv=0.053, pd_drift_mv_per_us=0.002, step_mid_v=0.61598, step_full_v=0.92205, signal_mid_v=1.153 and 7 more
    column_line fast_hot_passives_slow: iref_start=0.76354, iref_end=0.76365..0.76365, col_s=1.3206..1.6296, col_a=1.321..1.63, col_b=1.3213..1.6303, col_r=2.254..2.2548, csb_s=1.3206..1.6296, csb_b=1.3213..1.6303, pd_s=2.6247..2.9919, pd_a=2.6255..2.9926, pd_b=2.6259..2.993, c_before=1.0076, c_open=1.0119, c_sample=1.0256, c_hold=1.0256, g_before=1.1916, g_open=1.1961, g_sample=1.2361, g_hold=1.2361, hold_v=0.0020594, icol_max_v=2.936, settle_long_mid_mv=0.14935, settle_long_full_mv=0.2358, settle_short_mid_mv=0.19895, settle_short_full_mv=0.27759, settle_mv=0.27759, pd_drift_mv_per_us=0.77467, step_mid_v=0.62363, step_full_v=0.93344, signal_mid_v=1.6303 and 7 more

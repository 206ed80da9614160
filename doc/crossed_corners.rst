Crossed corners
===============

Written by ``scripts/crossed_corners.py`` (``make crossed``) from ``signoff sim corners/crossed.toml column_line noise --corner slow_hot_high,fast_cold_low,sf_low,sf_high,fs_low,fs_high,slow_cold_passives_fast,fast_hot_passives_slow -j 8 --out build/crossed``,
the extracted core where core or column is instantiated. The corners are those of
``corners/crossed.toml``. Do not edit by hand.

Verdicts
--------

::

    noise: met on the schematic: 325.23 uV rms (at most 400) at slow_hot_high; 8 values from 303.68 to 325.23
    column_settling: met on the schematic: 0.2489524 mV (at most 0.39) at fast_hot_passives_slow; 8 values from 0.0623 to 0.24895

Figures
-------

::

    noise slow_hot_high: sampling_uv=119.08, column_uv=121.7, hold_uv=1.62, sink_uv=176.66, reference_uv=168.83, decision_uv=130.64, hold_offset_uv=59.02, steady_uv=325.23, first_row_uv=325.23, dark_uv=234.87, full_scale_uv=325.23, comparator_enbw_mhz=4.144, filter_corner_hz=12589, rppd_noise_ratio=1.011, total_uv=325.23
    noise fast_cold_low: sampling_uv=98.39, column_uv=98.39, hold_uv=0.8, sink_uv=181.93, reference_uv=179.83, decision_uv=90.19, hold_offset_uv=45.1, steady_uv=304.85, first_row_uv=304.85, dark_uv=190.6, full_scale_uv=304.85, comparator_enbw_mhz=4.083, filter_corner_hz=11220, rppd_noise_ratio=1.015, total_uv=304.85
    noise sf_low: sampling_uv=107.28, column_uv=109.25, hold_uv=1.21, sink_uv=169.02, reference_uv=173.17, decision_uv=108.33, hold_offset_uv=52.52, steady_uv=306.17, first_row_uv=306.17, dark_uv=208.65, full_scale_uv=306.17, comparator_enbw_mhz=4.042, filter_corner_hz=12589, rppd_noise_ratio=1.013, total_uv=306.17
    noise sf_high: sampling_uv=109.43, column_uv=111.08, hold_uv=1.98, sink_uv=169.05, reference_uv=173.17, decision_uv=103.5, hold_offset_uv=53.39, steady_uv=305.94, first_row_uv=305.94, dark_uv=208.3, full_scale_uv=305.94, comparator_enbw_mhz=4.17, filter_corner_hz=12589, rppd_noise_ratio=1.013, total_uv=305.94
    noise fs_low: sampling_uv=106.93, column_uv=108.01, hold_uv=1.11, sink_uv=170.01, reference_uv=176.22, decision_uv=110.63, hold_offset_uv=52.27, steady_uv=308.71, first_row_uv=308.71, dark_uv=209.36, full_scale_uv=308.71, comparator_enbw_mhz=4.076, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=308.71
    noise fs_high: sampling_uv=109, column_uv=109.64, hold_uv=1.82, sink_uv=170.02, reference_uv=176.22, decision_uv=106.33, hold_offset_uv=53.14, steady_uv=308.5, first_row_uv=308.5, dark_uv=209.05, full_scale_uv=308.5, comparator_enbw_mhz=4.206, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=308.5
    noise slow_cold_passives_fast: sampling_uv=100.37, column_uv=103.12, hold_uv=1.29, sink_uv=171.36, reference_uv=179.66, decision_uv=99.33, hold_offset_uv=47.25, steady_uv=303.68, first_row_uv=303.68, dark_uv=198.22, full_scale_uv=303.68, comparator_enbw_mhz=4.671, filter_corner_hz=14125, rppd_noise_ratio=1.014, total_uv=303.68
    noise fast_hot_passives_slow: sampling_uv=115.53, column_uv=115.9, hold_uv=1.71, sink_uv=167.69, reference_uv=166.11, decision_uv=123.43, hold_offset_uv=52.48, steady_uv=312.62, first_row_uv=312.62, dark_uv=224.06, full_scale_uv=312.62, comparator_enbw_mhz=3.704, filter_corner_hz=10000, rppd_noise_ratio=1.012, total_uv=312.62
    column_line slow_hot_high: iref_start=0.85332, iref_end=0.85345..0.85345, col_s=1.2336..1.5393, col_a=1.2336..1.5394, col_b=1.2336..1.5395, col_r=2.1835..2.1849, csb_s=1.2336..1.5393, csb_b=1.2336..1.5395, pd_s=2.643..3.0106, pd_a=2.6431..3.0107, pd_b=2.6431..3.0107, c_before=1.0998, c_open=1.1044, c_sample=1.1191, c_hold=1.1191, g_before=1.3924, g_open=1.3987, g_sample=1.4458, g_hold=1.4458, hold_v=0.0020165, icol_max_v=2.8415, settle_long_mid_mv=0.075, settle_long_full_mv=0.032, settle_short_mid_mv=0.02, settle_short_full_mv=0.127, settle_mv=0.127, pd_drift_mv_per_us=0.081333, step_mid_v=0.64422, step_full_v=0.95119, signal_mid_v=1.5393 and 7 more
    column_line fast_cold_low: iref_start=0.80376, iref_end=0.80386..0.80386, col_s=0.95694..1.2663, col_a=0.95686..1.2663, col_b=0.95686..1.2663, col_r=1.8921..1.8937, csb_s=0.95694..1.2663, csb_b=0.95686..1.2663, pd_s=2.0643..2.4316, pd_a=2.0642..2.4316, pd_b=2.0642..2.4316, c_before=0.94628, c_open=0.95099, c_sample=0.96249, c_hold=0.96249, g_before=1.3969, g_open=1.403, g_sample=1.4608, g_hold=1.4608, hold_v=0.00079105, icol_max_v=2.2755, settle_long_mid_mv=0.041, settle_long_full_mv=0.0541, settle_short_mid_mv=0.052, settle_short_full_mv=0.0643, settle_mv=0.0643, pd_drift_mv_per_us=0.0086667, step_mid_v=0.62607, step_full_v=0.93659, signal_mid_v=1.266 and 7 more
    column_line sf_low: iref_start=0.8592, iref_end=0.8593..0.8593, col_s=0.80426..1.1082, col_a=0.80414..1.1082, col_b=0.80415..1.1082, col_r=1.7405..1.7421, csb_s=0.80426..1.1082, csb_b=0.80415..1.1082, pd_s=2.0349..2.4019, pd_a=2.0349..2.402, pd_b=2.0349..2.402, c_before=1.049, c_open=1.0529, c_sample=1.0667, c_hold=1.0667, g_before=1.468, g_open=1.4738, g_sample=1.527, g_hold=1.527, hold_v=0.0012395, icol_max_v=2.276, settle_long_mid_mv=0.019, settle_long_full_mv=0.0375, settle_short_mid_mv=0.047, settle_short_full_mv=0.095, settle_mv=0.095, pd_drift_mv_per_us=0.012, step_mid_v=0.63256, step_full_v=0.93767, signal_mid_v=1.108 and 7 more
    column_line sf_high: iref_start=0.8592, iref_end=0.85932..0.85932, col_s=1.3439..1.654, col_a=1.3438..1.654, col_b=1.3438..1.654, col_r=2.2895..2.2908, csb_s=1.3439..1.654, csb_b=1.3438..1.654, pd_s=2.6746..3.0435, pd_a=2.6746..3.0435, pd_b=2.6746..3.0435, c_before=1.0501, c_open=1.0551, c_sample=1.0676, c_hold=1.0676, g_before=1.4687, g_open=1.4747, g_sample=1.5314, g_hold=1.5314, hold_v=0.0014049, icol_max_v=2.8763, settle_long_mid_mv=0.032, settle_long_full_mv=0.075, settle_short_mid_mv=0.063, settle_short_full_mv=0.104, settle_mv=0.104, pd_drift_mv_per_us=0.0013333, step_mid_v=0.63586, step_full_v=0.94668, signal_mid_v=1.6537 and 7 more
    column_line fs_low: iref_start=0.80682, iref_end=0.80693..0.80693, col_s=0.86198..1.1677, col_a=0.86185..1.1677, col_b=0.86185..1.1677, col_r=1.8018..1.8034, csb_s=0.86199..1.1677, csb_b=0.86185..1.1677, pd_s=2.0375..2.4038, pd_a=2.0375..2.4038, pd_b=2.0375..2.4038, c_before=0.98982, c_open=0.99409, c_sample=1.0075, c_hold=1.0075, g_before=1.3594, g_open=1.3654, g_sample=1.4161, g_hold=1.4161, hold_v=0.00087927, icol_max_v=2.2263, settle_long_mid_mv=0.031, settle_long_full_mv=0.0658, settle_short_mid_mv=0.068, settle_short_full_mv=0.103, settle_mv=0.103, pd_drift_mv_per_us=0.0046667, step_mid_v=0.63443, step_full_v=0.9413, signal_mid_v=1.1674 and 7 more
    column_line fs_high: iref_start=0.80682, iref_end=0.80694..0.80694, col_s=1.4036..1.7155, col_a=1.4035..1.7154, col_b=1.4035..1.7154, col_r=2.3574..2.3592, csb_s=1.4036..1.7155, csb_b=1.4035..1.7154, pd_s=2.6746..3.0429, pd_a=2.6746..3.0429, pd_b=2.6746..3.0429, c_before=0.99081, c_open=0.99638, c_sample=1.0082, c_hold=1.0082, g_before=1.36, g_open=1.3667, g_sample=1.4204, g_hold=1.4204, hold_v=0.0012246, icol_max_v=2.8265, settle_long_mid_mv=0.065, settle_long_full_mv=0.096, settle_short_mid_mv=0.087, settle_short_full_mv=0.118, settle_mv=0.118, pd_drift_mv_per_us=0.012667, step_mid_v=0.64233, step_full_v=0.95542, signal_mid_v=1.715 and 7 more
    column_line slow_cold_passives_fast: iref_start=0.89504, iref_end=0.89514..0.89515, col_s=0.84822..1.1532, col_a=0.84814..1.1532, col_b=0.84814..1.1532, col_r=1.769..1.7704, csb_s=0.84822..1.1532, csb_b=0.84814..1.1532, pd_s=2.0431..2.4104, pd_a=2.0431..2.4104, pd_b=2.0431..2.4104, c_before=1.0386, c_open=1.0433, c_sample=1.0555, c_hold=1.0555, g_before=1.6023, g_open=1.6093, g_sample=1.6771, g_hold=1.6771, hold_v=0.0001561, icol_max_v=2.1766, settle_long_mid_mv=0.038, settle_long_full_mv=0.0368, settle_short_mid_mv=0.054, settle_short_full_mv=0.0623, settle_mv=0.0623, pd_drift_mv_per_us=0.0073333, step_mid_v=0.61602, step_full_v=0.92206, signal_mid_v=1.153 and 7 more
    column_line fast_hot_passives_slow: iref_start=0.76354, iref_end=0.76367..0.76367, col_s=1.3205..1.6295, col_a=1.321..1.63, col_b=1.3213..1.6304, col_r=2.2539..2.2547, csb_s=1.3205..1.6296, csb_b=1.3213..1.6304, pd_s=2.6247..2.9919, pd_a=2.6255..2.9927, pd_b=2.6259..2.9931, c_before=1.0076, c_open=1.0119, c_sample=1.0256, c_hold=1.0256, g_before=1.1916, g_open=1.196, g_sample=1.2362, g_hold=1.2362, hold_v=0.0020984, icol_max_v=2.9363, settle_long_mid_mv=0.12525, settle_long_full_mv=0.20837, settle_short_mid_mv=0.17087, settle_short_full_mv=0.24895, settle_mv=0.24895, pd_drift_mv_per_us=0.77933, step_mid_v=0.62359, step_full_v=0.93342, signal_mid_v=1.6304 and 7 more

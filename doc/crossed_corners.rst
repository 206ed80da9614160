Crossed corners
===============

Written by ``scripts/crossed_corners.py`` (``make crossed``) from ``signoff sim corners/crossed.toml pixel_transfer column_line stability startup noise linearity convert_full --corner slow_hot_high,fast_cold_low,sf_low,sf_high,fs_low,fs_high,slow_cold_passives_fast,fast_hot_passives_slow -j 8 --out build/crossed``,
the extracted core where core or column is instantiated. The corners are those of
``corners/crossed.toml``. Do not edit by hand.

Verdicts
--------

::

    conversion_full_well: met on the schematic: 1.399 % FS (at most 5) at slow_cold_passives_fast; 8 values from 0.049 to 1.399
    linearity: met on the schematic: 0.9672 LSB (at most 1) at fast_cold_low; 8 values from 0.0952 to 0.9672
    startup: met on the schematic: 1 (at least 1) at slow_hot_high; 8 values from 1 to 1
    stability: met on the schematic: 63.7238 deg (at least 60) at slow_cold_passives_fast; 8 values from 63.724 to 65.1
    noise: missed on the schematic: 482.72 uV rms (at most 400) at slow_hot_high; 8 values from 413.48 to 482.72, 8 outside
    pixel_transfer: met on the schematic: 0.820034 (at least 0.8) at slow_cold_passives_fast; 8 values from 0.82003 to 0.83642
    column_settling: missed on the schematic: 7.944 mV (at most 0.39) at slow_hot_high; 8 values from 2.075 to 7.944, 8 outside

Figures
-------

::

    convert_full slow_hot_high: rows=1, row0_code=949, row0_valid=1, row0_ideal=942.5, error_pct=0.635
    convert_full fast_cold_low: rows=1, row0_code=939, row0_valid=1, row0_ideal=925.31, error_pct=1.337
    convert_full sf_low: rows=1, row0_code=923, row0_valid=1, row0_ideal=910.78, error_pct=1.193
    convert_full sf_high: rows=1, row0_code=957, row0_valid=1, row0_ideal=955.39, error_pct=0.157
    convert_full fs_low: rows=1, row0_code=925, row0_valid=1, row0_ideal=913.57, error_pct=1.116
    convert_full fs_high: rows=1, row0_code=956, row0_valid=1, row0_ideal=956.51, error_pct=0.049
    convert_full slow_cold_passives_fast: rows=1, row0_code=908, row0_valid=1, row0_ideal=893.68, error_pct=1.399
    convert_full fast_hot_passives_slow: rows=1, row0_code=963, row0_valid=1, row0_ideal=974.69, error_pct=1.141
    linearity slow_hot_high: tdis1=1.0201e-06, tdis2=6.5601e-06, tsig=6.7521e-07..4.8779e-06, trst=7.0038e-07..7.0043e-07, tcross=1.6086e-06..5.811e-06, tdecide=1.6953e-06..5.898e-06, comparator_delay_ns=87.048, inl_lsb=0.2122, gain_ns_per_lsb=4.1042
    linearity fast_cold_low: tdis1=1.0201e-06, tdis2=6.5601e-06, tsig=5.6967e-07..4.7939e-06, trst=5.8385e-07..5.8388e-07, tcross=1.5104e-06..5.7343e-06, tdecide=1.5898e-06..5.814e-06, comparator_delay_ns=79.752, inl_lsb=0.9672, gain_ns_per_lsb=4.1252
    linearity sf_low: tdis1=1.0201e-06, tdis2=6.5601e-06, tsig=5.8793e-07..4.7921e-06, trst=5.9022e-07..5.9028e-07, tcross=1.5243e-06..5.7282e-06, tdecide=1.6081e-06..5.8122e-06, comparator_delay_ns=84.046, inl_lsb=0.3629, gain_ns_per_lsb=4.1056
    linearity sf_high: tdis1=1.0201e-06, tdis2=6.5601e-06..6.5601e-06, tsig=6.6676e-07..4.8704e-06, trst=7.0074e-07..7.0076e-07, tcross=1.6046e-06..5.8079e-06, tdecide=1.6869e-06..5.8905e-06, comparator_delay_ns=82.689, inl_lsb=0.1835, gain_ns_per_lsb=4.1051
    linearity fs_low: tdis1=1.0201e-06, tdis2=6.5601e-06, tsig=5.7753e-07..4.7801e-06, trst=5.8644e-07..5.8656e-07, tcross=1.5158e-06..5.7181e-06, tdecide=1.5977e-06..5.8002e-06, comparator_delay_ns=82.145, inl_lsb=0.4472, gain_ns_per_lsb=4.104
    linearity fs_high: tdis1=1.0201e-06, tdis2=6.5601e-06..6.5601e-06, tsig=6.5655e-07..4.8537e-06, trst=6.969e-07..6.9697e-07, tcross=1.5956e-06..5.7925e-06, tdecide=1.6767e-06..5.8738e-06, comparator_delay_ns=81.371, inl_lsb=0.1977, gain_ns_per_lsb=4.0987
    linearity slow_cold_passives_fast: tdis1=1.0201e-06, tdis2=6.5601e-06, tsig=5.6242e-07..4.7867e-06, trst=5.8622e-07..5.8639e-07, tcross=1.5065e-06..5.7306e-06, tdecide=1.5826e-06..5.8069e-06, comparator_delay_ns=76.276, inl_lsb=0.4735, gain_ns_per_lsb=4.1252
    linearity fast_hot_passives_slow: tdis1=1.0201e-06, tdis2=6.5601e-06, tsig=6.7708e-07..4.8319e-06, trst=6.9231e-07..6.9234e-07, tcross=1.6105e-06..5.765e-06, tdecide=1.6972e-06..5.852e-06, comparator_delay_ns=87.034, inl_lsb=0.0952, gain_ns_per_lsb=4.0575
    startup slow_hot_high: settle_dis=0.00018372, settle_dis_us=183.72, settle_load=0.00016225, settle_load_us=162.25, settle_tail=0.00016106, settle_tail_us=161.06, settle_vc1=0.00013752, settle_vc1_us=137.52, settle_vc2=0.00014211, settle_vc2_us=142.11, settle_fine=0.00030608, full_scale_settled_us=306.08, settled=1
    startup fast_cold_low: settle_dis=0.00017744, settle_dis_us=177.44, settle_load=0.00015089, settle_load_us=150.89, settle_tail=0.00014838, settle_tail_us=148.38, settle_vc1=0.00012881, settle_vc1_us=128.81, settle_vc2=0.0001335, settle_vc2_us=133.5, settle_fine=0.00029233, full_scale_settled_us=292.33, settled=1
    startup sf_low: settle_dis=0.00018042, settle_dis_us=180.42, settle_load=0.00015736, settle_load_us=157.36, settle_tail=0.00015561, settle_tail_us=155.61, settle_vc1=0.0001319, settle_vc1_us=131.9, settle_vc2=0.0001373, settle_vc2_us=137.31, settle_fine=0.00029724, full_scale_settled_us=297.24, settled=1
    startup sf_high: settle_dis=0.00018031, settle_dis_us=180.31, settle_load=0.0001573, settle_load_us=157.3, settle_tail=0.00015556, settle_tail_us=155.56, settle_vc1=0.000132, settle_vc1_us=132, settle_vc2=0.00013779, settle_vc2_us=137.79, settle_fine=0.00029712, full_scale_settled_us=297.12, settled=1
    startup fs_low: settle_dis=0.00017863, settle_dis_us=178.63, settle_load=0.00015383, settle_load_us=153.83, settle_tail=0.00015195, settle_tail_us=151.95, settle_vc1=0.0001317, settle_vc1_us=131.7, settle_vc2=0.00013537, settle_vc2_us=135.37, settle_fine=0.00029615, full_scale_settled_us=296.15, settled=1
    startup fs_high: settle_dis=0.00017852, settle_dis_us=178.52, settle_load=0.00015381, settle_load_us=153.81, settle_tail=0.00015194, settle_tail_us=151.94, settle_vc1=0.00013177, settle_vc1_us=131.77, settle_vc2=0.00013563, settle_vc2_us=135.63, settle_fine=0.00029604, full_scale_settled_us=296.04, settled=1
    startup slow_cold_passives_fast: settle_dis=0.0001754, settle_dis_us=175.4, settle_load=0.00015642, settle_load_us=156.42, settle_tail=0.00015453, settle_tail_us=154.53, settle_vc1=0.00012839, settle_vc1_us=128.39, settle_vc2=0.00013443, settle_vc2_us=134.43, settle_fine=0.00028151, full_scale_settled_us=281.51, settled=1
    startup fast_hot_passives_slow: settle_dis=0.00018717, settle_dis_us=187.17, settle_load=0.00015835, settle_load_us=158.34, settle_tail=0.00015658, settle_tail_us=156.58, settle_vc1=0.0001391, settle_vc1_us=139.1, settle_vc2=0.00013865, settle_vc2_us=138.65, settle_fine=0.00031851, full_scale_settled_us=318.51, settled=1
    stability slow_hot_high: fu_conv=1.2872e+06, ph_conv=-97.563, phase_margin_conv_deg=82.437, unity_conv_hz=1.2872e+06, fu_az=1.4163e+06, ph_az=-115.09, phase_margin_az_deg=64.912, unity_az_hz=1.4163e+06, phase_margin_deg=64.912
    stability fast_cold_low: fu_conv=1.7571e+06, ph_conv=-96.696, phase_margin_conv_deg=83.304, unity_conv_hz=1.7571e+06, fu_az=1.91e+06, ph_az=-115.13, phase_margin_az_deg=64.875, unity_az_hz=1.91e+06, phase_margin_deg=64.875
    stability sf_low: fu_conv=1.4372e+06, ph_conv=-97.118, phase_margin_conv_deg=82.882, unity_conv_hz=1.4372e+06, fu_az=1.5725e+06, ph_az=-115.06, phase_margin_az_deg=64.935, unity_az_hz=1.5725e+06, phase_margin_deg=64.935
    stability sf_high: fu_conv=1.5771e+06, ph_conv=-97.103, phase_margin_conv_deg=82.897, unity_conv_hz=1.5771e+06, fu_az=1.7387e+06, ph_az=-115.04, phase_margin_az_deg=64.957, unity_az_hz=1.7388e+06, phase_margin_deg=64.957
    stability fs_low: fu_conv=1.4372e+06, ph_conv=-97.167, phase_margin_conv_deg=82.833, unity_conv_hz=1.4372e+06, fu_az=1.5411e+06, ph_az=-115.34, phase_margin_az_deg=64.656, unity_az_hz=1.541e+06, phase_margin_deg=64.656
    stability fs_high: fu_conv=1.5856e+06, ph_conv=-97.181, phase_margin_conv_deg=82.819, unity_conv_hz=1.5856e+06, fu_az=1.7283e+06, ph_az=-115.13, phase_margin_az_deg=64.867, unity_az_hz=1.7283e+06, phase_margin_deg=64.867
    stability slow_cold_passives_fast: fu_conv=1.7028e+06, ph_conv=-96.994, phase_margin_conv_deg=83.006, unity_conv_hz=1.7028e+06, fu_az=1.712e+06, ph_az=-116.28, phase_margin_az_deg=63.724, unity_az_hz=1.712e+06, phase_margin_deg=63.724
    stability fast_hot_passives_slow: fu_conv=1.2977e+06, ph_conv=-94, phase_margin_conv_deg=86, unity_conv_hz=1.2977e+06, fu_az=1.445e+06, ph_az=-114.9, phase_margin_az_deg=65.1, unity_az_hz=1.445e+06, phase_margin_deg=65.1
    noise slow_hot_high: sampling_uv=300.39, column_uv=256.92, sink_uv=176.65, reference_uv=168.82, decision_uv=130.64, dark_uv=427.1, full_scale_uv=482.72, comparator_enbw_mhz=4.144, filter_corner_hz=12589, rppd_noise_ratio=1.011, total_uv=482.72
    noise fast_cold_low: sampling_uv=237, column_uv=203.04, sink_uv=181.95, reference_uv=179.83, decision_uv=90.19, dark_uv=338.16, full_scale_uv=413.48, comparator_enbw_mhz=4.083, filter_corner_hz=11220, rppd_noise_ratio=1.015, total_uv=413.48
    noise sf_low: sampling_uv=266.84, column_uv=228.14, sink_uv=169.02, reference_uv=173.15, decision_uv=108.33, dark_uv=378.61, full_scale_uv=439.93, comparator_enbw_mhz=4.042, filter_corner_hz=12589, rppd_noise_ratio=1.013, total_uv=439.93
    noise sf_high: sampling_uv=272.34, column_uv=234.28, sink_uv=169.05, reference_uv=173.16, decision_uv=103.51, dark_uv=384.87, full_scale_uv=445.34, comparator_enbw_mhz=4.17, filter_corner_hz=12589, rppd_noise_ratio=1.013, total_uv=445.34
    noise fs_low: sampling_uv=264.53, column_uv=225.84, sink_uv=170.01, reference_uv=176.2, decision_uv=110.63, dark_uv=376.44, full_scale_uv=439.51, comparator_enbw_mhz=4.076, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=439.51
    noise fs_high: sampling_uv=269.75, column_uv=231.54, sink_uv=170.02, reference_uv=176.21, decision_uv=106.33, dark_uv=382.32, full_scale_uv=444.56, comparator_enbw_mhz=4.206, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=444.56
    noise slow_cold_passives_fast: sampling_uv=239.26, column_uv=205.77, sink_uv=171.35, reference_uv=179.64, decision_uv=99.33, dark_uv=343.75, full_scale_uv=413.63, comparator_enbw_mhz=4.671, filter_corner_hz=14125, rppd_noise_ratio=1.014, total_uv=413.63
    noise fast_hot_passives_slow: sampling_uv=291.62, column_uv=248.85, sink_uv=167.69, reference_uv=166.1, decision_uv=123.43, dark_uv=412.78, full_scale_uv=466.81, comparator_enbw_mhz=3.704, filter_corner_hz=10000, rppd_noise_ratio=1.012, total_uv=466.81
    pixel_transfer slow_hot_high: pd_reset=3.7066, col_reset=2.3216, pd_low=2.752, slope_worst=0.82329, pd_reset_v=3.7066, feedthrough_v=0.1066, col_reset_v=2.3216, pd_swing_v=0.95456, slope_min=0.82329
    pixel_transfer fast_cold_low: pd_reset=3.0944, col_reset=1.9223, pd_low=2.1485, slope_worst=0.83585, pd_reset_v=3.0944, feedthrough_v=0.09439, col_reset_v=1.9223, pd_swing_v=0.94593, slope_min=0.83585
    pixel_transfer sf_low: pd_reset=3.0901, col_reset=1.8308, pd_low=2.1315, slope_worst=0.8217, pd_reset_v=3.0901, feedthrough_v=0.09014, col_reset_v=1.8308, pd_swing_v=0.95863, slope_min=0.8217
    pixel_transfer sf_high: pd_reset=3.715, col_reset=2.3651, pd_low=2.767, slope_worst=0.82825, pd_reset_v=3.715, feedthrough_v=0.11496, col_reset_v=2.3651, pd_swing_v=0.94796, slope_min=0.82825
    pixel_transfer fs_low: pd_reset=3.0869, col_reset=1.879, pd_low=2.1347, slope_worst=0.83059, pd_reset_v=3.0869, feedthrough_v=0.08695, col_reset_v=1.879, pd_swing_v=0.95224, slope_min=0.83059
    pixel_transfer fs_high: pd_reset=3.7101, col_reset=2.415, pd_low=2.7681, slope_worst=0.8361, pd_reset_v=3.7101, feedthrough_v=0.11014, col_reset_v=2.415, pd_swing_v=0.94201, slope_min=0.8361
    pixel_transfer slow_cold_passives_fast: pd_reset=3.0817, col_reset=1.8238, pd_low=2.1238, slope_worst=0.82003, pd_reset_v=3.0817, feedthrough_v=0.08166, col_reset_v=1.8238, pd_swing_v=0.95787, slope_min=0.82003
    pixel_transfer fast_hot_passives_slow: pd_reset=3.7162, col_reset=2.4238, pd_low=2.7731, slope_worst=0.83642, pd_reset_v=3.7161, feedthrough_v=0.11615, col_reset_v=2.4238, pd_swing_v=0.94306, slope_min=0.83642
    column_line slow_hot_high: col_s=1.4876..1.7835, col_a=1.4778..1.7852, col_b=1.4776..1.7851, col_r=2.3876..2.3899, csb_s=1.4877..1.7835, csb_b=1.4776..1.7851, pd_s=2.7021..3.0673, pd_a=2.7..3.0677, pd_b=2.6999..3.0677, hold_v=6.8452e-08, icol_max_v=0.81124, settle_mid_mv=1.185, settle_full_mv=7.944, settle_mv=7.944, pd_drift_mv_per_us=1.436, step_mid_v=0.60249, step_full_v=0.9123, signal_mid_v=1.7851, signal_full_v=1.4776
    column_line fast_cold_low: col_s=1.0784..1.3847, col_a=1.0759..1.3852, col_b=1.0757..1.3852, col_r=1.9886..1.991, csb_s=1.0784..1.3847, csb_b=1.0757..1.3852, pd_s=2.0937..2.4604, pd_a=2.0931..2.4605, pd_b=2.0931..2.4605, hold_v=1.0605e-08, icol_max_v=0.75291, settle_mid_mv=0.383, settle_full_mv=2.075, settle_mv=2.075, pd_drift_mv_per_us=0.42333, step_mid_v=0.60334, step_full_v=0.91531, signal_mid_v=1.3852, signal_full_v=1.0757
    column_line sf_low: col_s=0.99363..1.2906, col_a=0.98595..1.2911, col_b=0.98582..1.291, col_r=1.8922..1.8947, csb_s=0.99369..1.2906, csb_b=0.98582..1.291, pd_s=2.0792..2.4447, pd_a=2.0774..2.4448, pd_b=2.0774..2.4448, hold_v=8.6143e-09, icol_max_v=0.79104, settle_mid_mv=0.327, settle_full_mv=6.1201, settle_mv=6.1201, pd_drift_mv_per_us=1.1667, step_mid_v=0.60117, step_full_v=0.90892, signal_mid_v=1.291, signal_full_v=0.98582
    column_line sf_high: col_s=1.5274..1.832, col_a=1.5225..1.8332, col_b=1.5224..1.8331, col_r=2.4361..2.4383, csb_s=1.5274..1.832, csb_b=1.5224..1.8331, pd_s=2.7178..3.0854, pd_a=2.7167..3.0857, pd_b=2.7167..3.0857, hold_v=2.6025e-08, icol_max_v=0.85811, settle_mid_mv=0.847, settle_full_mv=3.933, settle_mv=3.933, pd_drift_mv_per_us=0.756, step_mid_v=0.60306, step_full_v=0.9159, signal_mid_v=1.8331, signal_full_v=1.5224
    column_line fs_low: col_s=1.038..1.338, col_a=1.0318..1.3383, col_b=1.0316..1.3383, col_r=1.9428..1.9446, csb_s=1.038..1.338, csb_b=1.0316..1.3383, pd_s=2.0796..2.4447, pd_a=2.0781..2.4448, pd_b=2.0781..2.4448, hold_v=1.2495e-08, icol_max_v=0.7259, settle_mid_mv=0.196, settle_full_mv=4.933, settle_mv=4.933, pd_drift_mv_per_us=0.97933, step_mid_v=0.60457, step_full_v=0.91301, signal_mid_v=1.3383, signal_full_v=1.0316
    column_line fs_high: col_s=1.5735..1.8805, col_a=1.5695..1.8815, col_b=1.5693..1.8814, col_r=2.4927..2.4953, csb_s=1.5735..1.8805, csb_b=1.5693..1.8814, pd_s=2.7155..3.0828, pd_a=2.7146..3.083, pd_b=2.7145..3.083, hold_v=1.5797e-08, icol_max_v=0.79999, settle_mid_mv=0.634, settle_full_mv=3.251, settle_mv=3.251, pd_drift_mv_per_us=0.65267, step_mid_v=0.6113, step_full_v=0.92605, signal_mid_v=1.8814, signal_full_v=1.5693
    column_line slow_cold_passives_fast: col_s=0.98766..1.2867, col_a=0.98247..1.2883, col_b=0.98232..1.288, col_r=1.8805..1.8825, csb_s=0.9877..1.2867, csb_b=0.98232..1.288, pd_s=2.075..2.4411, pd_a=2.0739..2.4415, pd_b=2.0739..2.4414, hold_v=1.9622e-11, icol_max_v=0.84469, settle_mid_mv=0.997, settle_full_mv=4.1948, settle_mv=4.1948, pd_drift_mv_per_us=0.78533, step_mid_v=0.59253, step_full_v=0.90013, signal_mid_v=1.288, signal_full_v=0.98232
    column_line fast_hot_passives_slow: col_s=1.5528..1.8521, col_a=1.5474..1.8536, col_b=1.5475..1.8538, col_r=2.4392..2.4401, csb_s=1.5529..1.8521, csb_b=1.5475..1.8538, pd_s=2.6838..3.0443, pd_a=2.6832..3.0453, pd_b=2.6836..3.0457, hold_v=1.4732e-06, icol_max_v=0.7744, settle_mid_mv=0.83816, settle_full_mv=5.2052, settle_mv=5.2052, pd_drift_mv_per_us=0.92133, step_mid_v=0.58536, step_full_v=0.89258, signal_mid_v=1.8538, signal_full_v=1.5475

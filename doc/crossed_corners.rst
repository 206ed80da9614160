Crossed corners
===============

Written by ``scripts/crossed_corners.py`` (``make crossed``) from ``signoff sim corners/crossed.toml pixel_transfer column_line stability startup noise linearity convert_full --corner slow_hot_high,fast_cold_low,sf_low,sf_high,fs_low,fs_high,slow_cold_passives_fast,fast_hot_passives_slow -j 6 --out build/crossed``,
the extracted core where core or column is instantiated. The corners are those of
``corners/crossed.toml``. Do not edit by hand.

Verdicts
--------

::

    conversion_full_well: met on the schematic: 2.903 % FS (at most 5) at slow_hot_high; 8 values from 1.134 to 2.903
    linearity: met on the schematic: 0.3473 LSB (at most 1) at fs_low; 8 values from 0.0875 to 0.3473
    startup: met on the schematic: 1 (at least 1) at slow_hot_high; 8 values from 1 to 1
    stability: met on the schematic: 63.7238 deg (at least 60) at slow_cold_passives_fast; 8 values from 63.724 to 65.1
    noise: missed on the schematic: 400.62 uV rms (at most 400) at slow_hot_high; 8 values from 355.56 to 400.62, 1 outside
    pixel_transfer: met on the schematic: 0.820034 (at least 0.8) at slow_cold_passives_fast; 8 values from 0.82003 to 0.83642
    column_settling: missed on the schematic: 2.725 mV (at most 0.39) at slow_hot_high; 8 values from 0.334 to 2.725, 6 outside

Figures
-------

::

    convert_full slow_hot_high: rows=1, row0_code=970, row0_valid=1, row0_ideal=940.28, error_pct=2.903
    convert_full fast_cold_low: rows=1, row0_code=950, row0_valid=1, row0_ideal=924.27, error_pct=2.512
    convert_full sf_low: rows=1, row0_code=936, row0_valid=1, row0_ideal=909.67, error_pct=2.571
    convert_full sf_high: rows=1, row0_code=979, row0_valid=1, row0_ideal=952.9, error_pct=2.549
    convert_full fs_low: rows=1, row0_code=937, row0_valid=1, row0_ideal=912.42, error_pct=2.4
    convert_full fs_high: rows=1, row0_code=977, row0_valid=1, row0_ideal=954.21, error_pct=2.226
    convert_full slow_cold_passives_fast: rows=1, row0_code=921, row0_valid=1, row0_ideal=892.81, error_pct=2.752
    convert_full fast_hot_passives_slow: rows=1, row0_code=984, row0_valid=1, row0_ideal=972.39, error_pct=1.134
    linearity slow_hot_high: tdis1=1.0201e-06, tdis2=6.5601e-06, tsig=7.8276e-07..4.9547e-06, trst=7.4145e-07..7.4147e-07, tcross=1.7145e-06..5.8865e-06, tdecide=1.8029e-06..5.9749e-06, comparator_delay_ns=88.446, inl_lsb=0.1991, gain_ns_per_lsb=4.0742
    linearity fast_cold_low: tdis1=1.0201e-06, tdis2=6.5601e-06..6.5601e-06, tsig=6.6352e-07..4.8485e-06, trst=6.226e-07..6.2268e-07, tcross=1.6027e-06..5.7876e-06, tdecide=1.6837e-06..5.8686e-06, comparator_delay_ns=81.113, inl_lsb=0.2055, gain_ns_per_lsb=4.0869
    linearity sf_low: tdis1=1.0201e-06, tdis2=6.5601e-06..6.5601e-06, tsig=6.7523e-07..4.8461e-06, trst=6.2429e-07..6.2435e-07, tcross=1.6099e-06..5.7807e-06, tdecide=1.6954e-06..5.8662e-06, comparator_delay_ns=85.556, inl_lsb=0.2578, gain_ns_per_lsb=4.0731
    linearity sf_high: tdis1=1.0201e-06, tdis2=6.5601e-06..6.5601e-06, tsig=7.7454e-07..4.9494e-06, trst=7.422e-07..7.4234e-07, tcross=1.7109e-06..5.8857e-06, tdecide=1.7947e-06..5.9696e-06, comparator_delay_ns=83.9, inl_lsb=0.1416, gain_ns_per_lsb=4.077
    linearity fs_low: tdis1=1.0201e-06, tdis2=6.5601e-06..6.5601e-06, tsig=6.6627e-07..4.8356e-06, trst=6.2063e-07..6.2078e-07, tcross=1.6028e-06..5.7722e-06, tdecide=1.6864e-06..5.8558e-06, comparator_delay_ns=83.715, inl_lsb=0.3473, gain_ns_per_lsb=4.0717
    linearity fs_high: tdis1=1.0201e-06, tdis2=6.5601e-06..6.5601e-06, tsig=7.6465e-07..4.9349e-06, trst=7.3833e-07..7.3837e-07, tcross=1.7022e-06..5.8725e-06, tdecide=1.7848e-06..5.9551e-06, comparator_delay_ns=82.63, inl_lsb=0.173, gain_ns_per_lsb=4.0725
    linearity slow_cold_passives_fast: tdis1=1.0201e-06..1.0201e-06, tdis2=6.5601e-06, tsig=6.614e-07..4.8496e-06, trst=6.2513e-07..6.2552e-07, tcross=1.6035e-06..5.7917e-06, tdecide=1.6815e-06..5.8697e-06, comparator_delay_ns=78.125, inl_lsb=0.3218, gain_ns_per_lsb=4.0896
    linearity fast_hot_passives_slow: tdis1=1.0201e-06, tdis2=6.5601e-06..6.5601e-06, tsig=7.7433e-07..4.9052e-06, trst=7.2903e-07..7.2908e-07, tcross=1.7064e-06..5.8372e-06, tdecide=1.7945e-06..5.9253e-06, comparator_delay_ns=88.086, inl_lsb=0.0875, gain_ns_per_lsb=4.034
    startup slow_hot_high: settle_dis=0.00019192, settle_dis_us=191.92, settle_load=0.00017, settle_load_us=170, settle_tail=0.00016877, settle_tail_us=168.77, settle_vc1=0.0001461, settle_vc1_us=146.1, settle_vc2=0.00015093, settle_vc2_us=150.93, settle_fine=0.00031846, full_scale_settled_us=318.46, settled=1
    startup fast_cold_low: settle_dis=0.00018445, settle_dis_us=184.45, settle_load=0.00015738, settle_load_us=157.38, settle_tail=0.00015479, settle_tail_us=154.79, settle_vc1=0.00013616, settle_vc1_us=136.16, settle_vc2=0.000141, settle_vc2_us=141, settle_fine=0.00030271, full_scale_settled_us=302.71, settled=1
    startup sf_low: settle_dis=0.00018809, settle_dis_us=188.09, settle_load=0.00016454, settle_load_us=164.54, settle_tail=0.00016273, settle_tail_us=162.74, settle_vc1=0.00013989, settle_vc1_us=139.89, settle_vc2=0.00014551, settle_vc2_us=145.51, settle_fine=0.00030866, full_scale_settled_us=308.66, settled=1
    startup sf_high: settle_dis=0.00018808, settle_dis_us=188.08, settle_load=0.0001646, settle_load_us=164.59, settle_tail=0.00016279, settle_tail_us=162.79, settle_vc1=0.0001401, settle_vc1_us=140.1, settle_vc2=0.00014611, settle_vc2_us=146.11, settle_fine=0.00030865, full_scale_settled_us=308.65, settled=1
    startup fs_low: settle_dis=0.00018601, settle_dis_us=186.01, settle_load=0.00016069, settle_load_us=160.69, settle_tail=0.00015876, settle_tail_us=158.76, settle_vc1=0.00013933, settle_vc1_us=139.32, settle_vc2=0.00014317, settle_vc2_us=143.17, settle_fine=0.00030722, full_scale_settled_us=307.22, settled=1
    startup fs_high: settle_dis=0.00018601, settle_dis_us=186.01, settle_load=0.00016078, settle_load_us=160.78, settle_tail=0.00015885, settle_tail_us=158.85, settle_vc1=0.0001395, settle_vc1_us=139.5, settle_vc2=0.00014354, settle_vc2_us=143.54, settle_fine=0.00030722, full_scale_settled_us=307.22, settled=1
    startup slow_cold_passives_fast: settle_dis=0.00018347, settle_dis_us=183.47, settle_load=0.00016409, settle_load_us=164.09, settle_tail=0.00016213, settle_tail_us=162.13, settle_vc1=0.0001366, settle_vc1_us=136.6, settle_vc2=0.00014287, settle_vc2_us=142.87, settle_fine=0.00029319, full_scale_settled_us=293.19, settled=1
    startup fast_hot_passives_slow: settle_dis=0.00019444, settle_dis_us=194.44, settle_load=0.00016504, settle_load_us=165.04, settle_tail=0.00016321, settle_tail_us=163.22, settle_vc1=0.00014664, settle_vc1_us=146.64, settle_vc2=0.00014627, settle_vc2_us=146.27, settle_fine=0.00032972, full_scale_settled_us=329.72, settled=1
    stability slow_hot_high: fu_conv=1.2872e+06, ph_conv=-97.563, phase_margin_conv_deg=82.437, unity_conv_hz=1.2872e+06, fu_az=1.4163e+06, ph_az=-115.09, phase_margin_az_deg=64.912, unity_az_hz=1.4163e+06, phase_margin_deg=64.912
    stability fast_cold_low: fu_conv=1.7571e+06, ph_conv=-96.696, phase_margin_conv_deg=83.304, unity_conv_hz=1.7571e+06, fu_az=1.91e+06, ph_az=-115.13, phase_margin_az_deg=64.875, unity_az_hz=1.91e+06, phase_margin_deg=64.875
    stability sf_low: fu_conv=1.4372e+06, ph_conv=-97.118, phase_margin_conv_deg=82.882, unity_conv_hz=1.4372e+06, fu_az=1.5725e+06, ph_az=-115.06, phase_margin_az_deg=64.935, unity_az_hz=1.5725e+06, phase_margin_deg=64.935
    stability sf_high: fu_conv=1.5771e+06, ph_conv=-97.103, phase_margin_conv_deg=82.897, unity_conv_hz=1.5771e+06, fu_az=1.7387e+06, ph_az=-115.04, phase_margin_az_deg=64.957, unity_az_hz=1.7388e+06, phase_margin_deg=64.957
    stability fs_low: fu_conv=1.4372e+06, ph_conv=-97.167, phase_margin_conv_deg=82.833, unity_conv_hz=1.4372e+06, fu_az=1.5411e+06, ph_az=-115.34, phase_margin_az_deg=64.656, unity_az_hz=1.541e+06, phase_margin_deg=64.656
    stability fs_high: fu_conv=1.5856e+06, ph_conv=-97.181, phase_margin_conv_deg=82.819, unity_conv_hz=1.5856e+06, fu_az=1.7283e+06, ph_az=-115.13, phase_margin_az_deg=64.867, unity_az_hz=1.7283e+06, phase_margin_deg=64.867
    stability slow_cold_passives_fast: fu_conv=1.7028e+06, ph_conv=-96.994, phase_margin_conv_deg=83.006, unity_conv_hz=1.7028e+06, fu_az=1.712e+06, ph_az=-116.28, phase_margin_az_deg=63.724, unity_az_hz=1.712e+06, phase_margin_deg=63.724
    stability fast_hot_passives_slow: fu_conv=1.2977e+06, ph_conv=-94, phase_margin_conv_deg=86, unity_conv_hz=1.2977e+06, fu_az=1.445e+06, ph_az=-114.9, phase_margin_az_deg=65.1, unity_az_hz=1.445e+06, phase_margin_deg=65.1
    noise slow_hot_high: sampling_uv=132.76, column_uv=257.09, sink_uv=176.65, reference_uv=168.82, decision_uv=130.64, dark_uv=331.5, full_scale_uv=400.62, comparator_enbw_mhz=4.144, filter_corner_hz=12589, rppd_noise_ratio=1.011, total_uv=400.62
    noise fast_cold_low: sampling_uv=108.81, column_uv=203.16, sink_uv=181.95, reference_uv=179.83, decision_uv=90.19, dark_uv=264.72, full_scale_uv=355.94, comparator_enbw_mhz=4.083, filter_corner_hz=11220, rppd_noise_ratio=1.015, total_uv=355.94
    noise sf_low: sampling_uv=119.32, column_uv=228.29, sink_uv=169.02, reference_uv=173.15, decision_uv=108.33, dark_uv=294.01, full_scale_uv=369.65, comparator_enbw_mhz=4.042, filter_corner_hz=12589, rppd_noise_ratio=1.013, total_uv=369.65
    noise sf_high: sampling_uv=121.09, column_uv=234.43, sink_uv=169.05, reference_uv=173.16, decision_uv=103.51, dark_uv=297.81, full_scale_uv=372.68, comparator_enbw_mhz=4.17, filter_corner_hz=12589, rppd_noise_ratio=1.013, total_uv=372.68
    noise fs_low: sampling_uv=119.81, column_uv=225.99, sink_uv=170.01, reference_uv=176.2, decision_uv=110.63, dark_uv=293.52, full_scale_uv=370.96, comparator_enbw_mhz=4.076, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=370.96
    noise fs_high: sampling_uv=121.09, column_uv=231.69, sink_uv=170.02, reference_uv=176.21, decision_uv=106.33, dark_uv=296.88, full_scale_uv=373.64, comparator_enbw_mhz=4.206, filter_corner_hz=11220, rppd_noise_ratio=1.013, total_uv=373.64
    noise slow_cold_passives_fast: sampling_uv=111.91, column_uv=205.91, sink_uv=171.35, reference_uv=179.64, decision_uv=99.33, dark_uv=271.11, full_scale_uv=355.56, comparator_enbw_mhz=4.671, filter_corner_hz=14125, rppd_noise_ratio=1.014, total_uv=355.56
    noise fast_hot_passives_slow: sampling_uv=129.65, column_uv=248.99, sink_uv=167.69, reference_uv=166.1, decision_uv=123.43, dark_uv=319.73, full_scale_uv=386.97, comparator_enbw_mhz=3.704, filter_corner_hz=10000, rppd_noise_ratio=1.012, total_uv=386.97
    pixel_transfer slow_hot_high: pd_reset=3.7066, col_reset=2.3216, pd_low=2.7521, slope_worst=0.82329, pd_reset_v=3.7066, feedthrough_v=0.10661, col_reset_v=2.3216, pd_swing_v=0.95455, slope_min=0.82329
    pixel_transfer fast_cold_low: pd_reset=3.0944, col_reset=1.9224, pd_low=2.1485, slope_worst=0.83585, pd_reset_v=3.0944, feedthrough_v=0.09441, col_reset_v=1.9224, pd_swing_v=0.94593, slope_min=0.83585
    pixel_transfer sf_low: pd_reset=3.0901, col_reset=1.8308, pd_low=2.1315, slope_worst=0.8217, pd_reset_v=3.0901, feedthrough_v=0.09015, col_reset_v=1.8308, pd_swing_v=0.95863, slope_min=0.8217
    pixel_transfer sf_high: pd_reset=3.715, col_reset=2.3651, pd_low=2.767, slope_worst=0.82825, pd_reset_v=3.715, feedthrough_v=0.11498, col_reset_v=2.3651, pd_swing_v=0.94795, slope_min=0.82825
    pixel_transfer fs_low: pd_reset=3.087, col_reset=1.879, pd_low=2.1347, slope_worst=0.83059, pd_reset_v=3.087, feedthrough_v=0.08696, col_reset_v=1.879, pd_swing_v=0.95225, slope_min=0.83059
    pixel_transfer fs_high: pd_reset=3.7102, col_reset=2.4151, pd_low=2.7682, slope_worst=0.8361, pd_reset_v=3.7102, feedthrough_v=0.11016, col_reset_v=2.415, pd_swing_v=0.94201, slope_min=0.8361
    pixel_transfer slow_cold_passives_fast: pd_reset=3.0817, col_reset=1.8238, pd_low=2.1238, slope_worst=0.82003, pd_reset_v=3.0817, feedthrough_v=0.08167, col_reset_v=1.8238, pd_swing_v=0.95788, slope_min=0.82003
    pixel_transfer fast_hot_passives_slow: pd_reset=3.7161, col_reset=2.4238, pd_low=2.7731, slope_worst=0.83642, pd_reset_v=3.7161, feedthrough_v=0.11615, col_reset_v=2.4238, pd_swing_v=0.94306, slope_min=0.83642
    column_line slow_hot_high: iref_start=0.85332, iref_end=0.85347, col_s=1.4771..1.7826, col_a=1.4779..1.7861, col_b=1.478..1.7861, col_r=2.3892..2.3913, csb_s=1.4771..1.7825, csb_b=1.478..1.7861, pd_s=2.6997..3.0671, pd_a=2.7..3.0679, pd_b=2.7..3.068, hold_v=0.0020916, icol_max_v=0.82138, settle_mid_mv=2.725, settle_full_mv=0.599, settle_mv=2.725, pd_drift_mv_per_us=0.58467, step_mid_v=0.6031, step_full_v=0.9133, signal_mid_v=1.7861, signal_full_v=1.478
    column_line fast_cold_low: iref_start=0.80376, iref_end=0.80387, col_s=1.0761..1.3857, col_a=1.0756..1.3857, col_b=1.0757..1.3857, col_r=1.9897..1.9917, csb_s=1.0761..1.3857, csb_b=1.0757..1.3857, pd_s=2.0932..2.4607, pd_a=2.0931..2.4607, pd_b=2.0931..2.4607, hold_v=0.00077959, icol_max_v=0.76817, settle_mid_mv=0.015, settle_full_mv=0.334, settle_mv=0.334, pd_drift_mv_per_us=0.068, step_mid_v=0.60401, step_full_v=0.91606, signal_mid_v=1.3857, signal_full_v=1.0757
    column_line sf_low: iref_start=0.8592, iref_end=0.85932, col_s=0.98638..1.2904, col_a=0.98581..1.2916, col_b=0.98583..1.2917, col_r=1.8932..1.8951, csb_s=0.98639..1.2904, csb_b=0.98583..1.2917, pd_s=2.0775..2.4447, pd_a=2.0774..2.4449, pd_b=2.0774..2.445, hold_v=0.0012329, icol_max_v=0.80064, settle_mid_mv=0.957, settle_full_mv=0.4397, settle_mv=0.957, pd_drift_mv_per_us=0.19333, step_mid_v=0.60156, step_full_v=0.90928, signal_mid_v=1.2917, signal_full_v=0.98583
    column_line sf_high: iref_start=0.8592, iref_end=0.85933, col_s=1.5229..1.8332, col_a=1.5226..1.8341, col_b=1.5227..1.8341, col_r=2.4377..2.4395, csb_s=1.5229..1.8332, csb_b=1.5227..1.8341, pd_s=2.7168..3.0857, pd_a=2.7167..3.0859, pd_b=2.7167..3.0859, hold_v=0.0014011, icol_max_v=0.86149, settle_mid_mv=0.705, settle_full_mv=0.202, settle_mv=0.705, pd_drift_mv_per_us=0.14667, step_mid_v=0.60358, step_full_v=0.91681, signal_mid_v=1.8341, signal_full_v=1.5227
    column_line fs_low: iref_start=0.80682, iref_end=0.80694, col_s=1.0323..1.3383, col_a=1.0316..1.3388, col_b=1.0316..1.3388, col_r=1.9433..1.9455, csb_s=1.0323..1.3383, csb_b=1.0316..1.3388, pd_s=2.0782..2.4448, pd_a=2.0781..2.4449, pd_b=2.0781..2.4449, hold_v=0.0008907, icol_max_v=0.74421, settle_mid_mv=0.451, settle_full_mv=0.521, settle_mv=0.521, pd_drift_mv_per_us=0.10133, step_mid_v=0.60451, step_full_v=0.91385, signal_mid_v=1.3388, signal_full_v=1.0316
    column_line fs_high: iref_start=0.80682, iref_end=0.80696, col_s=1.57..1.8821, col_a=1.5695..1.8824, col_b=1.5695..1.8824, col_r=2.4942..2.4964, csb_s=1.57..1.8821, csb_b=1.5695..1.8824, pd_s=2.7147..3.0831, pd_a=2.7145..3.0832, pd_b=2.7146..3.0832, hold_v=0.0012296, icol_max_v=0.79824, settle_mid_mv=0.244, settle_full_mv=0.342, settle_mv=0.342, pd_drift_mv_per_us=0.066, step_mid_v=0.61185, step_full_v=0.92688, signal_mid_v=1.8824, signal_full_v=1.5695
    column_line slow_cold_passives_fast: iref_start=0.89504, iref_end=0.89512, col_s=0.98299..1.2881, col_a=0.98225..1.2884, col_b=0.98227..1.2885, col_r=1.8814..1.8831, csb_s=0.98299..1.2881, csb_b=0.98227..1.2885, pd_s=2.074..2.4414, pd_a=2.0738..2.4415, pd_b=2.0738..2.4415, hold_v=0.00015085, icol_max_v=0.86117, settle_mid_mv=0.253, settle_full_mv=0.5641, settle_mv=0.5641, pd_drift_mv_per_us=0.106, step_mid_v=0.59292, step_full_v=0.90083, signal_mid_v=1.2885, signal_full_v=0.98227
    column_line fast_hot_passives_slow: iref_start=0.76354, iref_end=0.76368, col_s=1.5467..1.8524, col_a=1.5476..1.8546, col_b=1.5479..1.855, col_r=2.4408..2.4415, csb_s=1.5467..1.8524, csb_b=1.5479..1.855, pd_s=2.6824..3.0444, pd_a=2.6833..3.0456, pd_b=2.6837..3.046, hold_v=0.0021189, icol_max_v=0.73433, settle_mid_mv=1.1385, settle_full_mv=0.07366, settle_mv=1.1385, pd_drift_mv_per_us=1.058, step_mid_v=0.58584, step_full_v=0.89353, signal_mid_v=1.855, signal_full_v=1.5479

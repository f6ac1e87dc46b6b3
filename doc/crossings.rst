Crossings
=========

Each bench run once at the five crossings of the plan that the locked corners leave out, with the corners of crossings/vco.toml: ss_hot (ss, 1.71 V, 85 C, R/C high), ff_hot_low_supply (ff, 1.71 V, 85 C, R/C low), ff_cold (ff, 1.89 V, 0 C, R/C low), ss_cold_cap_low (ss, 1.71 V, 0 C, R/C low) and ff_hot_cap_high (ff, 1.89 V, 85 C, R/C high). The tables are written by ``python3 -m lovat.crossings`` from the run of ``make crossings`` and are not edited by hand. Mismatch samples were not run.

Run: make crossings on eb5d9dc, 2026-12-25.

Rows
----

.. list-table::
   :header-rows: 1

   * - row
     - crossing
     - figure
     - limit
     - result
   * - startup
     - ss_hot
     - 9.14 ns
     - at most 100
     - met
   * - startup
     - ff_hot_low_supply
     - 22.17 ns
     - at most 100
     - met
   * - startup
     - ff_cold
     - 14.81 ns
     - at most 100
     - met
   * - startup
     - ss_cold_cap_low
     - 18 ns
     - at most 100
     - met
   * - startup
     - ff_hot_cap_high
     - 7.83 ns
     - at most 100
     - met
   * - coverage_top
     - ss_hot
     - 2.89812 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_hot_low_supply
     - 2.9543 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_cold
     - 3.00433 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ss_cold_cap_low
     - 2.95018 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_hot_cap_high
     - 2.94292 GHz
     - at least 2.7
     - met
   * - coverage_bottom
     - ss_hot
     - 2.02679 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_hot_low_supply
     - 2.20874 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_cold
     - 2.23576 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ss_cold_cap_low
     - 2.2192 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_hot_cap_high
     - 2.0245 GHz
     - at most 2.3
     - met
   * - overlap_15_16
     - ss_hot
     - 62.9 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_hot_low_supply
     - 68.11 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_cold
     - 69.28 %
     - at least 30
     - met
   * - overlap_15_16
     - ss_cold_cap_low
     - 70.86 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_hot_cap_high
     - 61.01 %
     - at least 30
     - met
   * - amplitude_low
     - ss_hot
     - 0.597 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_hot_low_supply
     - 0.6363 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_cold
     - 0.6633 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ss_cold_cap_low
     - 0.6746 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_hot_cap_high
     - 0.5556 Vppd
     - at least 0.48
     - met
   * - amplitude_high
     - ss_hot
     - 0.6805 Vppd
     - at most 0.72
     - met
   * - amplitude_high
     - ff_hot_low_supply
     - 0.7072 Vppd
     - at most 0.72
     - met
   * - amplitude_high
     - ff_cold
     - 0.7294 Vppd
     - at most 0.72
     - missed
   * - amplitude_high
     - ss_cold_cap_low
     - 0.7449 Vppd
     - at most 0.72
     - missed
   * - amplitude_high
     - ff_hot_cap_high
     - 0.6294 Vppd
     - at most 0.72
     - met
   * - stress
     - ss_hot
     - 1.8844 V
     - at most 2.1
     - met
   * - stress
     - ff_hot_low_supply
     - 1.8869 V
     - at most 2.1
     - met
   * - stress
     - ff_cold
     - 2.0786 V
     - at most 2.1
     - met
   * - stress
     - ss_cold_cap_low
     - 1.8956 V
     - at most 2.1
     - met
   * - stress
     - ff_hot_cap_high
     - 2.0534 V
     - at most 2.1
     - met
   * - power
     - ss_hot
     - 4.943 mW
     - at most 12
     - met
   * - power
     - ff_hot_low_supply
     - 4.56 mW
     - at most 12
     - met
   * - power
     - ff_cold
     - 4.674 mW
     - at most 12
     - met
   * - power
     - ss_cold_cap_low
     - 3.617 mW
     - at most 12
     - met
   * - power
     - ff_hot_cap_high
     - 6.183 mW
     - at most 12
     - met
   * - model_agreement
     - ss_hot
     - 0.236 %
     - at most 0.5
     - met
   * - model_agreement
     - ff_hot_low_supply
     - 0.222 %
     - at most 0.5
     - met
   * - model_agreement
     - ff_cold
     - 0.474 %
     - at most 0.5
     - met
   * - model_agreement
     - ss_cold_cap_low
     - 0.21 %
     - at most 0.5
     - met
   * - model_agreement
     - ff_hot_cap_high
     - 0.264 %
     - at most 0.5
     - met
   * - detector
     - ss_hot amplitude_vppd=0.4
     - 1.91227 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.5
     - 1.12302 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.6
     - 2.01569 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.7
     - 2.03584 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.8
     - 1.69085 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.9
     - 1.20662 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.4
     - 1.17615 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.5
     - 4.15209 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.6
     - 5.08242 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.7
     - 5.18886 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.8
     - 4.95772 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.9
     - 4.60586 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.4
     - 0.455996 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.5
     - 0.694582 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.6
     - 0.553718 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.7
     - 0.0216299 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.8
     - 0.716641 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.9
     - 1.40684 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.4
     - 6.82013 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.5
     - 7.50731 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.6
     - 7.09615 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.7
     - 6.35534 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.8
     - 5.56424 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.9
     - 4.82897 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.4
     - 7.74542 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.5
     - 4.22345 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.6
     - 3.04038 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.7
     - 2.83453 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.8
     - 3.05833 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.9
     - 3.46437 %
     - at most 10
     - met
   * - function_typical
     - ss_hot
     - 0.21392 counts
     - at most 1
     - met
   * - function_typical
     - ff_hot_low_supply
     - 0.01746 counts
     - at most 1
     - met
   * - function_typical
     - ff_cold
     - 0.36268 counts
     - at most 1
     - met
   * - function_typical
     - ss_cold_cap_low
     - 0.16932 counts
     - at most 1
     - met
   * - function_typical
     - ff_hot_cap_high
     - 0.018932 counts
     - at most 1
     - met
   * - function
     - ss_hot
     - 0.21392 counts
     - at most 1
     - met
   * - function
     - ff_hot_low_supply
     - 0.01746 counts
     - at most 1
     - met
   * - function
     - ff_cold
     - 0.36268 counts
     - at most 1
     - met
   * - function
     - ss_cold_cap_low
     - 0.16932 counts
     - at most 1
     - met
   * - function
     - ff_hot_cap_high
     - 0.018932 counts
     - at most 1
     - met
   * - detector_stability
     - ss_hot
     - 80.8248 deg
     - at least 60
     - met
   * - detector_stability
     - ff_hot_low_supply
     - 63.2866 deg
     - at least 60
     - met
   * - detector_stability
     - ff_cold
     - 65.458 deg
     - at least 60
     - met
   * - detector_stability
     - ss_cold_cap_low
     - 60.5613 deg
     - at least 60
     - met
   * - detector_stability
     - ff_hot_cap_high
     - 84.75 deg
     - at least 60
     - met
   * - buffer_startup
     - ss_hot
     - 0.66577 ns
     - at most 100
     - met
   * - buffer_startup
     - ff_hot_low_supply
     - 0 ns
     - at most 100
     - met
   * - buffer_startup
     - ff_cold
     - 0 ns
     - at most 100
     - met
   * - buffer_startup
     - ss_cold_cap_low
     - 0.4915 ns
     - at most 100
     - met
   * - buffer_startup
     - ff_hot_cap_high
     - 0 ns
     - at most 100
     - met
   * - detector_settle
     - ss_hot amplitude_vppd=0.4
     - 83.5728 ns
     - at most 100
     - met
   * - detector_settle
     - ss_hot amplitude_vppd=0.9
     - 97.7828 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_low_supply amplitude_vppd=0.4
     - 37.8428 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_low_supply amplitude_vppd=0.9
     - 61.3928 ns
     - at most 100
     - met
   * - detector_settle
     - ff_cold amplitude_vppd=0.4
     - 36.3728 ns
     - at most 100
     - met
   * - detector_settle
     - ff_cold amplitude_vppd=0.9
     - 56.7628 ns
     - at most 100
     - met
   * - detector_settle
     - ss_cold_cap_low amplitude_vppd=0.4
     - 51.7328 ns
     - at most 100
     - met
   * - detector_settle
     - ss_cold_cap_low amplitude_vppd=0.9
     - 75.0028 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_cap_high amplitude_vppd=0.4
     - 89.8628 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_cap_high amplitude_vppd=0.9
     - 106.553 ns
     - at most 100
     - missed
   * - trim_control_share
     - ss_hot
     - 1.422
     - at least 1.2
     - met
   * - trim_control_share
     - ff_hot_low_supply
     - 1.469
     - at least 1.2
     - met
   * - trim_control_share
     - ff_cold
     - 2.096
     - at least 1.2
     - met
   * - trim_control_share
     - ss_cold_cap_low
     - 1.988
     - at least 1.2
     - met
   * - trim_control_share
     - ff_hot_cap_high
     - 1.601
     - at least 1.2
     - met
   * - trim_bracket
     - ss_hot
     - 28.47 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_hot_low_supply
     - 16.13 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_cold
     - 20.32 MHz
     - at least 0
     - met
   * - trim_bracket
     - ss_cold_cap_low
     - 15.49 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_hot_cap_high
     - 30.37 MHz
     - at least 0
     - met
   * - trim_reach
     - ss_hot
     - 45.12 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_hot_low_supply
     - 34.44 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_cold
     - 50.13 MHz
     - at least 0
     - met
   * - trim_reach
     - ss_cold_cap_low
     - 44.56 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_hot_cap_high
     - 55.34 MHz
     - at least 0
     - met
   * - amp_code_in_hand
     - ss_hot
     - 12
     - at most 13
     - met
   * - amp_code_in_hand
     - ff_hot_low_supply
     - 3
     - at most 13
     - met
   * - amp_code_in_hand
     - ff_cold
     - 0
     - at most 13
     - met
   * - amp_code_in_hand
     - ss_cold_cap_low
     - 1
     - at most 13
     - met
   * - amp_code_in_hand
     - ff_hot_cap_high
     - 10
     - at most 13
     - met

Printed figures
---------------

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figures
   * - buffer_startup
     - ff_cold
     - settle_ns 0, start_ns 8.565, duty_pct 47.74, ck_div_mhz 187.5, ibuf_ua 1204, idiv_ua 116
   * - buffer_startup
     - ff_hot_cap_high
     - settle_ns 0, start_ns 8.58, duty_pct 48.47, ck_div_mhz 187.5, ibuf_ua 1283, idiv_ua 120
   * - buffer_startup
     - ff_hot_low_supply
     - settle_ns 0, start_ns 8.61, duty_pct 48.6, ck_div_mhz 187.5, ibuf_ua 1054, idiv_ua 108.1
   * - buffer_startup
     - ss_cold_cap_low
     - settle_ns 0.4915, start_ns 10.49, duty_pct 51.45, ck_div_mhz 187.5, ibuf_ua 782, idiv_ua 106.4
   * - buffer_startup
     - ss_hot
     - settle_ns 0.6658, start_ns 10.67, duty_pct 52.65, ck_div_mhz 187.5, ibuf_ua 843.1, idiv_ua 110.2
   * - chain
     - ff_cold
     - count 16, count_expected 16.36, f_tank_ghz 2.557, window_ns 102.4, amp_vppd 1.494, det_v 0.5105, supply_ma 3.349, count_error 0.3627
   * - chain
     - ff_hot_cap_high
     - count 15, count_expected 14.98, f_tank_ghz 2.341, window_ns 102.4, amp_vppd 0.5566, det_v 1.872, supply_ma 3.339, count_error 0.01893
   * - chain
     - ff_hot_low_supply
     - count 16, count_expected 15.98, f_tank_ghz 2.497, window_ns 102.4, amp_vppd 0.9944, det_v 0.9525, supply_ma 3.194, count_error 0.01746
   * - chain
     - ss_cold_cap_low
     - count 16, count_expected 16.17, f_tank_ghz 2.526, window_ns 102.4, amp_vppd 1.374, det_v 0.465, supply_ma 2.846, count_error 0.1693
   * - chain
     - ss_hot
     - count 15, count_expected 14.79, f_tank_ghz 2.31, window_ns 102.4, amp_vppd 0.4821, det_v 1.272, supply_ma 2.876, count_error 0.2139
   * - detector
     - ff_cold_amplitude_vppd_0.4
     - det_v 0.259, vppd_read 0.4018, settle_mv 0, supply_ua 226.2, settle_ns 36.37, error_pct 0.456
   * - detector
     - ff_cold_amplitude_vppd_0.5
     - det_v 0.3059, vppd_read 0.4965, settle_mv 0.0001, supply_ua 225.6, settle_ns 34.8, error_pct 0.6946
   * - detector
     - ff_cold_amplitude_vppd_0.6
     - det_v 0.3554, vppd_read 0.5967, settle_mv 0, supply_ua 224.9, settle_ns 51.01, error_pct 0.5537
   * - detector
     - ff_cold_amplitude_vppd_0.7
     - det_v 0.4066, vppd_read 0.7002, settle_mv 0, supply_ua 224.2, settle_ns 53.68, error_pct 0.02163
   * - detector
     - ff_cold_amplitude_vppd_0.8
     - det_v 0.4589, vppd_read 0.8057, settle_mv 0, supply_ua 223.5, settle_ns 55.17, error_pct 0.7166
   * - detector
     - ff_cold_amplitude_vppd_0.9
     - det_v 0.5118, vppd_read 0.9127, settle_mv 0, supply_ua 222.7, settle_ns 56.76, error_pct 1.407
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.4
     - det_v 0.2735, vppd_read 0.431, settle_mv 0.0191, supply_ua 226.4, settle_ns 89.86, error_pct 7.745
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.5
     - det_v 0.3181, vppd_read 0.5211, settle_mv 0.0259, supply_ua 226, settle_ns 95.44, error_pct 4.223
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.6
     - det_v 0.3661, vppd_read 0.6182, settle_mv 0.0324, supply_ua 225.4, settle_ns 99.51, error_pct 3.04
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.7
     - det_v 0.4164, vppd_read 0.7198, settle_mv 0.038, supply_ua 224.9, settle_ns 102.6, error_pct 2.835
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.8
     - det_v 0.4681, vppd_read 0.8245, settle_mv 0.0427, supply_ua 224.3, settle_ns 104.9, error_pct 3.058
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.9
     - det_v 0.5209, vppd_read 0.9312, settle_mv 0.0463, supply_ua 223.8, settle_ns 106.6, error_pct 3.464
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.4
     - det_v 0.2558, vppd_read 0.3953, settle_mv 0.0001, supply_ua 221.7, settle_ns 37.84, error_pct 1.176
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.5
     - det_v 0.2973, vppd_read 0.4792, settle_mv 0, supply_ua 221.2, settle_ns 56.93, error_pct 4.152
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.6
     - det_v 0.342, vppd_read 0.5695, settle_mv 0.0001, supply_ua 220.6, settle_ns 59.51, error_pct 5.082
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.7
     - det_v 0.3886, vppd_read 0.6637, settle_mv 0.0001, supply_ua 220, settle_ns 60.69, error_pct 5.189
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.8
     - det_v 0.4364, vppd_read 0.7603, settle_mv 0.0001, supply_ua 219.3, settle_ns 61.14, error_pct 4.958
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.9
     - det_v 0.485, vppd_read 0.8585, settle_mv 0.0001, supply_ua 218.7, settle_ns 61.39, error_pct 4.606
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.4
     - det_v 0.2446, vppd_read 0.3727, settle_mv 0.0067, supply_ua 211.6, settle_ns 51.73, error_pct 6.82
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.5
     - det_v 0.289, vppd_read 0.4625, settle_mv 0.0098, supply_ua 211.1, settle_ns 54.23, error_pct 7.507
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.6
     - det_v 0.336, vppd_read 0.5574, settle_mv 0.0139, supply_ua 210.5, settle_ns 55.09, error_pct 7.096
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.7
     - det_v 0.3845, vppd_read 0.6555, settle_mv 0.0187, supply_ua 209.9, settle_ns 55.13, error_pct 6.355
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.8
     - det_v 0.434, vppd_read 0.7555, settle_mv 0.0246, supply_ua 209.3, settle_ns 55.29, error_pct 5.564
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.9
     - det_v 0.484, vppd_read 0.8565, settle_mv 0.0316, supply_ua 208.6, settle_ns 75, error_pct 4.829
   * - detector
     - ss_hot_amplitude_vppd_0.4
     - det_v 0.2619, vppd_read 0.4076, settle_mv 0.0041, supply_ua 215.7, settle_ns 83.57, error_pct 1.912
   * - detector
     - ss_hot_amplitude_vppd_0.5
     - det_v 0.3048, vppd_read 0.4944, settle_mv 0.006, supply_ua 215.3, settle_ns 88.44, error_pct 1.123
   * - detector
     - ss_hot_amplitude_vppd_0.6
     - det_v 0.3511, vppd_read 0.5879, settle_mv 0.0078, supply_ua 214.8, settle_ns 92, error_pct 2.016
   * - detector
     - ss_hot_amplitude_vppd_0.7
     - det_v 0.3995, vppd_read 0.6857, settle_mv 0.0093, supply_ua 214.3, settle_ns 94.65, error_pct 2.036
   * - detector
     - ss_hot_amplitude_vppd_0.8
     - det_v 0.4493, vppd_read 0.7865, settle_mv 0.01, supply_ua 213.7, settle_ns 96.53, error_pct 1.691
   * - detector
     - ss_hot_amplitude_vppd_0.9
     - det_v 0.5001, vppd_read 0.8891, settle_mv 0.0099, supply_ua 213.2, settle_ns 97.78, error_pct 1.207
   * - detector_loop
     - ff_cold
     - det_low 0.1894, det_high 0.5626, margin_low 68.68, margin_high 65.46, loop_gain_db 60.6, phase_margin_deg 65.46, unity_gain_mhz 18.18
   * - detector_loop
     - ff_hot_cap_high
     - det_low 0.2095, det_high 0.5801, margin_low 86.96, margin_high 84.75, loop_gain_db 55.87, phase_margin_deg 84.75, unity_gain_mhz 15
   * - detector_loop
     - ff_hot_low_supply
     - det_low 0.1961, det_high 0.5396, margin_low 66.7, margin_high 63.29, loop_gain_db 55.66, phase_margin_deg 63.29, unity_gain_mhz 15.04
   * - detector_loop
     - ss_cold_cap_low
     - det_low 0.1789, det_high 0.5326, margin_low 64.66, margin_high 60.56, loop_gain_db 60.21, phase_margin_deg 60.56, unity_gain_mhz 16.96
   * - detector_loop
     - ss_hot
     - det_low 0.2005, det_high 0.5578, margin_low 82.39, margin_high 80.82, loop_gain_db 55.78, phase_margin_deg 80.82, unity_gain_mhz 13.34
   * - divider_speed
     - ff_cold
     - ck_div_mhz 187.5, ck_mhz 3000, ratio 16, duty_pct 49.07, idd_div_ua 117.3, div_ok 1
   * - divider_speed
     - ff_hot_cap_high
     - ck_div_mhz 187.5, ck_mhz 3000, ratio 16, duty_pct 49.15, idd_div_ua 121.5, div_ok 1
   * - divider_speed
     - ff_hot_low_supply
     - ck_div_mhz 187.5, ck_mhz 3000, ratio 16, duty_pct 49.02, idd_div_ua 109, div_ok 1
   * - divider_speed
     - ss_cold_cap_low
     - ck_div_mhz 187.5, ck_mhz 3000, ratio 16, duty_pct 48.22, idd_div_ua 106.3, div_ok 1
   * - divider_speed
     - ss_hot
     - ck_div_mhz 187.5, ck_mhz 3000, ratio 16, duty_pct 48.41, idd_div_ua 110.2, div_ok 1
   * - trimmed
     - ff_cold
     - temperature_c 0, noise_density_pa 5.645, scan_band_code 21, band_code 17, amp_code 0, count_chosen 1025, det_v 0.3886, det_reading_vppd 0.6962, det_tank_vppd 0.7002, det_error_pct -0.558, model_f_b0_v0p3_ghz 2.995, model_amp_b0_v0p3_vppd 0.5309, model_f_b0_v1p5_ghz 2.834, model_amp_b0_v1p5_vppd 0.4634, model_f_b15_v0p3_ghz 2.6, model_amp_b15_v0p3_vppd 0.7571, model_f_b15_v1p5_ghz 2.492, model_amp_b15_v1p5_vppd 0.6839, model_f_b16_v0p3_ghz 2.569, model_amp_b16_v0p3_vppd 0.6965, model_f_b16_v0p9_ghz 2.522, model_amp_b16_v0p9_vppd 0.674, model_f_b16_v1p5_ghz 2.465, model_amp_b16_v1p5_vppd 0.6443, model_f_b17_v0p3_ghz 2.549, model_amp_b17_v0p3_vppd 0.6868, model_f_b17_v0p9_ghz 2.503, model_amp_b17_v0p9_vppd 0.6642, model_f_b17_v1p5_ghz 2.447, model_amp_b17_v1p5_vppd 0.6345, model_f_b18_v0p9_ghz 2.478, model_amp_b18_v0p9_vppd 0.6498, model_f_b31_v0p3_ghz 2.302, model_amp_b31_v0p3_vppd 0.8107, model_f_b31_v1p5_ghz 2.225, model_amp_b31_v1p5_vppd 0.7506, amplitude_min_vppd 0.6633, amplitude_max_vppd 0.7294, stress_v 2.079, startup_ns 14.81, f_top_ghz 3.004, f_bottom_ghz 2.236, overlap_15_16_pct 69.28, model_error_pct 0.474, model_amp_error_pct 5.85, band_step_mhz 21.97, control_share_of_step 2.096, bracket_margin_mhz 20.32, reach_margin_mhz 50.13, power_mw 4.674
   * - trimmed
     - ff_hot_cap_high
     - temperature_c 85, noise_density_pa 8.842, scan_band_code 10, band_code 10, amp_code 10, count_chosen 1024, det_v 0.3587, det_reading_vppd 0.6005, det_tank_vppd 0.5882, det_error_pct 2.105, det_reading_below_vppd 0.5551, model_f_b0_v0p3_ghz 2.943, model_amp_b0_v0p3_vppd 0.591, model_f_b0_v1p5_ghz 2.777, model_amp_b0_v1p5_vppd 0.4905, model_f_b9_v0p9_ghz 2.534, model_amp_b9_v0p9_vppd 0.6161, model_f_b10_v0p3_ghz 2.564, model_amp_b10_v0p3_vppd 0.63, model_f_b10_v0p9_ghz 2.5, model_amp_b10_v0p9_vppd 0.5905, model_f_b10_v1p5_ghz 2.45, model_amp_b10_v1p5_vppd 0.557, model_f_b11_v0p9_ghz 2.474, model_amp_b11_v0p9_vppd 0.5705, model_f_b15_v0p3_ghz 2.438, model_amp_b15_v0p3_vppd 0.7259, model_f_b15_v1p5_ghz 2.34, model_amp_b15_v1p5_vppd 0.6595, model_f_b16_v0p3_ghz 2.4, model_amp_b16_v0p3_vppd 0.6822, model_f_b16_v1p5_ghz 2.305, model_amp_b16_v1p5_vppd 0.6236, model_f_b31_v0p3_ghz 2.094, model_amp_b31_v0p3_vppd 0.7557, model_f_b31_v1p5_ghz 2.03, model_amp_b31_v1p5_vppd 0.6969, amplitude_min_vppd 0.5556, amplitude_max_vppd 0.6294, stress_v 2.053, startup_ns 7.83, f_top_ghz 2.943, f_bottom_ghz 2.025, overlap_15_16_pct 61.01, model_error_pct 0.264, model_amp_error_pct 0.4, band_step_mhz 30.62, control_share_of_step 1.601, bracket_margin_mhz 30.37, reach_margin_mhz 55.34, power_mw 6.183
   * - trimmed
     - ff_hot_low_supply
     - temperature_c 85, noise_density_pa 7.454, scan_band_code 17, band_code 15, amp_code 3, count_chosen 1024, det_v 0.3637, det_reading_vppd 0.6221, det_tank_vppd 0.6602, det_error_pct -5.767, det_reading_below_vppd 0.5473, model_f_b0_v0p3_ghz 2.952, model_amp_b0_v0p3_vppd 0.4601, model_f_b0_v1p5_ghz 2.798, model_amp_b0_v1p5_vppd 0.3797, model_f_b14_v0p9_ghz 2.517, model_amp_b14_v0p9_vppd 0.6578, model_f_b15_v0p3_ghz 2.568, model_amp_b15_v0p3_vppd 0.6857, model_f_b15_v0p9_ghz 2.5, model_amp_b15_v0p9_vppd 0.6459, model_f_b15_v1p5_ghz 2.465, model_amp_b15_v1p5_vppd 0.6241, model_f_b16_v0p3_ghz 2.535, model_amp_b16_v0p3_vppd 0.645, model_f_b16_v0p9_ghz 2.469, model_amp_b16_v0p9_vppd 0.6046, model_f_b16_v1p5_ghz 2.435, model_amp_b16_v1p5_vppd 0.5826, model_f_b31_v0p3_ghz 2.277, model_amp_b31_v0p3_vppd 0.7541, model_f_b31_v1p5_ghz 2.204, model_amp_b31_v1p5_vppd 0.6929, amplitude_min_vppd 0.6363, amplitude_max_vppd 0.7072, stress_v 1.887, startup_ns 22.17, f_top_ghz 2.954, f_bottom_ghz 2.209, overlap_15_16_pct 68.11, model_error_pct 0.222, model_amp_error_pct 3.04, band_step_mhz 23.36, control_share_of_step 1.469, bracket_margin_mhz 16.13, reach_margin_mhz 34.44, power_mw 4.56
   * - trimmed
     - ss_cold_cap_low
     - temperature_c 0, noise_density_pa 5.718, scan_band_code 18, band_code 16, amp_code 1, count_chosen 1018, det_v 0.3707, det_reading_vppd 0.6586, det_tank_vppd 0.707, det_error_pct -6.836, det_reading_below_vppd 0.5634, model_f_b0_v0p3_ghz 2.944, model_amp_b0_v0p3_vppd 0.5261, model_f_b0_v1p5_ghz 2.779, model_amp_b0_v1p5_vppd 0.4538, model_f_b15_v0p3_ghz 2.58, model_amp_b15_v0p3_vppd 0.7679, model_f_b15_v0p9_ghz 2.517, model_amp_b15_v0p9_vppd 0.7213, model_f_b15_v1p5_ghz 2.466, model_amp_b15_v1p5_vppd 0.6871, model_f_b16_v0p3_ghz 2.546, model_amp_b16_v0p3_vppd 0.7016, model_f_b16_v0p9_ghz 2.486, model_amp_b16_v0p9_vppd 0.6709, model_f_b16_v1p5_ghz 2.437, model_amp_b16_v1p5_vppd 0.6442, model_f_b17_v0p9_ghz 2.468, model_amp_b17_v0p9_vppd 0.6602, model_f_b31_v0p3_ghz 2.301, model_amp_b31_v0p3_vppd 0.8302, model_f_b31_v1p5_ghz 2.218, model_amp_b31_v1p5_vppd 0.766, amplitude_min_vppd 0.6746, amplitude_max_vppd 0.7449, stress_v 1.896, startup_ns 18, f_top_ghz 2.95, f_bottom_ghz 2.219, overlap_15_16_pct 70.86, model_error_pct 0.21, model_amp_error_pct 5.82, band_step_mhz 24.55, control_share_of_step 1.988, bracket_margin_mhz 15.49, reach_margin_mhz 44.56, power_mw 3.617
   * - trimmed
     - ss_hot
     - temperature_c 85, noise_density_pa 8.895, scan_band_code 9, band_code 9, amp_code 12, count_chosen 1026, det_v 0.3637, det_reading_vppd 0.609, det_tank_vppd 0.629, det_error_pct -3.178, det_reading_below_vppd 0.565, model_f_b0_v0p3_ghz 2.902, model_amp_b0_v0p3_vppd 0.599, model_f_b0_v1p5_ghz 2.733, model_amp_b0_v1p5_vppd 0.4917, model_f_b8_v0p9_ghz 2.532, model_amp_b8_v0p9_vppd 0.6514, model_f_b9_v0p3_ghz 2.58, model_amp_b9_v0p3_vppd 0.6765, model_f_b9_v0p9_ghz 2.505, model_amp_b9_v0p9_vppd 0.6308, model_f_b9_v1p5_ghz 2.458, model_amp_b9_v1p5_vppd 0.6003, model_f_b10_v0p9_ghz 2.471, model_amp_b10_v0p9_vppd 0.6047, model_f_b15_v0p3_ghz 2.427, model_amp_b15_v0p3_vppd 0.7647, model_f_b15_v1p5_ghz 2.325, model_amp_b15_v1p5_vppd 0.6841, model_f_b16_v0p3_ghz 2.39, model_amp_b16_v0p3_vppd 0.7129, model_f_b16_v1p5_ghz 2.292, model_amp_b16_v1p5_vppd 0.6476, model_f_b31_v0p3_ghz 2.1, model_amp_b31_v0p3_vppd 0.8051, model_f_b31_v1p5_ghz 2.032, model_amp_b31_v1p5_vppd 0.7433, amplitude_min_vppd 0.597, amplitude_max_vppd 0.6805, stress_v 1.884, startup_ns 9.14, f_top_ghz 2.898, f_bottom_ghz 2.027, overlap_15_16_pct 62.9, model_error_pct 0.236, model_amp_error_pct 0.58, band_step_mhz 31.82, control_share_of_step 1.422, bracket_margin_mhz 28.47, reach_margin_mhz 45.12, power_mw 4.943

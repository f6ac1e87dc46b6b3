Crossings
=========

Each bench run once at the five crossings of the plan that the locked corners leave out, with the corners of crossings/vco.toml: ss_hot (ss, 1.71 V, 85 C, R/C high), ff_hot_low_supply (ff, 1.71 V, 85 C, R/C low), ff_cold (ff, 1.89 V, 0 C, R/C low), ss_cold_cap_low (ss, 1.71 V, 0 C, R/C low) and ff_hot_cap_high (ff, 1.89 V, 85 C, R/C high). The tables are written by ``python3 -m lovat.crossings`` from the run of ``make crossings`` and are not edited by hand. Mismatch samples were not run.

Run: make crossings on 61d10c5, 2026-12-25.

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
     - 10.32 ns
     - at most 100
     - met
   * - startup
     - ff_hot_low_supply
     - 12.11 ns
     - at most 100
     - met
   * - startup
     - ff_cold
     - 12.69 ns
     - at most 100
     - met
   * - startup
     - ss_cold_cap_low
     - 12.19 ns
     - at most 100
     - met
   * - startup
     - ff_hot_cap_high
     - 9.24 ns
     - at most 100
     - met
   * - coverage_top
     - ss_hot
     - 2.91632 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_hot_low_supply
     - 2.97408 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_cold
     - 3.01239 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ss_cold_cap_low
     - 2.96857 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_hot_cap_high
     - 2.95969 GHz
     - at least 2.7
     - met
   * - coverage_bottom
     - ss_hot
     - 2.01558 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_hot_low_supply
     - 2.20648 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_cold
     - 2.22511 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ss_cold_cap_low
     - 2.21232 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_hot_cap_high
     - 2.01713 GHz
     - at most 2.3
     - met
   * - overlap_15_16
     - ss_hot
     - 71.53 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_hot_low_supply
     - 73.88 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_cold
     - 74.07 %
     - at least 30
     - met
   * - overlap_15_16
     - ss_cold_cap_low
     - 76.48 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_hot_cap_high
     - 68.18 %
     - at least 30
     - met
   * - amplitude_low
     - ss_hot
     - 0.6266 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_hot_low_supply
     - 0.6511 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_cold
     - 0.6141 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ss_cold_cap_low
     - 0.706 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_hot_cap_high
     - 0.5925 Vppd
     - at least 0.48
     - met
   * - amplitude_high
     - ss_hot
     - 0.7125 Vppd
     - at most 0.72
     - met
   * - amplitude_high
     - ff_hot_low_supply
     - 0.7229 Vppd
     - at most 0.72
     - missed
   * - amplitude_high
     - ff_cold
     - 0.6765 Vppd
     - at most 0.72
     - met
   * - amplitude_high
     - ss_cold_cap_low
     - 0.7789 Vppd
     - at most 0.72
     - missed
   * - amplitude_high
     - ff_hot_cap_high
     - 0.6689 Vppd
     - at most 0.72
     - met
   * - stress
     - ss_hot
     - 1.8866 V
     - at most 2.1
     - met
   * - stress
     - ff_hot_low_supply
     - 1.8909 V
     - at most 2.1
     - met
   * - stress
     - ff_cold
     - 2.0643 V
     - at most 2.1
     - met
   * - stress
     - ss_cold_cap_low
     - 1.9047 V
     - at most 2.1
     - met
   * - stress
     - ff_hot_cap_high
     - 2.057 V
     - at most 2.1
     - met
   * - power
     - ss_hot
     - 5.038 mW
     - at most 12
     - met
   * - power
     - ff_hot_low_supply
     - 4.567 mW
     - at most 12
     - met
   * - power
     - ff_cold
     - 4.567 mW
     - at most 12
     - met
   * - power
     - ss_cold_cap_low
     - 3.657 mW
     - at most 12
     - met
   * - power
     - ff_hot_cap_high
     - 6.312 mW
     - at most 12
     - met
   * - model_agreement
     - ss_hot
     - 0.201 %
     - at most 0.5
     - met
   * - model_agreement
     - ff_hot_low_supply
     - 0.075 %
     - at most 0.5
     - met
   * - model_agreement
     - ff_cold
     - 0.328 %
     - at most 0.5
     - met
   * - model_agreement
     - ss_cold_cap_low
     - 0.205 %
     - at most 0.5
     - met
   * - model_agreement
     - ff_hot_cap_high
     - 0.176 %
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
     - 0.24859 counts
     - at most 1
     - met
   * - function_typical
     - ff_hot_low_supply
     - 0.041624 counts
     - at most 1
     - met
   * - function_typical
     - ff_cold
     - 0.64967 counts
     - at most 1
     - met
   * - function_typical
     - ss_cold_cap_low
     - 0.13874 counts
     - at most 1
     - met
   * - function_typical
     - ff_hot_cap_high
     - 0.95479 counts
     - at most 1
     - met
   * - function
     - ss_hot
     - 0.24859 counts
     - at most 1
     - met
   * - function
     - ff_hot_low_supply
     - 0.041624 counts
     - at most 1
     - met
   * - function
     - ff_cold
     - 0.64967 counts
     - at most 1
     - met
   * - function
     - ss_cold_cap_low
     - 0.13874 counts
     - at most 1
     - met
   * - function
     - ff_hot_cap_high
     - 0.95479 counts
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
     - 1.425
     - at least 1.2
     - met
   * - trim_control_share
     - ff_hot_low_supply
     - 1.697
     - at least 1.2
     - met
   * - trim_control_share
     - ff_cold
     - 2.1
     - at least 1.2
     - met
   * - trim_control_share
     - ss_cold_cap_low
     - 2.298
     - at least 1.2
     - met
   * - trim_control_share
     - ff_hot_cap_high
     - 1.603
     - at least 1.2
     - met
   * - trim_bracket
     - ss_hot
     - 31.46 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_hot_low_supply
     - 16.99 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_cold
     - 19.73 MHz
     - at least 0
     - met
   * - trim_bracket
     - ss_cold_cap_low
     - 11.21 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_hot_cap_high
     - 26.95 MHz
     - at least 0
     - met
   * - trim_reach
     - ss_hot
     - 42.14 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_hot_low_supply
     - 33.62 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_cold
     - 46.3 MHz
     - at least 0
     - met
   * - trim_reach
     - ss_cold_cap_low
     - 46.73 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_hot_cap_high
     - 51.89 MHz
     - at least 0
     - met
   * - amp_code_in_hand
     - ss_hot
     - 13
     - at most 13
     - met
   * - amp_code_in_hand
     - ff_hot_low_supply
     - 5
     - at most 13
     - met
   * - amp_code_in_hand
     - ff_cold
     - 0
     - at most 13
     - met
   * - amp_code_in_hand
     - ss_cold_cap_low
     - 2
     - at most 13
     - met
   * - amp_code_in_hand
     - ff_hot_cap_high
     - 11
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
     - count 17, count_expected 16.35, f_tank_ghz 2.555, window_ns 102.4, amp_vppd 1.406, det_v 0.4888, supply_ma 3.23, count_error 0.6497
   * - chain
     - ff_hot_cap_high
     - count 14, count_expected 14.96, f_tank_ghz 2.337, window_ns 102.4, amp_vppd 0.5171, det_v 1.872, supply_ma 3.252, count_error 0.9548
   * - chain
     - ff_hot_low_supply
     - count 16, count_expected 15.96, f_tank_ghz 2.494, window_ns 102.4, amp_vppd 0.9317, det_v 0.9498, supply_ma 3.1, count_error 0.04162
   * - chain
     - ss_cold_cap_low
     - count 16, count_expected 16.14, f_tank_ghz 2.522, window_ns 102.4, amp_vppd 1.273, det_v 0.4313, supply_ma 2.72, count_error 0.1387
   * - chain
     - ss_hot
     - count 15, count_expected 14.75, f_tank_ghz 2.305, window_ns 102.4, amp_vppd 0.4363, det_v 1.27, supply_ma 2.774, count_error 0.2486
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
     - temperature_c 0, noise_density_pa 5.645, scan_band_code 20, band_code 17, amp_code 0, count_chosen 1025, det_v 0.3723, det_reading_vppd 0.6431, det_tank_vppd 0.6489, det_error_pct -0.886, model_f_b0_v0p3_ghz 3.002, model_amp_b0_v0p3_vppd 0.6313, model_f_b0_v1p5_ghz 2.841, model_amp_b0_v1p5_vppd 0.5508, model_f_b15_v0p3_ghz 2.596, model_amp_b15_v0p3_vppd 0.6385, model_f_b15_v1p5_ghz 2.488, model_amp_b15_v1p5_vppd 0.5787, model_f_b16_v0p3_ghz 2.567, model_amp_b16_v0p3_vppd 0.6667, model_f_b16_v0p9_ghz 2.52, model_amp_b16_v0p9_vppd 0.6428, model_f_b16_v1p5_ghz 2.463, model_amp_b16_v1p5_vppd 0.6115, model_f_b17_v0p3_ghz 2.548, model_amp_b17_v0p3_vppd 0.6564, model_f_b17_v0p9_ghz 2.502, model_amp_b17_v0p9_vppd 0.6326, model_f_b17_v1p5_ghz 2.446, model_amp_b17_v1p5_vppd 0.6012, model_f_b18_v0p9_ghz 2.477, model_amp_b18_v0p9_vppd 0.6176, model_f_b31_v0p3_ghz 2.297, model_amp_b31_v0p3_vppd 0.6636, model_f_b31_v1p5_ghz 2.221, model_amp_b31_v1p5_vppd 0.6188, amplitude_min_vppd 0.6141, amplitude_max_vppd 0.6765, stress_v 2.064, startup_ns 12.69, f_top_ghz 3.012, f_bottom_ghz 2.225, overlap_15_16_pct 74.07, model_error_pct 0.328, model_amp_error_pct 2.96, band_step_mhz 21.94, control_share_of_step 2.1, bracket_margin_mhz 19.73, reach_margin_mhz 46.3, power_mw 4.567
   * - trimmed
     - ff_hot_cap_high
     - temperature_c 85, noise_density_pa 8.842, scan_band_code 10, band_code 10, amp_code 11, count_chosen 1026, det_v 0.3763, det_reading_vppd 0.6374, det_tank_vppd 0.6262, det_error_pct 1.785, det_reading_below_vppd 0.594, model_f_b0_v0p3_ghz 2.961, model_amp_b0_v0p3_vppd 0.7587, model_f_b0_v1p5_ghz 2.795, model_amp_b0_v1p5_vppd 0.6538, model_f_b9_v0p9_ghz 2.538, model_amp_b9_v0p9_vppd 0.6507, model_f_b10_v0p3_ghz 2.567, model_amp_b10_v0p3_vppd 0.6637, model_f_b10_v0p9_ghz 2.503, model_amp_b10_v0p9_vppd 0.626, model_f_b10_v1p5_ghz 2.453, model_amp_b10_v1p5_vppd 0.5939, model_f_b11_v0p9_ghz 2.477, model_amp_b11_v0p9_vppd 0.6067, model_f_b15_v0p3_ghz 2.43, model_amp_b15_v0p3_vppd 0.6437, model_f_b15_v1p5_ghz 2.332, model_amp_b15_v1p5_vppd 0.5802, model_f_b16_v0p3_ghz 2.4, model_amp_b16_v0p3_vppd 0.684, model_f_b16_v1p5_ghz 2.306, model_amp_b16_v1p5_vppd 0.6257, model_f_b31_v0p3_ghz 2.085, model_amp_b31_v0p3_vppd 0.6229, model_f_b31_v1p5_ghz 2.021, model_amp_b31_v1p5_vppd 0.5758, amplitude_min_vppd 0.5925, amplitude_max_vppd 0.6689, stress_v 2.057, startup_ns 9.24, f_top_ghz 2.96, f_bottom_ghz 2.017, overlap_15_16_pct 68.18, model_error_pct 0.176, model_amp_error_pct 0.78, band_step_mhz 30.65, control_share_of_step 1.603, bracket_margin_mhz 26.95, reach_margin_mhz 51.89, power_mw 6.312
   * - trimmed
     - ff_hot_low_supply
     - temperature_c 85, noise_density_pa 7.454, scan_band_code 16, band_code 15, amp_code 5, count_chosen 1025, det_v 0.3726, det_reading_vppd 0.6363, det_tank_vppd 0.6753, det_error_pct -5.777, det_reading_below_vppd 0.5721, model_f_b0_v0p3_ghz 2.972, model_amp_b0_v0p3_vppd 0.7131, model_f_b0_v1p5_ghz 2.817, model_amp_b0_v1p5_vppd 0.6262, model_f_b14_v0p9_ghz 2.519, model_amp_b14_v0p9_vppd 0.6766, model_f_b15_v0p3_ghz 2.57, model_amp_b15_v0p3_vppd 0.7056, model_f_b15_v0p9_ghz 2.502, model_amp_b15_v0p9_vppd 0.6648, model_f_b15_v1p5_ghz 2.467, model_amp_b15_v1p5_vppd 0.6434, model_f_b16_v0p3_ghz 2.543, model_amp_b16_v0p3_vppd 0.7551, model_f_b16_v0p9_ghz 2.477, model_amp_b16_v0p9_vppd 0.7026, model_f_b16_v1p5_ghz 2.443, model_amp_b16_v1p5_vppd 0.682, model_f_b31_v0p3_ghz 2.278, model_amp_b31_v0p3_vppd 0.7285, model_f_b31_v1p5_ghz 2.205, model_amp_b31_v1p5_vppd 0.6743, amplitude_min_vppd 0.6511, amplitude_max_vppd 0.7229, stress_v 1.891, startup_ns 12.11, f_top_ghz 2.974, f_bottom_ghz 2.206, overlap_15_16_pct 73.88, model_error_pct 0.075, model_amp_error_pct 2.4, band_step_mhz 20.25, control_share_of_step 1.697, bracket_margin_mhz 16.99, reach_margin_mhz 33.62, power_mw 4.567
   * - trimmed
     - ss_cold_cap_low
     - temperature_c 0, noise_density_pa 5.718, scan_band_code 18, band_code 16, amp_code 2, count_chosen 1020, det_v 0.3929, det_reading_vppd 0.6906, det_tank_vppd 0.7392, det_error_pct -6.575, det_reading_below_vppd 0.5998, model_f_b0_v0p3_ghz 2.962, model_amp_b0_v0p3_vppd 0.7035, model_f_b0_v1p5_ghz 2.795, model_amp_b0_v1p5_vppd 0.6213, model_f_b15_v0p3_ghz 2.575, model_amp_b15_v0p3_vppd 0.7154, model_f_b15_v0p9_ghz 2.514, model_amp_b15_v0p9_vppd 0.6789, model_f_b15_v1p5_ghz 2.463, model_amp_b15_v1p5_vppd 0.6513, model_f_b16_v0p3_ghz 2.549, model_amp_b16_v0p3_vppd 0.7611, model_f_b16_v0p9_ghz 2.49, model_amp_b16_v0p9_vppd 0.7164, model_f_b16_v1p5_ghz 2.44, model_amp_b16_v1p5_vppd 0.6849, model_f_b17_v0p9_ghz 2.472, model_amp_b17_v0p9_vppd 0.7006, model_f_b31_v0p3_ghz 2.293, model_amp_b31_v0p3_vppd 0.7415, model_f_b31_v1p5_ghz 2.213, model_amp_b31_v1p5_vppd 0.6825, amplitude_min_vppd 0.706, amplitude_max_vppd 0.7789, stress_v 1.905, startup_ns 12.19, f_top_ghz 2.969, f_bottom_ghz 2.212, overlap_15_16_pct 76.48, model_error_pct 0.205, model_amp_error_pct 3.07, band_step_mhz 21.29, control_share_of_step 2.298, bracket_margin_mhz 11.21, reach_margin_mhz 46.73, power_mw 3.657
   * - trimmed
     - ss_hot
     - temperature_c 85, noise_density_pa 8.894, scan_band_code 9, band_code 9, amp_code 13, count_chosen 1027, det_v 0.3759, det_reading_vppd 0.6377, det_tank_vppd 0.6596, det_error_pct -3.318, det_reading_below_vppd 0.5966, model_f_b0_v0p3_ghz 2.922, model_amp_b0_v0p3_vppd 0.7673, model_f_b0_v1p5_ghz 2.752, model_amp_b0_v1p5_vppd 0.654, model_f_b8_v0p9_ghz 2.536, model_amp_b8_v0p9_vppd 0.6759, model_f_b9_v0p3_ghz 2.584, model_amp_b9_v0p3_vppd 0.7001, model_f_b9_v0p9_ghz 2.508, model_amp_b9_v0p9_vppd 0.6558, model_f_b9_v1p5_ghz 2.462, model_amp_b9_v1p5_vppd 0.6263, model_f_b10_v0p9_ghz 2.475, model_amp_b10_v0p9_vppd 0.6304, model_f_b15_v0p3_ghz 2.417, model_amp_b15_v0p3_vppd 0.6573, model_f_b15_v1p5_ghz 2.316, model_amp_b15_v1p5_vppd 0.5901, model_f_b16_v0p3_ghz 2.389, model_amp_b16_v0p3_vppd 0.6997, model_f_b16_v1p5_ghz 2.291, model_amp_b16_v1p5_vppd 0.6379, model_f_b31_v0p3_ghz 2.087, model_amp_b31_v0p3_vppd 0.6432, model_f_b31_v1p5_ghz 2.019, model_amp_b31_v1p5_vppd 0.5933, amplitude_min_vppd 0.6266, amplitude_max_vppd 0.7125, stress_v 1.887, startup_ns 10.32, f_top_ghz 2.916, f_bottom_ghz 2.016, overlap_15_16_pct 71.53, model_error_pct 0.201, model_amp_error_pct 1.74, band_step_mhz 31.85, control_share_of_step 1.425, bracket_margin_mhz 31.46, reach_margin_mhz 42.14, power_mw 5.038

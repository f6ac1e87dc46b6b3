Crossings
=========

Each bench run once at the five crossings of the plan that the locked corners leave out, with the corners of crossings/vco.toml: ss_hot (ss, 1.71 V, 85 C, R/C high), ff_hot_low_supply (ff, 1.71 V, 85 C, R/C low), ff_cold (ff, 1.89 V, 0 C, R/C low), ss_cold_cap_low (ss, 1.71 V, 0 C, R/C low) and ff_hot_cap_high (ff, 1.89 V, 85 C, R/C high). The tables are written by ``python3 -m lovat.crossings`` from the run of ``make crossings`` and are not edited by hand. Mismatch samples were not run.

Run: make crossings on 8dd2268, 2026-12-26 (the reader refactor of ead7ebd, which changes no figure, landed while it ran).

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
     - 8.73 ns
     - at most 100
     - met
   * - startup
     - ff_hot_low_supply
     - 11.12 ns
     - at most 100
     - met
   * - startup
     - ff_cold
     - 9.13 ns
     - at most 100
     - met
   * - startup
     - ss_cold_cap_low
     - 11.19 ns
     - at most 100
     - met
   * - startup
     - ff_hot_cap_high
     - 7.16 ns
     - at most 100
     - met
   * - coverage_top
     - ss_hot
     - 2.942 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_hot_low_supply
     - 2.97962 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_cold
     - 3.02298 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ss_cold_cap_low
     - 2.98198 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_hot_cap_high
     - 2.98153 GHz
     - at least 2.7
     - met
   * - coverage_bottom
     - ss_hot
     - 2.03164 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_hot_low_supply
     - 2.21116 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_cold
     - 2.23304 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ss_cold_cap_low
     - 2.22202 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_hot_cap_high
     - 2.02918 GHz
     - at most 2.3
     - met
   * - overlap_15_16
     - ss_hot
     - 70.6 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_hot_low_supply
     - 73.13 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_cold
     - 73.35 %
     - at least 30
     - met
   * - overlap_15_16
     - ss_cold_cap_low
     - 75.68 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_hot_cap_high
     - 67.43 %
     - at least 30
     - met
   * - amplitude_low
     - ss_hot
     - 0.5883 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_hot_low_supply
     - 0.5534 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_cold
     - 0.5495 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ss_cold_cap_low
     - 0.5751 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_hot_cap_high
     - 0.575 Vppd
     - at least 0.48
     - met
   * - amplitude_high
     - ss_hot
     - 0.6689 Vppd
     - at most 0.72
     - met
   * - amplitude_high
     - ff_hot_low_supply
     - 0.6172 Vppd
     - at most 0.72
     - met
   * - amplitude_high
     - ff_cold
     - 0.6079 Vppd
     - at most 0.72
     - met
   * - amplitude_high
     - ss_cold_cap_low
     - 0.6397 Vppd
     - at most 0.72
     - met
   * - amplitude_high
     - ff_hot_cap_high
     - 0.6486 Vppd
     - at most 0.72
     - met
   * - stress
     - ss_hot
     - 1.8754 V
     - at most 2.1
     - met
   * - stress
     - ff_hot_low_supply
     - 1.864 V
     - at most 2.1
     - met
   * - stress
     - ff_cold
     - 2.043 V
     - at most 2.1
     - met
   * - stress
     - ss_cold_cap_low
     - 1.87 V
     - at most 2.1
     - met
   * - stress
     - ff_hot_cap_high
     - 2.0515 V
     - at most 2.1
     - met
   * - power
     - ss_hot
     - 5.116 mW
     - at most 12
     - met
   * - power
     - ff_hot_low_supply
     - 4.56 mW
     - at most 12
     - met
   * - power
     - ff_cold
     - 4.357 mW
     - at most 12
     - met
   * - power
     - ss_cold_cap_low
     - 3.273 mW
     - at most 12
     - met
   * - power
     - ff_hot_cap_high
     - 6.471 mW
     - at most 12
     - met
   * - model_agreement
     - ss_hot
     - 0.231 %
     - at most 0.5
     - met
   * - model_agreement
     - ff_hot_low_supply
     - 0.163 %
     - at most 0.5
     - met
   * - model_agreement
     - ff_cold
     - 0.269 %
     - at most 0.5
     - met
   * - model_agreement
     - ss_cold_cap_low
     - 0.161 %
     - at most 0.5
     - met
   * - model_agreement
     - ff_hot_cap_high
     - 0.186 %
     - at most 0.5
     - met
   * - detector
     - ss_hot amplitude_vppd=0.4
     - 3.34625 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.5
     - 0.0267118 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.6
     - 1.06866 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.7
     - 1.10833 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.8
     - 0.703172 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.9
     - 0.101154 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.4
     - 3.83522 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.5
     - 0.441032 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.6
     - 0.633367 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.7
     - 0.709842 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.8
     - 0.341586 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.9
     - 0.225622 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.4
     - 1.61535 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.5
     - 0.316862 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.6
     - 0.40898 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.7
     - 1.01328 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.8
     - 1.80362 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.9
     - 2.64829 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.4
     - 0.605279 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.5
     - 0.724093 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.6
     - 0.643587 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.7
     - 0.042129 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.8
     - 0.748922 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.9
     - 1.59585 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.4
     - 4.27872 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.5
     - 0.969059 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.6
     - 0.0437851 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.7
     - 0.0739105 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.8
     - 0.330113 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.9
     - 0.925757 %
     - at most 10
     - met
   * - function_typical
     - ss_hot
     - 0.26245 counts
     - at most 1
     - met
   * - function_typical
     - ff_hot_low_supply
     - 0.93622 counts
     - at most 1
     - met
   * - function_typical
     - ff_cold
     - 0.24913 counts
     - at most 1
     - met
   * - function_typical
     - ss_cold_cap_low
     - 0.014373 counts
     - at most 1
     - met
   * - function_typical
     - ff_hot_cap_high
     - 0.072996 counts
     - at most 1
     - met
   * - function
     - ss_hot
     - 0.26245 counts
     - at most 1
     - met
   * - function
     - ff_hot_low_supply
     - 0.93622 counts
     - at most 1
     - met
   * - function
     - ff_cold
     - 0.24913 counts
     - at most 1
     - met
   * - function
     - ss_cold_cap_low
     - 0.014373 counts
     - at most 1
     - met
   * - function
     - ff_hot_cap_high
     - 0.072996 counts
     - at most 1
     - met
   * - detector_stability
     - ss_hot
     - 85.3108 deg
     - at least 60
     - met
   * - detector_stability
     - ff_hot_low_supply
     - 68.8124 deg
     - at least 60
     - met
   * - detector_stability
     - ff_cold
     - 65.596 deg
     - at least 60
     - met
   * - detector_stability
     - ss_cold_cap_low
     - 63.0911 deg
     - at least 60
     - met
   * - detector_stability
     - ff_hot_cap_high
     - 84.554 deg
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
     - 72.9428 ns
     - at most 100
     - met
   * - detector_settle
     - ss_hot amplitude_vppd=0.9
     - 83.8328 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_low_supply amplitude_vppd=0.4
     - 32.9428 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_low_supply amplitude_vppd=0.9
     - 61.4228 ns
     - at most 100
     - met
   * - detector_settle
     - ff_cold amplitude_vppd=0.4
     - 50.7228 ns
     - at most 100
     - met
   * - detector_settle
     - ff_cold amplitude_vppd=0.9
     - 65.0428 ns
     - at most 100
     - met
   * - detector_settle
     - ss_cold_cap_low amplitude_vppd=0.4
     - 60.2228 ns
     - at most 100
     - met
   * - detector_settle
     - ss_cold_cap_low amplitude_vppd=0.9
     - 69.7528 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_cap_high amplitude_vppd=0.4
     - 74.9728 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_cap_high amplitude_vppd=0.9
     - 81.3428 ns
     - at most 100
     - met
   * - trim_control_share
     - ss_hot
     - 1.531
     - at least 1.2
     - met
   * - trim_control_share
     - ff_hot_low_supply
     - 1.492
     - at least 1.2
     - met
   * - trim_control_share
     - ff_cold
     - 2.026
     - at least 1.2
     - met
   * - trim_control_share
     - ss_cold_cap_low
     - 2.421
     - at least 1.2
     - met
   * - trim_control_share
     - ff_hot_cap_high
     - 1.971
     - at least 1.2
     - met
   * - trim_bracket
     - ss_hot
     - 1.99 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_hot_low_supply
     - -9.46 MHz
     - at least 0
     - missed
   * - trim_bracket
     - ff_cold
     - 5.04 MHz
     - at least 0
     - met
   * - trim_bracket
     - ss_cold_cap_low
     - 19.33 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_hot_cap_high
     - -1.15 MHz
     - at least 0
     - missed
   * - trim_reach
     - ss_hot
     - 40.63 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_hot_low_supply
     - 31.54 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_cold
     - 42.05 MHz
     - at least 0
     - met
   * - trim_reach
     - ss_cold_cap_low
     - 44.3 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_hot_cap_high
     - 35.99 MHz
     - at least 0
     - met
   * - amp_code_in_hand
     - ss_hot
     - 13
     - at most 13
     - met
   * - amp_code_in_hand
     - ff_hot_low_supply
     - 2
     - at most 13
     - met
   * - amp_code_in_hand
     - ff_cold
     - 1
     - at most 13
     - met
   * - amp_code_in_hand
     - ss_cold_cap_low
     - 4
     - at most 13
     - met
   * - amp_code_in_hand
     - ff_hot_cap_high
     - 12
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
     - count 16, count_expected 16.25, f_tank_ghz 2.539, window_ns 102.4, amp_vppd 0.895, det_v 1.829, supply_ma 2.501, count_error 0.2491
   * - chain
     - ff_hot_cap_high
     - count 15, count_expected 14.93, f_tank_ghz 2.332, window_ns 102.4, amp_vppd 0.4666, det_v 1.832, supply_ma 3.197, count_error 0.073
   * - chain
     - ff_hot_low_supply
     - count 15, count_expected 15.94, f_tank_ghz 2.49, window_ns 102.4, amp_vppd 0.8591, det_v 1.609, supply_ma 2.911, count_error 0.9362
   * - chain
     - ss_cold_cap_low
     - count 16, count_expected 15.99, f_tank_ghz 2.498, window_ns 102.4, amp_vppd 0.8201, det_v 1.605, supply_ma 2.083, count_error 0.01437
   * - chain
     - ss_hot
     - count 15, count_expected 14.74, f_tank_ghz 2.303, window_ns 102.4, amp_vppd 0.4126, det_v 1.604, supply_ma 2.661, count_error 0.2625
   * - detector
     - ff_cold_amplitude_vppd_0.4
     - det_v 0.2183, vppd_read 0.4065, settle_mv 0.0034, supply_ua 220.9, settle_ns 50.72, error_pct 1.615
   * - detector
     - ff_cold_amplitude_vppd_0.5
     - det_v 0.2679, vppd_read 0.5016, settle_mv 0.0084, supply_ua 218.8, settle_ns 55.71, error_pct 0.3169
   * - detector
     - ff_cold_amplitude_vppd_0.6
     - det_v 0.3205, vppd_read 0.6025, settle_mv 0.0157, supply_ua 216.6, settle_ns 58.94, error_pct 0.409
   * - detector
     - ff_cold_amplitude_vppd_0.7
     - det_v 0.3751, vppd_read 0.7071, settle_mv 0.026, supply_ua 214.4, settle_ns 61.39, error_pct 1.013
   * - detector
     - ff_cold_amplitude_vppd_0.8
     - det_v 0.4312, vppd_read 0.8144, settle_mv 0.0404, supply_ua 212.1, settle_ns 63.38, error_pct 1.804
   * - detector
     - ff_cold_amplitude_vppd_0.9
     - det_v 0.4883, vppd_read 0.9238, settle_mv 0.0608, supply_ua 209.7, settle_ns 65.04, error_pct 2.648
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.4
     - det_v 0.2238, vppd_read 0.4171, settle_mv 0.0178, supply_ua 297.9, settle_ns 74.97, error_pct 4.279
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.5
     - det_v 0.2696, vppd_read 0.5048, settle_mv 0.0169, supply_ua 296.5, settle_ns 77.03, error_pct 0.9691
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.6
     - det_v 0.3191, vppd_read 0.5997, settle_mv 0.0139, supply_ua 294.9, settle_ns 78.34, error_pct 0.04379
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.7
     - det_v 0.3712, vppd_read 0.6995, settle_mv 0.0086, supply_ua 293.2, settle_ns 79.4, error_pct 0.07391
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.8
     - det_v 0.425, vppd_read 0.8026, settle_mv 0.0003, supply_ua 291.4, settle_ns 80.38, error_pct 0.3301
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.9
     - det_v 0.4802, vppd_read 0.9083, settle_mv 0.0116, supply_ua 289.6, settle_ns 81.34, error_pct 0.9258
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.4
     - det_v 0.2229, vppd_read 0.4153, settle_mv 0.001, supply_ua 288, settle_ns 32.94, error_pct 3.835
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.5
     - det_v 0.2682, vppd_read 0.5022, settle_mv 0.0016, supply_ua 286.1, settle_ns 48.46, error_pct 0.441
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.6
     - det_v 0.3173, vppd_read 0.5962, settle_mv 0.0056, supply_ua 284.1, settle_ns 53.08, error_pct 0.6334
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.7
     - det_v 0.3689, vppd_read 0.695, settle_mv 0.011, supply_ua 281.9, settle_ns 56.33, error_pct 0.7098
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.8
     - det_v 0.4222, vppd_read 0.7973, settle_mv 0.0181, supply_ua 279.7, settle_ns 59.02, error_pct 0.3416
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.9
     - det_v 0.4769, vppd_read 0.902, settle_mv 0.0275, supply_ua 277.3, settle_ns 61.42, error_pct 0.2256
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.4
     - det_v 0.2161, vppd_read 0.4024, settle_mv 0.0017, supply_ua 188.7, settle_ns 60.22, error_pct 0.6053
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.5
     - det_v 0.2652, vppd_read 0.4964, settle_mv 0.0074, supply_ua 186.7, settle_ns 63.01, error_pct 0.7241
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.6
     - det_v 0.3172, vppd_read 0.5961, settle_mv 0.0165, supply_ua 184.6, settle_ns 64.87, error_pct 0.6436
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.7
     - det_v 0.3713, vppd_read 0.6997, settle_mv 0.0303, supply_ua 182.4, settle_ns 66.35, error_pct 0.04213
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.8
     - det_v 0.4268, vppd_read 0.806, settle_mv 0.0511, supply_ua 180.1, settle_ns 67.86, error_pct 0.7489
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.9
     - det_v 0.4833, vppd_read 0.9144, settle_mv 0.0822, supply_ua 177.8, settle_ns 69.75, error_pct 1.596
   * - detector
     - ss_hot_amplitude_vppd_0.4
     - det_v 0.2219, vppd_read 0.4134, settle_mv 0.0151, supply_ua 271.1, settle_ns 72.94, error_pct 3.346
   * - detector
     - ss_hot_amplitude_vppd_0.5
     - det_v 0.267, vppd_read 0.4999, settle_mv 0.0116, supply_ua 269.7, settle_ns 77.83, error_pct 0.02671
   * - detector
     - ss_hot_amplitude_vppd_0.6
     - det_v 0.3159, vppd_read 0.5936, settle_mv 0.0053, supply_ua 268.1, settle_ns 80.2, error_pct 1.069
   * - detector
     - ss_hot_amplitude_vppd_0.7
     - det_v 0.3674, vppd_read 0.6922, settle_mv 0.0037, supply_ua 266.4, settle_ns 81.76, error_pct 1.108
   * - detector
     - ss_hot_amplitude_vppd_0.8
     - det_v 0.4207, vppd_read 0.7944, settle_mv 0.0154, supply_ua 264.6, settle_ns 82.92, error_pct 0.7032
   * - detector
     - ss_hot_amplitude_vppd_0.9
     - det_v 0.4753, vppd_read 0.8991, settle_mv 0.0302, supply_ua 262.8, settle_ns 83.83, error_pct 0.1012
   * - detector_loop
     - ff_cold
     - det_low 0.1445, det_high 0.543, margin_low 69.03, margin_high 65.6, loop_gain_db 53.26, phase_margin_deg 65.6, unity_gain_mhz 14.1
   * - detector_loop
     - ff_hot_cap_high
     - det_low 0.1587, det_high 0.5452, margin_low 88.63, margin_high 84.55, loop_gain_db 53.05, phase_margin_deg 84.55, unity_gain_mhz 20.54
   * - detector_loop
     - ff_hot_low_supply
     - det_low 0.1584, det_high 0.542, margin_low 71.59, margin_high 68.81, loop_gain_db 51.26, phase_margin_deg 68.81, unity_gain_mhz 15.66
   * - detector_loop
     - ss_cold_cap_low
     - det_low 0.1435, det_high 0.5384, margin_low 66.5, margin_high 63.09, loop_gain_db 52.38, phase_margin_deg 63.09, unity_gain_mhz 12.28
   * - detector_loop
     - ss_hot
     - det_low 0.1579, det_high 0.5409, margin_low 87.23, margin_high 85.31, loop_gain_db 52.3, phase_margin_deg 85.31, unity_gain_mhz 15.61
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
     - test_temp_c 27, temperature_c 0, noise_density_pa 5.645, target_ghz 2.506, target_count 1027, scan_amp_code 1, scan_band_code 16, band_code 16, amp_code 1, count_chosen 1026, trim_det_v 0.3118, trim_det_reading_vppd 0.5857, det_reading_vppd 0.5794, det_tank_vppd 0.5817, det_error_pct -0.387, model_f_b0_v0p3_ghz 3.015, model_amp_b0_v0p3_vppd 0.7442, model_f_b0_v1p5_ghz 2.852, model_amp_b0_v1p5_vppd 0.6572, model_f_b15_v0p3_ghz 2.595, model_amp_b15_v0p3_vppd 0.5685, model_f_b15_v0p9_ghz 2.546, model_amp_b15_v0p9_vppd 0.5404, model_f_b15_v1p5_ghz 2.487, model_amp_b15_v1p5_vppd 0.5033, model_f_b16_v0p3_ghz 2.564, model_amp_b16_v0p3_vppd 0.6085, model_f_b16_v0p9_ghz 2.517, model_amp_b16_v0p9_vppd 0.5826, model_f_b16_v1p5_ghz 2.46, model_amp_b16_v1p5_vppd 0.5484, model_f_b17_v0p9_ghz 2.498, model_amp_b17_v0p9_vppd 0.5715, model_f_b31_v0p3_ghz 2.313, model_amp_b31_v0p3_vppd 0.7869, model_f_b31_v1p5_ghz 2.237, model_amp_b31_v1p5_vppd 0.725, f_scan_b0_v0p9_ghz 2.946, model_f_scan_b0_v0p9_ghz 2.941, amp_scan_b0_v0p9_vppd 0.7262, model_amp_scan_b0_v0p9_vppd 0.6975, stress_scan_b0_v0p9_v 2.073, startup_scan_b0_v0p9_ns 8.18, f_scan_b31_v0p9_ghz 2.275, model_f_scan_b31_v0p9_ghz 2.279, amp_scan_b31_v0p9_vppd 0.7663, model_amp_scan_b31_v0p9_vppd 0.7602, stress_scan_b31_v0p9_v 2.129, startup_scan_b31_v0p9_ns 8.55, scan_stress_v 2.129, amplitude_min_vppd 0.5495, amplitude_max_vppd 0.6079, stress_v 2.043, band_step_mhz 23.31, control_share_of_step 2.026, bracket_margin_mhz 5.04, reach_margin_mhz 42.05, power_mw 4.357, startup_ns 9.13, f_top_ghz 3.023, f_bottom_ghz 2.233, overlap_15_16_pct 73.35, model_error_pct 0.269, model_amp_error_pct 0.18
   * - trimmed
     - ff_hot_cap_high
     - test_temp_c 27, temperature_c 85, noise_density_pa 8.842, target_ghz 2.506, target_count 1027, scan_amp_code 11, scan_band_code 11, band_code 11, amp_code 12, count_chosen 1029, trim_det_v 0.3276, trim_det_reading_vppd 0.616, det_reading_vppd 0.6005, det_tank_vppd 0.6073, det_error_pct -1.112, model_f_b0_v0p3_ghz 2.983, model_amp_b0_v0p3_vppd 1.008, model_f_b0_v1p5_ghz 2.817, model_amp_b0_v1p5_vppd 0.8758, model_f_b10_v0p9_ghz 2.505, model_amp_b10_v0p9_vppd 0.6216, model_f_b11_v0p3_ghz 2.54, model_amp_b11_v0p3_vppd 0.6401, model_f_b11_v0p9_ghz 2.479, model_amp_b11_v0p9_vppd 0.6024, model_f_b11_v1p5_ghz 2.43, model_amp_b11_v1p5_vppd 0.5703, model_f_b12_v0p9_ghz 2.452, model_amp_b12_v0p9_vppd 0.6583, model_f_b15_v0p3_ghz 2.433, model_amp_b15_v0p3_vppd 0.6382, model_f_b15_v1p5_ghz 2.335, model_amp_b15_v1p5_vppd 0.5746, model_f_b16_v0p3_ghz 2.399, model_amp_b16_v0p3_vppd 0.6771, model_f_b16_v1p5_ghz 2.305, model_amp_b16_v1p5_vppd 0.6187, model_f_b31_v0p3_ghz 2.097, model_amp_b31_v0p3_vppd 0.8012, model_f_b31_v1p5_ghz 2.033, model_amp_b31_v1p5_vppd 0.7455, f_scan_b0_v0p9_ghz 2.884, model_f_scan_b0_v0p9_ghz 2.886, amp_scan_b0_v0p9_vppd 0.9251, model_amp_scan_b0_v0p9_vppd 0.8754, stress_scan_b0_v0p9_v 2.121, startup_scan_b0_v0p9_ns 7.03, f_scan_b31_v0p9_ghz 2.055, model_f_scan_b31_v0p9_ghz 2.059, amp_scan_b31_v0p9_vppd 0.7393, model_amp_scan_b31_v0p9_vppd 0.7191, stress_scan_b31_v0p9_v 2.093, startup_scan_b31_v0p9_ns 8.06, scan_stress_v 2.121, amplitude_min_vppd 0.575, amplitude_max_vppd 0.6486, stress_v 2.051, band_step_mhz 24.33, control_share_of_step 1.971, bracket_margin_mhz -1.15, reach_margin_mhz 35.99, power_mw 6.471, startup_ns 7.16, f_top_ghz 2.982, f_bottom_ghz 2.029, overlap_15_16_pct 67.43, model_error_pct 0.186, model_amp_error_pct 1.3
   * - trimmed
     - ff_hot_low_supply
     - test_temp_c 27, temperature_c 85, noise_density_pa 7.454, target_ghz 2.506, target_count 1027, scan_amp_code 2, scan_band_code 15, band_code 16, amp_code 2, count_chosen 1020, trim_det_v 0.313, trim_det_reading_vppd 0.5879, det_reading_vppd 0.5681, det_tank_vppd 0.5748, det_error_pct -1.171, model_f_b0_v0p3_ghz 2.975, model_amp_b0_v0p3_vppd 0.7921, model_f_b0_v1p5_ghz 2.821, model_amp_b0_v1p5_vppd 0.6868, model_f_b15_v0p3_ghz 2.563, model_amp_b15_v0p3_vppd 0.5678, model_f_b15_v0p9_ghz 2.495, model_amp_b15_v0p9_vppd 0.5216, model_f_b15_v1p5_ghz 2.46, model_amp_b15_v1p5_vppd 0.4976, model_f_b16_v0p3_ghz 2.533, model_amp_b16_v0p3_vppd 0.6154, model_f_b16_v0p9_ghz 2.467, model_amp_b16_v0p9_vppd 0.573, model_f_b16_v1p5_ghz 2.434, model_amp_b16_v1p5_vppd 0.5501, model_f_b17_v0p9_ghz 2.449, model_amp_b17_v0p9_vppd 0.559, model_f_b31_v0p3_ghz 2.287, model_amp_b31_v0p3_vppd 0.799, model_f_b31_v1p5_ghz 2.214, model_amp_b31_v1p5_vppd 0.7372, f_scan_b0_v0p9_ghz 2.875, model_f_scan_b0_v0p9_ghz 2.873, amp_scan_b0_v0p9_vppd 0.7484, model_amp_scan_b0_v0p9_vppd 0.7204, stress_scan_b0_v0p9_v 1.896, startup_scan_b0_v0p9_ns 10.57, f_scan_b31_v0p9_ghz 2.236, model_f_scan_b31_v0p9_ghz 2.239, amp_scan_b31_v0p9_vppd 0.7701, model_amp_scan_b31_v0p9_vppd 0.7593, stress_scan_b31_v0p9_v 1.906, startup_scan_b31_v0p9_ns 9.34, scan_stress_v 1.906, amplitude_min_vppd 0.5534, amplitude_max_vppd 0.6172, stress_v 1.864, band_step_mhz 22.1, control_share_of_step 1.492, bracket_margin_mhz -9.46, reach_margin_mhz 31.54, power_mw 4.56, startup_ns 11.12, f_top_ghz 2.98, f_bottom_ghz 2.211, overlap_15_16_pct 73.13, model_error_pct 0.163, model_amp_error_pct 0.61
   * - trimmed
     - ss_cold_cap_low
     - test_temp_c 27, temperature_c 0, noise_density_pa 5.718, target_ghz 2.506, target_count 1027, scan_amp_code 3, scan_band_code 15, band_code 15, amp_code 4, count_chosen 1026, trim_det_v 0.3251, trim_det_reading_vppd 0.6112, det_reading_vppd 0.5954, det_tank_vppd 0.6042, det_error_pct -1.456, model_f_b0_v0p3_ghz 2.979, model_amp_b0_v0p3_vppd 0.8521, model_f_b0_v1p5_ghz 2.808, model_amp_b0_v1p5_vppd 0.7412, model_f_b14_v0p9_ghz 2.526, model_amp_b14_v0p9_vppd 0.6141, model_f_b15_v0p3_ghz 2.571, model_amp_b15_v0p3_vppd 0.637, model_f_b15_v0p9_ghz 2.51, model_amp_b15_v0p9_vppd 0.6031, model_f_b15_v1p5_ghz 2.46, model_amp_b15_v1p5_vppd 0.5731, model_f_b16_v0p3_ghz 2.543, model_amp_b16_v0p3_vppd 0.6786, model_f_b16_v0p9_ghz 2.483, model_amp_b16_v0p9_vppd 0.6473, model_f_b16_v1p5_ghz 2.435, model_amp_b16_v1p5_vppd 0.6194, model_f_b31_v0p3_ghz 2.304, model_amp_b31_v0p3_vppd 0.8746, model_f_b31_v1p5_ghz 2.223, model_amp_b31_v1p5_vppd 0.8146, f_scan_b0_v0p9_ghz 2.881, model_f_scan_b0_v0p9_ghz 2.88, amp_scan_b0_v0p9_vppd 0.7578, model_amp_scan_b0_v0p9_vppd 0.7383, stress_scan_b0_v0p9_v 1.899, startup_scan_b0_v0p9_ns 9.78, f_scan_b31_v0p9_ghz 2.255, model_f_scan_b31_v0p9_ghz 2.257, amp_scan_b31_v0p9_vppd 0.8181, model_amp_scan_b31_v0p9_vppd 0.796, stress_scan_b31_v0p9_v 1.961, startup_scan_b31_v0p9_ns 12.04, scan_stress_v 1.961, amplitude_min_vppd 0.5751, amplitude_max_vppd 0.6397, stress_v 1.87, band_step_mhz 20.63, control_share_of_step 2.421, bracket_margin_mhz 19.33, reach_margin_mhz 44.3, power_mw 3.273, startup_ns 11.19, f_top_ghz 2.982, f_bottom_ghz 2.222, overlap_15_16_pct 75.68, model_error_pct 0.161, model_amp_error_pct 0.41
   * - trimmed
     - ss_hot
     - test_temp_c 27, temperature_c 85, noise_density_pa 8.894, target_ghz 2.506, target_count 1027, scan_amp_code 12, scan_band_code 10, band_code 10, amp_code 13, count_chosen 1022, trim_det_v 0.3213, trim_det_reading_vppd 0.6039, det_reading_vppd 0.6042, det_tank_vppd 0.6188, det_error_pct -2.359, model_f_b0_v0p3_ghz 2.949, model_amp_b0_v0p3_vppd 1.017, model_f_b0_v1p5_ghz 2.777, model_amp_b0_v1p5_vppd 0.8755, model_f_b9_v0p9_ghz 2.506, model_amp_b9_v0p9_vppd 0.6365, model_f_b10_v0p3_ghz 2.549, model_amp_b10_v0p3_vppd 0.6575, model_f_b10_v0p9_ghz 2.476, model_amp_b10_v0p9_vppd 0.6125, model_f_b10_v1p5_ghz 2.431, model_amp_b10_v1p5_vppd 0.5826, model_f_b11_v0p9_ghz 2.451, model_amp_b11_v0p9_vppd 0.5925, model_f_b15_v0p3_ghz 2.42, model_amp_b15_v0p3_vppd 0.6377, model_f_b15_v1p5_ghz 2.318, model_amp_b15_v1p5_vppd 0.5693, model_f_b16_v0p3_ghz 2.387, model_amp_b16_v0p3_vppd 0.6754, model_f_b16_v1p5_ghz 2.289, model_amp_b16_v1p5_vppd 0.6125, model_f_b31_v0p3_ghz 2.101, model_amp_b31_v0p3_vppd 0.8003, model_f_b31_v1p5_ghz 2.033, model_amp_b31_v1p5_vppd 0.7411, f_scan_b0_v0p9_ghz 2.832, model_f_scan_b0_v0p9_ghz 2.837, amp_scan_b0_v0p9_vppd 0.9182, model_amp_scan_b0_v0p9_vppd 0.8715, stress_scan_b0_v0p9_v 1.936, startup_scan_b0_v0p9_ns 7.49, f_scan_b31_v0p9_ghz 2.054, model_f_scan_b31_v0p9_ghz 2.057, amp_scan_b31_v0p9_vppd 0.7443, model_amp_scan_b31_v0p9_vppd 0.7144, stress_scan_b31_v0p9_v 1.895, startup_scan_b31_v0p9_ns 9.14, scan_stress_v 1.936, amplitude_min_vppd 0.5883, amplitude_max_vppd 0.6689, stress_v 1.875, band_step_mhz 28.5, control_share_of_step 1.531, bracket_margin_mhz 1.99, reach_margin_mhz 40.63, power_mw 5.116, startup_ns 8.73, f_top_ghz 2.942, f_bottom_ghz 2.032, overlap_15_16_pct 70.6, model_error_pct 0.231, model_amp_error_pct 1.71

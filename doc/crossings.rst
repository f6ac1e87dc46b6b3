Crossings
=========

Each bench run once at the five crossings of the plan that the locked corners leave out, with the corners of crossings/vco.toml: ss_hot (ss, 1.71 V, 85 C, R/C high), ff_hot_low_supply (ff, 1.71 V, 85 C, R/C low), ff_cold (ff, 1.89 V, 0 C, R/C low), ss_cold_cap_low (ss, 1.71 V, 0 C, R/C low) and ff_hot_cap_high (ff, 1.89 V, 85 C, R/C high). The tables are written by ``python3 -m lovat.crossings`` from the run of ``make crossings`` and are not edited by hand. Mismatch samples were not run.

Run: make crossings on the tree of commit 9948c8d, 2026-12-25, three benches at once on 6 cores, 13 minutes of wall time.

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
     - 12.34 ns
     - at most 100
     - met
   * - startup
     - ss_cold_cap_low
     - 12.19 ns
     - at most 100
     - met
   * - startup
     - ff_hot_cap_high
     - 8.74 ns
     - at most 100
     - met
   * - coverage_top
     - ss_hot
     - 2.91625 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_hot_low_supply
     - 2.97405 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_cold
     - 3.0123 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ss_cold_cap_low
     - 2.96848 GHz
     - at least 2.7
     - met
   * - coverage_top
     - ff_hot_cap_high
     - 2.95969 GHz
     - at least 2.7
     - met
   * - coverage_bottom
     - ss_hot
     - 2.01555 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_hot_low_supply
     - 2.20645 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_cold
     - 2.22504 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ss_cold_cap_low
     - 2.21225 GHz
     - at most 2.3
     - met
   * - coverage_bottom
     - ff_hot_cap_high
     - 2.0171 GHz
     - at most 2.3
     - met
   * - overlap_15_16
     - ss_hot
     - 71.53 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_hot_low_supply
     - 73.89 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_cold
     - 74.07 %
     - at least 30
     - met
   * - overlap_15_16
     - ss_cold_cap_low
     - 76.55 %
     - at least 30
     - met
   * - overlap_15_16
     - ff_hot_cap_high
     - 68.18 %
     - at least 30
     - met
   * - amplitude_low
     - ss_hot
     - 0.6265 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_hot_low_supply
     - 0.6507 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_cold
     - 0.6141 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ss_cold_cap_low
     - 0.6582 Vppd
     - at least 0.48
     - met
   * - amplitude_low
     - ff_hot_cap_high
     - 0.5925 Vppd
     - at least 0.48
     - met
   * - amplitude_high
     - ss_hot
     - 0.7124 Vppd
     - at most 0.72
     - met
   * - amplitude_high
     - ff_hot_low_supply
     - 0.7224 Vppd
     - at most 0.72
     - missed
   * - amplitude_high
     - ff_cold
     - 0.6765 Vppd
     - at most 0.72
     - met
   * - amplitude_high
     - ss_cold_cap_low
     - 0.7294 Vppd
     - at most 0.72
     - missed
   * - amplitude_high
     - ff_hot_cap_high
     - 0.6689 Vppd
     - at most 0.72
     - met
   * - stress
     - ss_hot
     - 1.8867 V
     - at most 2.1
     - met
   * - stress
     - ff_hot_low_supply
     - 1.8909 V
     - at most 2.1
     - met
   * - stress
     - ff_cold
     - 2.0644 V
     - at most 2.1
     - met
   * - stress
     - ss_cold_cap_low
     - 1.8933 V
     - at most 2.1
     - met
   * - stress
     - ff_hot_cap_high
     - 2.0571 V
     - at most 2.1
     - met
   * - power
     - ss_hot
     - 4.96 mW
     - at most 12
     - met
   * - power
     - ff_hot_low_supply
     - 4.489 mW
     - at most 12
     - met
   * - power
     - ff_cold
     - 4.48 mW
     - at most 12
     - met
   * - power
     - ss_cold_cap_low
     - 3.438 mW
     - at most 12
     - met
   * - power
     - ff_hot_cap_high
     - 6.225 mW
     - at most 12
     - met
   * - detector
     - ss_hot amplitude_vppd=0.4
     - 1.0526 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.5
     - 3.52802 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.6
     - 4.03631 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.7
     - 3.7706 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.8
     - 3.19962 %
     - at most 10
     - met
   * - detector
     - ss_hot amplitude_vppd=0.9
     - 2.52763 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.4
     - 2.52541 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.5
     - 5.19201 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.6
     - 5.89442 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.7
     - 5.81784 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.8
     - 5.42954 %
     - at most 10
     - met
   * - detector
     - ff_hot_low_supply amplitude_vppd=0.9
     - 4.93544 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.4
     - 3.11545 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.5
     - 1.40131 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.6
     - 1.17995 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.7
     - 1.51134 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.8
     - 2.03895 %
     - at most 10
     - met
   * - detector
     - ff_cold amplitude_vppd=0.9
     - 2.61548 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.4
     - 1.80554 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.5
     - 3.4678 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.6
     - 3.68471 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.7
     - 3.37013 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.8
     - 2.87548 %
     - at most 10
     - met
   * - detector
     - ss_cold_cap_low amplitude_vppd=0.9
     - 2.34645 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.4
     - 3.18993 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.5
     - 0.509958 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.6
     - 0.105467 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.7
     - 0.101533 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.8
     - 0.643117 %
     - at most 10
     - met
   * - detector
     - ff_hot_cap_high amplitude_vppd=0.9
     - 1.30497 %
     - at most 10
     - met
   * - function_typical
     - ss_hot
     - 0.74968 counts
     - at most 1
     - met
   * - function_typical
     - ff_hot_low_supply
     - 0.043697 counts
     - at most 1
     - met
   * - function_typical
     - ff_cold
     - 0.34898 counts
     - at most 1
     - met
   * - function_typical
     - ss_cold_cap_low
     - 0.13832 counts
     - at most 1
     - met
   * - function_typical
     - ff_hot_cap_high
     - 0.045549 counts
     - at most 1
     - met
   * - function
     - ss_hot
     - 0.74968 counts
     - at most 1
     - met
   * - function
     - ff_hot_low_supply
     - 0.043697 counts
     - at most 1
     - met
   * - function
     - ff_cold
     - 0.34898 counts
     - at most 1
     - met
   * - function
     - ss_cold_cap_low
     - 0.13832 counts
     - at most 1
     - met
   * - function
     - ff_hot_cap_high
     - 0.045549 counts
     - at most 1
     - met
   * - detector_stability
     - ss_hot
     - 81.4428 deg
     - at least 60
     - met
   * - detector_stability
     - ff_hot_low_supply
     - 64.8489 deg
     - at least 60
     - met
   * - detector_stability
     - ff_cold
     - 66.5814 deg
     - at least 60
     - met
   * - detector_stability
     - ss_cold_cap_low
     - 61.6957 deg
     - at least 60
     - met
   * - detector_stability
     - ff_hot_cap_high
     - 82.6907 deg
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
     - 94.2228 ns
     - at most 100
     - met
   * - detector_settle
     - ss_hot amplitude_vppd=0.9
     - 106.713 ns
     - at most 100
     - missed
   * - detector_settle
     - ff_hot_low_supply amplitude_vppd=0.4
     - 42.4628 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_low_supply amplitude_vppd=0.9
     - 67.0728 ns
     - at most 100
     - met
   * - detector_settle
     - ff_cold amplitude_vppd=0.4
     - 41.8228 ns
     - at most 100
     - met
   * - detector_settle
     - ff_cold amplitude_vppd=0.9
     - 69.9328 ns
     - at most 100
     - met
   * - detector_settle
     - ss_cold_cap_low amplitude_vppd=0.4
     - 47.0728 ns
     - at most 100
     - met
   * - detector_settle
     - ss_cold_cap_low amplitude_vppd=0.9
     - 85.0928 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_cap_high amplitude_vppd=0.4
     - 99.8128 ns
     - at most 100
     - met
   * - detector_settle
     - ff_hot_cap_high amplitude_vppd=0.9
     - 115.723 ns
     - at most 100
     - missed
   * - trim_control_share
     - ss_hot
     - 1.425
     - at least 1.2
     - met
   * - trim_control_share
     - ff_hot_low_supply
     - 1.698
     - at least 1.2
     - met
   * - trim_control_share
     - ff_cold
     - 2.1
     - at least 1.2
     - met
   * - trim_control_share
     - ss_cold_cap_low
     - 2.517
     - at least 1.2
     - met
   * - trim_control_share
     - ff_hot_cap_high
     - 1.603
     - at least 1.2
     - met
   * - trim_bracket
     - ss_hot
     - 31.44 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_hot_low_supply
     - 16.97 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_cold
     - 19.68 MHz
     - at least 0
     - met
   * - trim_bracket
     - ss_cold_cap_low
     - 12.98 MHz
     - at least 0
     - met
   * - trim_bracket
     - ff_hot_cap_high
     - 26.97 MHz
     - at least 0
     - met
   * - trim_reach
     - ss_hot
     - 42.14 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_hot_low_supply
     - 33.64 MHz
     - at least 0
     - met
   * - trim_reach
     - ff_cold
     - 46.3 MHz
     - at least 0
     - met
   * - trim_reach
     - ss_cold_cap_low
     - 39.31 MHz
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
     - count 16, count_expected 16.35, f_tank_ghz 2.554, window_ns 102.4, amp_vppd 1.408, det_v 0.6226, supply_ma 3.183, count_error 0.349
   * - chain
     - ff_hot_cap_high
     - count 15, count_expected 14.95, f_tank_ghz 2.337, window_ns 102.4, amp_vppd 0.5167, det_v 1.711, supply_ma 3.273, count_error 0.04555
   * - chain
     - ff_hot_low_supply
     - count 16, count_expected 15.96, f_tank_ghz 2.493, window_ns 102.4, amp_vppd 0.9307, det_v 0.4881, supply_ma 3.041, count_error 0.0437
   * - chain
     - ss_cold_cap_low
     - count 16, count_expected 16.14, f_tank_ghz 2.522, window_ns 102.4, amp_vppd 1.276, det_v 0.5927, supply_ma 2.675, count_error 0.1383
   * - chain
     - ss_hot
     - count 14, count_expected 14.75, f_tank_ghz 2.305, window_ns 102.4, amp_vppd 0.4345, det_v 0.766, supply_ma 2.735, count_error 0.7497
   * - detector
     - ff_cold_amplitude_vppd_0.4
     - det_v 0.1802, vppd_read 0.4125, settle_mv 0, supply_ua 180.2, settle_ns 41.82, error_pct 3.115
   * - detector
     - ff_cold_amplitude_vppd_0.5
     - det_v 0.2276, vppd_read 0.507, settle_mv 0, supply_ua 179.6, settle_ns 35.1, error_pct 1.401
   * - detector
     - ff_cold_amplitude_vppd_0.6
     - det_v 0.2776, vppd_read 0.6071, settle_mv 0, supply_ua 178.9, settle_ns 42.28, error_pct 1.18
   * - detector
     - ff_cold_amplitude_vppd_0.7
     - det_v 0.3294, vppd_read 0.7106, settle_mv 0, supply_ua 178.2, settle_ns 57.83, error_pct 1.511
   * - detector
     - ff_cold_amplitude_vppd_0.8
     - det_v 0.3824, vppd_read 0.8163, settle_mv 0, supply_ua 177.5, settle_ns 64.13, error_pct 2.039
   * - detector
     - ff_cold_amplitude_vppd_0.9
     - det_v 0.436, vppd_read 0.9235, settle_mv 0.0001, supply_ua 176.8, settle_ns 69.93, error_pct 2.615
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.4
     - det_v 0.1804, vppd_read 0.4128, settle_mv 0.055, supply_ua 180.2, settle_ns 99.81, error_pct 3.19
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.5
     - det_v 0.2253, vppd_read 0.5025, settle_mv 0.0704, supply_ua 179.7, settle_ns 105.2, error_pct 0.51
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.6
     - det_v 0.2738, vppd_read 0.5994, settle_mv 0.0856, supply_ua 179.2, settle_ns 109.3, error_pct 0.1055
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.7
     - det_v 0.3245, vppd_read 0.7007, settle_mv 0.099, supply_ua 178.7, settle_ns 112.4, error_pct 0.1015
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.8
     - det_v 0.3768, vppd_read 0.8051, settle_mv 0.1096, supply_ua 178.2, settle_ns 114.6, error_pct 0.6431
   * - detector
     - ff_hot_cap_high_amplitude_vppd_0.9
     - det_v 0.4301, vppd_read 0.9117, settle_mv 0.1154, supply_ua 177.6, settle_ns 115.7, error_pct 1.305
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.4
     - det_v 0.1689, vppd_read 0.3899, settle_mv 0, supply_ua 176.5, settle_ns 42.46, error_pct 2.525
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.5
     - det_v 0.2111, vppd_read 0.474, settle_mv 0.0001, supply_ua 176, settle_ns 38.38, error_pct 5.192
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.6
     - det_v 0.2564, vppd_read 0.5646, settle_mv 0, supply_ua 175.4, settle_ns 55.03, error_pct 5.894
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.7
     - det_v 0.3038, vppd_read 0.6593, settle_mv 0, supply_ua 174.8, settle_ns 59.31, error_pct 5.818
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.8
     - det_v 0.3525, vppd_read 0.7566, settle_mv 0.0001, supply_ua 174.2, settle_ns 63.03, error_pct 5.43
   * - detector
     - ff_hot_low_supply_amplitude_vppd_0.9
     - det_v 0.402, vppd_read 0.8556, settle_mv 0.0001, supply_ua 173.5, settle_ns 67.07, error_pct 4.935
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.4
     - det_v 0.1704, vppd_read 0.3928, settle_mv 0.0027, supply_ua 167.1, settle_ns 47.07, error_pct 1.806
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.5
     - det_v 0.2154, vppd_read 0.4827, settle_mv 0.0039, supply_ua 166.6, settle_ns 51.89, error_pct 3.468
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.6
     - det_v 0.263, vppd_read 0.5779, settle_mv 0.0053, supply_ua 166, settle_ns 54.56, error_pct 3.685
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.7
     - det_v 0.3123, vppd_read 0.6764, settle_mv 0.007, supply_ua 165.4, settle_ns 57.4, error_pct 3.37
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.8
     - det_v 0.3627, vppd_read 0.777, settle_mv 0.009, supply_ua 164.7, settle_ns 61.58, error_pct 2.875
   * - detector
     - ss_cold_cap_low_amplitude_vppd_0.9
     - det_v 0.4137, vppd_read 0.8789, settle_mv 0.0111, supply_ua 164, settle_ns 85.09, error_pct 2.346
   * - detector
     - ss_hot_amplitude_vppd_0.4
     - det_v 0.1719, vppd_read 0.3958, settle_mv 0.0297, supply_ua 170.5, settle_ns 94.22, error_pct 1.053
   * - detector
     - ss_hot_amplitude_vppd_0.5
     - det_v 0.2152, vppd_read 0.4824, settle_mv 0.0372, supply_ua 170.1, settle_ns 98.75, error_pct 3.528
   * - detector
     - ss_hot_amplitude_vppd_0.6
     - det_v 0.262, vppd_read 0.5758, settle_mv 0.045, supply_ua 169.6, settle_ns 102.3, error_pct 4.036
   * - detector
     - ss_hot_amplitude_vppd_0.7
     - det_v 0.3109, vppd_read 0.6736, settle_mv 0.0515, supply_ua 169.1, settle_ns 104.9, error_pct 3.771
   * - detector
     - ss_hot_amplitude_vppd_0.8
     - det_v 0.3614, vppd_read 0.7744, settle_mv 0.0556, supply_ua 168.6, settle_ns 106.4, error_pct 3.2
   * - detector
     - ss_hot_amplitude_vppd_0.9
     - det_v 0.4129, vppd_read 0.8773, settle_mv 0.0556, supply_ua 168.1, settle_ns 106.7, error_pct 2.528
   * - detector_loop
     - ff_cold
     - det_low 0.11, det_high 0.4877, margin_low 72.05, margin_high 66.58, loop_gain_db 54.56, phase_margin_deg 66.58, unity_gain_mhz 19.13
   * - detector_loop
     - ff_hot_cap_high
     - det_low 0.116, det_high 0.49, margin_low 90.97, margin_high 82.69, loop_gain_db 47.64, phase_margin_deg 82.69, unity_gain_mhz 18.22
   * - detector_loop
     - ff_hot_low_supply
     - det_low 0.1085, det_high 0.4578, margin_low 71.97, margin_high 64.85, loop_gain_db 46.32, phase_margin_deg 64.85, unity_gain_mhz 15.41
   * - detector_loop
     - ss_cold_cap_low
     - det_low 0.1039, det_high 0.4634, margin_low 68.24, margin_high 61.7, loop_gain_db 53.65, phase_margin_deg 61.7, unity_gain_mhz 17.35
   * - detector_loop
     - ss_hot
     - det_low 0.1099, det_high 0.4714, margin_low 87.1, margin_high 81.44, loop_gain_db 46.74, phase_margin_deg 81.44, unity_gain_mhz 14.97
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
     - temperature_c 0, noise_density_pa 5.645, scan_amp_code 12, scan_band_code 19, band_code 17, amp_code 0, scan_amp_min_vppd 1.642, det_reading_vppd 0.6531, det_tank_vppd 0.6488, det_error_pct 0.658, det_reading_below_vppd 0, amplitude_min_vppd 0.6141, amplitude_max_vppd 0.6765, stress_v 2.064, startup_ns 12.34, f_top_ghz 3.012, f_bottom_ghz 2.225, overlap_15_16_pct 74.07, band_step_mhz 21.94, control_share_of_step 2.1, bracket_margin_mhz 19.68, reach_margin_mhz 46.3, power_mw 4.48
   * - trimmed
     - ff_hot_cap_high
     - temperature_c 85, noise_density_pa 8.842, scan_amp_code 12, scan_band_code 10, band_code 10, amp_code 11, scan_amp_min_vppd 0.6287, det_reading_vppd 0.6171, det_tank_vppd 0.6262, det_error_pct -1.453, det_reading_below_vppd 0.5738, amplitude_min_vppd 0.5925, amplitude_max_vppd 0.6689, stress_v 2.057, startup_ns 8.74, f_top_ghz 2.96, f_bottom_ghz 2.017, overlap_15_16_pct 68.18, band_step_mhz 30.65, control_share_of_step 1.603, bracket_margin_mhz 26.97, reach_margin_mhz 51.89, power_mw 6.225
   * - trimmed
     - ff_hot_low_supply
     - temperature_c 85, noise_density_pa 7.454, scan_amp_code 12, scan_band_code 16, band_code 15, amp_code 5, scan_amp_min_vppd 1.153, det_reading_vppd 0.6313, det_tank_vppd 0.6753, det_error_pct -6.521, det_reading_below_vppd 0.5666, amplitude_min_vppd 0.6507, amplitude_max_vppd 0.7224, stress_v 1.891, startup_ns 12.11, f_top_ghz 2.974, f_bottom_ghz 2.206, overlap_15_16_pct 73.89, band_step_mhz 20.25, control_share_of_step 1.698, bracket_margin_mhz 16.97, reach_margin_mhz 33.64, power_mw 4.489
   * - trimmed
     - ss_cold_cap_low
     - temperature_c 0, noise_density_pa 5.718, scan_amp_code 12, scan_band_code 18, band_code 15, amp_code 2, scan_amp_min_vppd 1.539, det_reading_vppd 0.6631, det_tank_vppd 0.6914, det_error_pct -4.083, det_reading_below_vppd 0.5773, amplitude_min_vppd 0.6582, amplitude_max_vppd 0.7294, stress_v 1.893, startup_ns 12.19, f_top_ghz 2.968, f_bottom_ghz 2.212, overlap_15_16_pct 76.55, band_step_mhz 20.03, control_share_of_step 2.517, bracket_margin_mhz 12.98, reach_margin_mhz 39.31, power_mw 3.438
   * - trimmed
     - ss_hot
     - temperature_c 85, noise_density_pa 8.894, scan_amp_code 12, scan_band_code 9, band_code 9, amp_code 13, scan_amp_min_vppd 0.5615, det_reading_vppd 0.624, det_tank_vppd 0.6595, det_error_pct -5.382, det_reading_below_vppd 0.5827, amplitude_min_vppd 0.6265, amplitude_max_vppd 0.7124, stress_v 1.887, startup_ns 10.32, f_top_ghz 2.916, f_bottom_ghz 2.016, overlap_15_16_pct 71.53, band_step_mhz 31.85, control_share_of_step 1.425, bracket_margin_mhz 31.44, reach_margin_mhz 42.14, power_mw 4.96

# counter: REFCLK from the tester, CK_DIV from the VCO's divider
current_design counter

create_clock -name REFCLK -period 6.4 [get_ports REFCLK]
# 2.95 GHz / 16 = 184 MHz at most
create_clock -name CK_DIV -period 5.0 [get_ports CK_DIV]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# unrelated sources; the Gray count and the CK_DIV reset synchroniser carry every crossing
set_clock_groups -asynchronous -group {REFCLK} -group {CK_DIV}

# WIN from the tester on REFCLK, a fifth of the period outside; COUNT and COUNT_VALID to it likewise
set_input_delay -max 1.28 -clock REFCLK [get_ports WIN*]
set_input_delay -min 0.0 -clock REFCLK [get_ports WIN*]
set_output_delay -max 1.28 -clock REFCLK [all_outputs]
set_output_delay -min 0.0 -clock REFCLK [all_outputs]

# TEST_EN is asynchronous: it clears the REFCLK reset synchroniser, which releases on REFCLK
set_false_path -from [get_ports TEST_EN]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

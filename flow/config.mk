# The counter through ORFS on sky130hd: $FLOW_HOME/Makefile reads this as DESIGN_CONFIG (python3 -m lovat.counter_flow)
FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = counter
export DESIGN_NICKNAME = counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_SOURCES)/../rtl/counter.sv)
export SDC_FILE = $(FLOW_SOURCES)/counter.sdc

# the kit's full-adder cells ripple: Gray decode and subtraction missed REFCLK's 6.4 ns by 4.9 ns at ss
export ADDER_MAP_FILE :=

# repaired at both ends; ss at 1.60 V and 100 C is slower than the VCO's worst, 1.71 V and 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
# hold lost about 40 ps from global route to the extracted layout
export HOLD_SLACK_MARGIN = 0.1

# 131 flops in about 5400 um2: a loose core that routes in a few passes
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
# pins on the top and bottom edges (met2); output pins on met3 at the right edge met VSS at met3
# spacing and took the router 30 passes
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# worst slack at each corner, after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corners.tcl

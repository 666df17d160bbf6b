# sar_logic on sky130hd through the stock ORFS flow; run by flow/run_flow.sh, which sets FLOW_RTL
FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_RTL)
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SDC_FILE = $(FLOW_SOURCE)constraint.sdc

# timing repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# No timing-driven buffering in global placement. At 2 MHz no path needs it, and its buffers
# sat on nets that switch every trial (0.24 uW of 2.88 uW on the steps).
export GPL_TIMING_DRIVEN = 0

# One free site beside each cell: met1 shorts at the pins otherwise cost the router
# several passes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# No clock tree behind the root gate. Every gated clock of this logic has a few sinks, and by
# default CTS buffered each one (clkbuf_4 trees drew 0.85 uW of 3.6 uW on the steps) and, with
# clkbuf_16 and dummy loads, 8 of 13 uW before that. CTS is given the clk port's net alone,
# whose one sink is the root gate; the nets behind the gates stay unbuffered, and the skew
# between gate levels is left to hold repair, which 2 MHz allows.
export CTS_ARGS = -clk_nets clk -dont_use_dummy_load -no_insertion_delay \
    -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# violation count after the last detailed-route pass
export POST_DETAIL_ROUTE_TCL = $(FLOW_SOURCE)route_violations.tcl

# Small buffers only: the resizer's buf_4 and larger sat on nets that switch every trial.
export DONT_USE_CELLS += sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__buf_6 sky130_fd_sc_hd__buf_8 \
    sky130_fd_sc_hd__buf_12 sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__clkbuf_16 \
    sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__inv_12 \
    sky130_fd_sc_hd__inv_16

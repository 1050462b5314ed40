# pll_ctrl on sky130hd through the stock flow
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/pll_ctrl.sdc

# The platform's full-adder mapping builds ripple chains: lockdet's window sum missed setup at the
# slow corner by 0.07 ns that way, and met it by 1.1 ns with ABC's own adders.
export ADDER_MAP_FILE =

# Timing at both ends of the loop's corners. The Liberty views are the nearest the kit has:
# ss at 1.60 V and 100 C stands in for 1.71 V and 125 C, ff at 1.95 V and -40 C for 1.89 V.
LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# At 40 % the flow took 38 % more CPU (504 s against 366 s, mostly the router) for a quarter less core
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.45
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1

# per-corner slack for bench flow
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/slack.tcl

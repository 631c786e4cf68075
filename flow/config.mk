# The search (rtl/search.sv) through the kit's stock OpenROAD flow on sky130hd. flow/run.sh passes this
# file as DESIGN_CONFIG and puts every result under build/flow (WORK_HOME).
export DESIGN_NAME     = search
export DESIGN_NICKNAME = search
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same path under a name of our own
export SEARCH_SDC         = $(FLOW_ROOT)/flow/constraint.sdc

# The stock flow repairs one corner unless given two: slow is the IP's ss_cold (-40 C, 1.62 V: the
# kit's ss at 1.60 V), fast its ff_hot (125 C, 1.98 V: the kit's ff at 100 C, 1.95 V, the hottest view).
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# A small block: 122 cells once routed (18 flops), a die of 55.4 x 55.4 um at 30 % utilisation
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Hold is repaired with a margin, so that the slack left after routing stays positive at the fast corner.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The tree is built first, then the SDC is read again with the clock propagated, and timing repaired
# (flow/post_cts.tcl): the I/O budgets then follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/flow/post_cts.tcl

# Not the flow's: the typical view, for flow/report.tcl's power at tt (25 C, 1.8 V)
export TYP_LIB_FILES   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

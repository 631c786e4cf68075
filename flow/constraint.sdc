# The search (rtl/search.sv): constraints for the stock OpenROAD flow (flow/run.sh) and its report.
# Read before the clock tree (ideal clock) and again after it (::clock_tree_built = 1: propagated).

# CLK: 32.768 kHz from the always-on domain's crystal oscillator
create_clock -name clk -period 30517.578 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05

# Pins: driven by a buffer of the always-on domain, or of the analog core; each output drives a level
# shifter's or a switch's gate and its wire (10 fF)
set inputs [list [get_ports clk] [get_ports rst_n] [get_ports hold] [get_ports tmode] [get_ports vneg_ok] \
                [get_ports {tcode[*]}] [get_ports flag]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# Every data input is given to the clock at its edge; the outputs leave 100 ns of each cycle to the core.
set data_inputs [list [get_ports rst_n] [get_ports hold] [get_ports tmode] [get_ports vneg_ok] \
                     [get_ports {tcode[*]}] [get_ports flag]]
set_input_delay 0 -clock clk $data_inputs
set_output_delay -max 100 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Asynchronous inputs: the comparator's flag, HOLD and TMODE enter through 2-flop synchronisers, rst_n and
# vneg_ok clear the loop asynchronously (their release is safe by design: every flop but the synchronisers'
# first stages keeps its reset value for the two clocks of ok_sync). They keep a bound of 1 us, and no hold
# or removal check, which has no meaning for a signal with no phase to CLK.
set async_inputs [list [get_ports flag] [get_ports hold] [get_ports tmode] [get_ports rst_n] [get_ports vneg_ok]]
set_max_delay 1000 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

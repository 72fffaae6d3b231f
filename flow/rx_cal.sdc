# CLOCK
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow reads this file again once the tree is built, and create_clock has
# then made clk ideal.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# d0, d1 and cal_req enter two-flop synchronisers and rst_n only reaches the
# reset synchroniser, so none has a timing relation to clk. Each keeps a bound
# of half a period on its own route and has no hold check.
set async_inputs [get_ports {d0 d1 cal_req rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 1.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# trim, strim0 and strim1 set the trim DACs and cal_short the preamp short.
# The first decision that a bit counts is taken one period after its code
# changes, and the settling of those blocks shares that period, so the
# outside share of the period is the route to them alone. The budget counts
# from the mean register clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 0.3 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# STEP MULTICYCLE
# These registers load only while their copy of the step enable is high, one
# clk cycle in four (phase counts 0 to 3 and every copy follows phase 2). A
# value that one of them launches stands for four cycles before the next edge
# on which any of them loads, and the hold check stays at the launching edge.
# Synthesis gives each register a hold mux (ENABLE_hold_N) with its enable on
# the select. The exception runs through A1, the next state, only. A0 returns
# the register's own value, which is loaded again on every edge while the
# enable is low and so must arrive in one cycle. The enables themselves
# (step_search, step_preamp, step_samplers and capture, at most 13 hold muxes
# each) are full-rate paths and have no exception.
set step_registers [get_cells {
    state*$_DFF* slot*$_DFF* trial*$_DFF* code0*$_DFF*
    trim*$_DFF* strim*$_DFF* cal_short$_DFF* cal_done$_DFF* cal_fail$_DFF*
}]
set next_state [get_pins step_*_hold_*/A1]
set_multicycle_path -setup 4 -from $step_registers -through $next_state -to $step_registers
set_multicycle_path -hold 3 -from $step_registers -through $next_state -to $step_registers

# CAPTURE MULTICYCLE
# The request and vote registers load on capture, two cycles before each step
# edge, and the state registers read them on that step edge, so each path has
# two cycles. The hold check stays at the launching edge as above. The
# decision history that feeds them loads on every edge and is timed at one
# cycle.
set capture_registers [get_cells {req_held$_DFF* d0_held*$_DFF* d1_held*$_DFF*}]
set_multicycle_path -setup 2 -from $capture_registers -through $next_state -to $step_registers
set_multicycle_path -hold 1 -from $capture_registers -through $next_state -to $step_registers

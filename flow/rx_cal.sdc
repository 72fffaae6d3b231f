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
# trim, cal_short and cal_done set the trim DAC and the preamp short. The
# decision discarded after every change covers their settling, so the outside
# share of the period is the route to those blocks alone. The budget counts
# from the mean register clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 0.3 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# STEP MULTICYCLE
# These registers load only while step is high, one clk cycle in four (phase
# counts 0 to 3 and step follows phase 2). A value that one of them launches
# stands for four cycles before the next edge on which any of them loads, and
# the hold check stays at the launching edge. Synthesis gives each register a
# hold mux (step_hold_N) with step on its select. The exception runs through
# A1, the next state, only. A0 returns the register's own value, which is
# loaded again on every edge while step is low and so must arrive in one cycle.
set step_registers [get_cells {
    req_step$_DFF* d0_step$_DFF* d1_step$_DFF* state*$_DFF* slot*$_DFF*
    trial*$_DFF* second$_DFF* votes*$_DFF* code0*$_DFF* trim*$_DFF*
    cal_short$_DFF* cal_done$_DFF*
}]
set next_state [get_pins step_hold_*/A1]
set_multicycle_path -setup 4 -from $step_registers -through $next_state -to $step_registers
set_multicycle_path -hold 3 -from $step_registers -through $next_state -to $step_registers

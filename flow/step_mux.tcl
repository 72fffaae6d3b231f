# Synthesis folds each register's next-state condition into its enable, and
# step then reached the hold muxes through three gates and a slow mux2 select
# (0.8 ns short at the slow corner). Here, before enable inference, the muxes
# that step selects become mux2i cells named step_hold_N, so that step is one
# cell from every register it loads and the SDC can name the next-state pin A1.
yosys proc
yosys opt -nodffe -nosdff
yosys select -set step_mux w:step %co1 t:\$mux %i
yosys simplemap @step_mux
yosys select -set step_mux w:step %co1 t:\$_MUX_ %i
yosys select -assert-count 28 @step_mux

yosys cd $::env(DESIGN_NAME)
set index 0
foreach cell [tee -q -s result.string select -list @step_mux] {
  renames [lindex [split $cell /] end] step_hold_$index
  incr index
}
yosys cd ..

yosys techmap -map $::env(CAL_FLOW_DIR)/step_mux.v n:step_hold_*
yosys select -assert-count 28 t:sky130_fd_sc_hd__mux2i_1 n:step_hold_* %i

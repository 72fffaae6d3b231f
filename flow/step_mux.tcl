# Synthesis folds each register's next-state condition into its enable, and
# the enable then reached the hold muxes through three gates and a slow mux2
# select (0.8 ns short at the slow corner). Here, before enable inference, the
# muxes that each enable selects become mux2i cells named ENABLE_hold_N, so
# that an enable is one cell from every register it loads and the SDC can name
# the next-state pin A1.
yosys proc

# The copies of the step enable are kept, because opt_merge would otherwise
# join them into one register that drives every load.
yosys setattr -set keep 1 c:\$driver\$step_*
yosys opt -nodffe -nosdff

set total 0
foreach {enable loads} {step_search 10 step_preamp 13 step_samplers 10 capture 7} {
  yosys select -set hold w:$enable %co1 t:\$mux %i
  yosys simplemap @hold
  yosys select -set hold w:$enable %co1 t:\$_MUX_ %i
  yosys select -assert-count $loads @hold

  yosys cd $::env(DESIGN_NAME)
  set index 0
  foreach cell [tee -q -s result.string select -list @hold] {
    renames [lindex [split $cell /] end] ${enable}_hold_$index
    incr index
  }
  yosys cd ..
  incr total $loads
}

yosys techmap -map $::env(CAL_FLOW_DIR)/step_mux.v n:*_hold_*
yosys select -assert-count $total t:sky130_fd_sc_hd__mux2i_1 n:*_hold_* %i

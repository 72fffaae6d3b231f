link2g: whole link at 2 Gb/s PRBS7 with start-up calibration
* the calibration runs on the 1 GHz clock and ends near 185 ns; 340 ns leaves
* about 290 checked bits
.param ui = 0.5n
.param clkphase = 1.05n
.param tstop = 340n
.include $ROOT/benches/prbs7_2g.sp
.include $ROOT/benches/link_common.sp
.end

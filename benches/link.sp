link: whole link at 1 Gb/s PRBS7 with start-up calibration
* calibration ends near 330 ns; 620 ns leaves about 270 checked bits
.param ui = 1n
.param clkphase = 1.7n
.param tstop = 620n
.include $ROOT/benches/prbs7_1g.sp
.include $ROOT/benches/link_common.sp
.end

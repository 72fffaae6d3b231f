model_eye: received eye and calibration codes of the link over PRBS7 at 1 Gb/s, for the model
* 16 bits of lead-in and 300 bits of eye. The calibration runs meanwhile,
* since the eye at the receiver input does not depend on it, and ends about
* 20 ns before the run does (cal_done 288 ns after cal_req in the model with
* the example parameters).
.param ui = 1n
.param clkphase = 1.7n
.param tstop = 317n
.include $ROOT/benches/prbs7_1g.sp
.include $ROOT/benches/line15mm.sp
.include $ROOT/benches/rx_term_wiring.sp
.include $ROOT/benches/rx_cal_tile.sp
.include $ROOT/benches/link_top.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvtx vtx 0 {vtx}
vvss vss 0 0
ibias vdd ibias 20u

* DATA
XRdp dinp_src dinp sky130_fd_pr__res_generic_po w=1 l=2
XRdn dinn_src dinn sky130_fd_pr__res_generic_po w=1 l=2

* CLOCKS
vclk clks 0 pulse(0 {vdd} {clkphase - 25p} 50p 50p {ui - 50p} {2 * ui})
vclkb clkbs 0 pulse({vdd} 0 {clkphase - 25p} 50p 50p {ui - 50p} {2 * ui})
XRck clks clk sky130_fd_pr__res_generic_po w=1 l=2
XRckb clkbs clkb sky130_fd_pr__res_generic_po w=1 l=2

* CONTROLS
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vreq cal_req 0 pwl(0 0 10n 0 10.1n {vdd})
.include $ROOT/benches/term_code.sp

xlink dinp dinn clk clkb ibias term4 term3 term2 term1 term0 cal_req rst_n d0 d1 cal_done cal_fail txp txn rxp rxn vdd vtx vss link_top

* the tolerance and largest step of the link decks, whose eye they move by
* under 0.01%
.option reltol=3e-3
.tran 10p {tstop} 0 25p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rxp rxn vdd cal_done cal_fail
+ xlink.strim0_4 xlink.strim0_3 xlink.strim0_2 xlink.strim0_1 xlink.strim0_0
+ xlink.strim1_4 xlink.strim1_3 xlink.strim1_2 xlink.strim1_1 xlink.strim1_0
+ xlink.xcal.code0_4 xlink.xcal.code0_3 xlink.xcal.code0_2 xlink.xcal.code0_1 xlink.xcal.code0_0
+ xlink.xcal.code1_4 xlink.xcal.code1_3 xlink.xcal.code1_2 xlink.xcal.code1_1 xlink.xcal.code1_0
run
wrdata eye.txt v(rxp) v(rxn)

* CALIBRATION CODES
* read at the end of the run, and only once cal_done has risen
let half = v(vdd)[0] / 2
meas tran cal_done_s when v(cal_done)=$&half rise=1
let last = length(time) - 1
let code0 = 0
let code1 = 0
let strim0 = 0
let strim1 = 0
foreach bit 4 3 2 1 0
  let code0 = 2 * code0 + (v(xlink.xcal.code0_$bit)[last] gt half)
  let code1 = 2 * code1 + (v(xlink.xcal.code1_$bit)[last] gt half)
  let strim0 = 2 * strim0 + (v(xlink.strim0_$bit)[last] gt half)
  let strim1 = 2 * strim1 + (v(xlink.strim1_$bit)[last] gt half)
end
let failed = v(cal_fail)[last] gt half
if v(cal_done)[last] gt half
  print code0 code1 strim0 strim1
  echo cal_fail = $&failed
else
  echo calibration not done at the end of the run
end
.endc
.end

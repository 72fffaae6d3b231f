offset: input-referred offset of both samplers before and after calibration
.include $ROOT/cells/rx_clkbuf.spice
.include $ROOT/cells/rx_top.spice
.include $ROOT/benches/rx_cal_tile.sp
.param ui = 1n
* source swing that gives about 30 mV at the receiver through 103 ohm into the
* termination at code 16
.param sw = 0.375

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vdd ibias 20u

* INPUT
* Each side is driven through the line's 103 ohm. The differential ramps from
* -30 to +30 mV at the receiver before calibration, and from -10 to +10 mV after
* it. Each sampler decides every 2 ns, so both ramps resolve 0.4 mV.
vinp sp 0 pwl(0 {vtx/2 - sw/2} 30n {vtx/2 - sw/2} 330n {vtx/2 + sw/2} 335n {vtx/2 - sw/6} 725n {vtx/2 - sw/6} 825n {vtx/2 + sw/6})
vinn sn 0 pwl(0 {vtx/2 + sw/2} 30n {vtx/2 + sw/2} 330n {vtx/2 - sw/2} 335n {vtx/2 + sw/6} 725n {vtx/2 + sw/6} 825n {vtx/2 - sw/6})
XRsp sp rxp sky130_fd_pr__res_generic_po w=2 l=4.3
XRsn sn rxn sky130_fd_pr__res_generic_po w=2 l=4.3

* CLOCKS
vclk clks 0 pulse(0 {vdd} 1n 50p 50p {ui - 50p} {2 * ui})
vclkb clkbs 0 pulse({vdd} 0 1n 50p 50p {ui - 50p} {2 * ui})
XRck clks clk sky130_fd_pr__res_generic_po w=1 l=2
XRckb clkbs clkb sky130_fd_pr__res_generic_po w=1 l=2

* CONTROLS
* cal_req rises after the first ramp and stays high, as the handshake requires
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
vreq cal_req 0 pwl(0 0 340n 0 340.1n {vdd})
vterm4 term4 0 {vdd}
vterm3 term3 0 0
vterm2 term2 0 0
vterm1 term1 0 0
vterm0 term0 0 0

xrx rxp rxn clk clkb ibias term4 term3 term2 term1 term0 trim4 trim3 trim2 trim1 trim0 cal_short d0 d1 vdd vss rx_top
xcal clk rst_n cal_req d0 d1 trim4 trim3 trim2 trim1 trim0 cal_short cal_done vdd vss rx_cal_tile

.control
set num_threads=1
save rxp rxn d0 d1 cal_done vdd trim4 trim3 trim2 trim1 trim0
+ xcal.code0_4 xcal.code0_3 xcal.code0_2 xcal.code0_1 xcal.code0_0
+ xcal.code1_4 xcal.code1_3 xcal.code1_2 xcal.code1_1 xcal.code1_0
tran 20p 830n
let half = v(vdd)[0] / 2
let vin = v(rxp) - v(rxn)
let t0 = -1
let t1 = -1
let t0c = -1
let t1c = -1
let tcal = -1
* each trip is the input half a nanosecond before the output rises, which is
* after the sampling edge and within 0.1 mV on these ramps
meas tran t0 when v(d0)=$&half rise=1 from=31n to=330n
meas tran t1 when v(d1)=$&half rise=1 from=31n to=330n
meas tran tcal when v(cal_done)=$&half rise=1
meas tran t0c when v(d0)=$&half rise=1 from=726n to=825n
meas tran t1c when v(d1)=$&half rise=1 from=726n to=825n
if t0 gt 0 and t1 gt 0 and t0c gt 0 and t1c gt 0 and tcal gt 0 and tcal lt 720n
  let s0 = t0 - 0.5n
  let s1 = t1 - 0.5n
  let s0c = t0c - 0.5n
  let s1c = t1c - 0.5n
  meas tran trip0 find vin at=$&s0
  meas tran trip1 find vin at=$&s1
  meas tran trip0c find vin at=$&s0c
  meas tran trip1c find vin at=$&s1c
  let raw0_mv = 1000 * trip0
  let raw1_mv = 1000 * trip1
  let cal0_mv = 1000 * trip0c
  let cal1_mv = 1000 * trip1c
  let raw_mv = max(abs(raw0_mv), abs(raw1_mv))
  let cal_mv = max(abs(cal0_mv), abs(cal1_mv))
  * final code, and the codes of the d0 and d1 searches
  let last = length(time) - 1
  let code = 0
  let code0 = 0
  let code1 = 0
  foreach bit 4 3 2 1 0
    let code = 2 * code + (v(trim$bit)[last] gt half)
    let code0 = 2 * code0 + (v(xcal.code0_$bit)[last] gt half)
    let code1 = 2 * code1 + (v(xcal.code1_$bit)[last] gt half)
  end
  print raw0_mv raw1_mv cal0_mv cal1_mv raw_mv cal_mv code code0 code1
end
.endc
.end

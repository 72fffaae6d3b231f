offset: input-referred offset of both samplers before and after calibration
.include $ROOT/benches/rx_cal_tile.sp
.param ui = 1n
* A looser tolerance takes 30% off each sample. On 20 extracted samples at
* ff_hot the worst figure, sample 12 both times, moved from 10.25 to 10.42 mV.
.option reltol=3e-3
.param post = 358n
.csparam post = {post}

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vdd ibias 20u

* INPUT
* Each side is driven through the line's 103 ohm from VTX/2 plus or minus half
* of track, the sum of four tracking nodes, one for each search. A source
* difference of 1 V gives about 63 mV at the receiver pins at code 16.
bsp sp 0 v = {vtx / 2} + v(track) / 2
bsn sn 0 v = {vtx / 2} - v(track) / 2
btrack track 0 v = v(pre0) * v(use_pre0) + v(pre1) * v(use_pre1) + v(post0) * v(use_post0) + v(post1) * v(use_post1)
XRsp sp rxp sky130_fd_pr__res_generic_po w=2 l=4.3
XRsn sn rxn sky130_fd_pr__res_generic_po w=2 l=4.3

* THRESHOLD SEARCHES
* A successive approximation of each sampler's threshold in turn, before and
* after calibration. After each decision a window current moves the node by
* 0.25 V (16 mV at the pins), halved at every decision, down when the sampler
* said 1 and up when it said 0, so eight decisions cover +-31 mV and end within
* 0.13 mV. Each window opens 0.9 ns after the sampling edge, when the decision
* has settled at every corner, and closes 0.64 ns before the next edge, over
* three preamp time constants at ss, 0 C. Every search starts from zero.
.param first = 0.25
.param window = 0.46n
vwin0 win0 0 pulse(0 1 1.9n 20p 20p {window - 20p} 2n)
vwin1 win1 0 pulse(0 1 2.9n 20p 20p {window - 20p} 2n)
vsel_pre0 sel_pre0 0 pwl(0 0 5.5n 0 5.51n 1 20.5n 1 20.51n 0)
vsel_pre1 sel_pre1 0 pwl(0 0 24.5n 0 24.51n 1 39.5n 1 39.51n 0)
vsel_post0 sel_post0 0 pwl(0 0 {post - 0.5n} 0 {post - 0.49n} 1 {post + 14.5n} 1 {post + 14.51n} 0)
vsel_post1 sel_post1 0 pwl(0 0 {post + 18.5n} 0 {post + 18.51n} 1 {post + 33.5n} 1 {post + 33.51n} 0)
Cpre0 pre0 0 1p
Cpre1 pre1 0 1p
Cpost0 post0 0 1p
Cpost1 post1 0 1p
* a DC path for the operating point; 1 ms against a run of under 1 us
Rpre0 pre0 0 1g
Rpre1 pre1 0 1g
Rpost0 post0 0 1g
Rpost1 post1 0 1g
bpre0 0 pre0 i = {1p / window * first} * v(sel_pre0) * v(win0) * (1 - 2 * v(d0) / {vdd}) * pow(2, -floor((time - 5.8n) / 2n))
bpre1 0 pre1 i = {1p / window * first} * v(sel_pre1) * v(win1) * (1 - 2 * v(d1) / {vdd}) * pow(2, -floor((time - 24.8n) / 2n))
bpost0 0 post0 i = {1p / window * first} * v(sel_post0) * v(win0) * (1 - 2 * v(d0) / {vdd}) * pow(2, -floor((time - {post - 0.2n}) / 2n))
bpost1 0 post1 i = {1p / window * first} * v(sel_post1) * v(win1) * (1 - 2 * v(d1) / {vdd}) * pow(2, -floor((time - {post + 18.8n}) / 2n))
* each node feeds the input only during its own search
vuse_pre0 use_pre0 0 pwl(0 1 21n 1 21.01n 0)
vuse_pre1 use_pre1 0 pwl(0 0 21n 0 21.01n 1 40n 1 40.01n 0)
vuse_post0 use_post0 0 pwl(0 0 {post - 4n} 0 {post - 3.99n} 1 {post + 15n} 1 {post + 15.01n} 0)
vuse_post1 use_post1 0 pwl(0 0 {post + 15n} 0 {post + 15.01n} 1)
* CLOCKS
vclk clks 0 pulse(0 {vdd} 1n 50p 50p {ui - 50p} {2 * ui})
vclkb clkbs 0 pulse({vdd} 0 1n 50p 50p {ui - 50p} {2 * ui})
XRck clks clk sky130_fd_pr__res_generic_po w=1 l=2
XRckb clkbs clkb sky130_fd_pr__res_generic_po w=1 l=2

* CONTROLS
* cal_req rises after the first searches and stays high, as the handshake
* requires. The searches after calibration start at post, 10 ns after the
* latest cal_done.
vrst rst_n 0 pwl(0 0 6n 0 6.1n {vdd})
vreq cal_req 0 pwl(0 0 42n 0 42.1n {vdd})
vterm4 term4 0 {vdd}
vterm3 term3 0 0
vterm2 term2 0 0
vterm1 term1 0 0
vterm0 term0 0 0

xrx rxp rxn clk clkb ibias term4 term3 term2 term1 term0 trim4 trim3 trim2 trim1 trim0
+ strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short d0 d1 vdd vss rx_top
xcal clk rst_n cal_req d0 d1 trim4 trim3 trim2 trim1 trim0
+ strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short cal_done cal_fail vdd vss rx_cal_tile

.control
set num_threads=1
save rxp rxn d0 d1 cal_done cal_fail vdd trim4 trim3 trim2 trim1 trim0
+ strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0
+ xcal.code0_4 xcal.code0_3 xcal.code0_2 xcal.code0_1 xcal.code0_0
+ xcal.code1_4 xcal.code1_3 xcal.code1_2 xcal.code1_1 xcal.code1_0
let tstop = post + 34n
tran 50p $&tstop
let half = v(vdd)[0] / 2
let vin = v(rxp) - v(rxn)
let tcal = -1
meas tran tcal when v(cal_done)=$&half rise=1

* each threshold is the input after the last step of its search, half a
* nanosecond after the window closed
let tlatest = post - 10n
if tcal gt 0 and tcal lt tlatest
  meas tran trip0 find vin at=20.9n
  meas tran trip1 find vin at=39.9n
  let at0 = post + 14.9n
  let at1 = post + 33.9n
  meas tran trip0c find vin at=$&at0
  meas tran trip1c find vin at=$&at1
  let raw0_mv = 1000 * trip0
  let raw1_mv = 1000 * trip1
  let cal0_mv = 1000 * trip0c
  let cal1_mv = 1000 * trip1c
  let raw_mv = max(abs(raw0_mv), abs(raw1_mv))
  let cal_mv = max(abs(cal0_mv), abs(cal1_mv))
  * final codes, and the codes of the d0 and d1 searches
  let last = length(time) - 1
  let code = 0
  let code0 = 0
  let code1 = 0
  let strim0_code = 0
  let strim1_code = 0
  foreach bit 4 3 2 1 0
    let code = 2 * code + (v(trim$bit)[last] gt half)
    let code0 = 2 * code0 + (v(xcal.code0_$bit)[last] gt half)
    let code1 = 2 * code1 + (v(xcal.code1_$bit)[last] gt half)
    let strim0_code = 2 * strim0_code + (v(strim0_$bit)[last] gt half)
    let strim1_code = 2 * strim1_code + (v(strim1_$bit)[last] gt half)
  end
  let cal_fail = v(cal_fail)[last] gt half
  let cal_done_ns = 1e9 * tcal
  print raw0_mv raw1_mv cal0_mv cal1_mv raw_mv cal_mv code code0 code1 strim0_code strim1_code cal_fail cal_done_ns
end
.endc
.end

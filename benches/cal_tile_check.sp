cal_tile_check: rx_cal through d_cosim with kit-cell inputs and loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/rx_cal_tile.sp

.param vdd=1.8
.param treq=50n
.param trelease=400n
.param tread={trelease - 20n}
.param tstop={trelease + 50n}
.csparam supply={vdd}
.csparam trelease={trelease}
.csparam tread={tread}
.csparam tstop={tstop}

vdd vdd 0 {vdd}

* CLOCK AND CONTROLS
* 500 MHz, 100 ps edges through 50 ohm into a kit clock buffer
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
rclk clksrc clkin 50
xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

vrst rstsrc 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rstsrc rstin 1k
xrst rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

vreq reqsrc 0 pwl(0 0 {treq} 0 {treq + 100p} {vdd} {trelease} {vdd} {trelease + 100p} 0)
rreq reqsrc reqin 1k
xreq reqin 0 0 vdd vdd cal_req sky130_fd_sc_hd__buf_2

* DECISIONS
* Kit gates on the trim bits give a known answer. With both sampler trims at
* code 16, d0 = (trim >= 20) ends its search at 19 and d1 = (trim >= 8) at 7,
* so the loaded code is 13. At code 13, d0 = (strim0 >= 22) ends the first
* sampler trim at 21. d1 ignores strim1, as a sampler beyond the reach of its
* trim would, so strim1 ends at 0 and the vote there raises cal_fail.
xt0 trim3 trim2 trim4 0 0 vdd vdd t0high sky130_fd_sc_hd__o21a_1
xs0 strim0_2 strim0_1 strim0_3 0 0 vdd vdd s0mid sky130_fd_sc_hd__a21o_1
xd0 strim0_4 s0mid t0high 0 0 vdd vdd d0 sky130_fd_sc_hd__a21o_1
xd1 trim4 trim3 0 0 vdd vdd d1 sky130_fd_sc_hd__or2_1

* DUT
xcal clk rst_n cal_req d0 d1 trim4 trim3 trim2 trim1 trim0
+ strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0
+ cal_short cal_done cal_fail vdd 0 rx_cal_tile

* LOADS
* switch gates of the trim DACs and preamp, approximated by kit inverters
xl_trim4 trim4 0 0 vdd vdd nl_trim4 sky130_fd_sc_hd__inv_4
xl_trim3 trim3 0 0 vdd vdd nl_trim3 sky130_fd_sc_hd__inv_4
xl_trim2 trim2 0 0 vdd vdd nl_trim2 sky130_fd_sc_hd__inv_4
xl_trim1 trim1 0 0 vdd vdd nl_trim1 sky130_fd_sc_hd__inv_4
xl_trim0 trim0 0 0 vdd vdd nl_trim0 sky130_fd_sc_hd__inv_4
xl_strim0_4 strim0_4 0 0 vdd vdd nl_strim0_4 sky130_fd_sc_hd__inv_4
xl_strim0_3 strim0_3 0 0 vdd vdd nl_strim0_3 sky130_fd_sc_hd__inv_4
xl_strim0_2 strim0_2 0 0 vdd vdd nl_strim0_2 sky130_fd_sc_hd__inv_4
xl_strim0_1 strim0_1 0 0 vdd vdd nl_strim0_1 sky130_fd_sc_hd__inv_4
xl_strim0_0 strim0_0 0 0 vdd vdd nl_strim0_0 sky130_fd_sc_hd__inv_4
xl_strim1_4 strim1_4 0 0 vdd vdd nl_strim1_4 sky130_fd_sc_hd__inv_4
xl_strim1_3 strim1_3 0 0 vdd vdd nl_strim1_3 sky130_fd_sc_hd__inv_4
xl_strim1_2 strim1_2 0 0 vdd vdd nl_strim1_2 sky130_fd_sc_hd__inv_4
xl_strim1_1 strim1_1 0 0 vdd vdd nl_strim1_1 sky130_fd_sc_hd__inv_4
xl_strim1_0 strim1_0 0 0 vdd vdd nl_strim1_0 sky130_fd_sc_hd__inv_4
xl_cal_short cal_short 0 0 vdd vdd nl_cal_short sky130_fd_sc_hd__inv_4
xl_cal_done cal_done 0 0 vdd vdd nl_cal_done sky130_fd_sc_hd__inv_4
xl_cal_fail cal_fail 0 0 vdd vdd nl_cal_fail sky130_fd_sc_hd__inv_4

.control
set num_threads=1
save trim4 trim3 trim2 trim1 trim0 strim0_4 strim0_3 strim0_2 strim0_1 strim0_0
+ strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short cal_done cal_fail cal_req
tran 50p $&tstop
let half = supply / 2
rusage all

meas tran req_rise when v(cal_req)=$&half rise=1
meas tran done_rise when v(cal_done)=$&half rise=1
meas tran done_fall when v(cal_done)=$&half fall=1
meas tran short_rise when v(cal_short)=$&half rise=1
meas tran short_fall when v(cal_short)=$&half fall=1
meas tran fail_rise when v(cal_fail)=$&half rise=1

* full swing at the buffer outputs
* A failed measure keeps its old value, so each starts from a value that fails.
* strim0_4 never falls here, since every code that strim0 tries is 16 or more,
* so only its high level is judged.
let highest = -supply
let node_high = 0
meas tran node_high max v(strim0_4) from=100n to=$&tstop
let lowest = node_high
foreach node trim4 trim3 trim2 trim1 trim0 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short cal_done cal_fail
  let node_low = supply
  let node_high = 0
  meas tran node_low min v($node) from=100n to=$&tstop
  meas tran node_high max v($node) from=100n to=$&tstop
  if node_low gt highest
    let highest = node_low
  end
  if node_high lt lowest
    let lowest = node_high
  end
end

* codes read at tread, 20 ns before cal_req falls
let code = 0
let strim0_code = 0
let strim1_code = 0
let missed = 0
foreach bit 4 3 2 1 0
  let level = -1
  meas tran level find v(trim$bit) at=$&tread
  let code = 2 * code + (level gt half)
  let missed = missed + (level lt 0)
  let level = -1
  meas tran level find v(strim0_$bit) at=$&tread
  let strim0_code = 2 * strim0_code + (level gt half)
  let missed = missed + (level lt 0)
  let level = -1
  meas tran level find v(strim1_$bit) at=$&tread
  let strim1_code = 2 * strim1_code + (level gt half)
  let missed = missed + (level lt 0)
end
let level = -1
meas tran level find v(cal_fail) at=$&tread
let fail = level gt half
let missed = missed + (level lt 0)

let limit = 0.98 * supply
if missed eq 0 & lowest gt limit & highest lt supply - limit & done_rise lt tread & fail_rise lt tread
  let cal_time_ns = (done_rise - req_rise) * 1e9
  let release_ns = (done_fall - trelease) * 1e9
  let fail_after_done_ns = (fail_rise - done_rise) * 1e9
  let short_ns = (short_fall - short_rise) * 1e9
  echo "trim_code = $&code"
  echo "strim0_code = $&strim0_code"
  echo "strim1_code = $&strim1_code"
  echo "cal_fail = $&fail"
  echo "cal_time_ns = $&cal_time_ns"
  echo "done_after_release_ns = $&release_ns"
  echo "fail_after_done_ns = $&fail_after_done_ns"
  echo "lowest_high_v = $&lowest"
  echo "highest_low_v = $&highest"
  echo "cal_short_high_ns = $&short_ns"
end
.endc
.end

.include $ROOT/benches/line15mm.sp
.include $ROOT/benches/rx_term_wiring.sp
.include $ROOT/benches/rx_cal_tile.sp
.include $ROOT/benches/link_top.sp

* SUPPLIES
* the bias current is taken from the VDD source, so the power below counts it
vvdd vdd 0 {vdd}
vvtx vtx 0 {vtx}
vvss vss 0 0
ibias vdd ibias 20u

* DATA
* PRBS7 from the generated PWL that the deck includes, through 100 ohm
XRdp dinp_src dinp sky130_fd_pr__res_generic_po w=1 l=2
XRdn dinn_src dinn sky130_fd_pr__res_generic_po w=1 l=2

* CLOCKS
* half the bit rate, 50 ps edges through 100 ohm; clk rises near the middle of
* the eye at the preamp output, clkb half a period later
vclk clks 0 pulse(0 {vdd} {clkphase - 25p} 50p 50p {ui - 50p} {2 * ui})
vclkb clkbs 0 pulse({vdd} 0 {clkphase - 25p} 50p 50p {ui - 50p} {2 * ui})
XRck clks clk sky130_fd_pr__res_generic_po w=1 l=2
XRckb clkbs clkb sky130_fd_pr__res_generic_po w=1 l=2

* CONTROLS
* Reset for 20 ns, then cal_req held high, as the handshake requires, for the
* rest of the run.
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
vreq cal_req 0 pwl(0 0 40n 0 40.1n {vdd})

* TERMINATION CODE
.include $ROOT/benches/term_code.sp

xlink dinp dinn clk clkb ibias term4 term3 term2 term1 term0 cal_req rst_n d0 d1 cal_done cal_fail txp txn rxp rxn vdd vtx vss link_top

* A looser tolerance and a 25 ps largest step, in place of the 10 ps that the
* print step alone sets, take 46% of the time points off a run. On the
* extracted link at tt, VTX 0.40 V, the eye moved from 61.511 to 61.508 mV,
* the power from 6.8012 to 6.8019 mW, and the errors (0) and codes stayed the
* same.
.option reltol=3e-3
.tran 10p {tstop} 0 25p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rxp rxn d0 d1 clk cal_done vdd vtx vvdd#branch vvtx#branch v.xlink.vmdrv#branch v.xlink.vmrx#branch v.xlink.vmcal#branch term4 term3 term2 term1 term0 xlink.trim4 xlink.trim3 xlink.trim2 xlink.trim1 xlink.trim0
+ xlink.strim0_4 xlink.strim0_3 xlink.strim0_2 xlink.strim0_1 xlink.strim0_0
+ xlink.strim1_4 xlink.strim1_3 xlink.strim1_2 xlink.strim1_1 xlink.strim1_0 cal_fail

run
let half = v(vdd)[0] / 2
let tcal = -1
meas tran tcal when v(cal_done)=$&half rise=1
if tcal gt 0
  let tfrom = tcal + 20n
  let tend = time[length(time) - 1]
  meas tran ivdd avg i(vvdd) from=$&tfrom to=$&tend
  meas tran ivtx avg i(vvtx) from=$&tfrom to=$&tend
  let power_mw = -1000 * (v(vdd)[0] * ivdd + v(vtx)[0] * ivtx)
  meas tran idrv avg i(v.xlink.vmdrv) from=$&tfrom to=$&tend
  meas tran irx avg i(v.xlink.vmrx) from=$&tfrom to=$&tend
  meas tran ical avg i(v.xlink.vmcal) from=$&tfrom to=$&tend
  let power_vtx_mw = -1000 * v(vtx)[0] * ivtx
  let power_driver_mw = 1000 * v(vdd)[0] * idrv
  let power_receiver_mw = 1000 * v(vdd)[0] * irx
  let power_logic_mw = 1000 * v(vdd)[0] * ical
  let cal_done_ns = tcal * 1e9
  let last = length(time) - 1
  let code = 0
  let strim0_code = 0
  let strim1_code = 0
  let term_code = 0
  foreach bit 4 3 2 1 0
    let code = 2 * code + (v(xlink.trim$bit)[last] gt half)
    let strim0_code = 2 * strim0_code + (v(xlink.strim0_$bit)[last] gt half)
    let strim1_code = 2 * strim1_code + (v(xlink.strim1_$bit)[last] gt half)
    let term_code = 2 * term_code + (v(term$bit)[0] gt half)
  end
  let cal_fail = v(cal_fail)[last] gt half
  print power_mw power_vtx_mw power_driver_mw power_receiver_mw power_logic_mw cal_done_ns code strim0_code strim1_code cal_fail term_code
end
wrdata link.txt v(rxp) v(rxn) v(d0) v(d1) v(clk) v(cal_done)
.endc

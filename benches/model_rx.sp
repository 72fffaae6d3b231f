model_rx: trim DAC table and sampler thresholds of the receiver, for the model
.param ui = 1n
.param clkphase = 1.7n
.csparam ui = {ui}
.csparam clkphase = {clkphase}

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vdd ibias 20u

* INPUT
* Each side is driven through the line's 103 ohm from VTX/2, as in the offset
* bench. The source difference ramps over 0.25 V (about 16 mV at the pins at
* code 16) in 160 ns, so two decisions of one sampler lie 0.2 mV apart.
vramp ramp 0 pwl(0 -0.125 20n -0.125 180n 0.125)
bsp sp 0 v = {vtx / 2} + v(ramp) / 2
bsn sn 0 v = {vtx / 2} - v(ramp) / 2
XRsp sp rxp sky130_fd_pr__res_generic_po w=2 l=4.3
XRsn sn rxn sky130_fd_pr__res_generic_po w=2 l=4.3

* CONTROLS
* termination and both sampler trims at code 16; the clocks start low, with
* both samplers in reset, and run only in the transient
vterm4 term4 0 {vdd}
vterm3 term3 0 0
vterm2 term2 0 0
vterm1 term1 0 0
vterm0 term0 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vcal cal_short 0 {vdd}
.include $ROOT/benches/sampler_trims_mid.sp
vclk clks 0 0
vclkb clkbs 0 0
XRck clks clk sky130_fd_pr__res_generic_po w=1 l=2
XRckb clkbs clkb sky130_fd_pr__res_generic_po w=1 l=2

xrx rxp rxn clk clkb ibias term4 term3 term2 term1 term0 trim4 trim3 trim2 trim1 trim0
+ strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short d0 d1 vdd vss rx_top
* each output drives a kit cell's input, as in the link
xl0 d0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_1
xl1 d1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRIM DAC
* Preamp output with the input shorted, at every trim code. Results stay in
* the const plot, because every op opens a plot of its own.
op
let supply = v(vdd)
set high = "$&supply"
destroy $curplot
setplot const
let output_mv = vector(32)
let code = 0
while code lt 32
  let level4 = $high * (floor(code / 16))
  let level3 = $high * (floor(code / 8) - 2 * floor(code / 16))
  let level2 = $high * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = $high * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = $high * (code - 2 * floor(code / 2))
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let difference = 1000 * (v(xrx.outp) - v(xrx.outn))
  set value = "$&difference"
  destroy $curplot
  setplot const
  let output_mv[code] = $value
  let code = code + 1
end
let code = 0
while code lt 32
  let value = output_mv[code]
  echo dac_out_mv_$&code = $&value
  let code = code + 1
end

* THRESHOLDS
* Taken at the code whose output lies nearest zero, so that the thresholds
* stay inside the ramp whatever the DAC does; the model refers them to code 16.
let ramp_code = 0
let code = 1
while code lt 32
  if abs(output_mv[code]) lt abs(output_mv[ramp_code])
    let ramp_code = code
  end
  let code = code + 1
end
echo ramp_code = $&ramp_code
let level4 = $high * (floor(ramp_code / 16))
let level3 = $high * (floor(ramp_code / 8) - 2 * floor(ramp_code / 16))
let level2 = $high * (floor(ramp_code / 4) - 2 * floor(ramp_code / 8))
let level1 = $high * (floor(ramp_code / 2) - 2 * floor(ramp_code / 4))
let level0 = $high * (ramp_code - 2 * floor(ramp_code / 2))
alter vtrim4 dc = $&level4
alter vtrim3 dc = $&level3
alter vtrim2 dc = $&level2
alter vtrim1 dc = $&level1
alter vtrim0 dc = $&level0
alter vcal dc = 0
let edge = clkphase - 25p
let low = ui - 50p
let period = 2 * ui
alter @vclk[pulse] = [ 0 $high $&edge 50p 50p $&low $&period ]
alter @vclkb[pulse] = [ $high 0 $&edge 50p 50p $&low $&period ]
save rxp rxn d0 d1 clk
tran 10p 190n
let vin = v(rxp) - v(rxn)
wrdata thresholds.txt vin v(d0) v(d1) v(clk)
.endc
.end

dac: input-referred step of the preamp trim DAC at every code
* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vdd ibias 20u

* INPUT
* Each side is driven through the line's 103 ohm from VTX/2, as in the offset
* bench, for the gain that refers the DAC to the input.
vdiff diff 0 0
bsp sp 0 v = {vtx / 2} + v(diff) / 2
bsn sn 0 v = {vtx / 2} - v(diff) / 2
XRsp sp rxp sky130_fd_pr__res_generic_po w=2 l=4.3
XRsn sn rxn sky130_fd_pr__res_generic_po w=2 l=4.3

* CONTROLS
* termination at code 16, both samplers in reset, sampler trims at 16, and the
* trim bits decoded from the level of vcode, so that one DC sweep visits every
* code
vterm4 term4 0 {vdd}
vterm3 term3 0 0
vterm2 term2 0 0
vterm1 term1 0 0
vterm0 term0 0 0
vcode code 0 0
btrim4 trim4 0 v = {vdd} * floor((v(code) + 0.25) / 16)
btrim3 trim3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
btrim2 trim2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
btrim1 trim1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
btrim0 trim0 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
vcal cal_short 0 {vdd}
.include $ROOT/benches/sampler_trims_mid.sp
vclk clk 0 0
vclkb clkb 0 0

xrx rxp rxn clk clkb ibias term4 term3 term2 term1 term0 trim4 trim3 trim2 trim1 trim0
+ strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short d0 d1 vdd vss rx_top
xl0 d0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_1
xl1 d1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* DAC
* preamp output with the gates on the centre tap, at every code
dc vcode 0 31 1
let output = 1000 * (v(xrx.outp) - v(xrx.outn))
let step_min = output[1] - output[0]
let step_max = step_min
let code = 1
while code lt 31
  let step = output[code + 1] - output[code]
  let step_min = min(step_min, step)
  let step_max = max(step_max, step)
  let code = code + 1
end
let low = output[0]
let high = output[31]
set dac_figures = ( "$&step_min" "$&step_max" "$&low" "$&high" )

* GAIN
* at code 16 with the input on the line, 2 mV either side
alter vcal dc = 0
alter vcode dc = 16
dc vdiff -2m 2m 4m
let vin = v(rxp) - v(rxn)
let vout = v(xrx.outp) - v(xrx.outn)
let preamp_gain = (vout[1] - vout[0]) / (vin[1] - vin[0])
let preamp_out_cm_v = (v(xrx.outp)[0] + v(xrx.outn)[0] + v(xrx.outp)[1] + v(xrx.outn)[1]) / 4
let dac_step_min_mv = $dac_figures[1] / preamp_gain
let dac_step_max_mv = $dac_figures[2] / preamp_gain
let dac_low_mv = $dac_figures[3] / preamp_gain
let dac_high_mv = $dac_figures[4] / preamp_gain
print preamp_gain preamp_out_cm_v dac_step_min_mv dac_step_max_mv dac_low_mv dac_high_mv
.endc
.end

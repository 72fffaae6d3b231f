noise: input-referred noise of the preamp with the samplers as load, and the sampler's own
* KLU does not serve .noise
.option sparse
.param ui = 1n

* SUPPLIES
vvdd vdd 0 {vdd}
ibias vdd ibias 20u

* INPUT
* The line's 103 ohm per side from a source at VTX/2, as in the offset deck.
* vdif drives both sides in antiphase, so that .noise has one input.
vdif dif 0 dc 0 ac 1
vcm cm 0 {vtx / 2}
ep sp cm dif 0 0.5
en sn cm dif 0 -0.5
XRsp sp rxp sky130_fd_pr__res_generic_po w=2 l=4.3
XRsn sn rxn sky130_fd_pr__res_generic_po w=2 l=4.3

* CONTROLS
* the trimmed termination code, trim and sampler trims at 16, and one clk edge at 1 ns for the
* integration time; at the operating point both samplers sit in reset
.include $ROOT/benches/term_code.sp
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vcal cal_short 0 0
.include $ROOT/benches/sampler_trims_mid.sp
vclk clk 0 pulse(0 {vdd} 1n 50p 50p {ui - 50p} {2 * ui})
vclkb clkb 0 0

xrx rxp rxn clk clkb ibias term4 term3 term2 term1 term0 trim4 trim3 trim2 trim1 trim0 strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short d0 d1 vdd 0 rx_top
xl0 d0 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_1
xl1 d1 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_1
bcelsius celsius 0 v = temper

* SAMPLER INPUT PAIR REPLICA
* A copy of one sampler's tail and input pair in evaluation, gates at the preamp
* outputs and drains held at 0.2 V, the middle of the integration. It gives the
* pair's gm, which an extracted netlist does not name. It loads nothing.
brp rinp 0 v = v(xrx.outp)
brn rinn 0 v = v(xrx.outn)
vrd rdrain 0 0.2
XMrt rs 0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.35 pd=26.32 ps=32.9
XMrp rdrain rinp rs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.45 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61
XMrn rdrain rinn rs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.45 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61

.control
set num_threads=1

* OPERATING POINT
* Each analysis keeps its vectors in a plot of its own, so the figures that the
* totals need are carried across in variables.
op
let kelvin = 273.15 + v(celsius)
let pair_gm = @m.xmrp.msky130_fd_pr__pfet_01v8_lvt[gm]
set kelvin = "$&kelvin"
set pair_gm = "$&pair_gm"

* PREAMP
* Output noise from 100 kHz to 100 GHz over the low-frequency gain from the
* receiver pins. The sampler's window would limit the band further, so this
* reads high.
noise v(xrx.outp, xrx.outn) vdif dec 20 1e5 1e11
let out_noise = onoise_total
set out_noise = "$&out_noise"
ac lin 1 1e6 1e6
let gain = abs(v(xrx.outp) - v(xrx.outn)) / abs(v(rxp) - v(rxn))
set gain = "$&gain"

* SAMPLER
* The pair's drain current noise integrated over the time from the clkn edge to
* the first output reaching 0.4 V, where the latch takes over, gives an
* input-referred variance of 4kT gamma / (gm T) for both sides, with gamma = 1.
tran 5p 2.2n
let half = v(vdd)[0] / 2
let rising = max(v(xrx.xs0.outa), v(xrx.xs0.outb))
meas tran tedge when v(xrx.clkn0)=$&half fall=1
meas tran tlatch when rising=0.4 rise=1 from=1n

* TOTALS
let integration_ps = 1e12 * (tlatch - tedge)
let preamp_gain = $gain
let preamp_noise_uv = 1e6 * $out_noise / preamp_gain
let sampler_noise_uv = 1e6 * sqrt(4 * 1.380649e-23 * $kelvin / ($pair_gm * (tlatch - tedge)))
let sampler_input_noise_uv = sampler_noise_uv / preamp_gain
let noise_uv = sqrt(preamp_noise_uv ^ 2 + sampler_input_noise_uv ^ 2)
print preamp_gain preamp_noise_uv integration_ps sampler_noise_uv sampler_input_noise_uv noise_uv
.endc
.end

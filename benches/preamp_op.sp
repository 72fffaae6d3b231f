preamp_op: preamp headroom, gain and bandwidth with the samplers as load
.param vcm = 0.2

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
ibias vdd ibias 20u

* INPUT
* the terminated line looks like about 9 ohm per side; 48 ohm kit strips are used
vinp sp 0 dc {vcm} ac 0.5
vinn sn 0 dc {vcm} ac -0.5
XRsp sp rxp sky130_fd_pr__res_generic_po w=10 l=10
XRsn sn rxn sky130_fd_pr__res_generic_po w=10 l=10

* CONTROLS
* termination at mid code, trim and both sampler trims at 16, clocks low so both
* samplers sit in reset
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
vcal cal_short 0 0
.include $ROOT/benches/sampler_trims_mid.sp
vclk clk 0 0
vclkb clkb 0 0

xrx rxp rxn clk clkb ibias term4 term3 term2 term1 term0 trim4 trim3 trim2 trim1 trim0 strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short d0 d1 vdd 0 rx_top

* REPLICAS
* An extracted netlist renumbers its devices, so the tail's saturation voltage
* and the pair's threshold are read from copies of the two devices held at the
* node voltages of the receiver. They draw no current from it.
brs rtail 0 v = v(xrx.xpre.tail)
brg rgate 0 v = v(xrx.xpre.gp)
brd rdrain 0 v = v(xrx.outn)
brb rbias 0 v = v(xrx.pbias)
XMrt rtail rbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=9.86 pd=73.3 ps=78.3
XMrp rdrain rgate rtail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=16 ad=17.4 as=18.5 pd=139 ps=147

.control
set num_threads=1
op
let tail_sd = v(vdd) - v(xrx.xpre.tail)
let tail_sat = abs(@m.xmrt.msky130_fd_pr__pfet_01v8[vdsat])
let vtp = abs(@m.xmrp.msky130_fd_pr__pfet_01v8_lvt[vth])
let pair_worst = max(v(xrx.outp), v(xrx.outn))
let tail_margin_mv = 1000 * (tail_sd - tail_sat)
let pair_margin_mv = 1000 * (v(xrx.xpre.gp) + vtp - pair_worst)
let out_cm_mv = 500 * (v(xrx.outp) + v(xrx.outn))
print tail_margin_mv pair_margin_mv out_cm_mv
ac dec 20 1e6 20e9
let gain_mag = abs(v(xrx.outp) - v(xrx.outn)) / abs(v(rxp) - v(rxn))
meas ac gain find gain_mag at=1e6
let half = gain / sqrt(2)
meas ac bw_hz when gain_mag=$&half fall=1
let bw_ghz = bw_hz / 1e9
print gain bw_ghz
.endc
.end

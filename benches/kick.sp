kick: kick residue of sampler 0 at the clkb edge, and clock-to-output driven from the preamp
.param vin = 20m

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
ibias vdd ibias 20u

* INPUT
* +-20 mV at the receiver from 700 ps before each clk edge to 100 ps after it,
* +20 mV at the edges at 1, 5 and 9 ns, and +10 mV in between. The preamp has
* settled back to +10 mV by the following clkb edge, so sampler 1 decides 1
* every time and only the decision of sampler 0 differs between cycles.
* From 12.35 ns the input is +5 or -5 mV, which is 14 to 21 mV at the sampler
* inputs across the corners, in the order + - - + + - - +, so that each sampler
* changes its decision at every one of its edges from 13 ns on. The trim stays
* at mid scale, so the samplers' own offsets are not calibrated out here.
.param vbase = 10m
.param vq = 5m
vdif dif 0 pwl(0 {vbase}
+ 0.30n {vbase} 0.35n {vin} 1.10n {vin} 1.15n {vbase}
+ 2.30n {vbase} 2.35n {-vin} 3.10n {-vin} 3.15n {vbase}
+ 4.30n {vbase} 4.35n {vin} 5.10n {vin} 5.15n {vbase}
+ 6.30n {vbase} 6.35n {-vin} 7.10n {-vin} 7.15n {vbase}
+ 8.30n {vbase} 8.35n {vin} 9.10n {vin} 9.15n {vbase}
+ 10.30n {vbase} 10.35n {-vin} 11.10n {-vin} 11.15n {vbase}
+ 12.30n {vbase} 12.35n {vq} 13.05n {vq} 13.10n {-vq} 14.05n {-vq} 14.10n {-vq} 15.05n {-vq} 15.10n {vq} 16.05n {vq}
+ 16.10n {vq} 17.05n {vq} 17.10n {-vq} 18.05n {-vq} 18.10n {-vq} 19.05n {-vq} 19.10n {vq} 20.05n {vq})
* a termination near 8 ohm takes about 8% of the source swing
bsp sp 0 v = {vtx / 2} + 6.2 * v(dif)
bsn sn 0 v = {vtx / 2} - 6.2 * v(dif)
XRsp sp rxp sky130_fd_pr__res_generic_po w=2 l=4.3
XRsn sn rxn sky130_fd_pr__res_generic_po w=2 l=4.3

* CLOCKS
* clk rises at 1, 3, 5 ns and so on, clkb at 2, 4, 6 ns; 50 ps edges through 100 ohm
vclk clks 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
vclkb clkbs 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)
XRck clks clk sky130_fd_pr__res_generic_po w=1 l=2
XRckb clkbs clkb sky130_fd_pr__res_generic_po w=1 l=2

* CONTROLS
* termination at code 16, preamp and sampler trims at mid scale, calibration short open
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
.include $ROOT/benches/sampler_trims_mid.sp
vcal cal_short 0 0

xrx rxp rxn clk clkb ibias term4 term3 term2 term1 term0 trim4 trim3 trim2 trim1 trim0
+ strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short d0 d1 vdd 0 rx_top
* each output drives a kit cell's input, the load that the logic tile puts on it
xl0 d0 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_1
xl1 d1 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save clk clkb d0 d1 vdd xrx.outp xrx.outn
tran 1p 21n
let half = v(vdd)[0] / 2
let out = v(xrx.outp) - v(xrx.outn)

* RESIDUE
* The clkb edges at 6, 8, 10 and 12 ns follow d0 decisions of 1, 0, 1, 0. The residue is the
* largest difference of the preamp output between the two decisions, from the
* clkb edge to the end of the other sampler's integration 200 ps later.
let worst = 0
let decided = 0
foreach offset 0 50 100 150 200
  let tone = 6n + $offset * 1p
  let tzero = 8n + $offset * 1p
  meas tran after_one find out at=$&tone
  meas tran after_zero find out at=$&tzero
  let tone = 10n + $offset * 1p
  let tzero = 12n + $offset * 1p
  meas tran after_one2 find out at=$&tone
  meas tran after_zero2 find out at=$&tzero
  let worst = max(worst, abs(after_one - after_zero))
  let worst = max(worst, abs(after_one2 - after_zero2))
end

* DECISIONS
* d0 must hold 1, 0, 1, 0 at 6, 8, 10 and 12 ns, and d1 must decide 1 at each
meas tran q6 find v(d0) at=6n
meas tran q8 find v(d0) at=8n
meas tran q10 find v(d0) at=10n
meas tran q12 find v(d0) at=12n
meas tran low1 min v(d1) from=6.9n to=12.9n
if q6 gt half and q8 lt half and q10 gt half and q12 lt half and low1 gt half
  let residue_mv = 1000 * worst
  print residue_mv
end

* CLOCK TO OUTPUT
* d0 at the clk edges at 13, 15, 17 and 19 ns, d1 at the clkb edges at 14, 16,
* 18 and 20 ns, each from the clock pin with its buffer included
let worst_delay = 0
let measured = 0
foreach k 7 8 9 10
  let tclk = -1
  let tclkb = -1
  let tq0 = -1
  let tq1 = -1
  meas tran tclk when v(clk)=$&half rise=$k
  meas tran tclkb when v(clkb)=$&half rise=$k
  meas tran tq0 when v(d0)=$&half cross=1 td=$&tclk
  meas tran tq1 when v(d1)=$&half cross=1 td=$&tclkb
  if tclk gt 12.5n and tclkb gt 12.5n and tq0 gt tclk and tq1 gt tclkb and tq0 lt tclk + 1.9n and tq1 lt tclkb + 1.9n
    let measured = measured + 1
    let worst_delay = max(worst_delay, max(tq0 - tclk, tq1 - tclkb))
  end
end
if measured = 4
  let clk_q_ps = worst_delay * 1e12
  print clk_q_ps
end
.endc
.end

sampler: clock-to-output of both samplers at 10 mV, sign alternating each cycle
.param vcm = 0.44
.param vin = 10m

* SUPPLY
vvdd vdd 0 {vdd}

* CLOCKS
* 500 MHz, complementary, 50 ps edges through 100 ohm
vclk clks 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
vclkb clkbs 0 pulse({vdd} 0 1n 50p 50p 950p 2n)
XRck clks clk sky130_fd_pr__res_generic_po w=1 l=2
XRckb clkbs clkb sky130_fd_pr__res_generic_po w=1 l=2

* INPUT
* positive for the samples at 1 and 2 ns, negative at 3 and 4 ns, and so on, so
* each sampler sees the sign change every cycle; 3.5 kohm and 0.44 V like the
* preamp outputs at tt (0.41 to 0.46 V across the corners)
vinp sp 0 pulse({vcm - vin/2} {vcm + vin/2} 0.5n 50p 50p 1.95n 4n)
vinn sn 0 pulse({vcm + vin/2} {vcm - vin/2} 0.5n 50p 50p 1.95n 4n)
XRsp sp inp 0 sky130_fd_pr__res_high_po w=1 l=9.6
XRsn sn inn 0 sky130_fd_pr__res_high_po w=1 l=9.6

* TRIM
* both samplers at the middle code, where the trim loads neither x nor y
vstrim4 strim4 0 {vdd}
vstrim3 strim3 0 0
vstrim2 strim2 0 0
vstrim1 strim1 0 0
vstrim0 strim0 0 0

* SAMPLERS
xck0 clk clkn0 vdd 0 rx_clkbuf
xck1 clkb clkn1 vdd 0 rx_clkbuf
xs0 inp inn clkn0 strim4 strim3 strim2 strim1 strim0 d0 vdd 0 rx_sampler
xs1 inp inn clkn1 strim4 strim3 strim2 strim1 strim0 d1 vdd 0 rx_sampler
* each output drives a kit cell's input, the load that the logic tile puts on it
xl0 d0 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_1
xl1 d1 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save clk clkb d0 d1 vdd
tran 1p 16n
let half = v(vdd)[0] / 2
let worst = 0
let worst0 = 0
let worst1 = 0
let hold_failures = 0
let measured = 0
* edges 3 to 7 of each sampler, each from a known opposite state; edge k samples
* a positive input when k is odd
foreach k 3 4 5 6 7
  let tclk = -1
  let tclkb = -1
  let tq0 = -1
  let tq1 = -1
  meas tran tclk when v(clk)=$&half rise=$k
  meas tran tclkb when v(clkb)=$&half rise=$k
  meas tran tq0 when v(d0)=$&half cross=1 td=$&tclk
  meas tran tq1 when v(d1)=$&half cross=1 td=$&tclkb
  if tclk gt 0 and tclkb gt 0 and tq0 gt 0 and tq1 gt 0
    let measured = measured + 1
  end
  let delay0 = tq0 - tclk
  let delay1 = tq1 - tclkb
  let worst = max(worst, max(delay0, delay1))
  let worst0 = max(worst0, delay0)
  let worst1 = max(worst1, delay1)
  let expected = $k - 2 * floor($k / 2)
  let tlate0 = tclk + 1.9n
  let tlate1 = tclkb + 1.9n
  meas tran late0 find v(d0) at=$&tlate0
  meas tran late1 find v(d1) at=$&tlate1
  let bit0 = late0 gt half
  let bit1 = late1 gt half
  if bit0 ne expected
    let hold_failures = hold_failures + 1
  end
  if bit1 ne expected
    let hold_failures = hold_failures + 1
  end
  if delay0 gt 1.9n or delay1 gt 1.9n
    let hold_failures = hold_failures + 1
  end
end
if measured = 5
  let clk_q_ps = worst * 1e12
  let clk_q0_ps = worst0 * 1e12
  let clk_q1_ps = worst1 * 1e12
  print clk_q_ps clk_q0_ps clk_q1_ps hold_failures
end
.endc
.end

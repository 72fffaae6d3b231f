sampler_mismatch: threshold of each of two samplers alone, by successive approximation
.param vcm = 0.44
.param vin = 10m
.param strim_code = 16
* With clock_test = 1 each sampler then gets 10 mV either side of its own
* threshold, sign alternating each cycle as in the sampler deck, and its
* clock-to-output is measured there.
.param clock_test = 0
.csparam clock_test = {clock_test}
.param search = 1
.param shift0 = 0
.param shift1 = 0

* SUPPLY
vvdd vdd 0 {vdd}

* CLOCKS
* 500 MHz, complementary, 50 ps edges through 100 ohm
vclk clks 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
vclkb clkbs 0 pulse({vdd} 0 1n 50p 50p 950p 2n)
XRck clks clk sky130_fd_pr__res_generic_po w=1 l=2
XRckb clkbs clkb sky130_fd_pr__res_generic_po w=1 l=2

* THRESHOLD SEARCHES
* Each sampler has its own input and its own search. After each decision a
* window current moves the track node by 64 mV, halved at every decision, down
* after a 1 and up after a 0, so eleven decisions end within 0.06 mV. The
* inputs sit at 0.44 V behind 3.5 kohm like the preamp outputs.
vwindow0 window0 0 pulse(0 1 1.9n 20p 20p 440p 2n)
vwindow1 window1 0 pulse(0 1 2.9n 20p 20p 440p 2n)
Ctrack0 track0 0 1p
Ctrack1 track1 0 1p
Rtrack0 track0 0 1g
Rtrack1 track1 0 1g
btrack0 0 track0 i = search * 0.064 / 460p * 1p * v(window0) * (1 - 2 * v(d0) / vdd) * pow(2, -floor((time - 1.8n) / 2n))
btrack1 0 track1 i = search * 0.064 / 460p * 1p * v(window1) * (1 - 2 * v(d1) / vdd) * pow(2, -floor((time - 2.8n) / 2n))
vpolarity polarity 0 pulse({-vin} {vin} 0.5n 50p 50p 1.95n 4n)
boffset0 offset0 0 v = search * v(track0) + (1 - search) * (shift0 + v(polarity))
boffset1 offset1 0 v = search * v(track1) + (1 - search) * (shift1 + v(polarity))
bsp0 sp0 0 v = {vcm} + v(offset0) / 2
bsn0 sn0 0 v = {vcm} - v(offset0) / 2
bsp1 sp1 0 v = {vcm} + v(offset1) / 2
bsn1 sn1 0 v = {vcm} - v(offset1) / 2
XRsp0 sp0 inp0 0 sky130_fd_pr__res_high_po w=1 l=9.6
XRsn0 sn0 inn0 0 sky130_fd_pr__res_high_po w=1 l=9.6
XRsp1 sp1 inp1 0 sky130_fd_pr__res_high_po w=1 l=9.6
XRsn1 sn1 inn1 0 sky130_fd_pr__res_high_po w=1 l=9.6

* TRIM
vstrim4 strim4 0 {vdd * floor(strim_code / 16)}
vstrim3 strim3 0 {vdd * (floor(strim_code / 8) - 2 * floor(strim_code / 16))}
vstrim2 strim2 0 {vdd * (floor(strim_code / 4) - 2 * floor(strim_code / 8))}
vstrim1 strim1 0 {vdd * (floor(strim_code / 2) - 2 * floor(strim_code / 4))}
vstrim0 strim0 0 {vdd * (strim_code - 2 * floor(strim_code / 2))}

* SAMPLERS
xck0 clk clkn0 vdd 0 rx_clkbuf
xck1 clkb clkn1 vdd 0 rx_clkbuf
xs0 inp0 inn0 clkn0 strim4 strim3 strim2 strim1 strim0 d0 vdd 0 rx_sampler
xs1 inp1 inn1 clkn1 strim4 strim3 strim2 strim1 strim0 d1 vdd 0 rx_sampler
xl0 d0 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_1
xl1 d1 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save track0 track1 clk clkb d0 d1 vdd
tran 2p 24n
meas tran threshold0 find v(track0) at=22.6n
meas tran threshold1 find v(track1) at=23.6n
let threshold0_mv = 1000 * threshold0
let threshold1_mv = 1000 * threshold1
print threshold0_mv threshold1_mv

* CLOCK TO OUTPUT
* edges 3 to 7 of each sampler, each from a known opposite state; edge k samples
* a positive input when k is odd
if clock_test = 1
  alterparam shift0 = $&threshold0
  alterparam shift1 = $&threshold1
  alterparam search = 0
  reset
  tran 1p 16n
  let half = v(vdd)[0] / 2
  let worst = 0
  let hold_failures = 0
  let measured = 0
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
    let worst = max(worst, max(tq0 - tclk, tq1 - tclkb))
    let expected = $k - 2 * floor($k / 2)
    let tlate0 = tclk + 1.9n
    let tlate1 = tclkb + 1.9n
    meas tran late0 find v(d0) at=$&tlate0
    meas tran late1 find v(d1) at=$&tlate1
    if (late0 gt half) ne expected
      let hold_failures = hold_failures + 1
    end
    if (late1 gt half) ne expected
      let hold_failures = hold_failures + 1
    end
  end
  if measured = 5
    let clk_q_ps = worst * 1e12
    print clk_q_ps hold_failures
  end
end
.endc
.end

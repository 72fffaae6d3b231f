sampler_trim: threshold of each sampler at every offset trim code, by successive approximation
* the preamp's output common mode at tt (390 mV on the extracted rx_top in
* preamp_op of the CI run on 7500375); the model bench sets its own run's
.param vcm = 0.39
.param window = 0.46n
.param force = -0.2

* SUPPLY
vvdd vdd 0 {vdd}

* CLOCKS
* 500 MHz, complementary, 50 ps edges through 100 ohm, as in the sampler bench
vclk clks 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
vclkb clkbs 0 pulse({vdd} 0 1n 50p 50p 950p 2n)
XRck clks clk sky130_fd_pr__res_generic_po w=1 l=2
XRckb clkbs clkb sky130_fd_pr__res_generic_po w=1 l=2

* DECISIONS
* Every decision that a search counts follows a forced 0 at the clock edge
* before it. The sampler's threshold moves with its previous decision, so an
* unforced search ends on either side of that hysteresis and moves the table by
* it from one code to the next (without the forced decisions, the schematic
* sampler's steps at ff_hot alternated between 2.6 and 5.1 mV). Sampler 0 is
* forced at 5 ns and every 4 ns after, and decides for its search 2 ns after
* each; sampler 1 runs 1 ns behind.
vforce0 force0 0 pulse(0 {force} 4.4n 20p 20p 1.16n 4n)
vforce1 force1 0 pulse(0 {force} 5.4n 20p 20p 1.16n 4n)

* TRIM CODES
* Each sampler holds code 0 for its first ten counted decisions, then counts
* up one code every six. A code changes 1.5 ns after that sampler's last
* decision on the code before, while it is in reset.
vs0b4 s0b4 0 pulse(0 {vdd} 404.5n 50p 50p {384n - 50p} 768n)
vs0b3 s0b3 0 pulse(0 {vdd} 212.5n 50p 50p {192n - 50p} 384n)
vs0b2 s0b2 0 pulse(0 {vdd} 116.5n 50p 50p {96n - 50p} 192n)
vs0b1 s0b1 0 pulse(0 {vdd} 68.5n 50p 50p {48n - 50p} 96n)
vs0b0 s0b0 0 pulse(0 {vdd} 44.5n 50p 50p {24n - 50p} 48n)
vs1b4 s1b4 0 pulse(0 {vdd} 405.5n 50p 50p {384n - 50p} 768n)
vs1b3 s1b3 0 pulse(0 {vdd} 213.5n 50p 50p {192n - 50p} 384n)
vs1b2 s1b2 0 pulse(0 {vdd} 117.5n 50p 50p {96n - 50p} 192n)
vs1b1 s1b1 0 pulse(0 {vdd} 69.5n 50p 50p {48n - 50p} 96n)
vs1b0 s1b0 0 pulse(0 {vdd} 45.5n 50p 50p {24n - 50p} 48n)

* THRESHOLD SEARCHES
* After each counted decision a window current moves the sampler's own input,
* down when it said 1 and up when it said 0, by a step that halves at every
* decision of a code. Code 0 starts from zero with 64 mV and reaches 128 mV
* either side in ten decisions; every later code starts where the code before
* ended, with 4 mV, and reaches 8 mV either side in six. Both end within
* 0.13 mV. Each window opens 0.9 ns after the sampling edge and closes before
* the next forced decision.
.func amplitude(n) {n < 10 ? 64m * pow(2, -n) : 4m * pow(2, 10 - n + 6 * floor((n - 10) / 6))}
vwin0 win0 0 pulse(0 1 7.9n 20p 20p {window - 20p} 4n)
vwin1 win1 0 pulse(0 1 8.9n 20p 20p {window - 20p} 4n)
Ctrack0 track0 0 1p
Ctrack1 track1 0 1p
* a DC path for the operating point; 1 ms against a 790 ns run
Rtrack0 track0 0 1g
Rtrack1 track1 0 1g
bsearch0 0 track0 i = {1p / window} * v(win0) * (1 - 2 * v(q0) / {vdd}) * amplitude(floor((time - 7.8n) / 4n))
bsearch1 0 track1 i = {1p / window} * v(win1) * (1 - 2 * v(q1) / {vdd}) * amplitude(floor((time - 8.8n) / 4n))

* INPUTS
* each sampler from its own pair of sources through 3.5 kohm at the preamp's
* output common mode, so that both searches run at once
bp0 sp0 0 v = {vcm} + (v(track0) + v(force0)) / 2
bn0 sn0 0 v = {vcm} - (v(track0) + v(force0)) / 2
bp1 sp1 0 v = {vcm} + (v(track1) + v(force1)) / 2
bn1 sn1 0 v = {vcm} - (v(track1) + v(force1)) / 2
XRp0 sp0 inp0 0 sky130_fd_pr__res_high_po w=1 l=9.6
XRn0 sn0 inn0 0 sky130_fd_pr__res_high_po w=1 l=9.6
XRp1 sp1 inp1 0 sky130_fd_pr__res_high_po w=1 l=9.6
XRn1 sn1 inn1 0 sky130_fd_pr__res_high_po w=1 l=9.6

* SAMPLERS
xck0 clk clkn0 vdd 0 rx_clkbuf
xck1 clkb clkn1 vdd 0 rx_clkbuf
xs0 inp0 inn0 clkn0 s0b4 s0b3 s0b2 s0b1 s0b0 q0 vdd 0 rx_sampler
xs1 inp1 inn1 clkn1 s1b4 s1b3 s1b2 s1b1 s1b0 q1 vdd 0 rx_sampler
* each output drives a kit cell's input, the load that the logic tile puts on it
xl0 q0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_1
xl1 q1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save track0 track1
tran 20p 790n

* TABLES
* The threshold of a code is its node 1.45 ns after its last counted decision.
* A search that ends at the edge of its reach has not found the threshold, and
* no table is printed.
let threshold = vector(64)
let reached = 1
foreach sampler 0 1
  let code = 0
  while code lt 32
    let reach = 7.8
    let at = 68.45n + 24n * (code - 1) + 1n * $sampler
    if code = 0
      let reach = 127.5
      let at = 44.45n + 1n * $sampler
    end
    meas tran search_end_v find v(track$sampler) at=$&at
    let entry = 32 * $sampler + code
    let threshold[entry] = 1000 * search_end_v
    let previous = 0
    if code gt 0
      let previous = threshold[entry - 1]
    end
    if abs(threshold[entry] - previous) gt reach
      let reached = 0
      echo sampler $sampler code $&code: threshold beyond the search
    end
    let code = code + 1
  end
end

* STEPS AND RANGE
* A step is the rise of the equivalent input from one code to the next, the
* fall of the threshold, so that a monotonic trim has every step positive.
if reached = 1
  let strim_step_min_mv = 1000
  let strim_step_max_mv = -1000
  let strim_range_mv = 1000
  foreach sampler 0 1
    let base = 32 * $sampler
    let code = 0
    while code lt 32
      let entry = base + code
      let value = threshold[entry]
      echo strim{$sampler}_threshold_mv_$&code = $&value
      let code = code + 1
    end
    let smallest = 1000
    let largest = -1000
    let code = 0
    while code lt 31
      let rise = threshold[base + code] - threshold[base + code + 1]
      let smallest = min(smallest, rise)
      let largest = max(largest, rise)
      let code = code + 1
    end
    let below = threshold[base] - threshold[base + 16]
    let above = threshold[base + 16] - threshold[base + 31]
    echo strim{$sampler}_step_min_mv = $&smallest
    echo strim{$sampler}_step_max_mv = $&largest
    echo strim{$sampler}_range_below_mv = $&below
    echo strim{$sampler}_range_above_mv = $&above
    let strim_step_min_mv = min(strim_step_min_mv, smallest)
    let strim_step_max_mv = max(strim_step_max_mv, largest)
    let strim_range_mv = min(strim_range_mv, min(below, above))
  end
  print strim_step_min_mv strim_step_max_mv strim_range_mv
end
.endc
.end

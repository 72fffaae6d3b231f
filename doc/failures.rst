Design failures
===============

Each entry is a failure met while designing, with its cause and fix. Figures
come from schematic runs of the named bench (``signoff sim``), unless stated.

Sampler too slow at ss, 0 C
---------------------------

- Seen: ``sampler`` at ss_cold gave a clock-to-output of 906 ps against the
  700 ps limit (tt 495 ps). The first cut had a three-stage clock buffer, a
  NOR SR latch with 1.26 um series PMOS and standard-Vt cross-coupled NMOS.
- Cause: about 400 ps of the delay was after the StrongARM. Both StrongARM
  outputs rise together until they pass the NMOS threshold, so the NOR latch
  fought both inputs, and its series PMOS pull-up was slow.
- Fix: a single-stage clock buffer, inverters skewed to a low threshold ahead
  of a NAND latch with a single PMOS pull-up, minimum feedback PMOS, LVT
  cross-coupled NMOS and a 12 um tail. ss_cold is now 678 ps, tt 378 ps,
  ff_hot 287 ps.

Sampler decides wrongly at ff, 100 C
------------------------------------

- Seen: with a 6 um (and an 8 um) input pair, ``sampler`` at ff_hot never
  changed its output for a 10 mV input of either sign.
- Cause: the two samplers share the preamp outputs (3.5 kohm). The reset of
  one sampler happens at the same instant as the evaluation of the other, and
  its asymmetric inner nodes kick the shared inputs through the input pair's
  drain capacitance. At ff_hot the kick was about 15 mV of the wrong sign
  during the integration phase. A run with one sampler removed decided
  correctly.
- Fix, first: a 4 um input pair, which kept the kick below the 10 mV test
  input at every corner, but left the offset too large (next entry).
- Fix, final: the clock buffer became nor(clk, late), with late a copy of clk
  through two slow inverters. Evaluation still starts at once, but the reset
  of each sampler waits until the other sampler has integrated its input. An
  8 um pair then decides correctly at ff_hot.

DAC unit rejected by the model
------------------------------

- Seen: ngspice stopped in BSIM4 parameter checking (negative Vsat and Pclm)
  for a pfet_01v8 of eight 0.42 um fingers at l=4.
- Cause: that finger width and length select a model bin that is invalid.
- Fix: every binary weight is built from repeated unit devices (w=0.42 l=4,
  nf=1), which also gives every unit its own mismatch.

Link transient aborted
----------------------

- Seen: ``link`` at tt stopped with "timestep too small" at 487 ns, in the
  driver's break-before-make gates, with a 2 ps print step. The same driver,
  line and termination alone stopped at its last time point with a 2 ps step.
- Cause: the print step also limits the largest internal step, and at 2 ps
  the run met a point where the step control failed. The cause inside the
  solver was not found.
- Fix: a 10 ps print step. The driver alone then runs to the end, and the
  link runs in 5 minutes instead of stopping after 8.

Ladder first arrival read on the wavefront
------------------------------------------

- Seen: ``ladder`` read at the flight time plus the 90% point of a 10 ps edge
  gave 0.0685, and 0.0756 one picosecond later, against 0.076 to 0.084.
- Cause: a 100-segment ladder spreads and delays a 10 ps edge by several
  picoseconds, so the reading sat on the steep part of the wavefront.
- Fix: the wavefront height is read when the end of the source edge arrives,
  with a 50 ps edge (0.0815). The 10 ps reading is printed as
  ``first_arrival_10ps`` and is not judged.

Bridge thresholds counted extra clock edges
-------------------------------------------

- Seen: with adc_bridge thresholds at 0.4 and 0.6 of VDD, the calibration
  logic counted nine extra clk edges in a 432 ns calibration.
- Cause: a time point inside the band gives X, and Verilog takes 0 to X to 1
  as two rising edges.
- Fix: both thresholds at half of VDD.

Calibrated offset above 5 mV
----------------------------

- Seen: the first full run gave offset_calibrated 5.52 mV at tt, sample 18 of
  20 (0.24 to 5.52 mV over the samples), with the samplers at 0.46 and
  -10.11 mV before calibration.
- Cause: one trim serves both samplers, so the residual is half the difference
  of their input-referred offsets plus the rounding. A sampler-only mismatch
  run (10 samples, tt) gave a sampler offset sigma of 11 to 15 mV at the
  sampler input, against the 8 mV that the plan allows at a preamp gain of 4,
  and the preamp gain is 3.6. Part of that spread was the other sampler's
  reset kick, which acts like a threshold that moves with the last decision.
- Attempts:

  1. Input pair 4 um at l=0.7: sigma 9 to 10 mV, but clock-to-output 1044 ps at
     ss_cold. Rejected.
  2. Set and reset inverters at a high or a middle threshold: sigma unchanged,
     so the SR latch does not set the offset. Rejected.
  3. Clock buffer that holds back the reset (previous entry) and an 8 um pair
     at l=0.35: sigma 9.3 and 7.1 mV for the two samplers, clock-to-output
     293, 376 and 623 ps at ff_hot, tt and ss_cold. Kept. The offset bench
     result is in the README.

Link misses at 2 Gb/s after the reset change
--------------------------------------------

- Seen: with the clock buffer that holds back the reset, ``link2g`` gave 220
  errors at tt and ss_cold (0 at ff_hot), and the calibration ended at code
  31. Before that change it gave 0 errors at tt and 86 at ss_cold.
- Cause, not yet confirmed by a dedicated run: at 1 GHz the half period is
  500 ps, and the reset starts only after the two slow inverters, so the
  sampler is not fully reset before its next evaluation.
- Status: 2 Gb/s is a stretch row. It is listed in signoff/pending and left
  open, since the 1 Gb/s rows and the offset row need the held-back reset.
  With the evaluation-window buffer and the drawn receiver, the README's CI
  run gives 55 errors at ss_cold and none at tt and ff_hot.

Sampler hysteresis from the other sampler's reset
-------------------------------------------------

- Seen: a slow ramp into the two samplers alone (3.5 kohm sources, schematic)
  tripped at +7.2 mV ramping up and -6.9 mV ramping down at ff_hot, +-3.7 mV
  at tt and +-0.5 mV at ss_cold. With one sampler removed both directions
  tripped within 0.2 mV. In the offset bench the two samplers' raw offsets
  were correlated, and the calibrated residual carried part of the band.
- Cause: the clock buffer held each sampler's reset back until the other
  sampler had started to evaluate. For a small input the other sampler was
  still regenerating when the reset kick arrived, and the kick's sign follows
  the last decision. At ff_hot the two slow inverters were shortest.
- Fix: rx_clkbuf became nand(clk, lateb), an evaluation window of fixed length
  from the rising clock edge. Each sampler resets long before the other one
  starts, so its reset kick has decayed by then. The same ramp then tripped
  within 0.45 mV in both directions at every corner.

Sampler too slow once drawn
---------------------------

- Seen: the first drawn sampler with the wider latch gave 493, 833 and 377 ps
  clock-to-output at tt, ss_cold and ff_hot (``sampler`` on the extracted
  cells) against 392, 639 and 293 ps on the schematic, over the 700 ps limit
  at ss_cold. Removing all sampler wiring from the extracted netlist gave
  636 ps.
- Cause: at ss_cold x and y sit near 1.1 V, so the standard-Vt cross-coupled
  PMOS had under 0.1 V of gate drive, and the wiring on outa, outb and the SR
  latch nets slowed a regeneration that was already starved.
- Fix: LVT cross-coupled PMOS (l=0.35) and LVT NMOS on the path to q. The
  extracted netlist with only those devices changed gave 668 ps at ss_cold,
  and the schematic 355, 528 and 283 ps. The delay chain of rx_clkbuf was
  shortened to match the faster decisions.

First drawn sampler had a systematic offset
-------------------------------------------

- Seen: the first drawn rx_sampler never changed its decision for a 10 mV
  input at ss_cold (``sampler`` on the extracted cells).
- Cause: outa and outb crossed on two met2 tracks of different height, and x
  and y likewise, so the two sides of the latch carried different wiring
  capacitance (5 to 15 mV of offset in simulation).
- Fix: the sampler is drawn as one half mirrored about its axis, and every
  crossing swaps the two nets on the axis. Twin nets now differ by less than
  0.4% in extracted capacitance.

Preamp gain of 4 not reached at ff_hot
--------------------------------------

- Seen: the plan asks for a preamp gain of at least 4 at every corner with a
  bandwidth of at least 1 GHz. The first cut gave 3.6, 4.1 and 2.7 at tt,
  ss_cold and ff_hot (``preamp_op``, schematic).
- Cause: the gain is (gm/Id) * Vcm / (1 + gds * R), with Vcm the output
  common mode. At ff_hot the LVT pair's threshold is 0.42 V, so with the
  input at 0.18 V and the outputs near 0.41 V its drain sits only 0.14 V above
  saturation. gm/Id is 9.4 there and gds * R about 0.3, which bounds the gain
  near 3.3 for any output common mode that keeps the pair saturated. Raising
  the load raises the gain at ff_hot but takes the bandwidth at ss_cold under
  1 GHz first, because the load resistor is high there.
- Attempts (schematic sweeps of ``preamp_op``, samplers as load):

  1. One LVT stage, pair 80 to 160 um, l 0.35 to 0.8, tail 10 to 24 units,
     loads 5 to 12 um long: the best ff_hot gain with at least 1 GHz at
     ss_cold was 3.0.
  2. A standard-Vt pair, with its well at VDD and at its source: 3.9 to 4.4 at
     ff_hot, but the tail is in triode at ss_cold (-38 and +25 mV against the
     150 mV headroom row).
  3. Two cascaded stages: the corner spread multiplies (ss_cold over ff_hot
     about 1.9), and ff_hot reached 2.1 to 3.4 with the bandwidth under 1 GHz.

- Kept: a 120 um pair at l=0.5, a 320 uA tail and 2.4 kohm loads, which gives
  3.70, 4.15 and 2.87 on the schematic. The offset budget is met instead by a
  sampler with less offset (next entry). The gain of 4 is listed in
  signoff/pending.

Calibrated offset above 5 mV at ff_hot
--------------------------------------

- Seen: ``offset`` at ff_hot, 20 samples (schematic), gave a worst sampler
  residual above the 5 mV limit in every design that also met the sampler's
  clock-to-output once drawn.
- Cause: one trim serves both samplers, so after calibration each sampler
  keeps half the difference of the two samplers' input-referred offsets, plus
  the rounding. At ff_hot the preamp gain is lowest (2.9, previous entries)
  and the StrongARM's cross-coupled devices turn on earliest, so the latch's
  own mismatch is divided by the least integration gain. A faster latch for
  ss_cold is a latch with more offset at ff_hot.
- Attempts:

  1. First cut (preamp gain 2.69, 8 um input pair at l=0.35, 4 um and 2 um
     cross-coupled devices, reset held back): 7.59 mV in sample 3, with the
     hysteresis of an earlier entry adding to it.
  2. Evaluation-window clock buffer, cross-coupled devices twice as wide,
     12 um input pair at l=0.45, preamp re-centred to a gain of 2.87:
     5.22 mV in sample 1, 3.11 mV at tt. Drawn, this sampler took 833 ps at
     ss_cold against the 700 ps limit (entry "Sampler too slow once drawn").
  3. LVT cross-coupled PMOS and LVT NMOS on the path to q, which the drawn
     sampler needs at ss_cold: 7.80 mV in sample 3 at ff_hot, 4.93 mV at tt
     and 2.52 mV at ss_cold. A 16 um pair with an 8 um tail gave 7.78 mV at
     ff_hot and was no faster once the window was set.

- Status: the third design is kept, because it meets the sampler's
  clock-to-output on the drawn cells. Drawn and extracted, with the trim DAC
  of the last two entries, it gives 3.91, 2.72 and 5.47 mV worst at tt,
  ss_cold and ff_hot (the README's CI run, 20 samples a corner). From the difference of the two samplers' raw thresholds,
  the samplers' own offset is 2.4 mV (one sigma, input-referred) at tt and
  5.7 mV at ff_hot, so the drawn samplers lose more at ff_hot than the preamp gain
  explains. In the worst sample the d0 search ended at code 0, so the trim
  range no longer covered every sampler at ff_hot (mended in the entry "Trim
  range short of the largest raw offset at ff_hot"). Narrow reset devices gave
  9.78 mV at ff_hot (20 samples, ``signoff sim``), so the reset width is not
  the cause.
  Closing it needed more preamp gain at ff_hot than one stage gives (entry
  "Preamp gain of 4 not reached at ff_hot") or a trim for each sampler.
- Fix, final: each sampler has its own offset trim, searched on its own
  decisions after the preamp trim. The CI run of e54a248 gave 1.37, 2.04 and
  2.42 mV worst at tt, ss_cold and ff_hot (20 extracted samples a corner), and
  the row left signoff/pending.

Characterised preamp loads broke the resistor rules
---------------------------------------------------

- Seen: with the loads changed to the kit's 1.41 um res_high_po_1p41 at the
  old 0.4 um spacing, Magic reported poly.9 (resistor poly to poly under
  0.48 um) and rpm.3 (marker to unrelated poly under 0.4 um) in rx_preamp.
- Cause: the wider loads no longer fitted the right edge of the cell, and the
  kit widens a marker under 1.27 um to that width, so a narrow dummy's marker
  reaches further than its poly.
- Fix: 0.48 um between loads, dummies of the characterised 0.35 um width, and
  the first dummy moved so that its widened marker clears the pair's poly by
  0.4 um. The loads start lower and end above the axis, since 9.6 um no longer
  fits under it.

Offset bench too slow once extracted
------------------------------------

- Seen: one sample of ``offset`` on the first extracted rx_top took 15.5 min
  with the default solver. With KLU and the termination switches redrawn as
  three 20 um fingers a unit, it still took 3.7 min, so the 60 samples of the
  three corners alone would take about 28 minutes on 8 cores.
- Cause: the first drawn termination had 372 switch fingers of 5 um, in a
  receiver of 626 transistors against about 100 devices in the schematics,
  and the deck spent 600 of its 830 ns on two input ramps slow enough for
  0.4 mV steps.
- Fix: KLU for every deck but the noise deck, termination switches drawn as
  one 60 um finger a unit (31 fingers, 285 transistors in all), and a
  successive approximation of each threshold in eight decisions in place of
  the ramps, which ends a sample at 475 ns. With three 20 um fingers a unit, a
  sample took 2.2 min at ff_hot.

Preamp bandwidth under 1 GHz once extracted
-------------------------------------------

- Seen: ``preamp_op`` on the extracted rx_top gave 0.95, 0.80 and 1.08 GHz at
  tt, ss_cold and ff_hot (input at 0.22 V), against 1.10 GHz at ss_cold on the
  schematic, with gains of 3.54, 3.98 and 2.79.
- Cause: the bandwidth is 1 / (2 pi R C) at each output. The load is highest
  at ss, 0 C (2.8 kohm), and the drawn outputs add about 18 fF of wiring to
  the pair's drains, both samplers' gates and the DAC outputs. With the gain
  already under 4, the gain-bandwidth product gm / (2 pi C) leaves no room to
  trade one for the other at a fixed tail current.
- Attempts (extracted rx_top, ``preamp_op`` at ss_cold and ff_hot, input at
  0.18 V):

  1. Loads 13% lower (l=8.3 um): 0.90 GHz at ss_cold, gain 3.60 there and 2.51
     at ff_hot.
  2. Sampler input pair at l=0.35 um in place of 0.45 um: 0.86 GHz at ss_cold,
     gain unchanged, at the cost of the longer integration that divides the
     latch's own mismatch (entry "Calibrated offset above 5 mV at ff_hot").
  3. Both: 0.94 GHz at ss_cold, gains 3.60 and 2.51.

- Status: the design is kept as drawn, since every attempt lowers the gain at
  ff_hot, where the offset row already misses, and none reached 1 GHz. The
  link meets its error and eye rows at every corner with this bandwidth.
  Reaching both the gain and the bandwidth needs more gm for the same
  capacitance, a wider pair at a higher tail current with lower loads, which
  doubles the preamp's layout. preamp_bandwidth stays in signoff/pending with
  0.77 GHz at ss_cold in the README's CI run, after the trim DAC's wider
  switches (entry "Trim DAC not monotonic at ss, 0 C").

Samplers stopped deciding at ss, 1.62 V, 100 C
----------------------------------------------

- Seen: ``sampler`` at the crossing ss, 1.62 V, 100 C (signoff/crossings.toml)
  found no output change: d0 held 0 and d1 held 1 for the whole run, while
  the same cells met 700 ps at ss_cold.
- Cause: the StrongARM's reset devices (0.84 um) took about 500 ps to pull
  outa and outb low at that crossing, so each sampler's reset kick was still
  on the shared inputs when the other sampler's window opened. The 3.5 kohm
  sources of the bench held about 20 mV of it at the next edge, more than the
  10 mV input, and of the sign that kept the last decision.
- Fix: reset devices twice as wide (1.68 um). The sampler then gave 625 ps at
  the crossing, 631 ps at ss_cold and 338 ps at ff_hot on the extracted cells,
  and the crossing is kept as the project's row sampler_clk_q_slow_hot.

Model front too slow for the step's flatness
--------------------------------------------

- Seen: the model bench at tt gave the model's trimmed step 5.2% from its
  settled value 0.3 ns after the 50% point, where the extracted transistors
  gave 0.43%, although the two eyes agreed within 0.1%.
- Cause: the line model's front was a single pole. The transistor front has a
  small precursor and then a steep rise, and a least-squares pole through
  both is slow, so the model's step was still rising when the flatness window
  opened.
- Fix: a linear front of fitted length (0.36 ns at tt) in place of the pole,
  rounded to whole model steps so that every transition adds exactly its
  share. The fit error over the three steps fell from 1.8 to 1.1 mV rms, and
  the model's step is within 0.07% of settled in the window.

Sampler clock-to-output not measured at 3 mV
--------------------------------------------

- Seen: the model bench took each sampler's regeneration from its
  clock-to-output at 10 mV and at 1 mV, then 3 mV. At tt the sampler bench
  found no output change of sampler 1 at 1 mV, and at ss_cold none at 3 mV,
  so the run stopped on a failed measure.
- Cause: near the sampler's own offset the input of one sign no longer wins,
  so the output keeps its state and no clock-to-output exists.
- Fix: the second point is 40 mV, above any sampler offset, and the
  regeneration time constant is the mean of the two samplers' slowing from
  40 to 10 mV over ln 4.

Sampler threshold not monotonic at ss_cold
------------------------------------------

- Seen: on the slow ramp of the model bench at ss_cold, sampler 1 decided 1
  at -1.50 mV and then 0 up to 0.26 mV, and 0 again at 0.66 mV between two
  decisions of 1, so the threshold search that took the highest 0 and the
  lowest 1 stopped.
- Cause: near its threshold a sampler is swayed by what the other sampler
  just decided (the kick residue, 3.1 mV at ss_cold on the kick row), so a
  few decisions lie on the wrong side.
- Fix: the threshold is the input that the fewest decisions contradict, and
  the number of stray decisions is printed with it (two for sampler 1 at
  ss_cold, none at tt).

Stock synthesis of rx_cal failed setup at the slow corner
---------------------------------------------------------

- Seen: the first run of the stock flow missed setup by 0.83 ns at ss, 100 C,
  1.60 V, and timing repair brought it only to -0.82 ns.
- Cause: the paths ran from the step register to the D pin of every register
  that loads on it. Synthesis folded each register's next-state condition
  into its enable, so step reached the hold multiplexer's select through
  three gates and a buffer, and a mux2 select input alone takes 0.76 ns at
  that corner, after 0.92 ns of clock-to-output of the reset flop.
- Fix: before enable inference the flow makes each multiplexer that step
  selects one mux2i cell with step on its select (flow/step_mux.tcl), so step
  is one cell from every register that it loads, and the SDC names the
  next-state input of those cells for the four-cycle paths. The routed
  design met setup by 35 ps and hold by 46 ps at the two corners with the 5%
  derate, and the synthesised netlist passed the calibration testbench of
  that time at gate level. A clock gate on the step registers would leave
  more margin.

Model tail wrong for a Z0-matched termination
---------------------------------------------

- Seen: the model's code sweep gave a Z0-matched termination a step that
  rose by 9.3% after its first arrival at tt, while the same driver and line
  into ten parallel 10 um poly strips (30.2 ohm per side) gave a step within
  0.14% of its settled value from 0.3 ns after arrival.
- Cause: the model takes the first arrival from the specification's
  equation, which holds for an ideal wavefront, and fitted its tail only to
  steps at codes within 5 to 12 ohm. The ladder's series resistance over its
  inductance puts the lossy-line regime above about 5.6 GHz, so the driver's
  edge sees mostly RC diffusion, which settles within a few hundred
  picoseconds. The tail that a 29.9 ohm load needs was never in the fit.
- Fix: the model bench also runs the step into the matched termination
  (benches/step_matched.sp), and the line fit covers the four steps. At tt
  the tail time constant fell from 0.55 to 0.19 ns and the fit error rose
  from 1.1 to 1.9 mV rms.

Trim range short of the largest raw offset at ff_hot
----------------------------------------------------

- Seen: in the README's earlier CI run (commit e2bd8b1) the d0 search of
  ff_hot sample 12 ended at code 0 with a raw offset of -15.3 mV, and the
  sampler was left at -10.4 mV. The trim moved the input-referred offset by
  0.82 mV a code there, so code 0 reached only about 13 mV below code 16.
- Cause: the DAC unit (w=0.42 l=4) was sized for steps of about 1 mV at a
  preamp gain of 4 and the first cut's sampler offsets. The drawn samplers'
  raw offsets at ff_hot are about twice those at tt.
- Fix: the unit at l=2.8, about 1.4 times the current. The model bench gave
  1.19 mV a code at tt (was 0.9 mV), and ``offset`` at ff_hot (20 samples,
  ``signoff sim``) 1.4 mV a code, with every search between codes 5 and 22
  and the largest raw offset 15.4 mV against about 22 mV of range. The
  mismatch draws change with the netlist, so these samples do not compare one
  to one with the earlier run. The DAC grid is drawn 7.2 um shorter, moved
  right under its steering row. The next entry mends what this change broke.

Trim DAC not monotonic at ss, 0 C
---------------------------------

- Seen: after the unit change above, the trim DAC table of the model bench
  at ss_cold (``make model-records``) was not monotonic. With the input
  shorted, code 15 gave a preamp output difference of +0.23 mV and code 16
  gave -0.23 mV, against about 4.2 mV a code elsewhere. In ``offset`` at
  ss_cold every search that ran below code 16 ended about 1.5 to 3 codes
  below what the raw offset asked for at an estimated 1.2 mV a code, and the
  worst sample rose to 3.51 mV.
- Cause: each bit's current passes one minimum steering switch
  (w=0.42 l=0.15). At ss, 0 C that switch needs about 1.3 V of gate drive to
  carry the 16 units of bit 4, which leaves the unit sources 0.3 V, so they
  leave saturation and bit 4 gives less than bits 0 to 3 together. The unit
  at l=4 carried less current and was just monotonic (1.65 mV at the preamp
  output for the step from code 15 to 16, in the same sweep).
- Fix: steering switches of w=0.84 for bit 3 and w=1.68 for bit 4, in
  islands of their own in the steering row. A DC sweep of the codes on the
  extracted rx_top at ss_cold (the DAC part of benches/model_rx.sp, run
  outside signoff on the extracted netlist with the switch widths edited in) gave every step
  between 4.23 and 4.33 mV at the preamp output. Drawn and extracted,
  ``offset`` gave 2.72 mV worst at ss_cold and 5.47 mV at ff_hot (20 samples
  each, ``signoff sim``, new mismatch draws again). The wider switches add
  drain capacitance on outp and outn, and ``preamp_op`` gave 0.91, 0.77 and
  1.03 GHz at tt, ss_cold and ff_hot against 0.95, 0.80 and 1.08 GHz before.
  The bandwidth row was already open at tt and ss_cold (entry "Preamp
  bandwidth under 1 GHz once extracted"), and the link rows do not depend on
  the last few per cent of it, so the monotonic DAC was kept.

Calibration setup miss through the rounded mean
-----------------------------------------------

- Seen: once each bit took its three votes from consecutive decisions and
  read them two cycles after the capture, the first ``cal_flow`` run missed
  setup by 1.84 ns at the slow corner.
- Cause: the path ran from the vote capture registers through the majority
  and the rounded-mean adder to trim, 5.4 ns against the two-cycle budget of
  4 ns.
- Fix: the mean is formed for both outcomes of the last d1 vote, and the vote
  only selects one. The end-code test of each sampler trim, which had
  0.027 ns of slack, is formed the same way. The flow then met setup with
  0.114 ns and hold with 0.124 ns.

Calibration bench races and ties
--------------------------------

- Seen: cal_bench reported failures on a correct rx_cal in two cases. A task
  that waited for cal_short missed its edge count, and a few offsets in the
  per-sampler sweep ended one code away from the reference.
- Cause: the task woke on the rising edge of cal_short before the edge
  counter had been cleared, and some thresholds equalled a DAC plus trim
  level exactly, where the model's decision and the reference's rounding
  may differ.
- Fix: the case waits for the next falling clock edge first, and the bench's
  trim steps (0.853 and 0.917 mV) and thresholds keep clear of exact ties.

Sampler threshold depends on the previous decision
--------------------------------------------------

- Seen: the sampler trim deck's first tables zig-zagged at ff_hot. Successive
  codes read +2.2 and -2.2 mV where they should have read the same, and
  driving the input through 10 ohm instead of 3.5 kohm did not change it.
- Cause: the sampler keeps a memory of its previous decision inside the
  cell. Its origin has not been isolated yet.
- Fix, in the measurement: every counted decision of the sampler trim deck
  follows a forced 0, which made the steps uniform. The calibration's votes
  and the offset bench's searches see the same memory. The item stands in
  signoff/pending until its cause is found.

Transistor search codes read before the calibration ended
---------------------------------------------------------

- Seen: the model bench's transistor run printed search codes that did not
  match the codes of a longer run.
- Cause: with the first schedule of the sampler trim search, cal_done rose
  after the end of the 317 ns transistor run.
- Fix: the deck checks that cal_done has risen before it prints any code, and
  prints nothing otherwise, so the row fails. With the final schedule
  cal_done rises 288 ns after cal_req, inside the run.

Sampler trim of current units far too strong
--------------------------------------------

- Seen: a trim of unit PMOS from the StrongARM tail node to x or y, gate on
  the bit, gave steps of 15 to 30 mV at the sampler even at l=4, and upper
  bits weaker than the lower bits together.
- Cause: with its gate at ground the unit has about 0.4 V more gate drive
  than the input pair, so even a long minimum device carries a large share
  of the tail current.
- Fix: capacitor units on the integration nodes, which only act late in the
  integration.

Sampler trim lines bounced
--------------------------

- Seen: with minimum inverters driving the trim lines of NMOS capacitor units
  (gate on x or y, source and drain on the line), code 16 read 30 mV, and
  later, with the units as one device a bit, the 7 to 8 step was 0.37 mV at
  ss_cold and negative at ff_hot.
- Cause: x couples into a low line through the unit's channel, and a line
  with a weak pull-down follows the node, so the widest units gave less than
  their share.
- Fix: each line's pull-down is about as wide as its unit.

Sampler trim slowed the sampler
-------------------------------

- Seen: the first drawn trim of 31 unit capacitors on each node, with a
  driver a unit, gave sampler_clk_q 704 ps at ss_cold and 711 ps at ss,
  1.62 V, 100 C (631 and 625 ps before), and with 16 units on at the middle
  code on both sides it cost 88 ps at tt on the schematic.
- Cause: the units and their wiring add capacitance on x and y, and a trim
  that loads both nodes at mid code slows every decision.
- Fix: a sign and magnitude trim that loads neither node at code 16, x and y
  dropped from the reset drains, and an input pair at l=0.4 against 0.45.
  sampler_clk_q came back to 673 ps at ss_cold and 668 ps at ss, 1.62 V,
  100 C (extracted, ``signoff sim``). The end codes still cost about 30 ps at
  100 C (signoff/pending, sampler_clk_q_trim_ends).

Sampler trim tripled the simulation time
----------------------------------------

- Seen: with the trim of unit capacitors and a driver a unit, the two
  samplers extracted to 376 devices and rx_top to 603 against 289. One
  extracted offset sample at ff_hot took 199 s for 414 simulated ns against
  113 s for 475 ns before, and the model bench 15 minutes against 4.
- Cause: every finger of the extraction is a device that ngspice evaluates
  at every time point.
- Fix: one device a bit (x units of 0.69, 1.33, 2.39 and 4.40 um, a y unit
  of 8.74 um in two fingers for bit 4), sized from weights measured on the
  extracted netlist because the narrow units give more per micron, and one
  driver a line. The sampler extracts to 59 devices, rx_top to 431, and the
  same offset sample took 103 to 120 s.

Extracted sampler trim weaker than its schematic
------------------------------------------------

- Seen: the unit-capacitor trim's range at ff_hot was 37.0 and 34.6 mV
  either side at the sampler once extracted, about 1.6 times less than on
  the schematic, and short of the range that the samplers' sigma asks for.
- Cause: the drawn wiring on x and y adds capacitance that the units must
  share.
- Fix: the units of the final trim are sized on the extracted netlist, which
  gives 72.5 and 68.1 mV at ff_hot (24.5 mV at the input).

Sampler offset at the middle code from unequal x and y loads
------------------------------------------------------------

- Seen: the trim of one device a bit first put the extracted threshold at
  code 16 at -21.7 mV at ff_hot.
- Cause: x carries four gate taps and lines to y's one, about 0.6 fF more,
  and the threshold moves about 20 mV a femtofarad at ff_hot.
- Fix: metal copies of x's taps and crossings on y and a met2 plate over vss
  on y (BALANCE in layout/rx_sampler.py), which brought it to about -3 mV.
  The plate must be sized again whenever the sampler core's wiring changes.

CI past its time-outs on a slower machine
-----------------------------------------

- Seen: ``.ci/run`` on a clean clone of 397e8dc, on the 8-core 2 GHz machine
  of the README's timing, stopped all six link runs at their 40-minute
  time-out, and an offset sample took about 6 minutes at ss_cold against 77
  to 124 s in the CI run of e54a248. The CI run of 397e8dc failed after
  6293 s on its spec and faults checks, the fault check because
  model_calibration_sweep failed without the fault too.
- Cause: every run is slower on that machine. With six other ngspice runs
  beside it, the link at tt took 23 min 10 s, against 7 min 33 s to 9 min
  15 s a link run in the CI run of e54a248, and the model bench's nine decks,
  run one after another, took 19 min 33 s against its 20-minute time-out.
  The link decks and model_eye held the largest internal step at the 10 ps
  print step: that link run had 102,794 time points in 620 ns.
- Fix: reltol 3e-3, as in the offset deck, and a 25 ps largest step in the
  link decks and model_eye. The same link run then had 55,178 time points
  and took 14 min 3 s; its eye moved from 61.511 to 61.508 mV and its power
  from 6.8012 to 6.8019 mW, and its errors (0), codes and cal_done stayed
  the same. The model bench's time-out is now signoff's default of 30
  minutes; in the CI run of 78729f6 the bench took 19 min 31 s. CI is still
  over its time and CPU budget (signoff/pending, ci_cpu_budget).

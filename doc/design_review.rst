Design review
=============

The plan was reviewed before any design work (DR1 to DR9), and a second
review of the plan and the specification followed (R1 to R5). A third review
of the plan (DR10 to DR14) and a review of the first cut, which worked on
schematics at all three corners (F1 to F7), came before the receiver was
closed over mismatch and drawn. Each finding is a case that fails the design
as it then stood. The fix is in the design, and the last column names the
bench or run that covers it, with its present result. Results of DR1 to R5
are schematic runs at tt unless a corner is named. Results of DR10 to F7 come
from the full run named in the README, on the extracted receiver, unless
they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In a noiseless transient the two samplers disagree for every code between
       their thresholds, so one search on a majority of both stops at one
       sampler's threshold and leaves the other with the whole difference.
     - high
     - Two searches, on d0 alone and on d1 alone, then the rounded mean code.
     - ``offset`` prints each sampler's residual, both search codes and the
       final code: worst 4.08 mV over 20 samples. ``cal_bench`` has
       thresholds 6 and 30 mV apart in both orders, each ending within one
       code of the midpoint: no failed check.
   * - DR2
     - The kit narrows res_generic_po by 0.078 um at ss and 0.034 um at ff. With
       2 um legs the spread exceeds what a linear 5-bit array covers.
     - high
     - Every leg from 10 um unit strips, weights by parallel counts, switches
       under 5% of a leg, centring with the kit's full expression.
     - ``trim`` at every corner: r_high 11.09 ohm at ff_hot, r_low 5.95 ohm at
       ss_cold, largest step 3.88%.
   * - DR3
     - A PMOS StrongARM resets both outputs low, which a NAND SR latch takes
       as set and reset together.
     - high
     - Inverters ahead of a NAND latch (the first cut used a NOR latch, which
       was too slow at ss_cold), and an inverting clock buffer.
     - ``sampler`` alternates the input sign each cycle and checks the output
       1.9 ns after each edge: no hold failure at any corner, clock-to-output
       376, 623 and 292 ps at tt, ss_cold and ff_hot.
   * - DR4
     - A standard-Vt PMOS input pair leaves the preamp tail no headroom at
       ss_cold with a 0.18 V input.
     - medium
     - pfet_01v8_lvt input pair with its well at VDD.
     - ``preamp_op`` rows preamp_tail_headroom and preamp_pair_headroom at
       0.18 and 0.22 V: least margins 290 mV (tail, ss_cold) and 183 mV
       (pair, ff_hot).
   * - DR5
     - The ladder's first arrival has no plateau, so a peak reading exceeds the
       limit.
     - medium
     - The wavefront height is read when the end of the source edge arrives.
       The early peak is printed and not judged.
     - ``ladder`` prints both edges: first arrival 0.0815 (50 ps edge, judged)
       and 0.0756 (10 ps edge), early peak 0.0844.
   * - DR6
     - Capturing d0 on the falling edge leaves 0.3 ns against a 0.39 ns setup at
       the slow corner.
     - high
     - Two-flop synchronisers on clk rising and a state that advances on an
       enable every fourth cycle.
     - ``cal_flow`` at ss, 100 C, 1.60 V and ff, -40 C, 1.95 V with a 5%
       derate, routed: worst setup and hold slack in the results of the
       README, with no violation.
   * - DR7
     - The pull-up's gate drive is VDD minus VTX, so a driver sized at the
       locked corners reaches 3 to 3.5 ohm at ss, 1.62 V, 100 C, VTX 0.44 V.
     - high
     - Both switches sized for 2 ohm at that point, LVT pull-ups, and the point
       kept as the project's row driver_rout_slow_hot.
     - ``driver`` at ss_cold with temp 100 and VTX 0.44: 1.86 ohm.
   * - DR8
     - A trim change reaches the DAC after the next decisions are taken, which
       biases each search.
     - medium
     - One discarded step after every trim change. Every bridge has 50 to
       100 ps delays and edges.
     - ``cal_bench`` with a trim DAC that reaches the samplers two cycles late
       gives the same code as without lag. benches/rx_cal_tile.sp states its
       bridges.
   * - DR9
     - The CPU time of the offset samples was underestimated.
     - low
     - The budget was corrected and faults are aimed at short benches.
     - The wall times of the last full run are in the README.
   * - R1
     - Paths from the synchroniser outputs into the state were to be declared
       four-cycle, although the second flop can change on any edge. A request
       arriving one cycle before the enable gives 2 ns where timing allows 8 ns.
     - high
     - The synchronised inputs are captured on the enable before any state
       logic reads them, so multicycle paths run only between enabled
       registers.
     - rtl/rx_cal.sv, timed by ``cal_flow``. The SDC declares the four-cycle
       paths only from and to the registers that load on the enable, through
       their next-state inputs.
   * - R2
     - Nothing lowered cal_done, so a second calibration showed a stale done
       while the input was still shorted, and the form of cal_req was open.
     - medium
     - A four-phase handshake: cal_req is held until cal_done rises,
       cal_done falls after cal_req falls, and a new request starts from both
       low.
     - ``cal_bench`` runs two calibrations in a row under the handshake and a
       reset during a search.
   * - R3
     - With cal_short high the preamp gates floated, so the offset was trimmed
       at an undefined common mode.
     - medium
     - Both gates are tied to the termination's centre tap (VTX/2) through
       matched switches while the series switches are open.
     - ``offset`` measures the residual with the gates back on the line: worst
       4.08 mV over 20 samples at tt.
   * - R4
     - rx_top, with the clock buffers, bias mirror and wiring, was never to be
       drawn, compared or extracted, so a swapped net between leaf blocks or
       wire resistance at the termination would pass every row.
     - high
     - The assembled receiver is to be drawn as one listed cell with DRC, LVS
       and extraction, and the receiver and link rows run on it.
     - Not built yet (pending, receiver layout).
   * - R5
     - One PRBS7 period puts each pattern on only one sampler, since 127 is
       odd.
     - medium
     - The link post script counts at least 254 bits after the lead-in and
       rejects a shorter record.
     - tests/test_link_post.py has a short record that must fail. ``link``
       checks about 390 bits at 1 Gb/s.
   * - DR10
     - A drawn parent listed beside its leaves could give the benches of a
       leaf alone its schematic, which has lost its wire estimates.
     - high
     - rx_top and every leaf are listed with their layouts in both
       configurations. The wire estimates left the schematics of rx_term and
       rx_top once drawn.
     - cells.spice in the run folders names an extracted netlist for every
       receiver cell: rx_top in preamp_op, kick, offset and link; rx_term in
       trim; rx_term, rx_preamp and rx_sampler in step; rx_sampler and
       rx_clkbuf in sampler.
   * - DR11
     - Extraction is capacitance only, so wiring between the receiver pins and
       the termination legs would lower the drawn array unseen.
     - high
     - layout/rx_term.py solves the drawn met3 to met5 wiring and via stacks as
       a resistor grid and writes it as kit met4 resistors into
       benches/rx_term_wiring.sp, which trim, step and link put at the pins.
     - 11.9 and 10.9 mohm per side with every leg on. ``trim`` on the
       extracted array with that wiring: 5.958 ohm at code 31 (ss_cold) and
       11.101 ohm at code 0 (ff_hot).
   * - DR12
     - The reset kick of one sampler lands on the other sampler's integration
       through the shared preamp outputs.
     - high
     - rx_clkbuf gives each sampler an evaluation window of fixed length after
       its rising clock edge, so each sampler resets long before the other
       starts. The project's row kick_residue bounds what is left at the
       other sampler's edge, and sampler_clk_q_from_preamp drives one
       clock-to-output case from the real preamp.
     - ``kick`` on the extracted rx_top: 0.24, 2.46 and 0.44 mV residue,
       and 313 to 575 ps clock-to-output, at tt, ss_cold and ff_hot.
   * - DR13
     - A gain window of 4 to 6 can't hold at three corners with a tail fixed
       by ibias.
     - medium
     - No upper bound. The gain of 4 at ff_hot proved out of reach for one
       stage (design failure notes, "Preamp gain of 4 not reached at
       ff_hot"), so the offset budget leans on the sampler.
     - ``preamp_op`` on the extracted rx_top: gain 3.53, 3.97 and 2.74, and
       bandwidth 0.91, 0.77 and 1.03 GHz at tt, ss_cold and ff_hot. The gain
       of 4 and the project's row preamp_bandwidth are listed in
       signoff/pending.
   * - DR14
     - The offset bench and the link runs would take the whole of CI past
       30 minutes.
     - medium
     - One discarded step after a trim change in rx_cal. The offset deck finds
       each threshold by a successive approximation of eight decisions in
       place of two slow ramps, which shortens a sample from 830 to 475 ns.
       The KLU solver, a looser tolerance in the offset deck, termination
       switches of one finger a unit, and link records that end about 270
       (1 Gb/s) and 290 (2 Gb/s) checked bits after calibration.
     - The README's timing table from the last full run. On two extracted
       samples at ff_hot (``signoff sim`` of both decks) the eight thresholds
       of the search and of the ramps differed by 0.02 to 1.17 mV, the search
       reading higher in every sampler 1 case by 0.91 to 1.17 mV. The ramps' deck was an earlier version, so these samples are not those of the README's run.
   * - F1
     - Offset at ff_hot failed in the first cut: 7.59 mV after calibration in
       sample 3, because the preamp gain falls to 2.7 there and divides the
       samplers' offset difference by less.
     - high
     - Evaluation-window clock buffer, wider cross-coupled devices, a longer
       input pair and a re-centred preamp (design failure notes, "Calibrated
       offset above 5 mV at ff_hot"). A longer DAC unit and wider switches
       for bits 3 and 4 keep the trim range wider than the largest raw offset
       at every corner and the DAC monotonic (design failure notes, "Trim
       range short of the largest raw offset at ff_hot" and "Trim DAC not
       monotonic at ss, 0 C").
     - ``offset``, 20 samples at each corner: worst 3.91, 2.72 and 5.47 mV at tt, ss_cold and ff_hot. The searches stay within codes 9 to 22 at tt and ss_cold and 5 to 23 at ff_hot, with raw offsets up to 12.6 mV against about 22 mV of range there. At ff_hot 6 of 20 samples exceed 5 mV, since the drawn samplers' own offset is about twice that at tt and half the difference of the two samplers remains. The row stays in
       signoff/pending at ff_hot after three recorded attempts.
   * - F2
     - The samplers kicked the shared preamp outputs by about 100 mV at each
       clock edge, and the decision-dependent part had not died out when the
       other sampler decided, so decisions at ss_cold took up to 689 ps.
     - high
     - rx_clkbuf gives each sampler a fixed evaluation window, so its reset
       kick lands and decays long before the other sampler's edge (DR12).
     - ``kick`` on the extracted rx_top: 0.24, 2.46 and 0.44 mV residue, and 313 to 575 ps from the preamp, at tt, ss_cold and ff_hot. ``link`` prints the
       spread of clock-to-output over every decision after calibration, at
       VTX 0.36 V with clkphase at 1.7 ns: 437 to 518 ps at ss_cold
       (309 to 358 ps at tt, 248 to 289 ps at ff_hot) in the CI run of
       commit 7500375.
   * - F3
     - The link deck took its termination code from a table keyed on VDD,
       which goes stale once the layout or VTX moves the termination.
     - medium
     - benches/link_trimmed.sh runs the step deck's trim procedure on the same
       netlist, corner and VTX, then the link deck with the code it found.
     - ``link`` prints trim_code at every run: codes 9, 14 and 7 at tt, ss_cold and ff_hot, with 0 errors at each.
   * - F4
     - d0 and d1 drove only the co-simulation bridges, and swung 0.2 V beyond
       the rails at each transition.
     - medium
     - A kit buffer (sky130_fd_sc_hd__buf_1, from the kit's layout) loads each
       sampler output in the link, offset, kick, noise and sampler decks, in
       place of the bridge or the capacitor.
     - ``link`` prints how far d0 and d1 go beyond the rails after
       calibration: 88, 109 and 64 mV at tt, ss_cold and ff_hot at VTX 0.36 V. What remains is the sampler buffer's own overshoot, coupled through its gate-drain capacitance into the kit buffer's input, well under a junction's forward voltage.
   * - F5
     - Nothing bounded the error rate, since a noiseless transient says
       nothing about noise.
     - medium
     - benches/noise.sp, run inside every link run on the same netlist and
       code: a .noise of the preamp with the samplers as load, integrated to
       100 GHz over the gain from the receiver pins, and the sampler's
       input-referred noise from the gm of its input pair and the measured
       integration time. The kit's res_high_po_1p41 makes its full thermal
       noise in ngspice 45 (6.42 uV in 1 MHz for 2.49 kohm, against 6.42 uV
       from 4kTR), so the loads are counted. Both figures are estimates.
     - ``link`` at VTX 0.36 V: 224, 191 and 308 uV rms input-referred at tt, ss_cold and ff_hot, of which the preamp gives 204, 178 and 269 uV, so half the eye is 124, 142 and 89 times the noise. Both are estimates, and thermal noise does not limit the error rate at those ratios.
   * - F6
     - The termination's margins were thin (5.948 ohm at code 31, 11.089 ohm
       at code 0) and the drawn wiring's resistance was not simulated.
     - medium
     - As DR11: the layout script solves the wiring from rxp and rxn to every
       leg and writes it as kit metal resistors at the receiver pins of the
       trim, step and link benches.
     - ``trim`` on the extracted array with the drawn wiring (11.9 and 10.9 mohm per side with every leg on): 5.96 ohm at code 31 at ss_cold and 11.10 ohm at code 0 at ff_hot, inside 6 and 11 ohm.
   * - F7
     - The preamp loads were res_high_po at w=1 um, a width that the kit does
       not characterise.
     - medium
     - sky130_fd_pr__res_high_po_1p41 at l=9.6 um, which matches the first
       load within 0.3% at tt, ss and ff, drawn between dummies of the
       characterised 0.35 um width.
     - ``preamp_op`` on the extracted rx_top: gain 3.54, 3.98 and 2.79, output common mode 378, 397 and 344 mV, pair margin 421, 507 and 272 mV at tt, ss_cold and ff_hot.

Review of the drawn receiver
----------------------------

A fourth review of the plan (DR15 to DR19) and a review of the drawn
receiver (F8 to F21) came before each sampler got its own offset trim, and
F22 is a finding on the datasheet of this design. F9, F11 and F21 concern
the termination and the layout script and stay open for the change that
carries the termination's drawn resistance. Results come from the CI run
named in the README unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - With the termination's strip heads carried, a margin of 1.5% at both
       ends of the trim range is out of reach.
     - high
     - Open: the termination is re-centred with heads, in-leg metal and pin
       wiring carried.
     - Open, with F9 (signoff/pending, termination_true_resistance).
   * - DR16
     - A sampler trim of 8 mV either side covers about one sigma of a
       shrunken sampler.
     - high
     - The sampler was sized first and kept its 12 um pair (l=0.4). Its
       sigma at ff_hot came from a mismatch run of the sampler alone (about
       6.5 mV input-referred, schematic, with the first trim of unit
       capacitors), and the trim covers 4 sigma over root 2 plus 0.7 mV
       there with steps under 1 mV at ss_cold.
     - ``dac`` rows sampler_trim_range (24.5 mV at ff_hot) and
       sampler_trim_step (0.66 mV at ss_cold), then ``offset`` at every
       corner. σ at tt and ss_cold is still open
       (signoff/pending, sampler_sigma).
   * - DR17
     - The offset bench's savings were spent, and a second search would take
       CI to about 220 CPU minutes.
     - high
     - Each bit takes three consecutive decisions in two steps, so the whole
       calibration takes 288 ns against 368 ns before. The offset deck starts
       its searches 16 ns after reset, and sampler trim steps are measured on
       the sampler cell alone. The uncalibrated offset is still measured by
       its own searches (38 ns of each sample), because reading it from the
       search codes needs the DAC step, which the deck does not have.
     - The README's timing table: 601.9 CPU minutes and 1 h 28 min 54 s on
       a slower machine (188.5 and 33 min 39 s in the CI run of e54a248),
       still over (signoff/pending, ci_cpu_budget).
   * - DR18
     - cal_fail raised at every end code flags parts whose offset lies
       inside the last step.
     - medium-high
     - One more majority vote at an end code, and cal_fail only if the sampler
       still calls outward there.
     - ``cal_bench``: a threshold a quarter code inside each end passes, a
       quarter code beyond fails, and each sampler stuck at 0 and at 1
       fails. At code 31 the extra vote repeats the search's last vote, so a
       threshold less than a step beyond it is flagged (datasheet,
       Calibration).
   * - DR19
     - The step enable's fan-out is a full-rate path that the trims would
       grow by about 40 loads.
     - medium-high
     - A registered enable in three copies of at most 14 loads each, and
       vote capture registers with a declared two-cycle path.
     - ``cal_flow`` setup and hold slack at the slow and fast corners:
       0.114 and 0.124 ns.
   * - F8
     - offset_calibrated missed at ff_hot (5.47 mV, up to 9.07 mV in further
       draws), because one trim served two samplers.
     - high
     - A 5-bit offset trim in each sampler, searched on that sampler's own
       decisions after the preamp trim.
     - ``offset``, 20 samples at each corner, printing each sampler's
       residual and every code: worst 1.37, 2.04 and 2.42 mV at tt, ss_cold
       and ff_hot, no cal_fail.
   * - F9
     - The termination's heads, in-leg metal and pin landing are in no
       simulation.
     - high
     - Open.
     - signoff/pending, termination_true_resistance.
   * - F10
     - The StrongARM cross pair's strips were li only, about 180 ohm in
       series, which capacitance-only extraction does not see.
     - high
     - met1 straps on the outa, vss and x strips of the cross pair.
     - A resistance extraction of the sampler with the unit-capacitor trim
       still gave 744 ps at ss_cold against 668 ps with capacitance only.
       Open (signoff/pending, sampler_f10_resistance).
   * - F11
     - The layout script holds a router, a generator and a field solver.
     - medium
     - Open.
     - signoff/pending, layout_script_router.
   * - F12
     - The cross pairs are mirror-symmetric without NMOS dummies, and the
       DAC's risers run beside sampler 0 only.
     - low-medium
     - Open.
     - signoff/pending, sampler_f12_matching.
   * - F13
     - The trim DAC went non-monotonic at ss_cold, and only a recorded run
       saw it.
     - high
     - A ``dac`` bench at every corner: the preamp DAC swept on the extracted
       rx_top, each sampler trim searched at every code on the extracted
       sampler, both referred to the input through the measured gain.
     - Rows dac_monotonic, sampler0_trim_monotonic and
       sampler1_trim_monotonic.
   * - F14
     - model_eye could not fail on an error in the receiver's model.
     - medium-high
     - Rows on the model's own bit errors and on its two search codes
       against those of the transistor run through rx_cal.
     - model_errors and model_search_codes at tt; tests/test_model_bench.py
       shows both failing on a slow preamp pole and a 40 mV threshold.
   * - F15
     - model_calibration_sweep measured the DAC's step and range, not the
       residual that the offset row limits.
     - medium
     - The sweep moves each sampler's threshold over 13 mV either side and
       their difference up to 11.4 mV, with the model's DAC and sampler
       trims.
     - model_calibration_sweep and model_calibration_sweep_fails at tt.
   * - F16
     - One discarded step gave a new code one clk cycle, and only the
       majority hid a two-cycle lag.
     - medium
     - The settling allowed is stated: one clk period from the code's edge to
       the first counted d0 decision (3 ns for d1). cal_bench checks every
       single vote against the settled decision.
     - ``cal_bench``: a 1 ns lag passes with no stale vote; a 2 ns lag is
       reported as detected (5 stale votes), and with an upset of the second
       vote it moves a code.
   * - F17
     - A falling cal_req during a search did not abort it.
     - medium
     - A synchronised request that falls during settling, a search or the
       end-code vote returns to idle with every trim at 16, cal_short low and
       no cal_done.
     - ``cal_bench``: a drop in each phase, and a four-cycle drop raised
       again with new offsets at four alignments, each ending where a fresh
       calibration ends.
   * - F18
     - A stuck sampler ended the calibration on schedule with nothing to
       tell the chip.
     - medium
     - cal_fail, as in DR18.
     - ``cal_bench`` with each sampler stuck at 0 and at 1; the offset and
       link rows offset_cal_fail and link_cal_fail.
   * - F19
     - The clock phase sweep found neither edge of the window, and ran before
       the DAC change.
     - low
     - Open: a finer sweep on the new design.
     - signoff/pending, phase_window.
   * - F20
     - CI took about 160 CPU minutes, with no room for the sampler trims on
       a 2-core machine.
     - high
     - The shorter calibration of DR17, a trim of one device a bit (19
       devices a sampler against 94 for the first, unit-capacitor trim).
     - The README's timing table: 601.9 CPU minutes on a slower machine
       (188.5 in the CI run of e54a248), still over 180 (signoff/pending,
       ci_cpu_budget).
   * - F21
     - The preamp tail track is 0.3 um of met2 at up to 320 uA.
     - low
     - Open.
     - signoff/pending, preamp_tail_track.
   * - F22
     - The datasheet put clk half a bit from the benches' phase, and gave
       neither the clock edge behind the 700 ps clock-to-output nor what a
       trim step is taken over.
     - medium
     - Datasheet words corrected.
     - No bench; the datasheet.

Observation from the model
--------------------------

The model's code sweep asked for a Z0-matched termination as a reference,
and the same step into about 30 ohm per side on transistors
(benches/step_matched.sp, in every run of the model bench) came out as flat
as the trimmed step (0.14% at tt, 0.24% at ss_cold from 0.3 ns after
arrival) and 2.9 times larger. The ladder's series resistance over its
inductance puts the lossy-line regime above about 5.6 GHz, so a driver edge
of this speed sees mostly RC diffusion over 0.34 ns, and the RC tail that
the flat-response termination removes has settled before the flatness window
opens. The specification sets the technique, so the design keeps it. The
observation is for the plan: on this ladder at 1 Gb/s the trimmed
termination costs amplitude without removing a tail, and a faster edge or a
longer line would be needed to show its benefit.

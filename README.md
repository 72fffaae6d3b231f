# butterm

butterm is a SKY130 differential on-chip serial link IP. A voltage-mode driver
sends 1 Gb/s NRZ over a 15 mm lossy global line with no repeater and no
equalizer. A resistive termination at the far end is trimmed so that the
step's first arrival equals its settled level, which removes the RC tail of
the line at the price of amplitude (about 8% of the launched step per side).
A PMOS-input preamplifier and two half-rate StrongARM samplers recover the
data, and a start-up calibration in SystemVerilog nulls the receiver offset
with a 5-bit current DAC. Each sampler is clocked through its own buffer that
gives it an evaluation window of fixed length, and holds its decision in a
NAND SR latch behind two inverters.

```
            VTX                                   VDD
             |                                     |
 dinp,dinn  +-----------+   15 mm ladder    +-------------------------------------+
 ---------->| tx_driver |==================>| rx_term --> rx_preamp ==> rx_sampler0 -> d0
            +-----------+   (bench)         |   ^ term[4:0]  ^  ^      rx_sampler1 -> d1
                                            |                |  |          ^ clk, clkb
                                            |   rx_trim_dac -+  +- cal_short
                                            |        ^ trim[4:0]           |
                                            |   rx_cal (SystemVerilog) <---+ d0, d1
                                            +----------- cal_req, rst_n, cal_done ---+
```

## Results

The figures below come from the full `signoff run` of `make check` (the CI run of 2026-12-23 on a clean clone of the sources of this commit, with an empty HOME).
The receiver is drawn and extracted: every receiver block runs as Magic
extracted it (capacitance only), with the termination's pin wiring from the
layout script. The driver is a schematic with wire estimates, so the link
rows, which simulate it, are marked schematic by signoff and here. The ladder
is the bench's passive line model.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Bit errors, PRBS7 at 1 Gb/s, about 270 bits checked (link) | 0 | 0 | 0 | 0 | schematic driver, extracted receiver | met |
| Eye at the receiver input, VTX 0.36 V (link) | at least 40 mV | 55.4 | 54.4 | 54.8 | schematic driver, extracted receiver | met |
| Total power, 1 Gb/s PRBS7 (link) | at most 12 mW | 6.69 | | | schematic driver, extracted receiver | met |
| Ladder first arrival, 50 ps edge (ladder) | 0.076 to 0.084 | 0.0815 | | | line model | met |
| Ladder settled level (ladder) | 0.076 to 0.084 | 0.0802 | | | line model | met |
| Driver output resistance per side (driver) | at most 2 ohm | 1.28 | 1.44 | 1.62 | schematic | met |
| Driver at ss, 1.62 V, 100 C, VTX 0.44 V (driver) | at most 2 ohm | | 1.86 | | schematic | met |
| Step flatness after trim (step) | at most 10% | 0.43 | 0.68 | 0.27 | schematic driver, extracted receiver | met |
| Termination at code 0 (trim) | at least 11 ohm | 11.91 | 13.44 | 11.10 | extracted | met |
| Termination at code 31 (trim) | at most 6 ohm | 5.27 | 5.96 | 4.93 | extracted | met |
| Largest trim step within 6 to 11 ohm (trim) | at most 4% | 3.62 | 3.26 | 3.88 | extracted | met |
| Smallest trim step (trim) | at least 0% | 1.83 | 1.83 | 1.82 | extracted | met |
| Offset after calibration, worst of 20 samples (offset) | at most 5 mV | 4.32 | 2.59 | 10.42 | extracted | missed at ff_hot |
| Offset before calibration, worst of 20 samples (offset) | reported | 7.1 | 5.1 | 15.3 | extracted | |
| Sampler clock-to-output at 10 mV (sampler) | at most 700 ps | 426 | 631 | 338 | extracted | met |
| Stretch: bit errors at 2 Gb/s (link2g) | 0 | 0 | 55 | 0 | schematic driver, extracted receiver | missed at ss_cold |
| Stretch: offset after calibration | at most 2 mV | 4.32 | 2.59 | 10.42 | extracted | missed |
| Preamp tail headroom, input at 0.18 and 0.22 V (preamp_op) | at least 150 mV | 560 | 309 | 855 | extracted | met |
| Preamp pair headroom, input at 0.18 and 0.22 V (preamp_op) | at least 100 mV | 421 | 507 | 272 | extracted | met |
| Preamp bandwidth, samplers as load (preamp_op) | at least 1 GHz | 0.95 | 0.80 | 1.08 | extracted | missed at tt and ss_cold |
| Preamp output common mode (preamp_op) | at most 450 mV | 378 | 397 | 344 | extracted | met |
| Kick residue at the other sampler's edge (kick) | at most 5 mV | 0.11 | 3.12 | 0.53 | extracted | met |
| Clock-to-output driven from the preamp (kick) | at most 700 ps | 390 | 576 | 314 | extracted | met |
| Sampler clock-to-output at ss, 1.62 V, 100 C (sampler) | at most 700 ps | | 625 | | extracted | met |

The last seven rows and the driver at ss, 1.62 V, 100 C are the project's own. The preamp gain is 3.54, 3.98 and
2.79 at tt, ss_cold and ff_hot (preamp_op, input at 0.22 V), under the gain of
4 that the plan asks for. The link runs print more, at VTX 0.36 V:

| Figure (link) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Termination code found by the trim procedure | 9 | 14 | 7 |
| Calibration code | 15 | 15 | 14 |
| Clock-to-output over all decisions after calibration, ps | 309 to 373 | 434 to 565 | 248 to 356 |
| d0 and d1 beyond the rails, mV | 88 | 109 | 64 |
| Input-referred noise, uV rms (estimate) | 224 | 191 | 308 |
| Half the eye over the noise (estimate) | 124 | 142 | 89 |

The noise is an estimate from benches/noise.sp: the preamp's output noise
integrated to 100 GHz over its low-frequency gain, and the sampler's from the
gm of its input pair over the integration time that the deck measures. A
Gaussian tail at these ratios gives no error in any run length that matters,
so the error rate is set by what the estimate leaves out (supply and
substrate noise, crosstalk), not by thermal noise. The clock-to-output and
rail figures come from link_post. The rail figure is the sampler buffer's own
overshoot into the kit buffer's input.

The calibrated offset misses at ff_hot (worst 10.42 mV), where the drawn
samplers' own offset is about twice that at tt and the preamp gain lowest.
One trim serves both samplers, so half their difference remains, and in the
worst sample the d0 search ended at code 0, so the trim range did not cover
that sampler's 15.3 mV either. It stands in signoff/pending with the
preamp bandwidth, after three recorded attempts each (doc/failures.rst).

Two runs were recorded once outside CI, on the same design. At the crossings
of the specification's ranges (doc/crossings.rst) every block works, and the
misses (the termination's span with res high or low against temperature, the
kick residue at ss, 1.62 V, 100 C, the offset at the ff crossings) stand in
signoff/pending with their analysis. The clock phase sweep
(doc/phase_window.rst) gave no error at any phase of a 100 ps grid across the
bit at any corner. By an estimate from the preamp's bandwidth, the bench's
phase sits under 150 ps from the data crossing at the samplers at tt and
ss_cold, which also stands in signoff/pending.


## Receiver layout

The receiver is drawn by one klayout.db script, layout/receiver.py, run by
`make layout` with the Python that has the klayout module (`$PYTHON_EXE`). It
writes the GDS of rx_term, rx_preamp, rx_trim_dac, rx_sampler, rx_clkbuf and
rx_top into build/layout, and the wiring of the termination's pins as kit
metal resistors into benches/rx_term_wiring.sp, which the trim, step and link
decks put at the receiver pins (the committed copy must equal the script's).
layout/devices.py holds the few drawing functions: a MOS finger row, a poly
resistor, taps, vias and tracks. Each device kind it draws is proved first in
a one-device cell (layout/proofs.py, checked in DRC, LVS and extraction by
`make proofs`, signoff/devices.toml, which is not part of CI since the cells
have no rows). The preamp pair and each sampler pair are
interdigitated with dummies, the DAC units sit in one array with dummy units,
the termination's strips are point-symmetric about its centre tap, and
outp/outn and clk/clkb run as matched pairs.

Both configurations list rx_top and every leaf with its layout, so every
receiver bench simulates a netlist that Magic extracted. The run folders of
the last full run show it in cells.spice: rx_top in preamp_op, kick, offset
and link, rx_term in trim, rx_term, rx_preamp and rx_sampler in step, and
rx_sampler and rx_clkbuf in sampler. The driver stays a schematic with wire
estimates, so signoff marks the link rows as run on the schematic. The kit's
buffers that stand for the logic's inputs and outputs come from the kit's own
layout.

![The drawn receiver](doc/receiver_layout.png)

![Preamp, trim DAC, samplers and clock buffers](doc/receiver_core.png)

Both pictures are made by `make layout-png` (doc/plot_layout.py).

## Commands

On a fresh machine, from the project root:

| Command | What it does |
|---|---|
| `make link` | builds the calibration logic and the layout, then runs the main job, the whole link at the typical corner, printing its figures |
| `make check` | the tests: generated files, lint and testbench of rx_cal, the measurement tests, then `signoff run` on signoff/receiver.toml and signoff/butterm.toml, and prints signoff/pending |

`.ci/run` installs what it needs and calls `make check`. Recorded runs, not
part of CI: `make crossings` (every block's shortest bench at the crossings of
the specification's ranges, doc/crossings.rst) and `make phase-window` (the
link over clock phases at each corner, doc/phase_window.rst).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the list in signoff/pending. |
| ngspice 45 with XSPICE `d_cosim` | every bench, with the calibration logic co-simulated through Icarus |
| Icarus Verilog 13 | the co-simulated image of rx_cal and its testbench |
| Yosys with `read_slang` | lint and synthesis check of rx_cal |
| KLayout (the klayout Python module) | draws the receiver and runs the kit's DRC deck (through signoff) |
| Magic and Netgen | DRC, extraction and LVS of the drawn cells (through signoff) |
| Python 3 with numpy and pytest | the eye and error measurement and its tests |
| SKY130 (`$PDK_ROOT/sky130A`) | device models, layer rules and the standard cells that buffer the logic |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: tx_driver, rx_term, rx_preamp, rx_trim_dac, rx_sampler, and the levels above them (rx_clkbuf, rx_top) |
| layout/ | the klayout.db script that draws the receiver, one file a cell, and the one-device proof cells |
| benches/ | ngspice decks, the line ladder and the PRBS sources with their generators, the co-simulation tile of rx_cal, the link top |
| rtl/, tb/, mk/ | rx_cal, its co-simulation wrapper, its testbench and build rules |
| python/butterm/ | PRBS7, the waveform reader, error count, eye and clock-to-output measurement |
| tests/ | tests of the measurement code, with their cases in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the copies of the locked limits, the configurations of the crossing runs and the device proofs, and the pending list |
| doc/ | design review table, design failure notes, crossings and clock phase tables, layout pictures and their generators |

## Timing

The whole of `.ci/run` on a clean clone with an empty HOME took 19 min 47 s on
8 cores (127 CPU minutes). The two configurations run at once: the spec
check of signoff/butterm.toml took 18 min 17 s, and signoff/receiver.toml
ended after 1 min 42 s. Each run of a bench, one ngspice thread a run, in that
run:

| Bench | Wall time a run |
|---|---|
| ladder, driver, trim, preamp_op | 1 s or less |
| step | 6 to 8 s |
| sampler | 10 s |
| kick | 42 to 44 s |
| offset | 62 to 91 s a sample, 60 samples |
| link (6 runs: each corner at its own VTX and at 0.36 V) | 5 min 31 s to 6 min 15 s, trim search, noise and post script included |
| link2g | 3 min 38 s to 4 min 39 s |

The recorded runs take longer: `make crossings` took 33 min and `make
phase-window` 60 min, each on 8 cores that it shared with other runs.

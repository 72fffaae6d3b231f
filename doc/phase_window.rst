Clock phase window
==================

The link bench starts its first bit at 0.5 ns and places the rising edge of
clk at ``clkphase`` (1.7 ns), 1.2 ns after the start of a bit, so the
sweep's clkphase of 0.8 to 1.8 ns is 0.3 to 1.3 ns after a bit start. We ran
the whole link at each corner with clkphase from 0.8 to 1.8 ns in steps of
100 ps, one bit period, with
`make phase-window` (``signoff sim`` of the link bench with
``--at clkphase=...``, extracted receiver, schematic driver, at each corner's
own VTX). Each run finds its own termination code and calibrates before the
checked bits, as in CI. signoff ran every phase once more at VTX 0.36 V for
the eye row, and those runs gave no error either. The sweep was run while the
bench's clkphase was still 1.3 ns, and it holds 1.7 ns as one of its points.
It also ran before the trim DAC's unit and steering switches were resized
(design failure notes), which moved the preamp output common mode by about
12 mV.

The table and the two paragraphs after it are the earlier receiver's. On this
design a phase about half a bit from 1.2 ns after a bit start, where the
sampling edge meets the data crossing at the samplers, gives bit errors at
tt and at ss, 1.8 V, 27 C, so the error-free window is narrower than the bit.

.. include:: phase_window_table.rst

On the earlier receiver no phase of the sweep gave an error at any corner,
and the eye at the receiver input stayed between 54.4 and 67.1 mV across it.
The points 0.8 and 1.8 ns are one bit apart, so the sweep covers every
position in the bit, and the table follows the error-free run across the
sweep's ends. On that receiver any interval in which a sampler decided
wrongly was narrower than the 100 ps between two points, so the sweep does
not show where that interval lay.

An estimate of where it lay comes from the link waves of runs at clkphase
1.3 ns on the earlier receiver, at each corner's own VTX. The receiver input
crosses zero 710, 785 and 944 ps after a clk edge (modulo one bit) at
ff_hot, tt and ss_cold. A single pole at the preamp's bandwidth (1.08, 0.95
and 0.80 GHz) delays the crossing by 0.69 of its time constant, 101, 116 and
137 ps, which puts the crossing at the samplers 189 ps before a 1.3 ns
sampling edge at ff_hot, 99 ps before it at tt and 81 ps after it at
ss_cold. That left under 150 ps at tt and ss_cold, and the estimate centred
the three corners best near 1.75 ns. The bench's clkphase was therefore
moved to 1.7 ns, a point at which the sweep gave no error at any corner.
There the same estimate puts the crossing 589, 499 and 319 ps from the
sampling edge at ff_hot, tt and ss_cold, and 411, 501 and 681 ps from the
edge one bit later. The estimate is not a measurement, since the link record
does not hold the preamp outputs.

Clock phase window
==================

The link bench places the rising edge of clk 1.3 ns after the start of its
first bit (``clkphase``), near the middle of the eye at the preamp output. We
ran the whole link at each corner with clkphase from 0.8 to 1.8 ns in steps
of 100 ps, one bit period, with `make phase-window` (``signoff sim`` of the
link bench with ``--at clkphase=...``, extracted receiver, schematic driver,
at each corner's own VTX). Each run finds its own termination code and
calibrates before the checked bits, as in CI. The window below is the run of
error-free phases that holds 1.3 ns, so each margin is known to the 100 ps of
the sweep's step. signoff ran every phase once more at VTX 0.36 V for the
eye row, and those runs gave no error either.

.. include:: phase_window_table.rst

No phase of the sweep gave an error at any corner, and the eye at the
receiver input stayed between 54.4 and 67.1 mV across it. The points 0.8 and
1.8 ns are one bit apart, so the sweep covers every position in the bit, and
any interval in which a sampler decides wrongly is narrower than the 100 ps
between two points. The sweep therefore does not show where that interval
lies, nor how far the bench's phase is from it.

An estimate of that distance comes from the link waves of runs at 1.3 ns, at
each corner's own VTX (the sweep at ff_hot, the local full run of the README
at tt and ss_cold).
The receiver input crosses zero 710, 785 and 944 ps after a clk edge
(modulo one bit) at ff_hot, tt and ss_cold. A single pole at the preamp's
bandwidth (1.08, 0.95 and 0.80 GHz) delays the crossing by 0.69 of its time
constant, 101, 116 and 137 ps, which puts the crossing at the samplers 189 ps
before a sampling edge at ff_hot, 99 ps before it at tt and 81 ps after it
at ss_cold. By this estimate the bench's phase has under 150 ps to the
crossing at tt and ss_cold, so the miss stands in signoff/pending. The same
estimate centres the three corners best at a clkphase of about 1.75 ns,
between the points 1.7 and 1.8 ns at which the sweep gave no error either.
The estimate is not a measurement, since the link record does not hold the
preamp outputs.

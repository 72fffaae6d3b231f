Crossings of the specification's ranges
========================================

The specification holds its rows at three corners, which leave out the
crossings of its ranges. We ran the shortest bench of every block once at five
of them, on the same extracted receiver and schematic driver as the full run,
with `make crossings` (signoff/crossings.toml, ``signoff sim`` one bench and
crossing at a time, the offset with 5 mismatch samples). The table comes from
that run, on the design of the README's CI run. The limits are those of the
specification's corners and of the project's rows, given for comparison.

.. include:: crossings_table.rst

What the table shows
--------------------

- Every block works at every crossing. The trim procedure finds a flat code
  everywhere (flatness under 0.7%), both samplers decide within 630 ps, and the
  preamp keeps its headroom.
- The termination array does not span 6 to 11 ohm at three crossings: code 31
  reads 6.49 to 6.55 ohm with res high at 100 C, and code 0 reads 10.18 ohm
  with res low at 0 C. The poly strips and the switches move apart there
  (poly resistance rises with temperature and with the res corner, the switch
  resistance with the ss corner and temperature), which no linear 5-bit array
  centred for the three corners covers. The trim procedure still reaches the
  flat code that the driver's resistance asks for (codes 5 to 22), so the link
  is not affected. The largest step at ss, 0 C, res low is 4.02% against 4%.
- The samplers' reset kick leaves 6.1 and 5.5 mV at the other sampler's edge
  at ss, 1.62 V, 100 C, over the 5 mV of the project's row kick_residue, where
  the preamp's loads are highest and its bandwidth lowest (0.70 GHz). That is
  under 2 mV input-referred at a gain of 3.4, and the samplers still decide
  within 580 ps from the preamp. The first drawn sampler stopped deciding at
  this crossing (design failure notes), and the crossing is now the project's
  row sampler_clk_q_slow_hot.
- The calibrated offset of the 5 samples exceeds 5 mV at both ff crossings
  (5.50 and 5.43 mV), as at ff_hot (signoff/pending).
- The preamp output common mode is 473 mV at ff, 1.98 V, 100 C, res high,
  against the 450 mV of the project's row. The pair margin there is still
  158 mV against the 100 mV row, which is the headroom that the common-mode
  row stands for.
- The preamp bandwidth is under 1 GHz wherever the loads are high or the
  devices slow, as at ss_cold (signoff/pending).

Each miss stands in signoff/pending under the key crossings, with this
analysis.

Power budget
============

The power row allows 8 mW at tt in normal mode with the test buffers off. The delivered circuit takes 7.82 mW (CI
of commit 3a31b80, core extracted, 7.8196 mW), so 0.18 mW (0.10 mA at 1.8 V) is left, and every change that adds current has
to be weighed against it.

The split
---------

``make power-split`` runs the ``power`` bench's deck at tt with each block's vdd pin fed through its own 0 V
source. ``benches/power_split.py`` writes that deck at run time from ``benches/power.sp`` and
``spice/anitrak_core.spice``, so it follows both, and it refuses a core in which anything other than a block
touches vdd. Each source's current is averaged over the power bench's own window (0.25 to 1.05 us, a full-scale
4.84375 MHz tone at the input), and the bench prints each block's current beside their sum and the supply's total.
Its two rows (``corners/anitrak_power_split.toml``) hold the total to 8 mW and the sum to within 0.1% of it. The
20 uA of ibias comes from the bench's own source and is not counted, as in the power row.

The figures below are from ``make power-split`` on commit f6d7a57, whose circuit is that of 48467ff, with the
transconductor, switch, hold capacitors and resistor network extracted. That circuit differs from the delivered
one only in trkb's wire estimate (20 against 35 fF), and the split was not run again on the delivered one. The total, 7.8187 mW, is exactly the
figure of ``signoff sim signoff/anitrak.toml power --corner tt`` on the same circuit.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Power
   * - anitrak_gm
     - 2.574 mA
     - 4.634 mW
   * - anitrak_hamp
     - 1.679 mA
     - 3.023 mW
   * - anitrak_bias
     - 0.069 mA
     - 0.125 mW
   * - anitrak_clkgen
     - 0.021 mA
     - 0.038 mW
   * - anitrak_switch
     - 3 nA
     -
   * - anitrak_tmux, anitrak_tbuf (two)
     - under 0.1 nA
     -
   * - sum of the blocks
     - 4.344 mA
     - 7.819 mW
   * - supply total
     - 4.344 mA
     - 7.819 mW, 3.1e-5 % from the sum

The clock generator takes 0.021 mA, against 0.012 mA in an earlier split by hand on the circuit of commit 26d09ca,
before the trkb inverter that now drives the shunt and the tie. Inside the two large blocks, a design-time copy of
the same deck (commit f6d7a57, core extracted, tt) with each tail's drain current averaged over the same window
gives:

.. list-table::
   :header-rows: 1

   * - Block
     - Part
     - Current
   * - anitrak_gm
     - G_mff tail (set by slew)
     - 1.122 mA
   * - anitrak_gm
     - G_mfb tail
     - 0.746 mA
   * - anitrak_gm
     - A, through its tail
     - 0.563 mA
   * - anitrak_gm
     - Sigma CMFB tails (two)
     - 0.082 mA
   * - anitrak_gm
     - references (three 20 uA diodes)
     - 0.061 mA
   * - anitrak_hamp
     - input pair tail
     - 0.647 mA
   * - anitrak_hamp
     - output pfets (two, class AB, with the tone)
     - 0.878 mA
   * - anitrak_hamp
     - class-AB control sources (two)
     - 0.057 mA
   * - anitrak_hamp
     - references, replica and CMFB, not probed one by one
     - 0.097 mA (the rest)

The transconductor's parts add up to its 2.574 mA. Its tails run 6 to 12% under their nominal 1.2, 0.8 and
0.64 mA, which was not traced further.

What sets the G_mfb tail now
----------------------------

G_mfb's 0.8 mA tail was sized to carry the input current of a full-scale tone through a 24 ns hold
(``doc/failures.rst``). With the hold shunt across S and the tie across A's outputs that reason no longer stands.
We saved the currents of G_mfb and G_mff in a copy of the ``settle`` bench's deck (``signoff sim
signoff/anitrak.toml settle --corner C``, then ``run.sp`` rerun by hand with the start-up file that signoff wrote,
core extracted, commit 48467ff) at tt and ss_hot:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - G_mfb tail
     - 0.747 mA
     - 0.669 mA
   * - G_mfb side currents in the hold, 1 V between the input and the held output
     - 0.362 and 0.385 mA
     - 0.302 and 0.367 mA
   * - one side of G_mfb and of G_mff under 5% of its tail, after the track edge
     - 1.1 to 6.5 ns
     - 1.2 to 7.9 ns
   * - largest differential voltage on S in that time
     - 420 mV
     - 395 mV
   * - the step settled to 0.1%
     - 15.13 ns
     - 16.41 ns

So the hold moves only 23 uA (tt) and 64 uA (ss_hot) of G_mfb's tail from one side to the other. The tail runs
out only in the first few ns of track after a large step, and then G_mff has run out at the same instants, so the
output slews at G_mff's current into C_H whatever G_mfb carries. We read G_mfb's tail as fixed by G_mff's now. The
two pairs sit on the same gate drive with their sizes in the ratio 2 to 3, and they keep N at 1.5 in and out of
the linear range only at equal current density, so G_mff's 1.2 mA, sized by slew, sets G_mfb's 0.8 mA. The
transconductor's own bench gives N from 1.426 (ss_cold) to 1.474 (ff_hot) on this circuit (``gm_ratio`` in
``signoff/anitrak_gm.toml``, extracted, design-time, commit 48467ff). G_mfb's g_m also sets the local loop's
crossing, 203 to 389 MHz with 58.7 to 65.8 deg over the five corners (``local``, core extracted, design-time,
commit 48467ff), and it enters the noise and offset budgets.

This reading rests on the two runs above and on the netlist. No run was made with a smaller G_mfb tail and a pair
scaled to match, nor with G_mff and G_mfb scaled together, so what a lower tail would cost in local-loop margin,
settling, noise and offset is not known, and any current it would free for the noise row is unmeasured.

Levers
------

The tails in anitrak_gm are held by rows other than noise, G_mff by settling and G_mfb by G_mff through N, so the
levers that the noise and offset rows asked for had almost no current to spend. The 750 uA hold amplifier tail of
noise attempt 1 took the total to 7.79 mW and failed settling (``doc/attempts/noise_1.rst``), and A's tail stayed
at 0.64 mA after the offset change (``doc/failures.rst``), because a 0.7 mA tail for A, tried for the offset,
took the total to between 7.8 and 8.0 mW (a design-time run whose commit and exact figure are not recorded).

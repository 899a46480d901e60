Power budget
============

The power row allows 8 mW at tt in normal mode with the test buffers off. The delivered circuit takes 7.756 mW
(``make power-split`` on commit c030f16, core extracted), so 0.24 mW (0.14 mA at 1.8 V) is left, and every change
that adds current has to be weighed against it.

The split
---------

``make power-split`` runs the ``power`` bench's deck at tt with each block's vdd pin fed through its own 0 V
source. ``benches/power_split.py`` writes that deck at run time from ``benches/power.sp`` and
``spice/anitrak_core.spice``, so it follows both, and it refuses a core in which anything other than a block
touches vdd. Each source's current is averaged over the power bench's own window (0.25 to 1.05 us, a full-scale
4.84375 MHz tone at the input), and the bench prints each block's current beside their sum and the supply's total.
Its two rows (``corners/anitrak_power_split.toml``) hold the total to 8 mW and the sum to within 0.1% of it. The
20 uA of ibias comes from the bench's own source and is not counted, as in the power row.

The figures below are from ``make power-split`` on commit c030f16 (circuit of commit 8f9e03a), with the
transconductor, switch, hold capacitors and resistor network extracted. The total, 7.756 mW, is the figure of
``signoff sim signoff/anitrak.toml power --corner tt`` on the same circuit.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Power
   * - anitrak_gm
     - 2.543 mA
     - 4.578 mW
   * - anitrak_hamp
     - 1.675 mA
     - 3.015 mW
   * - anitrak_bias
     - 0.069 mA
     - 0.125 mW
   * - anitrak_clkgen
     - 0.021 mA
     - 0.039 mW
   * - anitrak_switch
     - 4 nA
     -
   * - anitrak_tmux, anitrak_tbuf (two)
     - under 0.1 nA
     -
   * - sum of the blocks
     - 4.309 mA
     - 7.756 mW
   * - supply total
     - 4.309 mA
     - 7.756 mW, 3e-6 % from the sum

The clock generator takes 0.021 mA. Inside the two large blocks, a design-time copy of the same deck (commit
c030f16, core extracted, tt) with each tail's drain current averaged over the same window gives:

.. list-table::
   :header-rows: 1

   * - Block
     - Part
     - Current
   * - anitrak_gm
     - G_mff tail (set by slew)
     - 0.899 mA
   * - anitrak_gm
     - G_mfb tail (G_mff's over N)
     - 0.598 mA
   * - anitrak_gm
     - A, through its tail
     - 0.902 mA
   * - anitrak_gm
     - Sigma CMFB tails (two)
     - 0.082 mA
   * - anitrak_gm
     - references (three 20 uA diodes)
     - 0.061 mA
   * - anitrak_hamp
     - input pair tail
     - 0.646 mA
   * - anitrak_hamp
     - output pfets (two, class AB, with the tone)
     - 0.874 mA
   * - anitrak_hamp
     - class-AB control sources (two)
     - 0.057 mA
   * - anitrak_hamp
     - references, replica and CMFB, not probed one by one
     - 0.097 mA (the rest)

The transconductor's parts add up to its 2.543 mA. Its pair tails run 6% under their nominal 0.96 and 0.64 mA and
A's 13% under its 1.04 mA, which was not traced further.

What sets the tails
-------------------

G_mff's tail is the slew current into C_H, so it sets the settling time at the slow corners. G_mfb's tail follows
it through N: the two pairs sit on the same gate drive with their sizes in the ratio 2 to 3, and they keep N at
1.5 in and out of the linear range only at equal current density. G_mfb no longer has to carry the input current
through a hold, because the hold shunt takes it (on the circuit of commit 48467ff a hold with 1 V across it moved
23 uA of G_mfb's tail at tt, ``settle`` deck rerun by hand, core extracted).

Commit 8f9e03a took both tails to 0.8 of their earlier 1.2 and 0.8 mA and gave the 0.4 mA to A. gm_fb times R_fb
carries both pairs' threshold mismatch to the output, and A's pair, in weak inversion, turns current into gm
nearly one for one, which made the local loop faster (``doc/offset.rst``). The cost is slew. The 1 V step now
settles in 17.9 ns at ss_hot and 17.6 ns at ss_cold, against 16.4 and 16.8 ns before (``settle``, design-time,
commit 8f9e03a, core extracted), and the other corners settle in 13.2 to 15.6 ns.

Levers
------

Every tail in anitrak_gm is held by a row: G_mff by settling, G_mfb by G_mff through N and by the offset, and A by
the local loop. The hold amplifier's 1.675 mA sets the noise bandwidth and its own loop's margin, and a 750 uA
input tail, noise attempt 1, failed settling (``doc/attempts/noise_1.rst``). With 0.14 mA left under the row, no
block can take a large step in current without another giving it up.

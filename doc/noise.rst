Noise budget
============

The output noise row is an estimate: the differential output noise of a ``.noise`` run in track, integrated from
1 kHz to 1 GHz, plus the kT/C that the two hold capacitors sample (sqrt(2kT/C_H)). It must stay at or under
200 uV at every corner. The design misses it at every corner, and this page shows by how much each part of the
circuit is over and why three attempts at constant power did not close it.

Where the noise comes from
--------------------------

In track, the input resistors R_in and the feedback resistors R_fb set the gain, and every noise current that
reaches the summing node S (the S sinks, the G_mfb pair, the error amplifier A referred to S) or the summing node
Sigma (the G_mff pair, its cascodes, the Sigma sinks and CM sinks) appears at the output as it would from R_fb.
Above the track loop's crossing (59 to 107 MHz over the corners) the output follows the hold amplifier, whose own
noise then reaches the output with a gain near one up to its loop's crossing (300 to 600 MHz). So the output
density falls slowly: at tt it is 12.6 nV/rtHz at 10 MHz, 10 nV/rtHz at 200 MHz and still 5.4 nV/rtHz at 1 GHz.
More than half of the noise power lies above 200 MHz.

We measure the loop's noise bandwidth as the ratio of the integrated track noise to the density at 10 MHz,
squared. It is 439 MHz at tt and 502 MHz at ff_hot. A first-order loop with tau = R_fb C_H / N = 1.6 ns would
give 156 MHz.

The split
---------

The figures below come from the ``noise`` bench's deck at commit 1bf0fb7 (the third attempt below, whose hold
amplifier change was later taken back), run on the schematic with ``signoff sim signoff/anitrak.toml noise --corner CORNER --schematic`` and then by hand with the
same deck changed to ``noise v(outp,outn) vip dec 20 1k 200meg 1`` and ``dec 20 200meg 1g 1`` (per-device
summaries, ``print all`` on the summary plot), and once over 9.9 to 10.1 MHz for the densities. The devices were
summed into groups. ngspice's per-device summaries carry one common scale factor against its own total, so each
band's devices were scaled to add up to that band's total. The densities and bands are differential at the output.

.. list-table:: Groups at tt (track noise 263.0 uV, kT/C 38.8 uV, estimate 265.9 uV)
   :header-rows: 1

   * - Group
     - Density at 10 MHz
     - 1 kHz to 200 MHz
     - 200 MHz to 1 GHz
     - Total
   * - transconductor (anitrak_gm)
     - 10.3 nV/rtHz
     - 118 uV
     - 129 uV
     - 175 uV
   * - hold amplifier (anitrak_hamp)
     - 2.0 nV/rtHz
     - 78 uV
     - 130 uV
     - 152 uV
   * - R_in, R_fb and the 50 ohm sources
     - 6.9 nV/rtHz
     - 80 uV
     - 80 uV
     - 113 uV
   * - switch and dummy load
     - 0.2 nV/rtHz
     - 5 uV
     - 11 uV
     - 12 uV

.. list-table:: Groups at ff_hot, the worst corner (track noise 310.9 uV, kT/C 47.6 uV, estimate 314.5 uV)
   :header-rows: 1

   * - Group
     - Density at 10 MHz
     - 1 kHz to 200 MHz
     - 200 MHz to 1 GHz
     - Total
   * - transconductor (anitrak_gm)
     - 11.2 nV/rtHz
     - 152 uV
     - 139 uV
     - 205 uV
   * - hold amplifier (anitrak_hamp)
     - 2.5 nV/rtHz
     - 105 uV
     - 148 uV
     - 182 uV
   * - R_in, R_fb and the 50 ohm sources
     - 7.8 nV/rtHz
     - 102 uV
     - 86 uV
     - 133 uV
   * - switch and dummy load
     - 0.5 nV/rtHz
     - 8 uV
     - 14 uV
     - 16 uV

Within the transconductor no device dominates. At tt the degenerated S sinks give 74 uV, A's input pair 70 uV,
the Sigma sinks 69 uV, A's loads 64 uV, G_mfb 60 uV, G_mff 58 uV and the Sigma CM sinks 56 uV. Within the hold
amplifier the nulling resistors of its Miller compensation give 70 uV, its first-stage sinks 63 uV, its output
devices 62 uV and its input pair 61 uV, almost all of it above 200 MHz.

Targets
-------

For 180 uV at ff_hot, which leaves room for extraction and a second mismatch seed, the track noise may be
173.6 uV beside the 47.6 uV of kT/C. One split that fits is 100 uV from the resistors and sources, 100 uV from
the transconductor, 90 uV from the hold amplifier and 15 uV from the switch (168 uV in all).

.. list-table::
   :header-rows: 1

   * - Group
     - Now at ff_hot
     - Target
     - Noise power to remove
   * - resistors and sources
     - 133 uV
     - 100 uV
     - 44%, by a first-order roll-off above the track loop's crossing
   * - transconductor
     - 205 uV
     - 100 uV
     - 76%
   * - hold amplifier
     - 182 uV
     - 90 uV
     - 76%
   * - switch
     - 16 uV
     - 15 uV
     - none

The resistors need no change of their own: at 7.8 nV/rtHz and a first-order noise bandwidth of about 160 MHz
they would give 99 uV. The transconductor's noise currents would have to fall to about a quarter in power. With
its excess noise factor unchanged that takes about four times its 2.7 mA, and the hold amplifier needs a similar
factor. Doubling the hold amplifier alone (a what-if with a second copy in parallel, 10.4 mW in all) gave 223 uV
at tt. So the row is out of reach for this architecture within the 8 mW power row, and it stays open.

Attempts
--------

Each attempt is recorded in ``doc/failures.rst`` with C_H, N, power and noise. In short, at C_H = 5.5 pF and
N = 1.5:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Power at tt
     - Noise at tt
     - Noise at ff_hot
     - Kept
   * - before (commit 6e19ac2)
     - 7.75 mW
     - 278.3 uV
     - 326 uV
     -
   * - 1. hold amplifier tail 650 to 750 uA, pair 200 to 440 um, nulling resistor 1.1 to 0.73 kohm
     - 7.79 mW
     - 252.6 uV
     - 304.1 uV
     - no, settling 24.4 ns at ss_hot
   * - 2. S sinks degenerated by about 1.2 kohm (res_high_po), 0.48 V of the 0.88 V at S
     - 7.80 mW
     - 271.0 uV
     - 318.4 uV
     - yes
   * - 3. attempt 2, and the hold amplifier's pair 200 to 320 um and nulling resistor 0.73 kohm at its old tail
     - 7.80 mW
     - 265.9 uV
     - 314.5 uV
     - yes

So the design keeps attempt 2. Two later fixes for other rows moved the noise again: the G_mff cascode bias that
restores N = 1.5 at every corner (doc/failures.rst), which widens the loop, and the regular-vt error amplifier pair
that brings the offset under its row, whose lower gm adds noise at S. With the core drawn and extracted, commit
8322f4a gives 268.8 uV at tt (14.1 nV/rtHz at 10 MHz, 181 uV up to 200 MHz) and 318.7 uV at ff_hot (design-time runs
of the ``noise`` bench). The same two-band split of commit 8322f4a on the schematic at tt gives 184 uV from the
transconductor, 161 uV from the hold amplifier, 118 uV from the resistors and sources and 12 uV from the switch.

The CI run prints ``noise.track_200m_uv`` (the track noise up to 200 MHz) and ``noise.density_10m_nv`` beside
the row's figure, so the split between the low and the high band shows in every run.

Noise budget
============

The output noise row is an estimate: the differential output noise of a ``.noise`` run in track, integrated from
1 kHz to 1 GHz, plus the kT/C that the two hold capacitors sample (sqrt(2kT/C_H)). It must stay at or under
200 uV at every corner. The design misses it at every corner, and the row is locked as out of reach after three
recorded attempts. This page explains where the noise comes from in the delivered circuit, how it splits over the
blocks, and why no change within the 8 mW power row closes it.

Every figure on this page whose run is not named otherwise comes from commit c0f4203 (the circuit with the hold
shunt across S and the hold tie across A's outputs, equal to the delivered circuit of commit 48467ff) with every
block on its schematic, at tt and at ff_hot, the worst corner. The ``noise`` bench (``signoff sim signoff/anitrak.toml
noise --corner CORNER --schematic``) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Density at 10 MHz
     - Track noise to 200 MHz
     - Track noise to 1 GHz
     - C_H
     - kT/C
     - Estimate
   * - tt
     - 14.06 nV/rtHz
     - 176.5 uV
     - 279.0 uV
     - 5.50 pF
     - 38.8 uV
     - 281.7 uV
   * - ff_hot
     - 15.52 nV/rtHz
     - 228.8 uV
     - 323.9 uV
     - 4.86 pF
     - 47.6 uV
     - 327.4 uV

The shunt and the tie work in hold only. Without them (commit ce994f0, same bench at tt) the estimate was 280.7 uV.

Why the noise bandwidth is wide
-------------------------------

Up to a few tens of MHz the track loop is an integrator. The current that reaches S through R_fb comes back from
G_mff through C_H, so the loop gain is T = N/(j w R_fb C_H). We read the effective N from the ``loop`` bench
(``signoff sim signoff/anitrak.toml loop --corner CORNER --schematic``) as ``|T|`` w R_fb C_H at 10 MHz, with R_fb
from the operating point of the noise deck (440.5 ohm at tt, 378.9 ohm at ff_hot). It is 1.22 at tt and 1.09 at
ff_hot, not the 1.5 of the pair sizes. With R_fb = 440 ohm at ff_hot as well it would read 1.27. The loop's time
constant R_fb C_H / N is then 1.98 ns at tt and 1.69 ns at ff_hot, and a first-order loop with it would have a
noise bandwidth of 1/(4 tau), 126 MHz at tt and 148 MHz at ff_hot. Its crossing, 1/(2 pi tau), is 80 and 94 MHz,
against 82 and 94 MHz in the ``loop`` bench.

We measure the actual noise bandwidth as the track noise over the density at 10 MHz, squared. It is 394 MHz at tt
and 436 MHz at ff_hot, three times the first-order value, because the loop gain stops falling. At tt ``|T|`` is
0.41 at 250 MHz, 0.36 at 400 MHz and 0.38 at 700 MHz, and at ff_hot 0.42, 0.32 and 0.24. At those frequencies
C_H is no longer the load that G_mff's current sees. The current passes through C_H and lands on the hold
amplifier's closed-loop output impedance, and T approaches N Z_out / R_fb, which is about 0.3. The output stage
sets that impedance once the Miller capacitors close its gates to the output, at about 1/(g_mN + g_mP), which the
operating point of XMNp and XMPp puts at 112 ohm a side at tt and 91 ohm at ff_hot.

A probe shows the same thing directly. A design-time copy of the noise deck was put in hold (X given its DC level
through 1 Gohm as in ``benches/loop.sp``), the feedback resistors and the 1 pF loads were taken out, and a test
current was driven into the outputs. The hold amplifier's output impedance rises from 13 ohm at 10 MHz to 64 ohm at
250 MHz and 113 ohm at 800 MHz at tt, and meets C_H's impedance at 384 MHz at tt and at 430 MHz at ff_hot.

So every noise current that reaches S or Sigma, and the hold amplifier's own noise, reaches the output with a gain
that hardly falls between 250 MHz and 1 GHz. The output density falls only from 14.1 nV/rtHz at 10 MHz to
10.4 nV/rtHz at 200 MHz and 5.3 nV/rtHz at 1 GHz at tt, and half or more of the noise power lies above 200 MHz
at both corners.

The split
---------

The split comes from the ``noise`` bench's own deck (``run.sp`` in the run's folder), run by hand with the
start-up file that signoff wrote. The ``.control`` block was replaced by per-device summaries over three sweeps,
``noise v(outp,outn) vip dec 20 1k 100meg 1``, ``lin 101 100meg 200meg 1`` and ``lin 161 200meg 1g 1``, each with
``setplot noise2`` and ``print all``, and by ``lin 2 9.99meg 10.01meg 1`` for the density at 10 MHz. A ``dec``
sweep stops at the last point of its grid below the stop frequency, so ``dec 20 200meg 1g`` ends at 893 MHz. The
earlier split used that sweep, and it lost the top of the band.

Every device of every block was assigned to a group. ngspice reports MOSFETs as ``onoise_total.m.<path>`` and
resistors as ``onoise_total_r.<path>`` (the bench's own resistors as ``onoise_total_<name>``). The per-device
totals add up in power to ngspice's own total of each sweep without any scaling, and the three sweeps add up to
278.9 uV at tt and 323.7 uV at ff_hot, against the bench's 279.0 and 323.9 uV (the bench integrates the same
spectrum by trapezoids). All figures are differential at the output.

.. list-table:: Groups at tt (track noise 278.9 uV)
   :header-rows: 1

   * - Group
     - Density at 10 MHz
     - 1 kHz to 200 MHz
     - 200 MHz to 1 GHz
     - Total
   * - transconductor (anitrak_gm)
     - 13.03 nV/rtHz
     - 154.2 uV
     - 155.4 uV
     - 218.9 uV
   * - hold amplifier (anitrak_hamp)
     - 0.51 nV/rtHz
     - 56.2 uV
     - 136.7 uV
     - 147.8 uV
   * - R_in, R_fb (anitrak_rnet) and the 50 ohm sources
     - 5.25 nV/rtHz
     - 64.9 uV
     - 61.5 uV
     - 89.4 uV
   * - switch and hold shunt (anitrak_switch)
     - 0.02 nV/rtHz
     - 0.7 uV
     - 3.5 uV
     - 3.6 uV
   * - bias, clock generator, test mux and buffers, the bench's other resistors
     - 0.00 nV/rtHz
     - 0.0 uV
     - 0.0 uV
     - 0.04 uV
   * - all
     - 14.06 nV/rtHz
     - 176.5 uV
     - 216.0 uV
     - 278.9 uV

.. list-table:: Groups at ff_hot (track noise 323.7 uV)
   :header-rows: 1

   * - Group
     - Density at 10 MHz
     - 1 kHz to 200 MHz
     - 200 MHz to 1 GHz
     - Total
   * - transconductor (anitrak_gm)
     - 14.41 nV/rtHz
     - 196.4 uV
     - 148.4 uV
     - 246.1 uV
   * - hold amplifier (anitrak_hamp)
     - 0.62 nV/rtHz
     - 84.8 uV
     - 164.0 uV
     - 184.6 uV
   * - R_in, R_fb (anitrak_rnet) and the 50 ohm sources
     - 5.73 nV/rtHz
     - 81.5 uV
     - 58.7 uV
     - 100.4 uV
   * - switch and hold shunt (anitrak_switch)
     - 0.05 nV/rtHz
     - 2.2 uV
     - 7.9 uV
     - 8.2 uV
   * - bias, clock generator, test mux and buffers, the bench's other resistors
     - 0.00 nV/rtHz
     - 0.0 uV
     - 0.0 uV
     - 0.06 uV
   * - all
     - 15.52 nV/rtHz
     - 228.9 uV
     - 228.9 uV
     - 323.7 uV

The last group is silent because the bias noise is common to both sides and the test path is powered down. The
hold capacitors have no noise source in ``.noise``. Their part is the kT/C term.

A's input pair (XMap and XMan) is the largest single source, with 86.1 uV per device at tt and 108.5 uV at ff_hot,
mostly below 200 MHz. Next come the fixed Sigma sinks XMkp and XMkn (65 and 71 uV per device), the hold
amplifier's input pair XM1 and XM2 (59 and 76 uV, mostly above 200 MHz) and the degenerated S sinks XMsp and XMsn
(57 and 50 uV). In the hold amplifier the output nfets follow with 41 and 50 uV, the nulling resistors of the
larger Miller capacitors with 36 and 43 uV and the first-stage sinks with 32 and 42 uV. The four input resistor
units give 62.6 uV at tt and 69.2 uV at ff_hot, the four feedback units 60.3 and 68.4 uV, and the two 50 ohm
sources 21.1 and 24.6 uV.

What it would take
------------------

Two design-time figures show how much of the excess comes from the loop's shape and how much from the densities.

With the hold amplifier replaced by a noiseless ideal one (a design-time copy of the deck in which anitrak_hamp is
a voltage-controlled source of gain 5000 a side about vcm), the rest of the circuit gives an estimate of 170.5 uV
at tt and 212.7 uV at ff_hot, with noise bandwidths of 141 and 179 MHz. A first-order transfer at today's densities
at 10 MHz, with the noise bandwidths of 126 and 148 MHz found above, gives 162.5 uV at tt and 194.9 uV at ff_hot
(kT/C included).

So a perfect hold amplifier would not close the row at ff_hot, and even a first-order loop would meet it there by
2.5%, with nothing left for extraction or a second mismatch draw. The density at 10 MHz has to fall as well, and
86% of its power at tt comes from the transconductor. Its noise currents fall only with more g_m in A's pair and
in the sinks at S and Sigma, which needs current, and whole-chip power is already 7.82 mW against the 8 mW row (CI
of commit 6727501), of which the transconductor takes 2.574 mA (``doc/power.rst``). The row stays open.

Attempts
--------

Three attempts at C_H = 5.5 pF and N = 1.5, each on the schematic at the locked corners, followed a per-device
split of the earlier circuit. Each has a record with its change, its runs and the row that decided, and the noise
row's ``out_of_reach`` entries in ``signoff/anitrak.limits.toml`` name these records.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Noise at tt
     - Noise at ff_hot
     - Kept
     - Record
   * - before (commit 6e19ac2)
     - 278.3 uV
     - 326 uV
     -
     -
   * - 1. a faster hold amplifier
     - 252.6 uV
     - 304.1 uV
     - no, settling 24.4 ns at ss_hot
     - ``doc/attempts/noise_1.rst``
   * - 2. degenerated S sinks
     - 271.0 uV
     - 318.4 uV
     - yes
     - ``doc/attempts/noise_2.rst``
   * - 3. attempt 2 and a wider hold amplifier pair
     - 265.9 uV
     - 314.5 uV
     - no, loop through C_H 45.1 deg at a crossed corner
     - ``doc/attempts/noise_3.rst``

Both changes to the hold amplifier lowered the noise, and both gave way to another row, settling at ss_hot and the
hold amplifier's own loop at a crossed corner. Two later fixes for other rows moved the noise again: the G_mff
cascode bias that restores N at every corner (``doc/failures.rst``), which widens the loop, and the regular-vt
error amplifier pair that brings the offset under its row, whose lower gm adds noise at S. With the core drawn and
extracted, commit 8322f4a gives 268.8 uV at tt (14.1 nV/rtHz at 10 MHz, 181 uV up to 200 MHz) and 318.7 uV at
ff_hot (design-time runs of the ``noise`` bench), and the CI runs of commits 6727501 and 3a31b80 (the delivered circuit) both give 271.6 uV at tt and 321.4 uV at
ff_hot.

The CI run prints ``noise.track_200m_uv`` (the track noise up to 200 MHz) and ``noise.density_10m_nv`` beside
the row's figure, so the split between the low and the high band shows in every run.

Noise budget
============

The output noise row is an estimate: the differential output noise of a ``.noise`` run in track, integrated from
1 kHz to 1 GHz, plus the kT/C that the two hold capacitors sample (sqrt(2kT/C_H)). It must stay at or under
200 uV at every corner. The design misses it at every corner, and the row is locked as out of reach after three
recorded attempts. This page explains where the noise comes from, how it splits over the blocks, and why no
change within the 8 mW power row closes it.

Every figure on this page whose run is not named otherwise comes from commit 8f9e03a, whose circuit is the
delivered one, with every block on its schematic, at tt and at ff_hot, the worst corner. That commit changed the transconductor
so that the offset row holds at ss_cold. The G_mfb and G_mff tails went from 0.8 and 1.2 mA to 0.64 and 0.96 mA
with the S and Sigma sinks scaled to match, A's tail went from 0.64 to 1.04 mA with wider loads, and both pairs
went from 0.55 to 0.62 um long. Figures marked as of commit c0f4203 are of the circuit before that change (the
hold shunt across S and the hold tie across A's outputs, equal to the circuit of commit 48467ff). The
hold amplifier, the switch, the resistor network and C_H are the same in both, and trkb's wire estimate (20 fF
then, 35 fF now) does not move in track. The ``noise`` bench (``signoff sim signoff/anitrak.toml noise --corner
CORNER --schematic --samples 0``) gives:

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
     - 13.06 nV/rtHz
     - 161.5 uV
     - 258.6 uV
     - 5.50 pF
     - 38.8 uV
     - 261.5 uV
   * - ff_hot
     - 14.31 nV/rtHz
     - 205.4 uV
     - 299.0 uV
     - 4.86 pF
     - 47.6 uV
     - 302.8 uV

On the circuit of commit c0f4203 the same bench gave 281.7 uV at tt and 327.4 uV at ff_hot, with 14.06 and
15.52 nV/rtHz at 10 MHz. Nearly all of the difference is in the transconductor (see the split below), where A's
pair has more g_m and the sinks at S and Sigma carry less current. The shunt and the tie work in hold only. With them
the circuit of commit c0f4203 gave 281.7 uV at tt, and without them (commit ce994f0, same bench) 280.7 uV.

Why the noise bandwidth is wide
-------------------------------

Up to a few tens of MHz the track loop is an integrator. The current that reaches S through R_fb comes back from
G_mff through C_H, so the loop gain is T = N/(j w R_fb C_H). We read the effective N as ``|T|`` w R_fb C_H at
10 MHz. T comes from ``track.txt`` of the ``loop`` bench (``signoff sim signoff/anitrak.toml loop --corner CORNER
--schematic --samples 0``) through the double-injection formula of ``anitrak_measure.loop``, which
``python3 -m anitrak_measure loop`` also uses for the margins, and 10 MHz is a point of the bench's grid. R_fb is
the sum of the heads and bodies of XRfp1 and XRfp2 at the operating point of the noise deck (440.5 ohm at tt,
378.9 ohm at ff_hot), and C_H is the noise bench's own (5.50 and 4.86 pF).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
   * - ``|T|`` at 10 MHz
     - 7.77
     - 9.06
   * - effective N
     - 1.18
     - 1.05
   * - loop time constant, tau = R_fb C_H / N
     - 2.05 ns
     - 1.76 ns
   * - first-order crossing, 1/(2 pi tau)
     - 78 MHz
     - 91 MHz
   * - crossing in the ``loop`` bench
     - 79.3 MHz
     - 90.4 MHz
   * - first-order noise bandwidth, 1/(4 tau)
     - 122 MHz
     - 142 MHz
   * - actual noise bandwidth, (track noise / density at 10 MHz) squared
     - 392 MHz
     - 436 MHz

The effective N is well under the 1.5 of the pair sizes (1.22 and 1.09 on the circuit of commit c0f4203). At
ff_hot the lower figure comes from the low R_fb alone, and with tt's 440.5 ohm the same ``|T|`` would read 1.22.

The actual noise bandwidth is three times the first-order value because the loop gain stops falling. At tt
``|T|`` is 0.40 at 250 MHz, 0.34 at 400 MHz and 0.37 at 700 MHz, and at ff_hot 0.41, 0.32 and 0.26. At those
frequencies C_H is no longer the load that G_mff's current sees. The current passes through C_H and lands on the
hold amplifier's closed-loop output impedance, and T approaches N Z_out / R_fb. The output stage sets that
impedance once the Miller capacitors close its gates to the output, at about 1/(g_mN + g_mP). The operating point
of XMNp and XMPp in the noise deck (5.67 and 3.28 mS at tt, 7.16 and 3.90 mS at ff_hot) puts it at 112 ohm a side
at tt and 90 ohm at ff_hot, so N Z_out / R_fb is 0.30 and 0.25.

A probe on the circuit of commit c0f4203 shows the same thing directly, and it was not repeated on the present
circuit. A design-time copy of the noise deck was put in hold (X given its DC level through 1 Gohm as in
``benches/loop.sp``), the feedback resistors and the 1 pF loads were taken out, and a test current was driven into
the outputs. The hold amplifier's output impedance rose from 13 ohm at 10 MHz to 64 ohm at 250 MHz and 113 ohm at
800 MHz at tt, and met C_H's impedance at 384 MHz at tt and at 430 MHz at ff_hot. In hold the transconductor
reaches X only through the open switch, so the probe sees almost nothing of the one block that commit 8f9e03a
changed.

So every noise current that reaches S or Sigma, and the hold amplifier's own noise, reaches the output with a gain
that hardly falls between 250 MHz and 1 GHz. At tt the output density falls only from 13.1 nV/rtHz at 10 MHz to
9.4 nV/rtHz at 200 MHz and 5.1 nV/rtHz at 1 GHz, and 61% of the noise power at tt and 53% at ff_hot lies above
200 MHz.

The split
---------

The split comes from the ``noise`` bench's own deck (``run.sp`` in the run's folder), copied and run by hand with
the start-up file that signoff wrote (``SPICE_USERINIT_DIR=<out>/spice ngspice -b run.sp``, one thread, default
solver). The ``.control`` block was replaced by per-device summaries over three sweeps,
``noise v(outp,outn) vip dec 20 1k 100meg 1``, ``lin 101 100meg 200meg 1`` and ``lin 161 200meg 1g 1``, each with
``setplot noise2`` and ``print all``, and by ``lin 2 9.99meg 10.01meg 1``, whose summary over the 20 kHz band gives
the density at 10 MHz. A ``dec`` sweep stops at the last point of its grid below the stop frequency, so
``dec 20 200meg 1g`` would end at 893 MHz and lose the top of the band.

Every device of every block was assigned to a group. ngspice reports MOSFETs as ``onoise_total.m.<path>`` and
resistors as ``onoise_total_r.<path>`` (the bench's own resistors as ``onoise_total_<name>``), each beside its
separate sources, which were left out of the sums. Each kit resistor has a head and a body, and the tables below
count both. The 298 per-device totals add up in power to ngspice's own total of each sweep without any scaling,
and the three sweeps add up to 258.5 uV at tt and 298.8 uV at ff_hot, against the bench's 258.6 and 299.0 uV (the
bench integrates one ``dec 20`` spectrum by trapezoids). All figures are differential at the output.

.. list-table:: Groups at tt (track noise 258.5 uV)
   :header-rows: 1

   * - Group
     - Density at 10 MHz
     - 1 kHz to 200 MHz
     - 200 MHz to 1 GHz
     - Total
   * - transconductor (anitrak_gm)
     - 11.95 nV/rtHz
     - 137.5 uV
     - 136.0 uV
     - 193.4 uV
   * - hold amplifier (anitrak_hamp)
     - 0.52 nV/rtHz
     - 55.9 uV
     - 136.6 uV
     - 147.5 uV
   * - R_in, R_fb (anitrak_rnet) and the 50 ohm sources
     - 5.25 nV/rtHz
     - 63.5 uV
     - 59.9 uV
     - 87.3 uV
   * - switch and hold shunt (anitrak_switch)
     - 0.02 nV/rtHz
     - 0.6 uV
     - 3.3 uV
     - 3.4 uV
   * - bias, clock generator, test mux and buffers, the bench's other resistors
     - 0.00 nV/rtHz
     - 0.0 uV
     - 0.0 uV
     - 0.03 uV
   * - all
     - 13.06 nV/rtHz
     - 161.4 uV
     - 201.9 uV
     - 258.5 uV

.. list-table:: Groups at ff_hot (track noise 298.8 uV)
   :header-rows: 1

   * - Group
     - Density at 10 MHz
     - 1 kHz to 200 MHz
     - 200 MHz to 1 GHz
     - Total
   * - transconductor (anitrak_gm)
     - 13.10 nV/rtHz
     - 170.6 uV
     - 129.5 uV
     - 214.2 uV
   * - hold amplifier (anitrak_hamp)
     - 0.63 nV/rtHz
     - 83.2 uV
     - 164.3 uV
     - 184.1 uV
   * - R_in, R_fb (anitrak_rnet) and the 50 ohm sources
     - 5.73 nV/rtHz
     - 78.5 uV
     - 57.2 uV
     - 97.1 uV
   * - switch and hold shunt (anitrak_switch)
     - 0.04 nV/rtHz
     - 2.1 uV
     - 8.0 uV
     - 8.3 uV
   * - bias, clock generator, test mux and buffers, the bench's other resistors
     - 0.00 nV/rtHz
     - 0.0 uV
     - 0.0 uV
     - 0.05 uV
   * - all
     - 14.31 nV/rtHz
     - 205.4 uV
     - 217.0 uV
     - 298.8 uV

The last group is silent because the bias noise is common to both sides and the test path is powered down. The
hold capacitors have no noise source in ``.noise``. Their part is the kT/C term.

On the circuit of commit c0f4203 the transconductor gave 218.9 uV at tt and 246.1 uV at ff_hot and 13.03 nV/rtHz
at 10 MHz at tt, and the hold amplifier 147.8 and 184.6 uV, so the hold amplifier's part has not moved.

The largest single sources
--------------------------

Each row below is one device of a matched pair, and its partner gives the same figure. A resistor's figure counts
its head and body.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - tt
     - Above 200 MHz at tt
     - ff_hot
   * - XMap, XMan (anitrak_gm)
     - A's input pair
     - 74.3 uV
     - 32%
     - 91.6 uV
   * - XM1, XM2 (anitrak_hamp)
     - hold amplifier input pair
     - 58.8 uV
     - 80%
     - 76.2 uV
   * - XMkp, XMkn (anitrak_gm)
     - fixed Sigma sinks
     - 58.3 uV
     - 49%
     - 63.4 uV
   * - XMsp, XMsn (anitrak_gm)
     - degenerated S sinks
     - 50.7 uV
     - 90%
     - 44.3 uV
   * - XMfp, XMfn (anitrak_gm)
     - G_mfb pair
     - 44.2 uV
     - 48%
     - 43.5 uV
   * - XMzp, XMzn (anitrak_gm)
     - G_mff pair
     - 43.4 uV
     - 49%
     - 46.9 uV
   * - XMNp, XMNn (anitrak_hamp)
     - output nfets
     - 41.4 uV
     - 95%
     - 49.5 uV
   * - XMqp, XMqn (anitrak_gm)
     - Sigma sinks set by the CMFB
     - 38.8 uV
     - 50%
     - 41.5 uV
   * - XRZap, XRZan (anitrak_hamp)
     - nulling resistors of the larger Miller capacitors
     - 36.1 uV
     - 93%
     - 42.8 uV
   * - XMSp, XMSn (anitrak_hamp)
     - first-stage sinks
     - 31.6 uV
     - 87%
     - 42.4 uV

A's pair is still the largest source, down from 86.1 uV at tt and 108.5 uV at ff_hot on the circuit of commit
c0f4203, and most of its noise lies below 200 MHz. The fixed Sigma sinks and the S sinks were 65 and 57 uV at tt
there. The four input resistor units together give 61.1 uV at tt and 67.1 uV at ff_hot, the four feedback units
58.9 and 66.1 uV, and the two 50 ohm sources 20.6 and 23.9 uV.

What it would take
------------------

Two figures show how much of the excess comes from the loop's shape and how much from the densities.

A first-order transfer at the present densities at 10 MHz, with the noise bandwidths of 122 and 142 MHz found
above, gives 149.5 uV at tt and 177.3 uV at ff_hot (kT/C included), against 261.5 and 302.8 uV for the real loop.
The other figure is of the circuit of commit c0f4203 and was not repeated. With the hold amplifier replaced by a
noiseless ideal one (a design-time copy of the deck in which anitrak_hamp is a voltage-controlled source of gain
5000 a side about vcm), the rest of that circuit gave 170.5 uV at tt and 212.7 uV at ff_hot, with noise bandwidths
of 141 and 179 MHz, and its first-order figures were 162.5 and 194.9 uV.

So on the circuit of commit c0f4203 a perfect hold amplifier would not have closed the row at ff_hot. On the
present circuit even the first-order loop leaves only 11% at ff_hot, with extraction and a second mismatch draw
still to come, and the real loop spreads the noise three times wider. The wide band comes from the hold
amplifier's output impedance, and both attempts at that amplifier (below) gave way to another row. The density at
10 MHz has to fall as well, and 84% of its power comes from the transconductor at both corners. Its noise currents
fall only with more g_m in A's pair and in the sinks at S and Sigma, which needs current. Commit 8f9e03a moved
0.4 mA from the pair tails to A with the transconductor's nominal tail total unchanged at 2.64 mA, and the power
bench gives 7.75 mW against the 8 mW row (``signoff sim signoff/anitrak.toml power --corner tt --schematic
--samples 0``, commit 8f9e03a), which leaves 0.14 mA at 1.8 V. The row stays open.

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
ff_hot (design-time runs of the ``noise`` bench), and the CI runs of commits 6727501 and 3a31b80 (the circuit
before that fix) both give 271.6 uV at tt and 321.4 uV at ff_hot. The offset fix of commit 8f9e03a, made for the offset
row and not for the noise, lowered it once more on the schematic, from 281.7 and 327.4 uV (commit c0f4203) to the
261.5 and 302.8 uV at the top of this page.

The CI run prints ``noise.track_200m_uv`` (the track noise up to 200 MHz) and ``noise.density_10m_nv`` beside
the row's figure, so the split between the low and the high band shows in every run. The CI figures are in the
README, which names the commit of its run.

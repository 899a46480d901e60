Offset budget
=============

In track the local loop holds the summing node S still, and the track loop settles where the G_mff current
into Sigma is zero. Every threshold mismatch that changes one of those two balances moves the output. A
mismatch in G_mff must be met by a differential voltage on y that cancels it, and G_mfb then drives that
voltage times its own gm into S, where only the feedback resistors can take it. A mismatch in G_mfb drives
its gm times the mismatch into S directly. Either way the output moves by roughly R_fb times gm_fb times the
mismatch (440 ohm and 2.42 mS a device at tt), so the two pairs count about equally. A mismatch in A's input
pair or loads moves S itself, and S reaches the output with the noise gain of the resistor network, which
is 2.

The offset row asks for a sigma of at most 4 mV over 30 fixed-seed mismatch samples on the schematic, and
like every row of the specification it holds at every corner.
The samples come from the kit's own mismatch model, which draws one threshold shift per MOS instance and one
resistance shift per poly bar and per bar head, in netlist order. A device added anywhere in the netlist
therefore redraws every device after it. We aim at 3.4 mV with the CI seed and with ``--seed 2``, so that
the row does not hang on one draw.

Method
------

The budget is a DC operating point in track (clock held high, both inputs at 0.9 V) with the kit's mismatch
switched off and every block on its schematic, as the ``offset_schematic`` bench simulates it. For each MOS
the threshold is stepped by 1 mV through the ``delvto`` instance parameter, which is where the kit applies
its mismatch draw, so the step is the same as a 1 mV source in series with the gate. For each res_high_po
bar the body and the head are stepped by 1% each, because the kit draws them apart. Each step gives a
sensitivity of the differential output, and the sensitivity times the kit's sigma for that device is its
contribution. The contributions add as a root sum of squares.

The kit's sigmas, with W and L in um:

.. list-table::
   :header-rows: 1

   * - Device
     - Sigma
   * - nfet_01v8
     - 3.356 mV um / sqrt(WL), times the kit's size factor (1.14 for A's pair)
   * - nfet_01v8_lvt
     - 5.456 mV um / sqrt(WL)
   * - pfet_01v8
     - 5.856 mV um / sqrt(WL)
   * - pfet_01v8_lvt
     - 10.89 mV um / sqrt(WL)
   * - res_high_po body
     - 2.06% um / sqrt(WL)
   * - res_high_po head
     - 6.3% um^0.5 / sqrt(W)

The deck is the ``offset_schematic`` netlist with a static clock, and its control block runs one ``op``, then for
every step ``alter`` on the parameter, ``op`` and ``alter`` back: every MOS and every bar of the bias, the resistor
network, the transconductor, the switch and the hold amplifier (185 steps, 2 minutes of one core). The clock
generator, the test mux and the test buffers are static or off in track and were left out, and capacitors do not
enter a DC run. The sensitivities are linear well within the spread of the samples. We checked that by a second
pass with the kit's mismatch switched on at the seed of each of the 60 samples, which reads back every drawn
parameter: the sum of sensitivity times draw gives each sample's held offset to 0.19 mV rms (0.54 mV at worst) for
the CI seed and 0.18 mV rms (0.42 mV) for seed 2, against samples up to 10.6 mV.

Budget at tt
------------

The sensitivities below come from the deck of commit 9a67955 (netlists equal to those of cba5145), on the
schematic at tt. Each pair's figure is the root sum of its two devices, whose sensitivities are equal and
opposite.

.. list-table:: Budget, schematic, tt, commit 9a67955
   :header-rows: 1

   * - Devices
     - Size (um)
     - Sigma, one device
     - Output per unit
     - Pair
   * - G_mfb pair (XMfp, XMfn), pfet_01v8_lvt
     - 80 / 0.55
     - 1.64 mV
     - 0.84 mV/mV
     - 1.95 mV
   * - G_mff pair (XMzp, XMzn), pfet_01v8_lvt
     - 120 / 0.55
     - 1.34 mV
     - 0.98 mV/mV
     - 1.85 mV
   * - A's diode loads (XMdp, XMdn), pfet_01v8
     - 40 / 0.25
     - 1.85 mV
     - 0.57 mV/mV
     - 1.48 mV
   * - A's input pair (XMap, XMan), nfet_01v8
     - 150 / 0.35
     - 0.53 mV
     - 1.93 mV/mV
     - 1.44 mV
   * - A's cross-coupled pair (XMxp, XMxn), pfet_01v8
     - 32 / 0.25
     - 2.07 mV
     - 0.45 mV/mV
     - 1.33 mV
   * - S sink resistors (XRsp, XRsn), body and head
     - 5.73 / 18.2
     - 0.20% and 2.6%
     - 1.51 and 0.086 mV/%
     - 0.54 mV
   * - Sigma sinks (XMkp, XMkn), nfet_01v8
     - 80 / 2
     - 0.26 mV
     - 0.95 mV/mV
     - 0.35 mV
   * - Sigma CM sinks (XMqp, XMqn), nfet_01v8
     - 40 / 2
     - 0.37 mV
     - 0.42 mV/mV
     - 0.22 mV
   * - everything else (S sinks, cascodes, resistor network, hold amplifier)
     -
     -
     -
     - 0.18 mV
   * - total
     -
     -
     -
     - 3.71 mV

The two transconductor pairs give 53% of the variance and A gives 44%. A's input pair matters through the
noise gain of 2 on S, and its loads through their gm against that of the pair (1.59 and 1.28 mS against
5.26 mS). The pfet_01v8_lvt pairs carry the kit's largest coefficient, which the 0.55 um length only partly
makes up for.

The samples on the same commit (``signoff sim signoff/anitrak.toml offset_schematic --corner tt --samples 30
--schematic``) give 3.35 mV with the CI seed and 3.67 mV with ``--seed 2``. A sigma of 30 samples has a
spread of about 13% of the true sigma, so both draws agree with the 3.71 mV of the budget. At commit
ce994f0, before the hold shunt and the A tie (XMyh) moved the draws of every later device, the same bench
gave 4.07 and 3.19 mV on a budget of 3.71 mV. The row is met by the present CI draw, and for 3.4 mV with
both seeds and some room the budget must come down to about 2.8 mV.

Attempts
--------

Three changes were tried, each in anitrak_gm alone and each judged on the schematic with the offset bench at
both seeds and with the local, loop, settle and cmfb benches at the five locked corners, power and noise at
tt (``signoff sim signoff/anitrak.toml BENCH --corner CORNER --schematic``). All are design-time runs on the
netlists of commit 9a67955 with the changed transconductor. In all three
the G_mfb and G_mff pairs are source-degenerated with res_high_po: each side gets its own half tail, and each
pair unit reaches the wells' midpoint through one bar, so the bars carry no current at balance and N stays
1.5 by construction (1.46 to 1.49 over the corners, against 1.43 to 1.47 bare). Splitting the tails adds
their own mismatch to the budget, 0.4 to 0.8 mV a pair.

.. list-table:: Schematic, worst over the five corners unless marked
   :header-rows: 1

   * - Change
     - Budget
     - CI seed
     - Seed 2
     - Local loop
     - Track loop
     - Settling
     - Power, noise (tt)
     - Outcome
   * - none (commit 9a67955)
     - 3.71 mV
     - 3.35 mV
     - 3.67 mV
     - 62.2 deg (ff_cold)
     - 53.8 deg (ff_hot)
     - 16.7 ns (ss_hot)
     - 7.81 mW, 281.7 uV
     -
   * - 1. 500 ohm bars (5.73 x 7.5 um), gm Rs about 0.6
     - 3.09 mV
     - 3.69 mV
     - 3.06 mV
     - 65.6 deg (ff_hot)
     - 54.6 deg (ff_hot)
     - 18.4 ns (ss_hot)
     - 7.81 mW, 263.1 uV
     - rejected: the CI draw misses 3.4 mV
   * - 2. 820 ohm bars (5.73 x 13.2 um), gm Rs about 1, A's input pair 150 to 240 um
     - 2.75 mV
     - 3.32 mV
     - 2.75 mV
     - 61.9 deg (ff_hot)
     - 53.7 deg (ff_hot)
     - 19.0 ns (ss_hot)
     - 7.81 mW, 252.5 uV
     - rejected: settling 21.4 ns at ss_hot on the drawn core
   * - 3. 1.2 kohm bars (5.73 x 20 um), gm Rs about 1.5, A's pair 240 um, A's loads 0.25 to 0.32 um long
     - 2.53 mV
     - 3.08 mV
     - 2.63 mV
     - 59.3 deg (ff_hot)
     - 52.5 deg (ff_hot)
     - 19.7 ns (ss_cold)
     - 7.91 mW, 248.5 uV
     - rejected: 0.3 ns from the settling limit on the schematic

The CMFB loops stayed at 71.1 deg or more in every case. Attempt 2 met every schematic row, so the
transconductor was redrawn for it (split tails crossed between the two tail rows, four resistor cells in a
row of their own, 24,694 um² against 19,765 um²) and passed ``signoff run signoff/anitrak_gm.toml`` (DRC,
LVS, N from 1.461 to 1.479). With that block extracted, the whole circuit gave a track-loop margin of
50.5 deg and a local-loop margin of 55.6 deg at ff_hot, but settling took 21.4 ns at ss_hot, 20.2 ns at
ss_cold and 20.3 ns at ff_hot (16.8 ns at tt). The committed circuit gives 51.3 deg and 16.4 ns there
(extracted, commit cba5145). The schematic and the layout of attempt 2 were therefore not kept.

Why degeneration costs settling
-------------------------------

Degeneration lowers the gm that turns a threshold mismatch into S current, but it lowers the same gm where
the track loop crosses. The feedforward current is N times the G_mfb current only as far as the local loop
gain T carries it, so the track loop's gain scales with N T/(1+T). With gm Rs near 1 (attempt 2), T at
80 MHz fell from 4.4 to 2.8 at ff_hot (``local`` bench), and the track loop's crossing moved from 94 to
84 MHz at ff_hot and from 68 to 61 MHz at ss_cold. The margin rises a little, and the settling time rises
by 1 to 5 ns at the slow and hot corners. Longer loads for A
and a wider A pair win some of the crossing back, but both move the track loop's phase the wrong way, so
every attempt lands on the same line between track-loop margin at ff_hot and settling at ss_hot.

The drawn core makes this worse. The y nodes carry 166 fF of wiring each in the redrawn block (146 fF in the
committed one), because the spine routing takes each of them through three channels and up a spine. A degenerated
pair loads y less, so the same wiring is a larger part of the node, and T falls further: with the wiring
capacitance of one y node taken out of attempt 2's extracted netlist, settling at ss_hot came back from 21.4 to
19.0 ns. In the bare circuit the y wiring cost 2.2 deg of track-loop margin at ff_hot (the same test on commit
ce994f0), and its extracted settling (16.4 ns at ss_hot) is no slower than its schematic (16.7 ns).

Before the hold shunt (commit ce994f0) the degenerated pairs also cost SFDR, because G_mfb clipped in every
hold and the split tails lose current at full steer: attempt 1's pairs gave 64.5 dBc at tt and 60.4 dBc at
ff_hot against 75.2 and 64.2 dBc bare (schematic). With the shunt (commit fa39827) the same pairs gave 72.8
and 69.1 dBc against 72.8 and 69.4 dBc, so SFDR no longer limits this lever.

For 3.4 mV at both seeds the budget must lose about 40% of its variance, and every large term (the two
pairs and A) is tied to the speed of the local loop. Two things would make room: less wiring on y, and more
transconductance in A for the same capacitance on y and S.

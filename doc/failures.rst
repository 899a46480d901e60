Design failures
===============

Each note gives what failed, why, and what was changed, and names the run behind every figure by its bench, corner,
commit and view. A bench run by hand is ``signoff sim signoff/anitrak.toml BENCH --corner CORNER``, with
``--schematic`` where the view is the schematic, and is called a design-time run. Many runs were made on a working
copy that was never committed, and those are placed between the commits around them. Nothing was drawn before
commit 1bf0fb7, so every figure before it is on the schematic. The delivered circuit is that of commit 8f9e03a,
and the README's figures come from the CI run of commit 2a3f226, which has that circuit. A note that names an
earlier commit quotes an earlier circuit: those of 6727501 and 48467ff differ from 3a31b80's only in trkb's wire
estimate (20 fF against 35 fF), and 3a31b80 has the transconductor as it was before the offset fix at the end of
this page.

Error amplifier output common mode oscillated
---------------------------------------------

The first error amplifier A had pfet current-source loads and a CMFB that sensed y through 50 kohm resistors and
trimmed part of A's tail. Its loop had -4 deg at 164 MHz in the ``cmfb`` bench (-55 deg for a second version with a
high-impedance CMFB output and a 0.5 pF dominant pole), the common mode of y swung from 0.1 to 1.6 V at about 60
MHz and switched the G_mfb and G_mff tails off on every cycle, and the ``function`` bench read 42 mV of held error.
y is a high-impedance common-mode node (about 100 kohm and 0.6 pF, a pole near 3 MHz), so the loop had three poles
within a decade. A now has diode-connected pfet_01v8 loads with cross-coupled pfets at 0.8 of their width, which
hold y at vdd less one regular Vsg with no CMFB and bring the differential gain back to about 15, and the
``function`` bench then read 1.7 mV. All of these are design-time runs at tt on the schematic, on working copies
before the first commit (8f5fc6e), which has the fix.

The hold-capacitor node floats in hold
--------------------------------------

X has no DC path in hold, so an operating point taken in hold put it at 0.1 V through gmin, the dummy node of the
steering switch floated the same way in track, and benches that started in hold began far from any real state, with
the first hold after start-up pulling Sigma to 0.2 V (design-time transients on the schematic before commit
8f5fc6e, corner not recorded). Since commit 8f5fc6e every transient bench starts in track, the dummy nodes have 50
kohm each to the 0.5 V reference, and the AC benches that run in hold give X its DC level through 1 Gohm, which at
1 kHz is 1/30000 of C_H's admittance.

Mirror ratios off by 10 to 15 percent
-------------------------------------

The first transconductor's tails came out 15% low and its S sinks 10% high, S sat 13 mV low, and the Sigma CMFB sat
at the end of its range with Sigma 110 mV under 0.5 V (design-time operating point in track at tt, schematic, a
working copy before commit 8f5fc6e). Its tails and sinks were mirrored from references with other finger widths and
lengths, and its pfet tails had only 0.25 V across them. Since commit 8f5fc6e every mirror copies its reference
finger for finger, the tails are 1 um long with 0.3 to 0.4 V across them, the G_mfb cascode at S is gone to free
that headroom, and the Sigma CMFB controlled 0.18 mA of each 0.48 mA Sigma sink with twice the sense current (0.2
of 0.6 mA since the tails were raised). The same operating point then put Sigma within 3 mV of 0.5 V at tt and
within 70 mV at ff_hot (before commit 312cac3), and the drawn transconductor's own bench now puts it at 0.497 to
0.502 V over the five corners (``gm_ratio`` in ``signoff/anitrak_gm.toml``, extracted, design-time, commit
48467ff).

Error amplifier headroom at ss_cold
-----------------------------------

With 0.5 um diode loads, y sat at 0.40 V at ss_cold while A's tail node sat at 0.23 V, which left A's input pair
0.16 V and nearly in triode (design-time operating point in track at ss_cold, schematic, commit 8f5fc6e). The loads
are 0.25 um long since commit 312cac3, and their lower Vsg put y at 0.52 V in the same operating point.

G_mfb clipped in every hold and cost SFDR
-----------------------------------------

With G_mfb on a 0.64 mA tail the ``sfdr`` bench gave 58.2 dBc at tt and 52.8 dBc at ff_hot, third harmonic in both,
and the tt run read 77 dBc from samples taken 4 ns into the hold against 58 dBc at 24 ns (design-time runs,
schematic, commit 8f5fc6e). In hold the input keeps driving S, and a full-scale tone at 4.84375 MHz moves each
input by up to 0.18 V in 24 ns, 0.41 mA per side against the 0.32 mA that the pair could steer, so G_mfb clipped, S
moved and the feedback resistors pulled on the held output. Commit 312cac3 gave G_mfb a 0.8 mA tail and G_mff 1.2
mA (N stays 1.5), with the sinks and the Sigma CMFB range scaled to match. The CI run of commit d8c6dd6 then gave
65.4 to 75.6 dBc over the five corners and 7.75 mW at tt, against 6.8 mW for the first cut and 7.4 mW with the
tails alone (the noise note below). The hold shunt and tie of the next notes later took the hold current off G_mfb,
and ``doc/power.rst`` says what its tail is set by now.

The held output still followed the input above 6 MHz
-----------------------------------------------------

The 0.8 mA tail only moved the knee. SFDR was 81.0, 73.8, 53.2 and 50.1 dBc at 2.34375, 4.84375, 7.34375 and
9.84375 MHz, hold-mode feedthrough of a full-scale tone was -51.5 dB, and a 1 V input step in the middle of a hold
moved S by 348 mV and left 6.0 mV on the held output at the read (design-time runs at tt, core extracted, circuit
of commit 9ddc234). Beyond the knee S follows the input and R_fb carries the difference to the held output. Commit
209c653 added a shunt of two mirrored nfet_01v8_lvt devices across S+ and S-, closed by a late phase trkb while the
track switch is open (``doc/design_review.rst``, rows 34 to 38). It gave 66.6 dBc at 9.84375 MHz with an 80 um
shunt and -67.2 dB of feedthrough at 4.84375 MHz with the delivered 160 um one (design-time runs at tt, schematic,
working copies before commit 209c653). ``make nyquist`` on commit c0f4203 (core extracted) gives every corner, and
its figures are in the README and the datasheet.

The first shunt was weak at ss_cold
-----------------------------------

The first shunt, a transmission gate of a 20 um lvt nfet and a 40 um lvt pfet, had 341 ohm at ss_cold, an 80 um
nfet alone 200 ohm and 80 um of pfet beside it 127 ohm (design-time runs at ss_cold, schematic, before commit
209c653). With its source at S's 0.88 V the body effect lifts the nfet's threshold to within 15 mV of its gate
drive, and the local loop's own 22 to 35 mS then still carried most of the hold current. The delivered shunt is 160
um of nfet alone, 19.9 ohm at tt and 107.5 ohm at ss_cold (``switch_ron``, schematic, design-time, circuit of
commit 209c653), and 19.9 and 113.0 ohm on the drawn switch (``switch_ron`` in ``signoff/anitrak_switch.toml``,
extracted, design-time, commit 48467ff). ss_cold stays the weak corner, with -61.7 dB of feedthrough at 9.84375 MHz
before the tie (design-time, schematic) and
-55.1 dB with it (``make nyquist``, commit c0f4203, core extracted).

The shunt alone slowed the step at ss_hot
-----------------------------------------

With the 160 um shunt and the transconductor extracted flat, the 1 V step took 20.36 ns at ss_hot against 16.02 ns
without the shunt, with a slow tail of about 0.5 mV from 16 to 30 ns after the track edge, while the schematic gave
16.08 ns (``settle`` at ss_hot, design-time, between commits 63b1bce and 9a67955). A weaker or stronger trkb
driver, the shunt on hld or on the ungated clock, a half-width shunt and the extracted coupling of S to the S sinks
and of trkb to S removed each left it at 20.3 to 20.5 ns, and a shunt that never closed gave 15.97 ns, so the state
that the hold leaves behind set it: A still saturated on the tens of mV left across S. Commit 9a67955 added a 10 um
lvt nfet across A's outputs on the same trkb, which keeps G_mfb and G_mff balanced through the hold. With it the
step settled in 16.44 ns at ss_hot, the test pad gave 0.82 mV at ss_cold, and feedthrough at 9.84375 MHz was
-65.2 dB at tt and -55.1 dB at ss_cold (design-time runs, core extracted, the tie added to the extracted netlist by
hand before it was drawn). The same tie had been tried with the 80 um shunt on the schematic, where it raised SFDR
at 9.84375 MHz at ss_cold from 56.2 to 60.5 dBc but worsened feedthrough from -63.1 to -59.5 dB at tt and from
-60.2 to -50.7 dB at ss_cold (``sfdr_high`` and ``feedthrough``, design-time), and it was left out then. On commit
48467ff the step takes 16.41 ns at ss_hot (``settle``, core extracted, design-time).

The test-pad figure cancelled the core's movement
-------------------------------------------------

On the test-pad row's own definition (the pad 1 us after the sampling edge against the value that the next stage
reads 24 ns after it, held values of -0.5, 0 and +0.5 V, the input at the far end at the read) the circuit of
commit 9ddc234 gave 6.15 mV at tt, 8.80 mV at ss_hot and 11.94 mV at ff_hot (``testmode`` at each corner, core
extracted, design-time). The ``pad`` command had compared the pad with the core output at the same instant, so the
core output's wander through a long hold, the hold current of the notes above, cancelled and never showed. The
command now reads the row's definition, and the hold shunt is the fix for the circuit. The row then gave 0.26 mV at
tt and 0.55 mV at ss_cold (design-time, schematic, between commits 209c653 and 9a67955), and the CI of 6727501
gives 0.14 to 0.90 mV, worst at ss_hot (core extracted).

Hold amplifier margin inside the track loop, and its noise
----------------------------------------------------------

The first hold amplifier gave 37.6 deg at 364 MHz in the ``loop`` bench's loop through C_H with the switch closed,
peaked 1.8 times at 317 MHz, which put about 260 uV of the 371 uV of the ``noise`` bench at tt on it, and made the
``settle`` bench ring for 24 to 30 ns at the hot corners (design-time runs, schematic, before commit 3496bf8). With
the switch closed the loop at X also carries the outer track loop, whose local loop crosses near 310 MHz. Commit
3496bf8 gave it lead-lag Miller compensation (0.75 pF on the nfet output gate, 0.25 pF on the pfet one, 1.1 kohm
nulling resistors), source-degenerated first-stage sinks, and a wider input pair with its wells on vdd, since at
ff_hot the pair tied to its tail had been at the edge of triode. The CI run of commit d8c6dd6 then gave 57.4 deg or
more for the loop through C_H and 10.5 to 17.4 ns of settling, and its transistors gave 127 uV of the output noise
at tt (per-device split of the ``noise`` deck, schematic, circuit of commit d8c6dd6). The block took 1.48 mA in an
operating point at tt then and averages 1.679 mA in the power bench now (``doc/power.rst``). Its DC gain is still
about 30 dB, which cascodes cannot raise in the headroom at 1.7 V.

The test buffer lagged the core in long holds
---------------------------------------------

A test buffer crossing at 7 MHz followed the core output with a lag, and the pad differed from it by 3.6 to 6.9 mV
at the read instant (``testmode`` at tt, ss_hot and ff_hot, schematic, design-time, between commits 312cac3 and
d8c6dd6). In the 1.075 us hold of test mode the input keeps moving, G_mfb clipped, and the core output moved about
8 mV peak to peak at 4.84 MHz (the same run at tt). The buffer of commit d8c6dd6 crosses at 58 to 90 MHz with 66 to
78 deg and takes 0.9 mA in test mode, and the CI run of that commit gave 0.24 to 0.85 mV over the five corners,
compared at the same instant as the note above describes. The CI of 6727501 gives the buffer 66.5 to 78.5 deg.

Noise above the limit
---------------------

The first noise budget of 186 uV assumed an excess noise factor of 3 for the transconductor, and the ``noise``
bench gives more than that at every corner. The first pass scaled current and C_H, all with N = 1.5, on the
schematic:

.. list-table::
   :header-rows: 1

   * - Circuit
     - C_H
     - Power at tt
     - Noise at tt
     - Worst noise
     - Run
   * - first cut
     - 5.5 pF
     - 6.8 mW
     - 371 uV
     - 478 uV (ff_hot)
     - design-time, commit 8f5fc6e
   * - G_mfb and G_mff tails raised
     - 5.5 pF
     - 7.4 mW
     - 284 uV
     - 340 uV (ff_hot)
     - design-time, commit 312cac3
   * - second hold amplifier
     - 5.5 pF
     - 7.75 mW
     - 278.3 uV
     - 326 uV (ff_hot)
     - CI of d8c6dd6, and the tt noise design-time on commit 6e19ac2 (same circuit)
   * - C_H raised
     - 6.5 pF
     - 7.8 mW
     - 263 uV
     - 305 uV (ff_hot)
     - design-time at tt, ss_hot and ff_hot only, a working copy between commits 3496bf8 and d8c6dd6

The 6.5 pF hold capacitors left 0.8 ns of settling margin at ss_hot (19.2 ns, same working copy), so C_H stays at
5.5 pF. The second pass made three attempts at C_H = 5.5 pF and N = 1.5, each with its own record:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Power at tt
     - Noise at tt
     - Worst noise
     - Outcome
     - Record
   * - 1. hold amplifier tail 650 to 750 uA, input pair 200 to 440 um, nulling resistors 1.1 to 0.73 kohm
     - 7.79 mW
     - 252.6 uV
     - 304.1 uV (ff_hot)
     - rejected, settling 24.4 ns at ss_hot
     - ``doc/attempts/noise_1.rst``
   * - 2. S sinks degenerated by about 1.2 kohm of res_high_po from their own reference
     - 7.80 mW
     - 271.0 uV
     - 318.4 uV (ff_hot)
     - kept
     - ``doc/attempts/noise_2.rst``
   * - 3. attempt 2, and the hold amplifier's pair 200 to 320 um with 0.73 kohm nulling resistors
     - 7.80 mW
     - 265.9 uV
     - 314.5 uV (ff_hot)
     - rejected, loop through C_H 45.1 deg at a crossed corner
     - ``doc/attempts/noise_3.rst``

The loop's noise bandwidth, which the hold amplifier's output impedance sets near 400 MHz, keeps the row out of
reach at 8 mW, as ``doc/noise.rst`` shows. The CI of 6727501 gives 243.8 to 321.4 uV, worst at ff_hot.

The track switch dropped 36 mV at ss_hot
----------------------------------------

The track switch, sized for a 30 mV drop at the 0.5 mA slew current at ss_cold (30 um at 0.15 um) to keep the G_mff
cascode saturated, dropped 36.4 mV at ss_hot on the drawn block (row switch_drop of ``signoff run
signoff/anitrak_switch.toml``, extracted, a working copy before commit 1bf0fb7). ss_hot is the worst corner because
the nfet's mobility falls faster with temperature than its threshold. The switch of commit 1bf0fb7 is 40 um in 8
fingers of 5 um and gave 27.0 mV there in the same bench, and the CI of 6727501 gives 26.96 mV.

The hold amplifier's loop at the crossed corners
------------------------------------------------

With the third noise attempt's hold amplifier (commit 1bf0fb7), the loop through C_H with the switch closed had
45.1 deg at ss with low passives (1.7 V, 125 C) and 48.6 deg at sf_cold (``make crossed``, design-time, while
commit 5c6af6b was prepared). At that crossing the track loop is fastest and the hold amplifier slowest. The pair
and nulling resistors of commit 6e19ac2 gave 54.6 and 55.8 deg there (schematic), so commit 5c6af6b took the change
back (``doc/attempts/noise_3.rst``).

A kick the wrong way at the track edge
--------------------------------------

At the first track edge after the ``settle`` bench's 1 V step, the output jumped 111 mV the wrong way within 0.8 ns
before the loop took over, and overshot by 1.7% (17 mV) later (the ``settle`` deck at ss_hot with Sigma, S and the
dummy probed, switch and hold capacitors extracted, design-time, working copy of commit 5c6af6b). Through the 75 ns
hold the feedback current was 1 V over R_in and R_fb, G_mfb clipped and G_mff was steered fully into the dummy, and
the 10 um steering switches and the 440 ohm dummy put Sigma 0.49 V differential away from X, so the track switch
shared that charge with X as it closed. A wider steering switch and a smaller dummy were left out because the step
still settled, in 17.5 ns there and in 19.1 ns after the offset fix (CI of 26d09ca). The overshoot was not traced
further than the track loop's 65 deg of margin at ss_hot. With the hold shunt and tie the kick is 104 mV at ss_hot
and 95 to 102 mV at the other corners (lowest output in the first 5 ns of track against the held value, from the
``settle`` runs with the core extracted, design-time, commit 48467ff), and design review row 36 and pending row
track_edge_kick give its likely cause now.

X's common mode is not at 0.5 V
-------------------------------

X sat at 0.42 V at ss_hot and 0.56 V at ff_hot in track and dipped to 0.32 V at ss_hot during the slew of a full
step, while the Sigma sinks left saturation (``settle``, design-time, working copy of commit 5c6af6b, view not
recorded). In track X follows Sigma less the switch's drop, and the Sigma CMFB holds Sigma at vref, which
anitrak_bias makes as 5/18 of the supply (0.47 V at 1.7 V, 0.53 V at 1.9 V), less a systematic offset of some tens
of mV from the unequal drains of the CMFB's pair. Moving 0.1 mA of each Sigma sink under CM control only shifted
every corner up by about 40 mV (0.46 V at ss_hot, 0.60 V at ff_hot), so it was not kept, and the rows that depend
on the level are met with it as it is. On commit 48467ff X's common mode spans 0.35 to 0.42 V at ss_hot and 0.48 to
0.58 V at ff_hot from the track edge on (``settle``, xcm_min_v and xcm_max_v, core extracted, design-time).

The G_mff pair had no headroom at ss_cold
-----------------------------------------

The feedforward ratio N came out at 1.18 at ss_cold and 1.41 at tt against 1.5 (row n_ratio of ``signoff run
signoff/anitrak_gm.toml``, extracted, working copy of commit 5c6af6b). The G_mff cascodes had their gates on vref,
so their sources sat at vref plus a Vsg (1.18 V at ss_cold) while the tail node sat at 1.41 V, and the G_mff pair
ran near triode with 0.24 V. In commit 5c6af6b the cascode gates take vcas, a 0.3 V tap of the divider in
anitrak_bias filtered by 1.7 pF. N was then 1.43 to 1.47 over the corners (CI of 26d09ca), and it is 1.426 at
ss_cold in the CI of 6727501 and 1.426 to 1.474 over the five corners on commit 48467ff (``gm_ratio`` in the same
configuration, extracted, design-time). The cascodes' own mismatch no longer reaches the output (0.06 mV of offset
per device), and because the loop is now as fast as N = 1.5 makes it, the noise at tt rose by about 4 uV.

The extracted transconductor was five times slower to simulate
---------------------------------------------------------------

Every whole-circuit bench ran about five times longer with the drawn transconductor (``startup`` 820 s a corner at
the crossed corners, design-time, commit 5c6af6b), because Magic writes one device per finger and the extracted
block had 444 MOSFETs in place of 38. Magic's own ``ext2spice merge aggressive`` gave wrong junction areas, some
merged lines carrying the sum of their fingers' areas that M then multiplied again, which put hundreds of um2 on S
and Sigma and cost 5 deg of track-loop margin at tt. Since commit 8cfa05f, ``layout/merge_fingers.py`` merges the
per-finger netlist into one device per set of parallel fingers, with the summed width, nf and junction areas of the
schematic's form. It gave 62.4 deg and 262.0 uV at tt where the per-finger netlist gave 62.8 deg and 263.2 uV, in a
sixth of the time (``loop`` and ``noise`` at tt, extracted, design-time, circuit of commit 5c6af6b).

Offset over the limit once the draws changed
--------------------------------------------

The ``offset`` bench gave a sigma of 4.52 mV with the fixed seed, and 4.68 and 4.31 mV with ``--seed 1`` and
``--seed 2``, on the circuit of commit 5c6af6b, where that of commit d8c6dd6 gives 3.74, 4.43 and 3.27 mV (30
samples at tt, design-time, view not recorded). The CI draw of 3.74 mV had been a favourable one. A per-device
budget (a DC run in track with a 1 mV source in each gate, times each device's sigma from the kit's coefficients)
gave 4.7 mV for both circuits, split as G_mfb 2.7 mV, G_mff 2.5 mV, A's input pair 2.1 mV and A's loads 2.0 mV, and
the pfet_01v8_lvt pairs carry the kit's largest coefficient. Making A's pair four times larger gave 3.74 mV but cut
the local loop from 68 to 46 deg at tt, and larger loads for A left 49.4 deg in the track loop at ff_hot
(extracted), so neither was kept. Commit 8322f4a made A's pair regular-vt nfet_01v8 of the same size, G_mfb and
G_mff 0.55 um long and A's tail 0.64 mA. The bench then gave 3.29 mV with the fixed seed on the extracted core (CI
of 26d09ca), 4.07 mV on the schematic and 4.01 mV with ``--seed 2`` extracted, against a budget of 4.18 mV, and the
change cost margin elsewhere, with 51.3 deg in the track loop at ff_hot, 19.1 ns of settling at ss_hot and 268.8 uV
of noise at tt (design-time, drawn core, commit 8322f4a). The row is now taken on the schematic and gives 3.35 mV
with CI's seed (CI of 6727501) and 3.67 mV with ``--seed 2`` (design-time, commit c0f4203), and the rest is in
``doc/offset.rst`` and pending row offset_margin.

Extraction with the devices as subcells over-counted junctions
--------------------------------------------------------------

The 1 V step at ss_hot took 19.14 ns with the drawn blocks extracted with the kit's generated devices as subcells
and 16.02 ns with them extracted flat (``settle`` at ss_hot, design-time, circuit of commit 9ddc234). The subcell
extraction gave the nets more junction area than was drawn, 41.05 and 42.5 um2 on the switch's S+ and S- against
27.85 um2, and 1459 um2 on the transconductor's devices in all against 1134 um2 flat, so every extracted figure was
pessimistic. Since commit 9a67955, ``layout/extract.tcl`` flattens each block before it extracts it, and the switch
is written flat.

Degenerated pairs slowed settling on the drawn core
---------------------------------------------------

Degenerating each G_mfb and G_mff unit with 820 ohm of res_high_po, with A's pair at 240 um, brought the offset
budget from 3.71 to 2.75 mV and met every row on the schematic, but with the transconductor redrawn and extracted
the 1 V step took 21.4 ns at ss_hot (``settle``, design-time, netlists of commit 9a67955 with the changed
transconductor). The lower local-loop gain pulls the track loop's crossing down, and the wiring on y (146 to 166 fF
a node) weighs more on a degenerated pair. The change was not kept (``doc/offset.rst``, attempts 1 to 3).

A floating node in the reference divider
----------------------------------------

At ss_cold and ss_hot the hold amplifier had no gain in the ``loop`` bench's hold case, with a loop gain of 1e-8 at
1 kHz at ss_cold (design-time, a working copy before commit 5c6af6b, view not recorded). When the divider in
anitrak_bias got its cascode tap, its node rb2 had left the chain but kept its wire-load capacitor, so the
operating point needed gmin stepping and landed in that state. ngspice named the node in a singular-matrix warning,
and in commit 5c6af6b the capacitor went with the node.

The schematic loop row ran on the extracted core
------------------------------------------------

The ``loop_schematic`` bench gave exactly the ``loop`` bench's figure (62.8 deg at tt on both, design-time, commit
5c6af6b), because once blocks had layout keys signoff handed that command bench their extracted netlists. Since
commit 8cfa05f, ``benches/on_schematic.sh`` includes the schematic in spice/ for each cell that signoff's netlist
defines and fails if one is missing. It then gave 64.3 deg at tt against 62.8 deg extracted, and the CI of 6727501
gives 53.8 deg on the schematic against 51.3 deg extracted, both worst at ff_hot.

The model's hold error took four forms
--------------------------------------

The model bench compares the model's held-sample SFDR with the transistors' at tt and 4.84375 MHz, where the
transistors of that circuit gave 73.8 dBc with the third harmonic on top, made in the hold where G_mfb runs out of
tail current near 0.36 V between the input and the held value. At tt that difference reaches 0.37 V at the read,
right at the knee, so the figure hung on the knee's shape and four forms were fitted. Every figure is the model
bench at tt, core extracted, on the circuit of commit 732c715 (before the hold shunt):

.. list-table::
   :header-rows: 1

   * - Form
     - Fitted to
     - Model SFDR
     - Off by
     - Run
   * - 1. feedthrough of the input and its slope, beyond a knee a softplus excess with a rate part
     - one long hold swept by a 0.7 V triangle at 7 mV/ns both ways
     - 64.9 dBc with the model's noise
     - 8.9 dB
     - working copy before commit 6282558
   * - 2. the same form
     - long holds swept by full-scale tones at 4.84375 and 9.84375 MHz, where the input moves away only
     - 71.0 dBc with noise, 79.7 dBc without
     - 5.9 dB
     - working copy before commit 6282558
   * - 3. feedthrough growing with the square of the held level
     - two more long holds near +0.35 and -0.35 V, then ramps in normal holds
     - 68.7 and 65.6 dBc without noise
     - 5.0 and 8.1 dB
     - working copy before commit 6282558
   * - 4. kept: the form of 2
     - the long holds and 34 ramps in normal holds, with equal weight, read 1 ns before the track edge
     - 74.5 dBc without noise
     - 0.78 dB
     - commit 6282558

The triangle of form 1 pulled the knee in to 0.36 V with a 25 mV width, because the transistor output overshoots on
its way back from beyond the knee. The model's own noise (269 uV a sample) puts its largest noise bin near -72 dBc
in 128 samples while the transistors are silent in a transient, so since form 2 the compared run has the model's
noise off. The square-law term of form 3 fitted the ramps best (66 uV rms) but raised the model's third harmonic
well above the transistors', and it was taken out. ``make records`` (commit 7c667b4) put the model within 1.4 dB at
7.34375 and 9.84375 MHz but 9.8 dB too good at 2.34375 MHz, and at ss_hot and ff_hot it was 5.2 and 9.8 dB too good
at 4.84375 MHz (model bench, commit d8b488d). The next note covers the circuit with the hold shunt.

The model missed the transistors by 13.6 dB once the hold error went
--------------------------------------------------------------------

With the hold shunt and tie the model gave 86.6 dBc at 4.84375 MHz against the transistors' 73.0 dBc, so the
model_sfdr row failed by 13.6 dB (model bench at tt, core extracted, design-time, commit c0f4203). The bench fitted
no G_mfb knee any more, and the transistors' third harmonic is now made in track. The residue left by each step was
too small to explain it (at most 60 uV), but ramps at five levels showed the sampling delay growing with the square
of the level. The model's loop lag now grows with level and each sample takes a settling residue, both fitted from
a new step and ramp deck only (``benches/model/step.sp``), and the row gives 1.71 dB at tt (CI of 6727501). At
ss_hot the fitted growth comes out negative and the model is 3.97 dB off (model bench at ss_hot, core extracted,
design-time, commit d55f612, pending row model_corners).

The model lost its sampling delay in Verilator
----------------------------------------------

Under Verilator the model sampled at the clock edge itself, about 1 ns early, and its fitted record's delay read
1.99 ns against 0.91 ns in Icarus (``seq`` bench, design-time, before commit 047179e). The model took the edge time
in a process that waited on ``track_command``, a net driven by a continuous assignment, which Verilator never woke.
A first fix made that process wait level-sensitive on clk and freeze, and both simulators then gave 0 failures, but
the CI run of commit 047179e still showed 2.01 ns in Verilator against 1.04 ns in Icarus, because Verilator runs a
level-sensitive process whose result depends on no net only once. Since commit 9ddc234 one edge-triggered process
on clk and freeze posts the phase that the pins ask for with its time, and the stepping process acts only on what
was posted. A probe of three edges then switched 0.98 ns after each edge in both simulators, and it is now a test
(``tests/test_model_sv.py``) that fails on the level-sensitive version. The ``seq`` bench then gave 1.044 ns in
Icarus and 1.046 ns in Verilator (design-time, commit 9ddc234). A comment that began with the word Verilator was
read by Verilator as a pragma and stopped the build, and commit d8b488d reworded it.

The sequencer's bench failed the pad check with the interface model's defaults
--------------------------------------------------------------------------------

The sequencer's bench missed its 2 mV pad check at 68 of 128 reads, 4.1 mV at worst (``seq`` bench, design-time,
before commit 6282558). The first model carried a 60 ns pad time constant as a placeholder, and in a 1.075 us hold
the held output then moved by a few mV at the tone's rate, so a pad 60 ns behind it fell short. The model's
defaults are now the model bench's tt figures (3.2 ns), the worst read is 0.63 mV (``seq``, design-time, commit
d8b488d), and the transistors give 1.54 mV worst (``testmode`` at ss_cold, CI of f23c5fc).

The track loop at slow transistors with low passives
----------------------------------------------------

At ss transistors with low passives, 1.7 V and 125 C the track loop had 45.2 deg and the 1 V step took 20.25 ns
(``make crossed``, commit f3ff37d, core extracted), because the loop's crossing follows the passives (94 MHz there)
while the local loop and the hold amplifier run on fixed currents and are slowest there. Three attempts are
recorded in ``doc/attempts/crossed_margin_1.rst`` to ``crossed_margin_3.rst``: a lead resistor in series with
C_H, the lead on part of C_H with longer nulling resistors in the hold amplifier, and more output-stage current.
The first raised the track loop at the crossing to 57.5 to 63.8 deg but took the hold amplifier's loop there to 33
to 40 deg. The second, and the third with the lead resistor, met both loops at the crossing but took the hold
amplifier's loop at ss_cold to 30 to 44 deg, and the third alone left the track loop at 46.8 to 48.6 deg and took
the power row to 8.25 to 8.72 mW. Where settling was run at the crossing, it took 16.7 to 17.3 ns (design-time runs
on a scratch copy of commit 48467ff). None was kept, and the crossing stays in ``signoff/pending``.

The loop bench's hold run fell onto a rail at fs -40 C
------------------------------------------------------

At fs, 1.7 V, -40 C the ``loop`` bench's run with the switch open gave a loop gain of 4.2e-6 at 1 kHz, so no
margin could be read (``make crossed``, commits 12c066f and f3ff37d, core extracted). In that run X has only
1 Gohm paths to DC, the operating point has a second solution with both outputs near 1.68 V, gmin and source
stepping failed, and ngspice took a transient operating point that landed there. The bench now starts its
operating points from the track values with a ``.nodeset``, which gives 79.6 deg there (design-time, commit
cb368d9), and every loop post reads the deck's log and fails when an operating point was taken from a transient.

Offset over 4 mV at ss_cold
---------------------------

The offset row had run its 30 samples at tt alone, where it gave 3.35 mV. At ss_cold the sigma over 150 fixed-seed
samples was 4.49 mV (``offset_track``, commit 906af9d, schematic), and 3.71, 3.68, 3.67 and 3.20 mV at tt, ss_hot,
ff_cold and ff_hot. The per-device budget at ss_cold gave 4.49 mV as well. The G_mfb and G_mff pairs reach the
output through gm_fb times R_fb, which is 38% higher at ss_cold than at tt, and they carried two thirds of the
variance there. Longer pairs alone (0.7 um) gave 3.90 mV but cut the local loop's crossing by a fifth, and
settling then took 23.5 ns at ss_hot (scratch copy, core extracted). The fix moves current instead: the G_mfb and
G_mff tails went from 0.8 and 1.2 mA to 0.64 and 0.96 mA, A's tail from 0.64 to 1.04 mA with its loads widened to
match, and the pairs from 0.55 to 0.62 um. The 150-sample sigma is now 3.19, 3.17, 3.78, 3.15 and 2.79 mV at the
five corners (``doc/offset.rst``), and the local loop, the track loop and the noise all came out better. Settling at
the slow corners, set by the slew current, went from 16.4 and 16.8 ns to 17.9 and 17.6 ns (ss_hot and ss_cold,
core extracted). The figures of the fix are design-time runs on commit 8f9e03a, ``offset_track`` on the
schematic and the rest with the core extracted.

Those offset figures, before and after the fix, were read at the output with the sources at zero. The IP's own
offset draws a differential current through the sources' 50 ohm, so the pins then stand at 0.11 mV sigma from zero,
and the row asks for the offset at the input. Commit b9f5fb2 refers both offset benches to the pins. Read that way
the 150-sample sigma is 3.28, 3.26, 3.86, 3.26 and 2.90 mV, and the locked row's 30 samples give 3.46 mV at ss_cold
(design-time, schematic).

The track loop at fast transistors with low passives
----------------------------------------------------

The crossed corner ff_low_hot set no passives, so fast transistors at 1.7 V and 125 C were run with typical
resistors and capacitors only. With the ff corners' low passives the track loop had 48.1 deg and the 1 V step took
20.00 ns (``signoff sim corners/anitrak_crossed.toml loop settle --corner ff_low_hot_passives_low``, commit
e2567e5, core extracted). The low resistors raise the loop's crossing to 90 MHz while the local loop runs on fixed
currents and is slowest hot. The offset fix above made the local loop faster, and the same run on commit
8f9e03a gives 51.0 deg and 17.7 ns there. It also met the settling and local-loop rows at slow transistors with low passives
(17.7 ns and 55.5 deg), where the track loop went from 45.2 to 48.1 deg and stays in ``signoff/pending``.

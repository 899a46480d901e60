Design failures
===============

Each note gives what failed, why, and what was changed. Figures name the bench and corner that showed them. Figures
before a fix come from single bench runs during design. Figures after a fix are those of the CI run of commit
d8c6dd6 where that run made them, and otherwise of the bench run that the note names.

Error amplifier output common mode oscillated
---------------------------------------------

The first error amplifier A had pfet current-source loads and a CMFB that sensed y through 50 kohm resistors and
trimmed part of A's tail. The ``cmfb`` bench gave -4 deg at 164 MHz for that loop at tt, and a second version with a
high-impedance CMFB output and a 0.5 pF dominant-pole capacitor gave -55 deg. y is a high-impedance common-mode node
(about 100 kohm and 0.6 pF, a pole near 3 MHz), so the loop had three poles within a decade of each other. In the
transient the common mode of y swung from 0.1 to 1.6 V at about 60 MHz, switched the G_mfb and G_mff tails off on
every cycle, and the ``function`` bench read 42 mV of held error at tt.

Fix: A now has diode-connected pfet_01v8 loads with cross-coupled pfets at 0.8 of their width. The diodes hold y at
vdd less one regular-threshold Vsg, so y needs no CMFB, and the headroom of the lvt tails above the pairs (a regular
Vsg less an lvt Vsg) follows process and temperature. The cross-coupled pair brings the differential gain back to
about 15. The ``function`` bench then read 1.7 mV at tt.

The hold-capacitor node floats in hold
--------------------------------------

X has no DC path in hold, so an operating point taken in hold puts it at 0.1 V through gmin, and the dummy node of the
steering switch floated the same way in track. Benches that started in hold began with a transient far from any
real state, and the first hold after start-up pulled Sigma to 0.2 V.

Fix: every transient bench starts in track, the dummy nodes get 50 kohm each to the 0.5 V reference (light against
the Sigma CM loop), and the AC benches that run in hold give X its DC level through 1 Gohm from the bench, which at
1 kHz is 1/30000 of C_H's admittance.

Mirror ratios off by 10 to 15 percent
-------------------------------------

The first transconductor mirrored its tails and sinks from references with other finger widths and lengths, and ran
the pfet tails with 0.25 V across them. The tails came out 15% low and the S sinks 10% high, S sat 13 mV low, and
the Sigma CMFB sat at the end of its range with Sigma 110 mV under its 0.5 V target (operating point at tt).

Fix: every mirror copies its reference finger for finger, the tails are 1 um long with 0.3 to 0.4 V across them, the
G_mfb cascode at S was dropped to free that headroom, and the Sigma CMFB controls 0.18 mA of each 0.48 mA sink with
twice the sense current. An operating-point run of the whole circuit in track (a design-time run, not a committed
bench) then put Sigma within 3 mV of 0.5 V at tt and within 70 mV at ff_hot.

Error amplifier headroom at ss_cold
-----------------------------------

With 0.5 um diode loads y sat at 0.40 V at ss_cold while A's tail node sat at 0.23 V, which left A's input pair
0.16 V and nearly in triode (design-time operating-point run in track, ss_cold). Shortening the loads to 0.25 um
lowered their Vsg and put y at 0.52 V in the same run.

G_mfb clipped in every hold and cost SFDR
-----------------------------------------

With G_mfb on a 0.64 mA tail the ``sfdr`` bench gave 58.2 dBc at tt and 52.8 dBc at ff_hot, third harmonic in both.
Reading the same run at other times showed where it came from: at tt the held samples gave 77 dBc 4 ns into the
hold and 58 dBc 24 ns into it. In hold the input keeps driving S, and a full-scale tone at 4.84375 MHz moves each
input by up to 0.18 V in 24 ns, 0.41 mA per side, against the 0.32 mA that the pair could steer. Once G_mfb clips,
S moves and the feedback resistors pull on the held output.

Fix: G_mfb now has a 0.8 mA tail and G_mff 1.2 mA (N stays 1.5), with the sinks and the Sigma CMFB range scaled to
match. The ``sfdr`` bench then gave 65.4 to 75.6 dBc over the five corners, and whole-chip power at tt rose from
6.8 to 7.8 mW. The plan had the tails at 0.67 and 1.0 mA.

The held output still followed the input above 6 MHz
-----------------------------------------------------

The 0.8 mA tail only moved the knee. At commit 9ddc234 (core extracted, tt) SFDR was 81.0, 73.8, 53.2 and
50.1 dBc at 2.34, 4.84, 7.34 and 9.84 MHz, hold-mode feedthrough of a full-scale tone was -51.5 dB, and a 1 V
input step in the middle of a hold moved S by 348 mV and left 6.0 mV on the held output at the read.

Fix: a shunt of two mirrored nfet_01v8_lvt devices across S+ and S-, closed by a late phase trkb while the
track switch is open (doc/design_review.rst, rows 34 to 38). Design-time runs on the schematic at tt gave
66.6 dBc at 9.84375 MHz with an 80 um shunt and -67.2 dB of feedthrough at 4.84375 MHz with the delivered 160 um
one. The figures at every corner with the core extracted are in the datasheet (``make nyquist``).

The first shunt was weak at ss_cold
-----------------------------------

The plan's transmission gate (20 um lvt nfet, 40 um lvt pfet) had 341 ohm at ss_cold, because with its source at
S's 0.88 V the body effect lifts the nfet's threshold to within 15 mV of its gate drive, and the local loop's own
22 to 35 mS then still carried most of the hold current. An 80 um nfet alone gave 200 ohm at ss_cold, and 80 um
of pfet beside it 127 ohm. Fix: 160 um of nfet alone, 19.9 ohm at tt and 107.5 ohm at ss_cold (``switch_ron``,
schematic). ss_cold stays the weak corner, with -61.7 dB of feedthrough at 9.84375 MHz (schematic, design-time run).

The shunt alone slowed the step at ss_hot
-----------------------------------------

With the 80 um shunt, SFDR at 9.84375 MHz was 56.2 dBc at ss_cold, and its samples read 3 ns into the hold were
already at 55.2 dBc, so most of it is made in track. A 10 um nfet across A's outputs y+ and y- in hold, which keeps
G_mfb balanced so that it never clips, raised the figure to 60.5 dBc but worsened the feedthrough from -63.1 to
-59.5 dB at tt and from -60.2 to -50.7 dB at ss_cold, since the local loop no longer helped the shunt hold S. It
was first left out (schematic, design-time runs of ``sfdr_high`` and ``feedthrough``).

With the transconductor extracted flat, the 1 V step then took 20.36 ns at ss_hot with the 160 um shunt against
16.02 ns without it, a slow tail of about 0.5 mV from 16 to 30 ns after the track edge (``settle``, design-time
runs). The schematic showed none of it (16.08 ns). Changing the edge of trkb (a weaker or stronger driver, the
shunt on hld, the shunt opened from the ungated clock), removing the extracted coupling of S to the S sinks and of
trkb to S, and a half-width shunt each left it at 20.3 to 20.5 ns. With the shunt present but never closed it was
15.97 ns, so the state that the hold leaves behind sets it, and A still saturated on the tens of mV left across S.

Fix: the 10 um tie across A's outputs, from the same trkb. The step then settled in 16.44 ns at ss_hot, the test
pad gave 0.82 mV at ss_cold, and feedthrough at 9.84375 MHz was -65.2 dB at tt and -55.1 dB at ss_cold (core
extracted, design-time runs with the tie added to the extracted netlist by hand before it was drawn). The
feedthrough aim of -70 dB is missed at every corner (pending row feedthrough).

The test-pad figure cancelled the core's movement
-------------------------------------------------

The ``pad`` command compared the pad with the core output at the same instant, so the core output's wander
through a long hold cancelled. On the row's definition (the pad 1 us after the sampling edge against the value
that the next stage reads 24 ns after it, with held values at -0.5, 0 and +0.5 V and the input at the far end at
the read) the circuit of commit 9ddc234 gave 6.15 mV at tt, 8.80 mV at ss_hot and 11.94 mV at ff_hot (core
extracted, ``testmode`` bench at each corner). Fix: the hold shunt. On the schematic the row then gave 0.26 mV
at tt and 0.55 mV at ss_cold (design-time runs). The CI figures are in the README.

Hold amplifier margin inside the track loop, and its noise
----------------------------------------------------------

The first hold amplifier gave 37.6 deg at 364 MHz in the ``loop`` bench's loop through C_H with the switch closed,
because there the loop at X also carries the outer track loop, whose local loop crosses near 310 MHz. Its
closed-loop response peaked 1.8 times at 317 MHz, which put about 260 uV of the 371 uV of the ``noise`` bench at tt
on the hold amplifier, and the peaking made the ``settle`` bench ring for 24 to 30 ns at the hot corners.

Fix: lead-lag Miller compensation (0.75 pF on the nfet output gate, 0.25 pF on the pfet one, 1.1 kohm nulling
resistor), source-degenerated first-stage sinks, and a wider input pair with its wells on vdd, since at ff_hot the
pair tied to its tail had been at the edge of triode. The loop through C_H is now 57.4 deg or more with the switch
closed, its transistors give 127 uV of the output noise at tt (per-device breakdown of the ``noise`` bench's
.noise run), and settling is 10.5 to 17.4 ns. The block takes about 1.48 mA at tt (operating point) against 1.4 mA
in the plan. Its DC gain is still about 30 dB, which the headroom at 1.7 V does not let cascodes
raise.

The test buffer lagged the core in long holds
---------------------------------------------

In the 1.075 us hold of test mode the input keeps moving, G_mfb clips, and the core output moves about 8 mV peak to
peak at 4.84 MHz (``testmode`` bench, tt). A test buffer crossing at 7 MHz followed that with a lag, and the pad
differed from the core output by 3.6 to 6.9 mV at the read instant (tt, ss_hot, ff_hot). The buffer now crosses at
58 to 90 MHz with 66 to 78 deg and 0.9 mA in test mode, and the error fell to 0.24 to 0.85 mV over the five
corners.

Noise above the limit
---------------------

The plan's estimate of 186 uV assumed an excess noise factor of 3 for the transconductor. The ``noise`` bench gives
more than that at every corner. The attempts so far, all with N = 1.5:

.. list-table::
   :header-rows: 1

   * - Attempt
     - C_H
     - Power at tt
     - Noise at tt
     - Worst noise
   * - first cut
     - 5.5 pF
     - 6.8 mW
     - 371 uV
     - 478 uV (ff_hot)
   * - G_mfb and G_mff tails raised
     - 5.5 pF
     - 7.4 mW
     - 284 uV
     - 340 uV (ff_hot)
   * - second hold amplifier
     - 5.5 pF
     - 7.8 mW
     - 278 uV
     - 326 uV (ff_hot)
   * - C_H raised
     - 6.5 pF
     - 7.8 mW
     - 263 uV
     - 305 uV (ff_hot)

The 6.5 pF attempt ran at tt, ss_hot and ff_hot only. It took 6% off the noise but left 0.8 ns of settling margin
at ss_hot (19.2 ns), so C_H stays at 5.5 pF.

Those attempts scaled current and C_H. A second pass started from a per-device split of the ``noise`` bench's
deck in two bands, which showed that no single device dominated and that more than half of the noise power lay
above 200 MHz. Three attempts followed, all at C_H = 5.5 pF and N = 1.5, each run with ``signoff sim ...
--schematic`` at tt and at the other locked corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Power at tt
     - Noise at tt
     - Worst noise
     - Outcome
   * - 1. hold amplifier tail 650 to 750 uA with its sinks scaled, input pair 200 to 440 um, nulling resistors
       1.1 to 0.73 kohm
     - 7.79 mW
     - 252.6 uV
     - 304.1 uV (ff_hot)
     - rejected: ``settle`` gave 24.4 ns at ss_hot, and every tail above 650 uA gave 19.8 ns or more there
   * - 2. S sinks degenerated by about 1.2 kohm of res_high_po (0.48 V of the 0.88 V at S) from their own reference
     - 7.80 mW
     - 271.0 uV
     - 318.4 uV (ff_hot)
     - kept: settling 17.1 ns at ss_hot, every margin unchanged
   * - 3. attempt 2, and the hold amplifier's pair 200 to 320 um with 0.73 kohm nulling resistors
     - 7.80 mW
     - 265.9 uV
     - 314.5 uV (ff_hot)
     - rejected: the hold amplifier's loop through C_H fell to 45.1 deg at ss with low passives and 48.6 deg at
       sf_cold (``make crossed``)

So the design keeps attempt 2 alone. The third attempt's hold amplifier change went in with commit 1bf0fb7 and
was taken back in commit 5c6af6b, as the noise row's ``out_of_reach`` records in ``signoff/anitrak.limits.toml``
also state. Degeneration helped only where a node had headroom to spare (S at 0.9 V), because Sigma and X sit at
0.5 V and the hold amplifier's first stage drives the output nfet's gate.

A split of the delivered circuit (``doc/noise.rst``, commit c0f4203 on the schematic) shows why the row stays open.
The track loop's noise bandwidth is 394 MHz at tt and 436 MHz at ff_hot, three times that of a first-order loop
with the same effective N (1.22 and 1.09). Above about 250 MHz the current that G_mff drives through C_H lands on
the hold amplifier's closed-loop output impedance, and the loop gain stops falling at 0.3 to 0.4. With the hold
amplifier replaced by a noiseless ideal one, the rest of the circuit still gives 212.7 uV at ff_hot, and a
first-order transfer at today's densities would give 194.9 uV. So the density at 10 MHz must fall as well, and 86%
of its power at tt comes from the transconductor, whose noise currents fall only with more g_m and so more
current, while the circuit already takes 7.80 mW of the 8 mW power row (CI of commit 047179e).

The track switch dropped 36 mV at ss_hot
----------------------------------------

The track switch was sized for a 30 mV drop at the 0.5 mA slew current at ss_cold (30 um at 0.15 um), to keep the
G_mff cascode saturated. Its own bench on the drawn block (``signoff run signoff/anitrak_switch.toml``) gave
36.4 mV at ss_hot, which is the worst corner because the nfet's mobility falls faster with temperature than its
threshold. Fix: 40 um in 8 fingers of 5 um, 27.0 mV at ss_hot in the same bench.

The hold amplifier's loop at the crossed corners
------------------------------------------------

``make crossed`` runs the short benches at corners that cross process against supply and temperature, and the
passives against the transistors. With the third noise attempt's hold amplifier, the loop through C_H with the
switch closed had 45.1 deg at ss with res and cap low (1.7 V, 125 C), where the track loop is fastest against a
slow hold amplifier, and 48.6 deg at sf_cold. The original pair and nulling resistors gave 54.6 and 55.8 deg
there (schematic), so that change was taken back.

A kick the wrong way at the track edge
--------------------------------------

The ``settle`` bench steps the input while the circuit holds, so through the 75 ns hold the feedback current is
1 V over R_in and R_fb, G_mfb clips and G_mff is steered fully into the dummy load. At ss_hot the steering switches
(10 um) and the 440 ohm dummy then put Sigma 0.49 V differential away from X, although the dummy alone is 0.26 V.
When the track switch closes, the charge on Sigma's own capacitance (the cascode drains, the sinks and the switches)
is shared with X, and the output jumps 111 mV the wrong way within 0.8 ns before the loop takes over (extracted
switch and capacitors, design-time run of the ``settle`` deck at ss_hot with Sigma, S and the dummy probed). The
step still settled in 17.5 ns there, and in 19.1 ns after the offset fix below (CI of commit 26d09ca). A
steering switch as wide as the track switch and a smaller dummy resistor
would remove most of it, at the cost of a re-drawn switch, so it is left as is.

The same run shows 1.7% overshoot (17 mV on the 1 V step) before the output settles within 0.1%. It was not traced
further than the track loop's 65 deg of margin at ss_hot, and the step still settles within the row.

X's common mode is not at 0.5 V
-------------------------------

In track, X follows Sigma less the switch's drop, and the Sigma CMFB holds Sigma at vref, which anitrak_bias makes
as 5/18 of the supply (0.47 V at 1.7 V, 0.53 V at 1.9 V). The CMFB's pair also carries a systematic offset of
some tens of mV from its unequal drains. So X sits at 0.42 V at ss_hot and 0.56 V at ff_hot in track, and during
the slew of a full step it dips to 0.32 V at ss_hot while the Sigma sinks leave saturation (settle bench,
design-time runs). Moving 0.1 mA of each Sigma sink under CM control only shifted every corner up by about 40 mV
(0.46 V at ss_hot, 0.60 V at ff_hot), so it was not kept. The rows that depend on the level (settling, SFDR,
the held-value error and every loop) are met at ss_hot and ff_hot with it as it is.

The G_mff pair had no headroom at ss_cold
-----------------------------------------

The feedforward ratio N came out at 1.18 at ss_cold and 1.41 at tt, against 1.5, on the drawn transconductor's own
bench (``signoff run signoff/anitrak_gm.toml``, row n_ratio). The G_mff cascodes had their gates on vref, so their
sources sat at vref plus a Vsg (1.18 V at ss_cold) while the tail node sat at 1.41 V. The G_mff pair kept 0.24 V
and ran near triode, so it delivered less current than its three units against G_mfb's two. Fix: the cascode gates
take vcas, a 0.3 V tap of the divider in anitrak_bias (three units above ground), filtered by 1.7 pF. N is now 1.43
to 1.47 over the corners (CI of commit 26d09ca), and the cascodes' own mismatch no longer reaches the output (0.06 mV of offset per
device). Because the loop is now as fast as N = 1.5 makes it, the noise at tt rose by about 4 uV.

The extracted transconductor was five times slower to simulate
---------------------------------------------------------------

Magic writes one device per finger, so the extracted transconductor had 444 MOSFETs in place of 38, and every
whole-circuit bench ran about five times longer (``startup`` 820 s a corner at the crossed corners). Magic's own
``ext2spice merge aggressive`` was tried first and gave wrong junction areas: some merged lines carried the sum of
their fingers' areas and were then multiplied again by M, which put hundreds of um2 of junction on S and Sigma and
cost 5 deg of track-loop margin at tt. ``layout/merge_fingers.py`` now merges Magic's per-finger netlist into one
device per set of parallel fingers, with the summed width, nf and each node's summed junction area, which is the
schematic's own form and keeps the kit's mismatch scaling. It gave 62.4 deg and 262.0 uV at tt where the per-finger
netlist gave 62.8 deg and 263.2 uV, in a sixth of the time.

Offset over the limit once the draws changed
--------------------------------------------

With the transconductor changes above, the ``offset`` bench gave a sigma of 4.52 mV with the fixed seed (4.68 and
4.31 mV with ``--seed 1`` and ``--seed 2``). The commit of the last landing gives 3.74, 4.43 and 3.27 mV for the same
three draws, so its 3.74 mV had been a favourable draw. A per-device budget (a DC run in track with a 1 mV source in
each gate, times each device's sigma of Vt from the kit's mismatch coefficients) showed the same 4.7 mV for both
versions of the transconductor, split as G_mfb 2.7 mV, G_mff 2.5 mV, A's input pair 2.1 mV and A's loads 2.0 mV
(each pair together). The pfet_01v8_lvt pairs carry the kit's largest coefficient (10.9 mV um), and the kit draws
mismatch per instance in netlist order, so adding a device moves every later draw.

Making A's pair four times larger brought the sigma to 3.74 mV but cut the local loop from 68 to 46 deg at tt,
because the gates load S. Fix: A's pair is now regular-vt nfet_01v8 of the same size (its coefficient is 0.61 of the
lvt one), G_mfb and G_mff are 0.55 um long instead of 0.5 um, and A's tail is 0.64 mA instead of 0.6 mA to win back
some of the local loop's speed. Larger loads for A were tried too and left 49.4 deg in the track loop at ff_hot
extracted, so they were not kept. The bench now gives 3.29 mV with the fixed seed on the extracted core (CI of commit
26d09ca), but 4.07 mV with the same seed on the schematic and 4.01 mV with ``--seed 2`` on the extracted core, and
the budget gives 4.18 mV. So the row is met by the fixed draw only, and it stays on the pending list as
offset_margin until the G_mfb and G_mff pairs can grow without slowing the local loop. The change cost margin elsewhere: the track loop at
ff_hot has 51.3 deg and settling at ss_hot takes 19.1 ns (design-time runs of the drawn core, commit 8322f4a), and
the noise at tt rose to 268.8 uV.

Extraction with the devices as subcells over-counted junctions
--------------------------------------------------------------

Extracted with the kit's generated devices kept as subcells, the drawn blocks' nets carried more junction area
than was drawn: S+ and S- of the switch got 41.05 and 42.5 um2 against 27.85 um2, and the transconductor's devices
1459 um2 in all against 1134 um2 extracted flat. The extra capacitance made every extracted figure pessimistic. The
1 V step at ss_hot, for one, took 19.14 ns extracted the old way and 16.02 ns flat on the same circuit (the
circuit of commit 9ddc234, design-time runs). Fix: ``layout/extract.tcl`` flattens each block before it extracts
it, and the switch is written flat.

Degenerated pairs slowed settling on the drawn core
---------------------------------------------------

Degenerating each G_mfb and G_mff unit with 820 ohm of res_high_po, with A's pair at 240 um, brought the offset
budget from 3.71 to 2.75 mV and met every row on the schematic, but with the transconductor redrawn and extracted
the 1 V step took 21.4 ns at ss_hot. The lower local-loop gain pulls the track loop's crossing down, and the
wiring on y (146 to 166 fF a node) weighs more on a degenerated pair. The change was not kept (doc/offset.rst,
attempts 1 to 3, design-time runs).

A floating node in the reference divider
----------------------------------------

When the divider in anitrak_bias got its cascode tap, its node rb2 left the chain but kept its wire-load capacitor,
which left a node with no DC path. The operating point then needed gmin stepping and, at ss_cold and ss_hot, landed
in a state where the hold amplifier had no gain in the ``loop`` bench's hold case (a loop gain of 1e-8 at 1 kHz at ss_cold).
ngspice named the node in a singular-matrix warning. Fix: the capacitor went with the node.

The schematic loop row ran on the extracted core
------------------------------------------------

Once blocks had layout keys, signoff handed the ``loop_schematic`` command bench their extracted netlists, so its
figure equalled the ``loop`` bench's (62.8 deg at tt on both). ``benches/on_schematic.sh`` now includes the
schematic in spice/ for each cell that signoff's netlist defines, and fails if one is missing. It gave 64.3 deg at tt
against 62.8 deg extracted.

The model's hold error took four forms
--------------------------------------

The model bench compares the model's held-sample SFDR with the transistors' at tt and 4.84375 MHz, where the
transistors give 73.8 dBc with the third harmonic on top. That spur comes from the hold: the input keeps driving S,
and near 0.36 V of difference between the input and the held value G_mfb runs out of tail current, S moves and the
feedback resistors pull on the held output. At tt the difference reaches 0.37 V at the read instant, right at that
knee, so the figure hangs on the shape of the knee. Figures are from the model bench at tt (core extracted) on the
code of each attempt.

1. A feedthrough of the input and of its slope, and beyond a knee a softplus excess with a rate part, fitted to one
   long hold swept by a 0.7 V triangle at 7 mV/ns both ways: 64.9 dBc with the model's noise, 8.9 dB off. On its
   way back from beyond the knee the transistor output overshoots, because A recovers from saturation, and fitting
   that pulled the knee in to 0.36 V with a 25 mV width.
2. The same form fitted to long holds swept by full-scale tones at 4.84375 and 9.84375 MHz, on the stretches where
   the input moves away from the held value only: 71.0 dBc with noise. Here the model's own noise (269 uV a
   sample, the noise estimate) was found to put the largest noise bin near -72 dBc in 128 samples, while the
   transistors are silent in a transient, so the compared run now has the model's noise off. With it off the
   model gave 79.7 dBc, 5.9 dB off.
3. A feedthrough that grows with the square of the held level, fitted to two more long holds about +0.35 and
   -0.35 V (79.7 became 68.7 dBc, 5.0 dB off), and then to ramps in normal holds (65.6 dBc, 8.1 dB off). That
   term fitted the ramps best (66 uV rms), but raised the model's third harmonic well above the transistors', so
   the level dependence is not of that form, and the term was taken out.
4. Kept: the form of attempt 2, fitted to the long holds and to 34 ramps in normal holds together, with equal
   weight. The ramps start at the sampling edge and run away from the held value at 3 to 30 mV/ns, at levels 0 and
   ±0.35 V, some stopping halfway, and are read 1 ns before the track edge as the next stage reads them. The
   pedestal is now read there too, because 0.02% of it comes after the first 3 ns of hold. Model 74.5 dBc against
   73.8 dBc, 0.78 dB (commit 6282558).

The form was chosen with this comparison in view, so the other frequencies are the independent check. `make
records` (commit 7c667b4) gives the model within 1.4 dB of the transistors at 7.34375 and 9.84375 MHz, but 9.8 dB
too good at 2.34375 MHz, below the knee, where the transistors show a third harmonic near -81 dBc that the model
does not carry. At ss_hot and ff_hot the model is 5.2 and 9.8 dB too good at 4.84375 MHz (commit d8b488d). These
stand as the open item model_corners.

The model missed the transistors by 13.6 dB once the hold error went
--------------------------------------------------------------------

With the hold shunt and tie, the model bench at tt (core extracted, circuit of commit c0f4203) fitted no G_mfb
knee, and the model gave 86.6 dBc at 4.84375 MHz against the transistors' 73.0 dBc, so the model_sfdr row failed
by 13.6 dB. The transistors' third harmonic is now made in track. A residue left by each step was too small to
explain it (at most 60 uV), but ramps at five levels showed the sampling delay growing with the square of the
level. Fix: the model's loop lag grows with level and each sample takes a settling residue, both fitted from a new
step and ramp deck only (``benches/model/step.sp``). The row then gave 1.71 dB at tt (CI of commit 6727501). At
ss_hot the fitted growth comes out negative and the model is 3.97 dB off (pending row model_corners).

The model lost its sampling delay in Verilator
----------------------------------------------

The sequencer's bench found that the model under Verilator sampled at the clock edge itself, about 1 ns early, so
the delay of its fitted record read 1.99 ns against 0.91 ns in Icarus. The model took the edge time in a process
that waited on ``track_command``, a net driven by a continuous assignment. The first fix made that process wait
on clk and freeze, level-sensitive, and was wrong: both simulators then gave 0 failures, but the CI run of commit
047179e still showed the record's delay at 2.01 ns in Verilator against 1.04 ns in Icarus. Verilator runs a
level-sensitive process whose result depends on no net only once, and a probe showed the edge time still at zero.
Fix: one edge-triggered process on clk and freeze posts the phase that the pins ask for together with its time,
and the stepping process acts only on what was posted, so the two cannot race at a shared time step. A probe of
three edges then switches 0.98 ns after each edge in both simulators, and that probe is now a test
(``tests/test_model_sv.py``), which fails on the level-sensitive version. The sequencer's bench then gives the
record's delay as 1.044 ns in Icarus and 1.046 ns in Verilator (design-time run of ``seq`` at tt). A comment that began with the word
Verilator was read by Verilator as a pragma and stopped the build, and was reworded.

The sequencer's bench failed the pad check with the interface model's defaults
--------------------------------------------------------------------------------

The first version of the model carried a 60 ns pad time constant as a placeholder. In a 1.075 us hold the held
output moves by a few mV at the tone's rate once G_mfb runs out of current, and a pad 60 ns behind it missed the
2 mV check at 68 of 128 reads (4.1 mV worst). The model's defaults are now the model bench's tt figures (3.2 ns),
and the worst read is 0.63 mV, against 1.54 mV worst on the transistors (``testmode``, ss_cold, CI of commit
f23c5fc).

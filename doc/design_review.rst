Design review
=============

The table has 44 rows. The plan was reviewed before design work by readers who had no part in it, and a second
review of the plan added two cases later. Rows 1 to 19 come from those reviews. Rows 20 to 33 are cases that the
drawn blocks' own benches, the crossed corners, the model and the review of the first cut found afterwards, and rows
34 to 38 come from the review of the hold-mode isolation plan and rows 39 to 42 from the review of the hold tie, both at the end of this page, where rows 43 and 44 follow them
from the offset and crossed-corner benches. Each row gives the failing
case as it was found, its severity, what the design does about it, and the run of the delivered circuit that covers
it with its figure.

"CI" in a row is the run of ``.ci/run`` on a clean clone of commit 2a3f226 with an empty HOME, which exited 0
after 1484 s on 8 cores. Its circuit is that of commit 8f9e03a, the transconductor change of row 43, and commits
edf70d9 and c030f16 have the same circuit. The four drawn blocks are extracted and the rest are schematics with
junction areas and estimated wire loads, and a figure is the worst over the five corners unless a corner is named.
The run gave SIGNOFF OPEN for the whole circuit, with the noise row pending and locked as out of reach and the
bias-mirror fault's model entry a listed miss, and SIGNOFF PASS for every drawn block.

The other runs of this circuit quoted here are ``make nyquist`` and ``make crossed`` on commit edf70d9 (core
extracted), ``make power-split`` on commit c030f16 (doc/power.rst), ``make records`` on commit edf70d9, the offset and noise budgets on the schematic of commit 8f9e03a (doc/offset.rst, doc/noise.rst), and
design-time runs of ``signoff sim signoff/anitrak.toml BENCH --corner CORNER`` with the same views on one of those
commits. A figure that names any other commit quotes a run of an earlier circuit. The one named most often is
48467ff, whose circuit has the transconductor as it was before row 43 and 20 fF of trkb wire estimate against the
present 35 fF.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Folded outputs of G_mfb and G_mff could not deliver the slew current within the power row.
     - high
     - No fold on G_mfb and G_mff. G_mff drives Sigma through a pfet cascode, G_mfb drives S directly (no cascode, for headroom), and nfet sinks take half a tail each. Only the error amplifier A folded in the plan, and A is now a plain pair (see 4).
     - ``settle``: 17.9 ns worst (ss_hot, CI), with X's common mode at 0.37 to 0.58 V from the track edge on over the corners (CI). ``power``: 7.76 mW at tt (CI).
   * - 2
     - Settling closed at typical missed at the slow corners.
     - high
     - Closed at every corner in simulation. The second hold amplifier removed the ringing that set the settling time at the hot corners.
     - ``settle`` at every corner: 13.2 to 17.9 ns (CI).
   * - 3
     - Track-loop phase margin fell to about 44 deg at the fast corners.
     - high
     - Local loop and hold amplifier kept several times above the track loop's crossing, and the hold amplifier compensated with a zero near its crossover.
     - ``loop``: track loop 53.7 deg worst (ff_hot, CI), crossing at 56.0 (ss_hot) to 101.8 MHz (ff_cold) (CI). ``loop_schematic``: track loop 55.9 deg at ff_hot (CI), where the row's worst, 54.9 deg at ss_cold, is the loop through C_H.
   * - 4
     - pfet_01v8 pairs had no operating point at ss_cold.
     - high
     - pfet_01v8_lvt for G_mfb, G_mff and the hold amplifier's input. y comes from diode and cross-coupled regular-vt pfet loads on A rather than a replica and a CMFB, so the headroom above the lvt tails follows process and temperature. In track y sat at 0.52 V (ss_cold) to 1.05 V (ff_hot) (the ``settle`` deck with y saved and averaged over its last 50 ns, design-time, commit 48467ff). Row 43 widened A's loads with its tail so that y keeps that level: at the track operating point of ``offset_track`` y is 0.52 V at ss_cold and 1.05 V at ff_hot (design-time, circuit of commit 8f9e03a).
     - ``startup``: ready within 0.08 us at every corner (CI). ``loop`` at ss_cold: track loop 68.9 deg, loop through C_H 56.4 deg, the latter the worst corner of its row (CI).
   * - 5
     - Noise margin was about 3%, not 13%.
     - high
     - Not fixed. C_H, the tails and the hold amplifier were tried, then three attempts against a measured budget (doc/noise.rst, doc/attempts/noise_1.rst to noise_3.rst). The row is locked as out of reach and printed as unmet.
     - ``noise``: 225.3 to 296.5 uV against 200 uV (CI). Pending row anitrak:spec:noise.
   * - 6
     - The hold amplifier's 1.3 mA was its floor.
     - medium
     - Class-AB output with lvt devices. The block averages 1.675 mA at tt with the tone, 0.646 mA of it in the input pair's tail (doc/power.rst, commit c030f16).
     - ``power``: 7.76 mW at tt (CI), split by block with ``make power-split`` (commit c030f16). ``settle``: 17.9 ns worst (ss_hot, CI).
   * - 7
     - G_mfb clipped in every hold of the SFDR tone.
     - medium
     - G_mfb tail raised to 0.8 mA (0.4 mA a side, the input current of a 24 ns hold at full scale) and G_mff to 1.2 mA, both cut to 0.8 of that by row 43 (0.64 and 0.96 mA). That moved the knee only, and the hold shunt and tie (rows 34 and 35) took the hold current off G_mfb, which moved 23 uA of its tail in a hold with 1 V across it at tt on the circuit of commit 48467ff (doc/power.rst). Held values are read 1 ns before the next track edge.
     - ``sfdr``: 66.1 dBc worst (ss_cold, CI). ``testmode`` holds a full-scale tone: 0.90 mV worst (ss_hot, CI).
   * - 8
     - The Sigma CMFB load changes 25 times between track and hold.
     - medium
     - The dummy node carries a 5.4 pF MOS replica of C_H and 50 kohm to the 0.5 V reference.
     - ``cmfb``: Sigma loop 77.9 deg or more in track and 83.8 deg or more in hold (CI).
   * - 9
     - The test pin's synchroniser moved the frame by one period, so the 1 us read could fall outside the hold.
     - medium
     - freeze held for 21 periods, a 1.075 us hold in an 85-period frame.
     - ``testmode``: reads at 1 us into each of four long holds, 0.90 mV worst (CI). The sequencer's own bench ``seq`` checks the frame and each long hold: 0 failures in Icarus and in Verilator, with 130 holds checked and the shortest 1075.0 ns (CI).
   * - 10
     - An asynchronous reset could cut a track pulse short.
     - low
     - freeze is launched and reset only on the falling edge of clk.
     - ``function``: shortest track pulse 25.05 ns over the corners (CI). ``seq``: no output unknown after reset in Icarus, in 764 checks (CI).
   * - 11
     - Power had little margin after the fixes.
     - high
     - Power and noise measured together at every step (doc/failures.rst). Power now sits 0.24 mW under the row.
     - ``power``: 7.76 mW at tt (CI), and each block's share from ``make power-split`` (doc/power.rst, commit c030f16).
   * - 12
     - The local loop's crossover spread 2.5 to 1 over the corners, and long channels slowed it.
     - medium
     - G_mfb and G_mff at L = 0.5 um, 0.55 um since the offset change (row 28) and 0.62 um since row 43, A at 0.35 um.
     - ``local``: 64.0 deg worst (ff_cold, CI), crossing at 207 (ff_hot) to 393 MHz (ss_cold) (CI).
   * - 13
     - A floating class-AB control does not fit under 1.7 V with a pfet_01v8 output device.
     - medium
     - pfet_01v8_lvt output device.
     - ``sfdr`` at ss_cold, its worst corner: 66.1 dBc (CI). ``function`` at ss_cold: 1.79 mV (CI).
   * - 14
     - No transistor pair can sense the output common mode, and Sigma had no 0.5 V reference.
     - medium
     - Output CM sensed by res_high_po resistors, Sigma CM by lvt pairs against a 0.5 V divider in anitrak_bias.
     - ``cmfb``: 75.9 deg worst (ff_cold, CI).
   * - 15
     - The test buffer cannot follow 0.65 to 1.15 V with one input pair at ss_cold.
     - medium
     - Complementary lvt input pairs in anitrak_tbuf.
     - ``buffer``: 66.5 deg worst (ff_hot, CI). ``testmode`` at every corner, ss_cold among them: 0.14 to 0.90 mV (CI).
   * - 16
     - The switch's drop at the slew current squeezed the G_mff cascode.
     - low
     - Track switch 30 um at 0.15 um, widened to 40 um once the drawn switch's own bench showed ss_hot worse (row 21).
     - ``settle`` at ss_hot, now the worst corner: 17.9 ns (CI). Row switch_drop: 26.96 mV at ss_hot (CI).
   * - 17
     - The block diagram joined the input to the output.
     - low
     - Diagram redrawn. In anitrak_rnet only R_fb crosses over.
     - Netlist read on commit 2a3f226: in anitrak_rnet S+ takes inp and outn and S- takes inn and outp, so only R_fb crosses, and anitrak joins the core's rfp and rfn to outp and outn.
   * - 18
     - No bench measured the hold amplifier's own loop through C_H, which in hold is the only differential loop around it.
     - medium
     - ``loop`` opens the loop at the hold amplifier's inputs with the switch closed and open, and prints the lowest of these and the track loop as pm_deg.
     - ``loop``: through C_H 56.4 deg or more with the switch closed, 77.9 deg or more with it open (CI).
   * - 19
     - A bias holding gm R constant would starve the slew current at ss_cold and break settling.
     - medium
     - Does not apply: the G_mfb and G_mff tails come from the fixed 20 uA reference, not from a resistor-tracking bias.
     - ``settle`` at ss_cold: 17.6 ns (CI), second to ss_hot's 17.9 ns.
   * - 20
     - The block list names a folded-cascode current-summing output, and no fold is left in the circuit.
     - low
     - The currents sum at S and Sigma without a fold. At S, R_in, R_fb, the G_mfb drain and a degenerated nfet sink meet. G_mff drives Sigma through a pfet cascode straight above its nfet sinks. A fold would need sinks of twice the slew current (row 1), and A became a plain pair with diode and cross-coupled loads after its first CMFB oscillated (doc/failures.rst).
     - Netlist read on commit 2a3f226: anitrak_gm. ``settle`` and ``power`` as for row 1.
   * - 21
     - The track switch dropped 36.4 mV at ss_hot against the 30 mV that keeps the G_mff cascode saturated. It had been sized at ss_cold.
     - medium
     - Track switches widened from 30 to 40 um.
     - ``signoff/anitrak_switch.toml``, row switch_drop: 26.96 mV at ss_hot on the drawn switch (CI).
   * - 22
     - G_mff's cascode put its source at vref plus a Vsg, 1.18 V at ss_cold, so the G_mff pair had 0.24 V and N fell to 1.18 (1.41 at tt).
     - high
     - The cascode gates take a 0.3 V tap of the reference divider (vcas) in anitrak_bias, filtered by 1.7 pF.
     - ``signoff/anitrak_gm.toml``, row n_ratio: 1.442 worst (ss_cold, CI), 1.442 to 1.481 over the corners (``gm_ratio``, CI).
   * - 23
     - Crossed corners (process against supply and temperature, passives against transistors) were not run.
     - medium
     - ``make crossed`` runs the short benches at nine crossings with rows of the project's own. It found the hold amplifier change of the third noise attempt short of margin (45.1 deg), which was taken back. On the delivered circuit it misses only the track loop at ss with low passives (48.1 deg), where settling and the local loop now meet their rows.
     - ``make crossed`` (``corners/anitrak_crossed.toml``) on commit edf70d9, core extracted: track loop 48.1 deg at ss_passives_low and 51.0 deg or more at the other crossings, settling 13.9 to 19.7 ns, local loop 55.5 deg or more. Results in the README, the miss in signoff/pending.
   * - 24
     - The loop bench gave the hold amplifier no differential DC feedback in hold, so its output could sit at a rail and the loop read no gain (seen at ss_cold and fs_hot).
     - medium
     - X takes its DC level through 1 Gohm to its own output and 1 Gohm to 0.1 V, which closes the loop at DC and leaves X at 0.5 V.
     - ``loop``: hold-mode figures at every corner, 77.9 to 101.0 deg (CI).
   * - 25
     - After a clipped hold the output kicks 111 mV the wrong way at the track edge (ss_hot).
     - low
     - Explained, not mended: Sigma sat 0.49 V differential from X in hold, through the steering switches and the dummy, and shared that charge with X when the switch closed. With the hold shunt and tie the kick is still there with another likely cause (row 36). The step settles within the row.
     - ``settle`` at ss_hot: 17.9 ns (CI), kick about 103 mV (design-time, commit 8f9e03a).
   * - 26
     - X's common mode is 0.42 V at ss_hot and 0.56 V at ff_hot in track, not the 0.5 V of the plan, and dips to 0.32 V during a step.
     - low
     - Explained: it follows vref (5/18 of the supply) less a systematic offset of the Sigma CMFB. A wider CM range only moved every corner up.
     - ``settle`` prints X's common mode at every corner: 0.37 to 0.43 V at ss_hot and 0.50 to 0.58 V at ff_hot from the track edge on (CI).
   * - 27
     - The test-mode bench took 9.1 minutes a corner, the longest in CI.
     - low
     - Three long holds instead of four for a while (13.2 us in place of 17.4 us). The test-pad row's definition later took held values of -0.5, 0 and +0.5 V, so the bench has four long holds again, 17.2 us a corner, with a 500 ps step limit.
     - ``testmode``: 0.90 mV worst (ss_hot, CI). The CI run does not record the bench's own time per corner.
   * - 28
     - The offset row had been met by a favourable draw. Its per-device budget is 4.7 mV, from the pfet_01v8_lvt pairs G_mfb and G_mff and A's lvt input pair.
     - high
     - A's pair regular-vt at the same size, G_mfb and G_mff 0.55 um long, A's tail 0.64 mA. Larger devices on S or y were tried and cost the local loop too much. Row 43 then took the pairs to 0.62 um, their tails to 0.64 and 0.96 mA and A's tail to 1.04 mA.
     - ``offset_schematic``, referred to the pins: 3.46 mV worst with CI's seed (ss_cold), 3.21 mV at tt with ``--seed 2``. ``offset_150``: 3.86 mV worst (ss_cold). Budget 3.88 mV at ss_cold and 3.28 mV at tt (all design-time, commit b9f5fb2, doc/offset.rst). ``loop`` at ff_hot: 53.7 deg (CI).
   * - 29
     - The extracted transconductor had one device per finger and made the whole-circuit benches five times slower.
     - medium
     - ``make layout`` extracts the transconductor and the switch again with their parallel fingers merged (layout/merge_fingers.py, with tests), and the whole-circuit benches take that netlist.
     - ``loop`` at tt: 61.41 deg on the merged and on the per-finger netlist, and ``settle`` at tt 15.13 ns on both, in 41 s against 147 s of wall time (design-time, commit 48467ff, with a copy of the configuration pointed at Magic's per-finger netlists). The whole CI run took 1484 s.
   * - 30
     - The model's hold error is fitted at the corner that it is compared at, and a form chosen with that comparison in view can match it by chance.
     - medium
     - The comparison at three more frequencies by transistors (``make records``) and at ss_hot and ff_hot is recorded. Before the hold shunt the model was within 1.4 dB where G_mfb ran out of current at tt, but 5 to 10 dB too good below the knee and at the hot corners. With the shunt there is no knee, and the model's lag and residue are fitted from a step deck of their own (doc/failures.rst).
     - ``model``: model_sfdr 1.68 dB at tt, with the model's own SFDR at 71.7 dBc (CI). ``make records`` puts the model within 1.9 dB of the transistors at tt at 2.34375, 7.34375 and 9.84375 MHz. At ss_hot 3.97 dB (design-time, commit d55f612, pending row model_corners).
   * - 31
     - The kit has no sky130_fd_sc_hd view at 125 C, so the sequencer's slow corner cannot be the analog ss_hot corner.
     - low
     - The flow times the slow corner with the ss view at 100 C and 1.60 V, below the 1.7 V supply, and the setup slack there is 17.5 ns of a 50 ns period.
     - ``flow``: 17.54 and 0.52 ns at the slow corner, 18.96 and 0.12 ns at the fast one, no route violation (CI).
   * - 32
     - A model that a bench uses without a parameter file runs on its defaults, and a placeholder default (a 60 ns pad) made the sequencer's bench fail the pad check.
     - medium
     - The defaults are the model bench's tt figures, copied from its parameter file.
     - ``seq``: 0 failures in Icarus and Verilator, the pad within 0.034 mV of the held output at each of 128 reads (CI).
   * - 33
     - The model's edge detection never woke under Verilator, so the two simulators disagreed by 1.1 ns on the sampling instant.
     - medium
     - One edge-triggered process on clk and freeze posts the phase and its time, and the stepping process acts only on what was posted (a level-sensitive first fix still left 1 ns between the simulators).
     - ``tests/test_model_sv.py`` runs a probe of three clock edges in both simulators and requires the switch 0.98 ns after each (it fails on the level-sensitive fix). It passes in CI, whose ``make check`` ran the 157 tests of ``tests/``. ``seq`` gives the record's delay as 1.090 ns in Icarus and 1.092 ns in Verilator (CI).

Hold-mode isolation
-------------------

The review of the delivered circuit at commit 9ddc234 found one mechanism behind three weaknesses. In hold the
output stands still while the input keeps driving S through R_in, and G_mfb's 0.8 mA tail covers only about
0.36 V of input-output difference at tt. Beyond that S moves, the R_fb current follows it, and the held output
moves with that current through the hold amplifier's output impedance. SFDR fell under 60 dBc near 6 MHz (50.1 dBc
at 9.84375 MHz, tt), hold-mode feedthrough of a full-scale tone was -51.5 dB at tt, and the core output wandered by
up to 12.7 mV in a test-mode hold.

Three levers were weighed before the change was built. G_mfb sized for the whole difference needs a tail near
2.3 mA, and with G_mff at N = 1.5 about 4 mA more than the 8 mW row allows. More DC gain in the hold amplifier
shrinks the output's response but leaves S moving, G_mfb clipping and A saturating, and it needs a third stage
inside a loop whose margins are set. The change that was built is a shunt across S+ and S-, closed only while
the track switch is open. In hold it ties S+ to S-, so the R_fb current is set by the held output alone, and the
input sees the same 880 ohm differential load as in track. A new inverter in anitrak_clkgen makes its gate phase
trkb from trk, so the shunt closes only after the track switch has opened and starts to open as it closes.

The plan went to one reviewer who had no part in it, with the requirements and the plan alone. The plan then named
a transmission gate of 20 um lvt nfet and 40 um lvt pfet. The findings are rows 34 to 38. The delivered shunt is
two mirrored nfet_01v8_lvt devices of 80 um each, about 20 ohm at tt and 108 ohm at ss_cold (``switch_ron`` bench
on the schematic) and 113 ohm at ss_cold as drawn (row 34). The pfet was left out because at S's 0.88 V it added a
quarter of the conductance at tt for 3.6 times the gate load. A 10 um lvt nfet in the transconductor, gated by the
same trkb, ties A's outputs together in hold (row 35). The tie was added after the review, from the runs that row
names, and no second reviewer has read it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 34
     - The plan's shunt had 341 ohm at ss_cold against a 100 ohm target, because with its source at 0.88 V the body effect raises the lvt nfet's threshold to 0.81 V against 0.825 V of gate drive.
     - high
     - The shunt is four times wider and nfet only: 19.9 ohm at tt, 107.5 ohm at ss_cold and 13.1 ohm at ff_hot (``switch_ron``, schematic, design-time, commit 209c653, whose switch is the delivered one). ss_cold still misses 100 ohm, and the feedthrough row below shows it.
     - ``switch_ron`` on the drawn switch: shunt 19.9 ohm at tt, 113.0 ohm at ss_cold and 13.0 ohm at ff_hot (``signoff/anitrak_switch.toml``, extracted, CI). ``make nyquist`` on commit edf70d9: feedthrough at every corner, -55.0 dB at ss_cold and -50.6 dB at fs_cold at 9.84375 MHz.
   * - 35
     - The local loop gives S 22 to 35 mS of differential conductance against the plan's shunt's 6 to 30 mS, so in hold G_mfb still clips and A still saturates, and the SFDR gain at ss_cold would be about 11 dB.
     - high
     - The wider shunt gives 100 mS at tt and 19 mS at ss_cold. A still saturated on what was left across S, and with the core extracted leaving that state cost the 1 V step 4.3 ns at ss_hot (20.36 ns against 16.02 ns without the shunt, design-time, between commits 63b1bce and 9a67955). A 10 um lvt nfet now ties A's outputs in hold from the same trkb, so G_mfb and G_mff rest balanced through the hold and never clip. The tie gives up the local loop's help in hold, so feedthrough at ss_cold at 9.84375 MHz is -55.0 dB with it (``make nyquist``, commit edf70d9) against -61.7 dB without (design-time, schematic, before the tie of commit 9a67955, doc/failures.rst). The smaller G_mfb tail that the plan offered was dropped here, and row 43 later cut that tail to 0.64 mA for the offset.
     - ``settle`` at every corner: 13.2 to 17.9 ns (CI). ``make nyquist`` on commit edf70d9: SFDR and feedthrough at every corner (README and datasheet).
   * - 36
     - The plan claimed that the wrong-way kick at the track edge goes, but the shunt does not change the sign or the saturation of A in hold.
     - medium
     - Measured, and not fixed. With the shunt and the tie the kick is about 103 mV at ss_hot (design-time, commit 8f9e03a), and it was 104 mV there and 95 to 102 mV at the other corners on commit 48467ff (design-time), against 111 mV before the shunt. A 100 ohm dummy and 40 um steering switches left it unchanged, and with A balanced in hold G_mff starts from zero, so neither Sigma's charge nor G_mff's state is its main part. The likely cause is S jumping by about 0.14 V a side when the shunt opens on a full-scale difference, which steps the R_fb current into the hold amplifier's output before its loop responds. It was not traced further.
     - ``settle``: the step settles within the row at every corner, 13.2 to 17.9 ns (CI). Pending row track_edge_kick.
   * - 37
     - The planted fault (shunt gates swapped) was not shown to kill the loop.
     - medium
     - With the gates swapped the shunt loads S in track. On the circuit of commit 5b1455d, before the tie, that took the track loop's crossing from 82 to 18 MHz at tt and the 1 V step to 42.7 ns (schematic, design-time), so the settling row catches it. The fault patches the schematic and the switch's layout script alike, and CI catches it.
     - ``[[fault]]`` tests/faults/shunt_gate_on_trk.patch, fails spec:settle at every corner, 22.7 to 90.4 ns, 65.7 ns at tt (CI).
   * - 38
     - The plan listed the noise row among those that stay met at 319 uV, but its limit is 200 uV.
     - low
     - The noise row stays unmet against 200 uV. 319 uV at ff_hot is only the figure that this change must not worsen.
     - ``noise``: 296.5 uV at ff_hot (CI), out_of_reach in the locked file with its three records.

Review of the hold tie
----------------------

The tie across A's outputs (XMyh, 10 um nfet_01v8_lvt on trkb) was built from runs after the review above. It was
then read by one reviewer who had no part in it, with the requirements, the plan, the delivered netlists and the
kit's model files, and who checked its cases with small ngspice sketches of their own (A alone at 12 corners, the
clock edges with the real shunt, tie and trkb loads at 8 corners, and the settle deck with and without the tie).
No case makes a row fail. The edge order holds at both clock edges at every corner run (the tie conducts 107 to
168 ps after the track switch stops at the sampling edge, and is still closed when the switch starts to conduct
at the track edge), the tie carries no common-mode current, its charge injection lands after the switch opens
(about 0.17 mV on y), and its mismatch cannot reach the offset because it is off in track. The four findings are
rows 39 to 42.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 39
     - The tie's 4 ns gain at ss_hot is mostly the slow undershoot after the ringing dropping just inside the 0.5 mV band, not faster settling. The undershoot peaks at -0.37 mV with the tie (16.41 ns) and -0.59 mV without it (20.54 ns), core extracted, so 0.13 mV more of it, from a redraw or from mismatch, would move the settling figure by 2.5 to 4 ns. At ss transistors with low passives the tie does not help (20.23 against 20.11 ns).
     - medium
     - The ``settle`` bench now prints the tail's peak error from 20 to 30 ns after the track edge, from the row's limit on (tail_peak_mv) beside the band (band_mv), so each run shows how near the figure is to a jump. Where the undershoot comes from was not traced.
     - ``settle`` at every corner in CI: tail_peak_mv and band_mv, -0.23 mV against a 0.51 mV band at ss_hot (CI). Of the crossed corners, ss with low passives comes closest, -0.43 mV against a 0.49 mV band (``make crossed``, commit edf70d9).
   * - 40
     - The plan's range for y's common mode (0.46 to 0.6 V) came from the folded-cascode A. With the delivered diode and cross-coupled loads y sits a pfet's Vsg below vdd, from 0.49 V (sf, -40 C) to 1.07 V (fs, 1.9 V, 125 C), so the tie has the least drive at the hot corners: 87 ohm at sf -40 C, 175 ohm at tt, 433 ohm at ss_hot and 802 to 899 ohm at fs 125 C. A's differential gain in hold is 0.25 to 1.63 against 13 to 21.5 in track, so G_mff rests at about a tenth of full steer at ss_hot and does not clip.
     - low
     - None needed for function. The tie's description here and in the transconductor's comments gives the range as the review measured it. Row 43 widened A's loads to keep y's level, and y at ss_cold and ff_hot is where it was (row 4). The other corners of this range were not run again.
     - Reviewer's sketch of anitrak_gm alone at 12 corners, on the circuit of commit 3a31b80, before row 43. ``settle`` at every corner (CI).
   * - 41
     - The trkb driver's comment gave about 0.3 pF of load. The shunt and tie take 144 to 148 fF of gate charge (the tie 8.9 fF of it), so with the 35 fF wire and the inverter's drains trkb carries about 0.19 pF.
     - low
     - Comment corrected. trkb rises in 128 to 181 ps and falls in 88 to 143 ps (10 to 90 %) over eight corners.
     - Reviewer's sketch of anitrak_clkgen with the real loads at 8 corners, on the circuit of commit 3a31b80. Row 43 left the clock generator, the shunt and the tie unchanged.
   * - 42
     - The hold shunt's own worst corner is slow nfets with fast pfets at -40 C (138 ohm against 118 ohm at ss_cold), which no feedthrough or 9.84375 MHz SFDR run covered.
     - low
     - The corner fs_cold (fs, 1.7 V, -40 C) is added to ``make nyquist``. Its feedthrough is 4.4 to 4.6 dB worse than ss_cold's, as the shunt's resistance predicts, and the 9.84375 MHz tone meets 60 dBc there.
     - ``make nyquist`` on commit edf70d9, corner fs_cold, core extracted: SFDR at 9.84375 MHz 70.1 dBc, feedthrough -50.9 dB at 4.84375 MHz and -50.6 dB at 9.84375 MHz, the worst of any corner run (pending row feedthrough).
   * - 43
     - At ss_cold 150 fixed-seed samples gave an offset sigma of 4.49 mV, because gm_fb times R_fb is highest there.
     - high
     - Pair tails cut to 0.8, A's tail raised to 1.04 mA, pairs 0.62 um long.
     - ``offset_150``: 3.86 mV at ss_cold.
   * - 44
     - Fast transistors with low passives at 1.7 V, 125 C left 48.1 deg in the track loop and 20.00 ns of settling.
     - low
     - The faster local loop of row 43.
     - ``make crossed``, ff_low_hot_passives_low: 51.0 deg, 17.7 ns.

Design review
=============

The table has 44 rows. The plan was reviewed before design work by readers who had no part in it, and a second
review of the plan added two cases later. Rows 1 to 19 come from those reviews. Rows 20 to 33 are cases that the
drawn blocks' own benches, the crossed corners, the model and the review of the first cut found afterwards, and rows
34 to 38 come from the review of the hold-mode isolation plan and rows 39 to 42 from the review of the hold tie, both at the end of this page, where rows 43 and 44 follow them
from the offset and crossed-corner benches. Each row gives the failing
case as it was found, its severity, what the design does about it, and the run of the delivered circuit that covers
it with its figure.

"CI" in a row is the run of ``.ci/run`` on a clean clone of commit 6727501, whose figures are in the README, with
the four drawn blocks extracted and the rest as schematics with junction areas and estimated wire loads, worst over
the five corners unless a corner is named. "Design-time" is a run of ``signoff sim signoff/anitrak.toml BENCH
--corner CORNER`` with the same views on the circuit of commit 48467ff, which equals that of 6727501. A run on any
other circuit names its commit. The delivered circuit (commit 3a31b80) differs from those only in trkb's wire
estimate (35 fF against 20 fF). Its CI run, whose figures are now in the README, gives every worst figure quoted
here from the CI of 6727501 to the same digits, except the 9.84375 MHz stretch row (58.5 against 58.6 dBc), the
typical held-sample error (1.67 against 1.62 mV) and the model row (0.73 against 1.71 dB).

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
     - ``settle``: 16.8 ns worst (ss_cold, CI), X common mode printed, 0.35 to 0.59 V from the track edge on over the corners (design-time). ``power``: 7.82 mW at tt (CI).
   * - 2
     - Settling closed at typical missed at the slow corners.
     - high
     - Closed at every corner in simulation. The second hold amplifier removed the ringing that set the settling time at the hot corners.
     - ``settle`` at every corner: 12.6 to 16.8 ns (CI).
   * - 3
     - Track-loop phase margin fell to about 44 deg at the fast corners.
     - high
     - Local loop and hold amplifier kept several times above the track loop's crossing, and the hold amplifier compensated with a zero near its crossover.
     - ``loop`` and ``loop_schematic``: 51.3 and 53.8 deg worst (ff_hot, CI), track loop crossing 57.9 (ss_hot) to 105.4 MHz (ff_cold) (``loop``, design-time).
   * - 4
     - pfet_01v8 pairs had no operating point at ss_cold.
     - high
     - pfet_01v8_lvt for G_mfb, G_mff and the hold amplifier's input. y comes from diode and cross-coupled regular-vt pfet loads on A rather than a replica and a CMFB, so the headroom above the lvt tails follows process and temperature. In track y sits at 0.52 V (ss_cold) to 1.05 V (ff_hot) (the ``settle`` deck with y saved and averaged over its last 50 ns, design-time).
     - ``startup``: ready within 0.08 us at every corner (CI). ``loop`` at ss_cold: track loop 68.3 deg, loop through C_H 55.9 deg (design-time), the latter the worst corner of its row (CI).
   * - 5
     - Noise margin was about 3%, not 13%.
     - high
     - Not fixed. C_H, the tails and the hold amplifier were tried, then three attempts against a measured budget (doc/noise.rst, doc/attempts/noise_1.rst to noise_3.rst). The row is locked as out of reach and printed as unmet.
     - ``noise``: 243.8 to 321.4 uV against 200 uV (CI). Pending row anitrak:spec:noise.
   * - 6
     - The hold amplifier's 1.3 mA was its floor.
     - medium
     - Class-AB output with lvt devices. The block averages 1.679 mA at tt with the tone, 0.647 mA of it in the input pair's tail (doc/power.rst).
     - ``power``: 7.82 mW at tt (CI), split by block with ``make power-split`` (commit f6d7a57). ``settle``: 16.8 ns worst (CI).
   * - 7
     - G_mfb clipped in every hold of the SFDR tone.
     - medium
     - G_mfb tail raised to 0.8 mA (0.4 mA a side, the input current of a 24 ns hold at full scale) and G_mff to 1.2 mA, both cut to 0.8 of that by row 43. That moved the knee only, and the hold shunt and tie (rows 34 and 35) took the hold current off G_mfb, which now moves 23 uA of its tail in a hold with 1 V across it at tt (doc/power.rst). Held values are read 1 ns before the next track edge.
     - ``sfdr``: 65.9 dBc worst (ss_cold, CI). ``testmode`` holds a full-scale tone: 0.90 mV worst (ss_hot, CI).
   * - 8
     - The Sigma CMFB load changes 25 times between track and hold.
     - medium
     - The dummy node carries a 5.4 pF MOS replica of C_H and 50 kohm to the 0.5 V reference.
     - ``cmfb``: Sigma loop 72.7 deg or more in track and 77.2 deg or more in hold (design-time).
   * - 9
     - The test pin's synchroniser moved the frame by one period, so the 1 us read could fall outside the hold.
     - medium
     - freeze held for 21 periods, a 1.075 us hold in an 85-period frame.
     - ``testmode``: reads at 1 us into each of four long holds, 0.90 mV worst (CI). The sequencer's own bench ``seq`` checks the frame and each long hold: 0 failures in Icarus and in Verilator (CI), with 130 holds checked and the shortest 1075.0 ns (design-time).
   * - 10
     - An asynchronous reset could cut a track pulse short.
     - low
     - freeze is launched and reset only on the falling edge of clk.
     - ``function``: shortest track pulse 25.05 ns over the corners (design-time). ``seq``: no output unknown after reset in Icarus (CI), in 764 checks (design-time).
   * - 11
     - Power had little margin after the fixes.
     - high
     - Power and noise measured together at every step (doc/failures.rst). Power now sits 0.18 mW under the row.
     - ``power``: 7.82 mW at tt (CI), and each block's share from ``make power-split`` (doc/power.rst).
   * - 12
     - The local loop's crossover spread 2.5 to 1 over the corners, and long channels slowed it.
     - medium
     - G_mfb and G_mff at L = 0.5 um, 0.55 um since the offset change (row 28) and 0.62 um since row 43, A at 0.35 um.
     - ``local``: 58.7 deg worst (ff_hot, CI), crossing 203 (ff_hot) to 389 MHz (ss_cold) (design-time).
   * - 13
     - A floating class-AB control does not fit under 1.7 V with a pfet_01v8 output device.
     - medium
     - pfet_01v8_lvt output device.
     - ``sfdr`` at ss_cold, its worst corner: 65.9 dBc (CI). ``function`` at ss_cold: 1.76 mV (design-time).
   * - 14
     - No transistor pair can sense the output common mode, and Sigma had no 0.5 V reference.
     - medium
     - Output CM sensed by res_high_po resistors, Sigma CM by lvt pairs against a 0.5 V divider in anitrak_bias.
     - ``cmfb``: 72.7 deg worst (ff_cold, CI).
   * - 15
     - The test buffer cannot follow 0.65 to 1.15 V with one input pair at ss_cold.
     - medium
     - Complementary lvt input pairs in anitrak_tbuf.
     - ``buffer``: 66.5 deg worst (ff_hot, CI). ``testmode`` at every corner, ss_cold among them: 0.14 to 0.90 mV (CI).
   * - 16
     - The switch's drop at the slew current squeezed the G_mff cascode.
     - low
     - Track switch 30 um at 0.15 um, widened to 40 um once the drawn switch's own bench showed ss_hot worse (row 21).
     - ``settle`` at ss_hot: 16.4 ns (design-time). Row switch_drop: 26.96 mV at ss_hot (CI).
   * - 17
     - The block diagram joined the input to the output.
     - low
     - Diagram redrawn. In anitrak_rnet only R_fb crosses over.
     - Netlist read on commit 48467ff: in anitrak_rnet S+ takes inp and outn and S- takes inn and outp, so only R_fb crosses, and anitrak joins the core's rfp and rfn to outp and outn.
   * - 18
     - No bench measured the hold amplifier's own loop through C_H, which in hold is the only differential loop around it.
     - medium
     - ``loop`` opens the loop at the hold amplifier's inputs with the switch closed and open, and prints the lowest of these and the track loop as pm_deg.
     - ``loop``: through C_H 55.9 deg or more with the switch closed, 78.0 deg or more with it open (CI).
   * - 19
     - A bias holding gm R constant would starve the slew current at ss_cold and break settling.
     - medium
     - Does not apply: the G_mfb and G_mff tails come from the fixed 20 uA reference, not from a resistor-tracking bias.
     - ``settle`` at ss_cold, now the worst corner: 16.8 ns (CI).
   * - 20
     - The block list names a folded-cascode current-summing output, and no fold is left in the circuit.
     - low
     - The currents sum at S and Sigma without a fold. At S, R_in, R_fb, the G_mfb drain and a degenerated nfet sink meet. G_mff drives Sigma through a pfet cascode straight above its nfet sinks. A fold would need sinks of twice the slew current (row 1), and A became a plain pair with diode and cross-coupled loads after its first CMFB oscillated (doc/failures.rst).
     - Netlist read on commit 48467ff: anitrak_gm. ``settle`` and ``power`` as for row 1.
   * - 21
     - The track switch dropped 36.4 mV at ss_hot against the 30 mV that keeps the G_mff cascode saturated. It had been sized at ss_cold.
     - medium
     - Track switches widened from 30 to 40 um.
     - ``signoff/anitrak_switch.toml``, row switch_drop: 26.96 mV at ss_hot on the drawn switch (CI).
   * - 22
     - G_mff's cascode put its source at vref plus a Vsg, 1.18 V at ss_cold, so the G_mff pair had 0.24 V and N fell to 1.18 (1.41 at tt).
     - high
     - The cascode gates take a 0.3 V tap of the reference divider (vcas) in anitrak_bias, filtered by 1.7 pF.
     - ``signoff/anitrak_gm.toml``, row n_ratio: 1.426 worst (ss_cold, CI), 1.426 to 1.474 over the corners (``gm_ratio``, design-time).
   * - 23
     - Crossed corners (process against supply and temperature, passives against transistors) were not run.
     - medium
     - ``make crossed`` runs the short benches at eight crossings with rows of the project's own. It found the hold amplifier change of the third noise attempt short of margin (45.1 deg), which was taken back. On the delivered circuit it misses the track loop (45.2 deg), settling (20.25 ns) and the local loop (49.5 deg) at ss with low passives.
     - ``corners/anitrak_crossed.toml`` on commit 12c066f, whose circuit is the delivered one, results in the README, misses in signoff/pending.
   * - 24
     - The loop bench gave the hold amplifier no differential DC feedback in hold, so its output could sit at a rail and the loop read no gain (seen at ss_cold and fs_hot).
     - medium
     - X takes its DC level through 1 Gohm to its own output and 1 Gohm to 0.1 V, which closes the loop at DC and leaves X at 0.5 V.
     - ``loop``: hold-mode figures at every corner, 78.0 to 101.0 deg (CI).
   * - 25
     - After a clipped hold the output kicks 111 mV the wrong way at the track edge (ss_hot).
     - low
     - Explained, not mended: Sigma sat 0.49 V differential from X in hold, through the steering switches and the dummy, and shared that charge with X when the switch closed. With the hold shunt and tie the kick is still there with another likely cause (row 36). The step settles within the row.
     - ``settle`` at ss_hot: 16.4 ns, kick 104 mV (design-time).
   * - 26
     - X's common mode is 0.42 V at ss_hot and 0.56 V at ff_hot in track, not the 0.5 V of the plan, and dips to 0.32 V during a step.
     - low
     - Explained: it follows vref (5/18 of the supply) less a systematic offset of the Sigma CMFB. A wider CM range only moved every corner up.
     - ``settle`` prints X's common mode at every corner: 0.35 to 0.42 V at ss_hot and 0.48 to 0.58 V at ff_hot from the track edge on (design-time).
   * - 27
     - The test-mode bench took 9.1 minutes a corner, the longest in CI.
     - low
     - Three long holds instead of four for a while (13.2 us in place of 17.4 us). The test-pad row's definition later took held values of -0.5, 0 and +0.5 V, so the bench has four long holds again, 17.2 us a corner, with a 500 ps step limit.
     - ``testmode``: 0.90 mV worst (ss_hot, CI). The bench's own time per corner was not measured in that run (README).
   * - 28
     - The offset row had been met by a favourable draw. Its per-device budget is 4.7 mV, from the pfet_01v8_lvt pairs G_mfb and G_mff and A's lvt input pair.
     - high
     - A's pair regular-vt at the same size, G_mfb and G_mff 0.55 um long, A's tail 0.64 mA. Larger devices on S or y were tried and cost the local loop too much. Row 43 changed the sizes again.
     - ``offset_schematic``: 3.35 mV with CI's seed (CI), 3.67 mV with ``--seed 2`` (design-time, commit c0f4203), budget 3.71 mV (doc/offset.rst, pending row offset_margin). ``loop`` at ff_hot: 51.3 deg (CI).
   * - 29
     - The extracted transconductor had one device per finger and made the whole-circuit benches five times slower.
     - medium
     - ``make layout`` extracts the transconductor and the switch again with their parallel fingers merged (layout/merge_fingers.py, with tests), and the whole-circuit benches take that netlist.
     - ``loop`` at tt: 61.41 deg on the merged and on the per-finger netlist, and ``settle`` at tt 15.13 ns on both, in 41 s against 147 s of wall time (design-time, with a copy of the configuration pointed at Magic's per-finger netlists). CI time in the README.
   * - 30
     - The model's hold error is fitted at the corner that it is compared at, and a form chosen with that comparison in view can match it by chance.
     - medium
     - The comparison at three more frequencies by transistors (``make records``) and at ss_hot and ff_hot is recorded. Before the hold shunt the model was within 1.4 dB where G_mfb ran out of current at tt, but 5 to 10 dB too good below the knee and at the hot corners. With the shunt there is no knee, and the model's lag and residue are fitted from a step deck of their own (doc/failures.rst).
     - ``model``: model_sfdr 1.71 dB at tt (CI). At ss_hot 3.97 dB (design-time, commit d55f612, pending row model_corners). ``make records`` was not run on this circuit.
   * - 31
     - The kit has no sky130_fd_sc_hd view at 125 C, so the sequencer's slow corner cannot be the analog ss_hot corner.
     - low
     - The flow times the slow corner with the ss view at 100 C and 1.60 V, below the 1.7 V supply, and the setup slack there is 17.5 ns of a 50 ns period.
     - ``flow``: 17.54 and 0.52 ns at the slow corner, 18.96 and 0.12 ns at the fast one, no route violation (CI).
   * - 32
     - A model that a bench uses without a parameter file runs on its defaults, and a placeholder default (a 60 ns pad) made the sequencer's bench fail the pad check.
     - medium
     - The defaults are the model bench's tt figures, copied from its parameter file.
     - ``seq``: 0 failures in Icarus and Verilator (CI), the pad within 0.034 mV of the held output at each of 128 reads (design-time).
   * - 33
     - The model's edge detection never woke under Verilator, so the two simulators disagreed by 1.1 ns on the sampling instant.
     - medium
     - One edge-triggered process on clk and freeze posts the phase and its time, and the stepping process acts only on what was posted (a level-sensitive first fix still left 1 ns between the simulators).
     - ``tests/test_model_sv.py`` runs a probe of three clock edges in both simulators and requires the switch 0.98 ns after each (it fails on the level-sensitive fix). It passes on commit 48467ff (``python3 -m pytest tests/test_model_sv.py``, design-time). ``seq`` gives the record's delay as 1.090 ns in Icarus and 1.092 ns in Verilator (design-time).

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
     - The shunt is four times wider and nfet only: 19.9 ohm at tt, 107.5 ohm at ss_cold and 13.1 ohm at ff_hot (``switch_ron``, schematic). ss_cold still misses 100 ohm, and the feedthrough row below shows it.
     - ``switch_ron`` on the drawn switch: shunt 19.9 ohm at tt, 113.0 ohm at ss_cold and 13.0 ohm at ff_hot (``signoff/anitrak_switch.toml``, extracted, design-time). ``make nyquist``: feedthrough at every corner (commit c0f4203).
   * - 35
     - The local loop gives S 22 to 35 mS of differential conductance against the plan's shunt's 6 to 30 mS, so in hold G_mfb still clips and A still saturates, and the SFDR gain at ss_cold would be about 11 dB.
     - high
     - The wider shunt gives 100 mS at tt and 19 mS at ss_cold. A still saturated on what was left across S, and with the core extracted leaving that state cost the 1 V step 4.3 ns at ss_hot (20.36 ns against 16.02 ns without the shunt). A 10 um lvt nfet now ties A's outputs in hold from the same trkb, so G_mfb and G_mff rest balanced through the hold and never clip. The tie gives up the local loop's help in hold, so feedthrough at ss_cold is -55.1 dB with it against -61.7 dB without (design-time runs, doc/failures.rst). The smaller G_mfb tail that the plan offered was dropped.
     - ``settle`` at every corner: 12.6 to 16.8 ns (CI). ``make nyquist``: SFDR and feedthrough at every corner (commit c0f4203, datasheet).
   * - 36
     - The plan claimed that the wrong-way kick at the track edge goes, but the shunt does not change the sign or the saturation of A in hold.
     - medium
     - Measured, and not fixed. With the shunt and the tie the kick is 104 mV at ss_hot and 95 to 102 mV at the other corners (design-time) against 111 mV before. A 100 ohm dummy and 40 um steering switches left it unchanged, and with A balanced in hold G_mff starts from zero, so neither Sigma's charge nor G_mff's state is its main part. The likely cause is S jumping by about 0.14 V a side when the shunt opens on a full-scale difference, which steps the R_fb current into the hold amplifier's output before its loop responds. It was not traced further.
     - ``settle``: the step settles within the row at every corner, 12.6 to 16.8 ns (CI). Pending row track_edge_kick.
   * - 37
     - The planted fault (shunt gates swapped) was not shown to kill the loop.
     - medium
     - With the gates swapped the shunt loads S in track, the track loop's crossing falls from 82 to 18 MHz at tt and the 1 V step takes 42.7 ns (schematic, design-time run) and 47.3 ns with the core extracted, so the settling row catches it. The fault patches the schematic and the switch's layout script alike, and CI caught it (run of commit 6727501).
     - ``[[fault]]`` tests/faults/shunt_gate_on_trk.patch, fails spec:settle (CI).
   * - 38
     - The plan listed the noise row among those that stay met at 319 uV, but its limit is 200 uV.
     - low
     - The noise row stays unmet against 200 uV. 319 uV at ff_hot is only the figure that this change must not worsen.
     - ``noise``: 321.4 uV at ff_hot (CI), out_of_reach in the locked file with its three records.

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
     - ``settle`` at every corner in CI: tail_peak_mv and band_mv, -0.33 mV against a 0.51 mV band at ss_hot (CI of commit 3a31b80).
   * - 40
     - The plan's range for y's common mode (0.46 to 0.6 V) came from the folded-cascode A. With the delivered diode and cross-coupled loads y sits a pfet's Vsg below vdd, from 0.49 V (sf, -40 C) to 1.07 V (fs, 1.9 V, 125 C), so the tie has the least drive at the hot corners: 87 ohm at sf -40 C, 175 ohm at tt, 433 ohm at ss_hot and 802 to 899 ohm at fs 125 C. A's differential gain in hold is 0.25 to 1.63 against 13 to 21.5 in track, so G_mff rests at about a tenth of full steer at ss_hot and does not clip.
     - low
     - None needed for function. The tie's description here and in the transconductor's comments gives the delivered range.
     - Reviewer's sketch of anitrak_gm alone at 12 corners. ``settle`` at every corner.
   * - 41
     - The trkb driver's comment gave about 0.3 pF of load. The shunt and tie take 144 to 148 fF of gate charge (the tie 8.9 fF of it), so with the 35 fF wire and the inverter's drains trkb carries about 0.19 pF.
     - low
     - Comment corrected. trkb rises in 128 to 181 ps and falls in 88 to 143 ps (10 to 90 %) over eight corners.
     - Reviewer's sketch of anitrak_clkgen with the real loads at 8 corners.
   * - 42
     - The hold shunt's own worst corner is slow nfets with fast pfets at -40 C (138 ohm against 118 ohm at ss_cold), which no feedthrough or 9.84375 MHz SFDR run covered.
     - low
     - The corner fs_cold (fs, 1.7 V, -40 C) is added to ``make nyquist``. Its feedthrough is 4.4 dB worse than ss_cold's, as the shunt's resistance predicts, and the 9.84375 MHz tone meets 60 dBc there.
     - ``signoff sim corners/anitrak_nyquist.toml sfdr_high feedthrough --corner fs_cold`` (design-time, commit cb368d9, core extracted): SFDR at 9.84375 MHz 70.0 dBc, feedthrough -51.0 dB at 4.84375 MHz and -50.7 dB at 9.84375 MHz, the worst of any corner run (pending row feedthrough).
   * - 43
     - At ss_cold 150 fixed-seed samples gave an offset sigma of 4.49 mV, because gm_fb times R_fb is highest there.
     - high
     - Pair tails cut to 0.8, A's tail raised to 1.04 mA, pairs 0.62 um long.
     - ``offset_150``: 3.78 mV at ss_cold.
   * - 44
     - Fast transistors with low passives at 1.7 V, 125 C left 48.1 deg in the track loop and 20.00 ns of settling.
     - low
     - The faster local loop of row 43.
     - ``make crossed``, ff_low_hot_passives_low: 51.0 deg, 17.7 ns.

# anitrak

anitrak is a differential closed-loop track-and-hold for the IF chain of an automotive FMCW radar receiver, in
SKY130. It samples at 20 MS/s from a 1.7 to 1.9 V supply between -40 and 125 C, and it has a production test mode
in which a slow tester reads every 64th sample at a pad. The loop follows the feedforward transconductor of
*Adaptive, Wideband Analog-to-Digital Conversion for Convergent Communication Systems* (R. Batten, 2008),
Chapter 2, sections 2.3 and 2.4, rebuilt in CMOS: res_high_po resistors turn the input and the output into
currents at a summing node S, a local loop (error amplifier A and feedback pair G_mfb) holds S still, and a
replica pair G_mff 1.5 times larger pushes the same current through an nfet switch into the hold integrator.
The currents sum at S and at Σ without a fold: at S the resistors, the G_mfb drain and a degenerated nfet sink
meet, and G_mff drives Σ through a pfet cascode straight above its nfet sinks. A folded output would need sinks of
twice the slew current, which the 8 mW power row does not allow.

In hold a shunt of lvt nfets ties S+ to S-, closed by a late phase trkb only while the track switch is open, and a
small lvt nfet on the same phase ties A's outputs together. The input keeps driving S through R_in while the output
stands still, and without the shunt the difference current outran G_mfb's tail, moved S and pulled the held output
through R_fb. With S held, the R_fb current is set by the held output alone, and the input sees the same 880 Ω
differential load in hold as in track. With A's outputs tied, G_mfb and G_mff rest balanced through the hold, and
each track phase starts from rest.

The core (anitrak_rnet, anitrak_gm, anitrak_switch and anitrak_hcap) is drawn in Magic from the kit's generated
devices by one short Tcl script per block under `layout/`: common-centroid hold capacitors with a ring of dummies,
interdigitated resistors with dummies at the ends, and in the transconductor an A B B A input pair, G_mfb
common-centroid within one row with G_mff (whose three units a side sit half a unit off centre), and tails by
finger count. Every
whole-circuit row is judged with those four blocks extracted (capacitance only), and each drawn block also has a
configuration of its own with DRC, LVS and one row on the block alone.

```
 inp ─50Ω─ R_in+ ─┐                        ┌─ G_mfb ─► S±   (local loop)
 outn ───── R_fb+ ─┴─ S+ ─┬─┐               │
                          │ ├─ A ─── y± ────┤
 inn ─50Ω─ R_in− ─┐   SH ─┤ │               │
 outp ───── R_fb− ─┴─ S− ─┴─┘               └─ G_mff (1.5×) ─ Σ± ─┬─ SW (trk) ─ X± ─ hold amp ─ outp/outn (1 pF each)
                  (trkb)                                         └─ SD (hld) ─ dummy     C_H from X+ to outp, X− to outn
 outp/outn ─ test mux (tst) ─ test buffer ×2 ─ padp/padn (15 pF each)
 clk ─ clkgen (clk AND NOT freeze, phases trk/hld, trkb one gate after trk)      anitrak_seq (SystemVerilog): freeze, tst
```

## Results

The extracted column comes from a run of `.ci/run` on a clean clone of commit 2a3f226 with an empty HOME (8 cores,
1484 s), in which the four drawn blocks are extracted flat (capacitance only) and the bias, hold amplifier, clock
generator, test mux and test buffers are schematics with junction areas and estimated wire loads. The offset rows
and the second track-loop row run every block on its schematic, as their definitions ask. The offset rows' figures
are design-time runs on commit b9f5fb2, whose benches refer the offset to the pins (the CI run read it at the
output, 3.39 and 3.78 mV at ss_cold). The schematic column is the same benches with every block on its schematic
(design-time run of `signoff sim signoff/anitrak.toml sfdr sfdr_high noise settle loop local cmfb buffer testmode
power function startup --schematic --samples 0` on commit 2a3f226). The commits after 2a3f226 change documents,
pending rows, the comment lines of a planted fault's patch and the model's default parameters, which now are the tt
values that this run's model bench fitted. A second run of `.ci/run` on a clean clone of commit 888b1d8, which has
all of them but the last README edits, exited 0 in 1283 s with the same verdicts and the same value of every row at
every corner. Worst is over the five corners (tt 1.8 V 27 C, ss 1.7 V 125 C and -40 C, ff 1.9 V -40 C and 125 C)
unless a row says otherwise.

| Row | Limit | Extracted, worst | Where | Range | Schematic, worst | Where | Status |
|---|---|---|---|---|---|---|---|
| SFDR, 4.84375 MHz, 1 Vpp | at least 60 dBc | 66.1 dBc | ss_cold | 66.1 to 73.3 | 66.6 dBc | ss_cold | met |
| SFDR, 10 mismatch samples | at least 60 dBc | 69.9 dBc | tt | 69.9 to 85.0 | not run | | met |
| SFDR, 9.84375 MHz (stretch) | at least 66 dBc | 58.4 dBc | ss_cold | 58.4 to 71.9 | 58.6 dBc | ss_cold | missed, gates nothing |
| Output noise estimate | at most 200 uV | 296.5 uV | ff_hot | 225.3 to 296.5 | 302.8 uV | ff_hot | missed, out of reach at 8 mW |
| Settling, 1 V step to 0.1% | at most 20 ns | 17.9 ns | ss_hot | 13.2 to 17.9 | 17.9 ns | ss_hot | met |
| Track-loop phase margin | at least 50 deg | 53.7 deg | ff_hot | 53.7 to 63.3 | 54.9 deg | ss_cold | met |
| Track-loop phase margin on the schematic netlists | at least 50 deg | | | | 54.9 deg | ss_cold | met |
| Local loop phase margin | at least 50 deg | 64.0 deg | ff_cold | 64.0 to 71.1 | 66.3 deg | ff_cold | met |
| Worst CMFB phase margin | at least 50 deg | 75.9 deg | ff_cold | 75.9 to 91.0 | 76.5 deg | ff_cold | met |
| Test buffer phase margin | at least 50 deg | 66.5 deg | ff_hot | 66.5 to 78.4 | 66.5 deg | ff_hot | met |
| Hold amplifier loop through C_H, switch closed | at least 50 deg | 56.4 deg | ss_cold | 56.4 to 72.8 | 54.9 deg | ss_cold | met |
| Hold amplifier loop through C_H, switch open | at least 50 deg | 77.9 deg | ss_cold | 77.9 to 101.0 | 78.7 deg | ss_cold | met |
| Start-up after a 1 us ramp | at most 2 us | 0.08 us | ss_cold | 0 to 0.08 | 0.08 us | ss_cold | met |
| Offset, sigma of 30 samples on the schematic | at most 4 mV | | | | 3.46 mV | ss_cold | met, 2.70 to 3.46 |
| Offset, sigma of 150 samples on the schematic (row offset_150) | at most 4 mV | | | | 3.86 mV | ss_cold | met, 2.90 to 3.86 |
| Test pad against the core's held value | at most 2 mV | 0.90 mV | ss_hot | 0.14 to 0.90 | 0.94 mV | ss_hot | met |
| Power, normal mode | at most 8 mW | 7.76 mW | tt only | | 7.75 mW | tt only | met |
| Held-sample error, typical | at most 10 mV | 1.69 mV | tt | | 1.61 mV | tt | met |
| Held-sample error | at most 10 mV | 2.69 mV | ss_hot | 1.41 to 2.69 | 2.67 mV | ss_hot | met |
| Model SFDR against the transistors', tt | at most 3 dB | 1.68 dB | tt only | | not run | | met |
| Sequencer bench failures, Icarus and Verilator | 0 | 0 and 0 | logic | | | | met |
| Sequencer outputs unknown after reset | 0 | 0 | logic | | | | met |
| Sequencer routed: violations, setup and hold slack (slow, fast, 5% derate) | 0, at least 0 ns | 0; 17.54 and 0.52 ns; 18.96 and 0.12 ns | sky130_fd_sc_hd | | | | met |

The verdict of that run was SIGNOFF OPEN for the whole circuit and SIGNOFF PASS for each drawn block, and every
failed item stands in `signoff/pending`. The noise row is locked as out of reach after three recorded attempts
(`doc/attempts/noise_1.rst` to `noise_3.rst`, analysis in `doc/noise.rst`), and signoff prints it as unmet and
recorded as out of reach. Four of the five planted faults are caught, and the bias-mirror fault's second entry,
aimed at the model, is a listed miss (below). The test-pad row compares the pad 1 us after the sampling edge with
the value that the next stage reads 24 ns after it, across held values of -0.5, 0 and +0.5 V with the input at the
far end of the range at the read. The offset row runs its 30 samples at each corner, and the project's own row
offset_150 holds the same figure over 150 samples at the track operating point, because a sigma of 30 samples is
uncertain by about 13% (`doc/offset.rst`). The settle bench also prints the peak of the slow undershoot that
follows the ringing, 20 to 30 ns after the track edge: it is 0.23 mV against the 0.51 mV band at ss_hot.

`doc/datasheet.md` adds what the next stage needs beyond the rows, from `make datasheet` (commit edf70d9, core
extracted): a track-mode bandwidth of 214 MHz at tt and 146 MHz at ss_hot, a full-power bandwidth of 91.0 and 71.3
MHz, THD of -71.7 dBc at tt and -65.7 dBc at ss_cold, SNR and SINAD estimates of 62.9 and 62.4 dB at tt, supply and
common-mode rejection with ten mismatch samples (worst -56.7 and -39.7 dB, both short of the -60 dB aims, in
`signoff/pending`), an input common-mode range of 0.4 to 1.55 V for 60 dBc, and 10.83 mW in test mode.

### First Nyquist zone

`make nyquist` (`corners/anitrak_nyquist.toml`, commit edf70d9, core extracted, 11 minutes on 8 cores) gives, worst
over the five locked corners and fs at 1.7 V and -40 C, the corner at which the hold shunt has least gate drive:

| Tone | SFDR | Where | Range | Feedthrough in a long hold | Where | Range |
|---|---|---|---|---|---|---|
| 2.34375 MHz | 71.9 dBc | ss_cold | 71.9 to 83.1 | | | |
| 4.84375 MHz | 66.1 dBc | ss_cold | 66.1 to 86.8 | -50.9 dB | fs_cold | -71.7 to -50.9 |
| 7.34375 MHz | 62.0 dBc | ss_cold | 62.0 to 80.4 | | | |
| 9.84375 MHz | **58.4 dBc** | ss_cold | 58.4 to 71.9 | -50.6 dB | fs_cold | -71.4 to -50.6 |

The rows of that configuration are the project's own: SFDR of at least 60 dBc at each tone, and the aim of -70 dB
for feedthrough. Before the shunt the tt figures were 81.0, 73.8, 53.2 and 50.1 dBc and -51.5 dB. The misses
(9.84375 MHz at ss_cold, feedthrough at five of the six corners) stand in `signoff/pending`, and the datasheet has
every corner.

`make sfdr-mismatch` runs the SFDR row with the ten fixed-seed mismatch samples at ss_hot and ff_hot, outside CI
(`corners/anitrak_sfdr_mismatch.toml`, commit edf70d9, core extracted, 10 minutes on 8 cores). Every sample meets
60 dBc. The worst sample at ss_hot is sample 8 with 62.3 dBc (65.1 to 79.0 dBc for the others), and at ff_hot it is
sample 8 with 66.8 dBc (68.0 to 71.4 dBc).

Each drawn block is also signed off alone in the same CI run:

| Block | Configuration | DRC, LVS | Row on the block alone | Worst | Area |
|---|---|---|---|---|---|
| anitrak_hcap | `signoff/anitrak_hcap.toml` | clean, match | side-to-side mismatch of C_H, at most 0.5% | 1.7e-14 % (5.11 to 6.43 pF a side) | 23,456 um² |
| anitrak_rnet | `signoff/anitrak_rnet.toml` | clean, match | R_fb/R_in error, at most 0.2% | 1.2e-12 % | 828 um² |
| anitrak_switch | `signoff/anitrak_switch.toml` | clean, match | track switch drop at the slew current, at most 30 mV | 26.96 mV (ss_hot) | 3,967 um² |
| anitrak_gm | `signoff/anitrak_gm.toml` | clean, match | feedforward ratio N, 1.4 to 1.6 | 1.442 (ss_cold) | 22,174 um² |

The capacitor and resistor rows see no mismatch (signoff samples mismatch only where a row asks for it), so they
guard the drawing: a capacitor unit on the wrong side or a resistor bar of the wrong size moves them by far more.
Five faults are planted, each a patch that signoff applies to a copy (`tests/faults/`):

| Fault | Caught by |
|---|---|
| one hold-capacitor unit wired to the other side | LVS in `signoff/anitrak_hcap.toml` |
| the G_mff tail doubled, in schematic and layout alike | the power row (8.67 mW at tt) |
| the transconductor's bias mirror given its neighbour's half-width line, so every tail in anitrak_gm runs at half current | the settling row at every corner (22.7 to 30.0 ns, 26.7 ns at tt) |
| the hold shunt's gates on trk instead of trkb, in schematic and layout alike, so the shunt closes in track | the settling row at every corner (22.7 to 90.4 ns, 65.7 ns at tt) |
| the sequencer's freeze compared with RUN_PERIODS where RUN_PERIODS - 1 is meant, so the 65th sample is held | the sequencer's bench in Icarus |

The bias-mirror fault moved the model before the hold shunt: the model bench extracted a slew rate of 0.18 V/ns
against 0.35 V/ns and a G_mfb knee of 0.19 V against 0.36 V, and the transistors' SFDR at 4.84375 MHz fell to
55.4 dBc, which the model followed within 2.0 dB (design-time run at tt on commit cca6e97). With the shunt and the
tie there is no knee left to move. In the CI run above the fault takes the model's slew rate from 0.259 to 0.172
V/ns and its time constant from 2.14 to 2.34 ns, but the model's own SFDR is 73.9 dBc under the fault (71.7 dBc
intact), so its second entry, aimed at the row model_sfdr_level, is a listed miss in `signoff/pending`.

| Block | Layout |
|---|---|
| anitrak_hcap | ![hold capacitors](layout/anitrak_hcap.png) |
| anitrak_rnet | ![resistor network](layout/anitrak_rnet.png) |
| anitrak_switch | ![switch](layout/anitrak_switch.png) |
| anitrak_gm | ![transconductor](layout/anitrak_gm.png) |

### Crossed corners

`make crossed` runs the short benches at the crossings that the ranges allow, with the core drawn and extracted,
outside CI (`corners/anitrak_crossed.toml`, commit edf70d9, 6.4 minutes on 8 cores). The limits are the
specification's.

| Row | ff 1.7 V 125 C, typical passives | ff 1.7 V 125 C, passives low | ss 1.9 V -40 C | sf -40 C | sf 125 C | fs -40 C | fs 125 C | ss, passives low | ff, passives high |
|---|---|---|---|---|---|---|---|---|---|
| settling (ns) | 19.17 | 17.74 | 13.91 | 14.93 | 17.56 | 15.14 | 19.67 | 17.66 | 15.74 |
| track loop and hold amplifier (deg) | 59.0 | 51.0 | 57.7 | 51.2 | 59.0 | 63.1 | 56.6 | **48.1** | 59.7 |
| local loop (deg) | 71.7 | 62.6 | 63.1 | 66.6 | 69.4 | 66.6 | 71.1 | 55.5 | 58.9 |
| worst CMFB (deg) | 85.2 | 82.3 | 77.3 | 77.1 | 90.4 | 81.4 | 84.3 | 85.5 | 80.8 |
| test buffer (deg) | 72.4 | 64.9 | 74.1 | 72.5 | 71.8 | 72.9 | 71.6 | 63.6 | 85.0 |
| start-up (us) | 0 | 0 | 0 | 0.08 | 0 | 0 | 0 | 0 | 0 |
| held-sample error (mV) | 2.13 | 2.06 | 1.49 | 1.49 | 2.67 | 1.54 | 2.15 | 2.65 | 1.95 |
| noise estimate (uV) | 281 | 303 | 233 | 245 | 294 | 223 | 282 | 328 | 205 |

The sf and fs corners run at 1.7 V, and the passives corners at the supply and temperature of the locked corner of
their process, except the ff corner with low passives, which takes 1.7 V and 125 C. Slow transistors with fast
passives at 1.7 V and 125 C miss the track loop's margin, because the track loop's crossing follows the passives
while the hold amplifier runs on fixed currents and is slowest there. Three attempts on the circuit before commit
8f9e03a, whose transconductor ran other currents, are recorded in `doc/attempts/crossed_margin_1.rst` to
`crossed_margin_3.rst` (a lead resistor in series with C_H, the lead on part of C_H with longer nulling resistors,
and more current in the hold amplifier's output stage). Each lost the hold amplifier's own loop at the crossing or
at ss_cold, or took the power row over 8 mW, so none was kept. The miss stands in `signoff/pending` with the noise
row. At 1.7 V and 125 C the 1 V step settles in 19.2 ns with fast transistors and typical passives and in 19.7 ns
at fs, the least settling margin of any corner, where a slow undershoot after the overshoot of the slew takes the
last 5 ns.

### CI time

The whole of `.ci/run` took 1484 s in the run above, and 1283 s in the second run, on 8 cores with nothing else
running. The first run spent 1158 s on the whole circuit's rows, 268 s on its planted faults, and the rest for the
layouts, the measurement tests and the drawn blocks' own configurations. That is within the 30 minutes that CI aims
at. The longest benches are the SFDR decks (5 corners and 10 mismatch samples), the offset rows (30 transient
samples and 150 operating points at each corner), the test-mode bench (four long holds, 17.2 us a corner), the
model bench at tt and the planted faults, which rerun the settling row at every corner, the sequencer's bench, the
power row and the model bench. The per-bench CPU time was not measured in this run.

## Set-up and use

Two commands do everything on a fresh machine of this kind (ngspice 45, Icarus Verilog 13, Verilator 5, Yosys
with read_slang, OpenROAD with the stock flow scripts in $FLOW_HOME, Magic, Netgen, KLayout and the `signoff`
command come with the machine; Python packages are installed by `.ci/run` from
`requirements.txt`):

    make sim     # the whole track-and-hold at typical, core drawn: function, SFDR, noise, settling and power
    make test    # what CI runs: layouts, measurement tests, signoff run on every configuration, the open items

Both build the layouts first (`make layout`, a few seconds). These targets run outside CI, and the README and
the datasheet quote their last runs:

| Target | What it runs |
|---|---|
| `make crossed` | the short benches at the crossed corners (`corners/anitrak_crossed.toml`) |
| `make nyquist` | SFDR at four tones across the first Nyquist zone and the hold-mode feedthrough, at the locked corners and at fs, 1.7 V, -40 C |
| `make sfdr-mismatch` | the SFDR row with ten fixed-seed mismatch samples at ss_hot and ff_hot |
| `make datasheet` | the datasheet's figures (bandwidth, THD, SNR and SINAD estimates, supply and common-mode rejection, input common-mode range, power in both modes) and their plots |
| `make power-split` | each block's supply current at tt beside the power bench's total |
| `make records` | the model's records and the datasheet's model plots (about 10 minutes) |
| `make layout-png` | the pictures of the drawn blocks |

`signoff` is the project's sign-off command and is needed to run either target. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which `make test` prints. The project writes no checks of its own for what `signoff` judges.

## Repository

| Path | Contents |
|---|---|
| `doc/datasheet.md` | the datasheet, with its plots in `doc/plots/` |
| `model/` | the real-number SystemVerilog model and the script of the records that use it (`make records`) |
| `flow/` | the sequencer's flow script through Yosys and the stock OpenROAD flow on sky130_fd_sc_hd |
| `spice/` | one hand-written subcircuit per block, `anitrak_core` (loops brought out in pairs) and the top level `anitrak` |
| `benches/` | plain ngspice decks of the whole circuit, one per figure, and one deck per drawn block alone; `benches/model/` the model's block runs and its bench, `benches/seq/` the sequencer's self-checking bench and reset test |
| `layout/` | one Magic Tcl script per drawn block with its picture, the extraction script and the finger merge |
| `anitrak_measure/` | coherent FFT, THD, settling, noise integration, loop gain, bandwidth and rejection, in Python |
| `rtl/` | the test-mode sequencer `anitrak_seq` |
| `signoff/` | the locked limits, the whole circuit's configuration, one configuration per drawn block, the pending list |
| `corners/` | configurations of the project's own that CI does not run: crossed corners, first Nyquist zone, SFDR with mismatch at the hot corners, datasheet figures, power split |
| `tests/` | tests of the measurement code, the model's parameter extraction and the finger merge, and the planted faults |
| `doc/` | design review table, failure notes, the noise, offset and power budgets, and in `doc/attempts/` the records of the attempts at rows that stay unmet |

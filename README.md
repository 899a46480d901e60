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

The extracted column comes from the CI run of commit 047179e (`.ci/run` on a clean clone with an empty HOME,
8 cores, 1356 s; the runs of commits f23c5fc and 26d09ca gave the same analog figures), in which the four drawn blocks are extracted (capacitance only) and the bias, hold amplifier,
clock generator, test mux and test buffers are schematics with junction areas and estimated wire loads. The
schematic column is a design-time run of the same commit with every block on its schematic
(`signoff sim signoff/anitrak.toml ... --schematic`), except the locked row on the schematic netlists, which CI
runs itself. Worst is over the five corners (tt 1.8 V 27 C, ss 1.7 V 125 C and -40 C, ff 1.9 V -40 C and 125 C)
unless a row says otherwise.

| Row | Limit | Schematic, worst | Extracted, worst | Where, extracted | Extracted range | Status |
|---|---|---|---|---|---|---|
| SFDR, 4.84375 MHz, 1 Vpp | at least 60 dBc | 64.2 dBc | 64.0 dBc | ff_hot | 64.0 to 73.8 | met |
| SFDR, 10 mismatch samples | at least 60 dBc | not run | 64.4 dBc | tt | 64.4 to 78.4 | met |
| SFDR, 9.84375 MHz (stretch) | at least 66 dBc | 49.9 dBc | 49.3 dBc | ff_hot | 49.3 to 51.7 | missed, gates nothing |
| Output noise estimate | at most 200 uV | 326 uV | 319 uV | ff_hot | 241 to 319 | missed, pending |
| Settling, 1 V step to 0.1% | at most 20 ns | 16.3 ns | 19.1 ns | ss_hot | 12.3 to 19.1 | met |
| Track-loop phase margin | at least 50 deg | 54.0 deg | 51.3 deg | ff_hot | 51.3 to 62.0 | met |
| Track-loop phase margin on the schematic netlists | at least 50 deg | 54.0 deg, in CI | not applicable | ff_hot | 54.0 to 63.9, schematic | met |
| Local loop phase margin | at least 50 deg | 64.1 deg | 61.2 deg | ff_hot | 61.2 to 69.5 | met |
| Worst CMFB phase margin | at least 50 deg | 71.1 deg | 70.6 deg | ff_cold | 70.6 to 90.3 | met |
| Test buffer phase margin | at least 50 deg | 66.5 deg | 66.5 deg | ff_hot | 66.5 to 78.5 | met |
| Hold amplifier loop through C_H, switch closed | at least 50 deg | 54.8 deg | 56.8 deg | ss_cold | 56.8 to 73.2 | met |
| Hold amplifier loop through C_H, switch open | at least 50 deg | 67.9 deg | 67.7 deg | ff_cold | 67.7 to 91.1 | met |
| Start-up after a 1 us ramp | at most 2 us | 0.03 us | 0.08 us | ss_cold | 0 to 0.08 | met |
| Offset, sigma of 30 samples | at most 4 mV | 4.07 mV | 3.29 mV | tt |  | met with the fixed seed, see below |
| Test pad against the core | at most 2 mV | 0.71 mV | 1.54 mV | ss_cold | 0.23 to 1.54 | met |
| Power, normal mode | at most 8 mW | 7.79 mW | 7.80 mW | tt only |  | met |
| Held-sample error, typical | at most 10 mV | 1.61 mV | 1.59 mV | tt |  | met |
| Held-sample error | at most 10 mV | 2.77 mV | 2.77 mV | ss_hot | 1.39 to 2.77 | met |
| Model SFDR against the transistors', tt | at most 3 dB | not run | 0.78 dB | tt only | | met, see below |
| Sequencer bench failures, Icarus and Verilator | 0 | | 0 and 0 | logic | | met |
| Sequencer outputs unknown after reset | 0 | | 0 | logic | | met |
| Sequencer routed: violations, setup and hold slack (slow, fast, 5% derate) | 0, at least 0 ns | | 0; 17.54 and 0.52 ns; 18.96 and 0.12 ns | sky130_fd_sc_hd | | met |

The verdict of that run was SIGNOFF OPEN: every failed item stands in `signoff/pending`. The noise row misses
after three attempts on a measured budget (`doc/noise.rst`). The model, sequencer and flow rows are met in the same
run, with the figures that design-time runs on commits 6282558 (model) and d8b488d (seq, flow) gave. The offset row gave 3.29 mV with the fixed seed in CI and 4.01 mV with a second draw
(`signoff sim signoff/anitrak.toml offset --samples 30 --seed 2 --corner tt`, core extracted, commit 26d09ca,
whose circuit equals that of f23c5fc). Its
per-device budget is 4.18 mV, and the schematic with the fixed seed gives 4.07 mV, so the row is met only by the
fixed draw on the extracted core, and the aim of 3.4 mV is not reached (`doc/failures.rst`, and the row
offset_margin in `signoff/pending`).

Each drawn block is also signed off alone in the same CI run:

| Block | Configuration | DRC, LVS | Row on the block alone | Worst | Area |
|---|---|---|---|---|---|
| anitrak_hcap | `signoff/anitrak_hcap.toml` | clean, match | side-to-side mismatch of C_H, at most 0.5% | 1.7e-14 % (5.11 to 6.43 pF a side) | 23,456 um² |
| anitrak_rnet | `signoff/anitrak_rnet.toml` | clean, match | R_fb/R_in error, at most 0.2% | 1.2e-12 % | 828 um² |
| anitrak_switch | `signoff/anitrak_switch.toml` | clean, match | track switch drop at the slew current, at most 30 mV | 27.0 mV (ss_hot) | 3,352 um² |
| anitrak_gm | `signoff/anitrak_gm.toml` | clean, match | feedforward ratio N, 1.4 to 1.6 | 1.426 (ss_cold) | 19,474 um² |

The capacitor and resistor rows see no mismatch (signoff samples mismatch only where a row asks for it), so they
guard the drawing: a capacitor unit on the wrong side or a resistor bar of the wrong size moves them by far more.
Five faults are planted, each a patch that signoff applies to a copy (`tests/faults/`):

| Fault | Caught by |
|---|---|
| one hold-capacitor unit wired to the other side | LVS in `signoff/anitrak_hcap.toml` |
| the G_mff tail doubled, in schematic and layout alike | the power row |
| the transconductor's bias mirror given its neighbour's half-width line, so every tail in anitrak_gm runs at half current | the settling row (25.7 ns at tt) |
| the hold shunt's gates on trk instead of trkb, in schematic and layout alike, so the shunt closes in track | the settling row (47.3 ns at tt, design-time run with the core extracted) |
| the sequencer's freeze compared with RUN_PERIODS where RUN_PERIODS - 1 is meant, so the 65th sample is held | the sequencer's bench in Icarus |

The bias-mirror fault moved the model before the hold shunt: the model bench extracted a slew rate of 0.18 V/ns
against 0.35 V/ns and a G_mfb knee of 0.19 V against 0.36 V, and the transistors' SFDR at 4.84375 MHz fell to
55.4 dBc, which the model followed within 2.0 dB (design-time run at tt on commit cca6e97). With the shunt and the
tie there is no knee left to move, and the model's own SFDR stays at 73.5 dBc under the fault (71.2 dBc intact), so
its second entry, aimed at the row model_sfdr_level, is a listed miss in `signoff/pending`.

| Block | Layout |
|---|---|
| anitrak_hcap | ![hold capacitors](layout/anitrak_hcap.png) |
| anitrak_rnet | ![resistor network](layout/anitrak_rnet.png) |
| anitrak_switch | ![switch](layout/anitrak_switch.png) |
| anitrak_gm | ![transconductor](layout/anitrak_gm.png) |

### Crossed corners

`make crossed` runs the short benches at the crossings that the ranges allow, with the core drawn and extracted,
outside CI (`corners/anitrak_crossed.toml`, commit 8322f4a, whose circuit equals that of 26d09ca, 7.6 minutes on
8 cores). The limits are the specification's. These figures are of the circuit before the hold shunt and tie, and
`make crossed` was not run again on the delivered circuit.

| Row | ff 1.7 V 125 C | ss 1.9 V -40 C | sf -40 C | sf 125 C | fs -40 C | fs 125 C | ss, passives low | ff, passives high |
|---|---|---|---|---|---|---|---|---|
| settling (ns) | 17.2 | 12.6 | 13.8 | 17.1 | 14.5 | 17.5 | **20.3** | 15.1 |
| track loop and hold amplifier (deg) | 56.9 | 57.9 | 51.3 | 57.1 | 62.0 | 54.3 | **45.2** | 51.8 |
| local loop (deg) | 69.0 | 63.8 | 66.4 | 66.5 | 66.5 | 68.3 | 51.7 | 59.7 |
| worst CMFB (deg) | 86.7 | 70.0 | 70.4 | 87.0 | 78.8 | 85.8 | 87.5 | 74.4 |
| test buffer (deg) | 72.4 | 74.1 | 72.5 | 71.8 | 72.9 | 71.6 | 63.6 | 85.0 |
| start-up (us) | 0 | 0 | 0.075 | 0 | 0 | 0 | 0 | 0 |
| held-sample error (mV) | 2.24 | 1.46 | 1.44 | 2.78 | 1.46 | 2.37 | 2.73 | 1.91 |
| noise estimate (uV) | 300 | 248 | 261 | 315 | 237 | 301 | 356 | 218 |

The sf and fs corners run at 1.7 V, and the passives corners at the supply and temperature of the locked corner
of their process. Slow transistors with fast passives at 1.7 V and 125 C miss the track loop's margin and the
settling row, because the loop is fastest there while the local loop and the hold amplifier are slowest. Both stand
in `signoff/pending` with the noise row.

### CI time

| Bench | Runs | Longest run | CPU time |
|---|---|---|---|
| sfdr (5 corners and 10 mismatch samples) | 15 | 5.2 min | 70 min |
| testmode | 5 | 7.1 min | 34 min |
| sfdr_high | 5 | 5.0 min | 20 min |
| function, startup | 5 each | 2.9 min | 13 and 8 min |
| offset | 30 | 0.3 min | 7 min |
| settle | 5 | 0.5 min | 2 min |
| power, noise, loop, loop_schematic, local, cmfb, buffer | 1 to 5 each | 0.5 min | under 1 min each |
| model (tt: six block runs, two at a time, and the model twice) | 1 | 4.0 min | not measured |
| seq (Icarus, with Verilator beside it) | 1 | 4.5 min | not measured |
| flow (Yosys and the OpenROAD flow on two cores) | 1 | 1.7 min | not measured |
| faults (settle at 5 corners, seq, power) | 3 | 5.3 min in all | not measured |

The whole of `.ci/run` took 1356 s on 8 cores in the run of commit 047179e, within the 30 minutes that CI aims at
(the runs of commits f23c5fc and 26d09ca, before the model, sequencer and flow benches, took 1464 and 1884 s). The test-mode bench now takes three long holds in place of four
(13.2 us in place of 17.4 us), and the whole-circuit benches simulate the transconductor and the switch with their
fingers merged, without which a run of the extracted core took five times as long.

## Set-up and use

Two commands do everything on a fresh machine of this kind (ngspice 45, Icarus Verilog 13, Verilator 5, Yosys
with read_slang, OpenROAD with the stock flow scripts in $FLOW_HOME, Magic, Netgen, KLayout and the `signoff`
command come with the machine; Python packages are installed by `.ci/run` from
`requirements.txt`):

    make sim     # the whole track-and-hold at typical, core drawn: function, SFDR, noise, settling and power
    make test    # what CI runs: layouts, measurement tests, signoff run on every configuration, the open items

Both build the layouts first (`make layout`, a few seconds). `make crossed` runs the crossed corners, `make nyquist` the SFDR at four tones across the first
Nyquist zone and the hold-mode feedthrough at the locked corners,
`make records` runs the model's records and renews the datasheet's plots (about 10 minutes), and `make layout-png`
renews the pictures of the drawn blocks.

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
| `anitrak_measure/` | coherent FFT, settling, noise integration and loop gain, in Python |
| `rtl/` | the test-mode sequencer `anitrak_seq` |
| `signoff/` | the locked limits, the whole circuit's configuration, one configuration per drawn block, the pending list |
| `corners/` | the crossed corners and the first Nyquist zone, configurations of the project's own that CI does not run |
| `tests/` | tests of the measurement code, the model's parameter extraction and the finger merge, and the planted faults |
| `doc/` | design review table, failure notes, and the noise and power budgets |

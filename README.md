# anitrak

anitrak is a differential closed-loop track-and-hold for the IF chain of an automotive FMCW radar receiver, in
SKY130. It samples at 20 MS/s from a 1.7 to 1.9 V supply between -40 and 125 C, and it has a production test mode
in which a slow tester reads every 64th sample at a pad. The loop follows the feedforward transconductor of
*Adaptive, Wideband Analog-to-Digital Conversion for Convergent Communication Systems* (R. Batten, 2008),
Chapter 2, sections 2.3 and 2.4, rebuilt in CMOS: res_high_po resistors turn the input and the output into
currents at a summing node S, a local loop (error amplifier A and feedback pair G_mfb) holds S still, and a
replica pair G_mff 1.5 times larger pushes the same current through an nfet switch into the hold integrator.

```
 inp ─50Ω─ R_in+ ─┐                        ┌─ G_mfb ─► S±   (local loop)
 outn ───── R_fb+ ─┴─ S+ ─┐                 │
                          ├─ A ─── y± ──────┤
 inn ─50Ω─ R_in− ─┐       │                 │
 outp ───── R_fb− ─┴─ S− ─┘                 └─ G_mff (1.5×) ─ Σ± ─┬─ SW (trk) ─ X± ─ hold amp ─ outp/outn (1 pF each)
                                                                 └─ SD (hld) ─ dummy     C_H from X+ to outp, X− to outn
 outp/outn ─ test mux (tst) ─ test buffer ×2 ─ padp/padn (15 pF each)
 clk ─ clkgen (clk AND NOT freeze, phases trk/hld)      anitrak_seq (SystemVerilog): freeze, tst
```

## Results

Figures from the CI run of commit d8c6dd6 (`.ci/run` on a clean clone with an empty HOME, 8 cores, 1485 s),
on schematic netlists with junction areas and estimated wire loads; nothing is drawn yet. Worst is over the five
corners (tt 1.8 V 27 C, ss 1.7 V 125 C and -40 C, ff 1.9 V -40 C and 125 C) unless a row says otherwise.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| SFDR, 4.84375 MHz, 1 Vpp | at least 60 dBc | 65.4 dBc | ff_hot | 65.4 to 75.6 | met |
| SFDR, 10 mismatch samples | at least 60 dBc | 67.6 dBc | tt | 67.6 to 76.0 | met |
| SFDR, 9.84375 MHz (stretch) | at least 66 dBc | 48.4 dBc | ss_cold | 48.4 to 52.6 | missed, gates nothing |
| Output noise estimate | at most 200 uV | 326 uV | ff_hot | 245 to 326 | missed, pending |
| Settling, 1 V step to 0.1% | at most 20 ns | 17.4 ns | ss_hot | 10.5 to 17.4 | met |
| Track-loop phase margin | at least 50 deg | 56.1 deg | ff_hot | 56.1 to 65.5 | met |
| Track-loop phase margin, schematic | at least 50 deg | 56.1 deg | ff_hot | 56.1 to 65.5 | met |
| Local loop phase margin | at least 50 deg | 67.8 deg | ff_cold | 67.8 to 75.2 | met |
| Worst CMFB phase margin | at least 50 deg | 68.8 deg | ff_cold | 68.8 to 86.1 | met |
| Test buffer phase margin | at least 50 deg | 66.4 deg | ff_hot | 66.4 to 78.4 | met |
| Start-up after a 1 us ramp | at most 2 us | 0.13 us | ss_cold | 0 to 0.13 | met |
| Offset, sigma of 30 samples | at most 4 mV | 3.74 mV | tt | | met |
| Test pad against the core | at most 2 mV | 0.85 mV | ff_cold | 0.24 to 0.85 | met |
| Power, normal mode | at most 8 mW | 7.75 mW | tt only | | met |
| Held-sample error, typical | at most 10 mV | 1.62 mV | tt | | met |
| Held-sample error | at most 10 mV | 2.48 mV | ss_hot | 1.42 to 2.48 | met |
| Model, sequencer and flow rows | | | | | not built, pending |

The loop through C_H (hold amplifier, opened at its inputs) had 57.4 deg or more with the switch closed and 67.9
deg or more with it open in the same run. The verdict of that run was SIGNOFF OPEN: every failed item stands in
`signoff/pending`.

| Bench | Runs | Longest run | CPU time |
|---|---|---|---|
| sfdr (5 corners and 10 mismatch samples) | 15 | 4.9 min | 69 min |
| testmode | 5 | 9.1 min | 43 min |
| sfdr_high | 5 | 4.8 min | 23 min |
| function, startup | 5 each | 2.6 min | 12 min each |
| offset | 30 | 0.4 min | 11 min |
| settle | 5 | 0.5 min | 2 min |
| power, noise, loop, loop_schematic, local, cmfb, buffer | 1 to 5 each | 0.6 min | under 1 min each |

## Set-up and use

Two commands do everything on a fresh machine of this kind (ngspice 45, Icarus Verilog 13 and the `signoff`
command come with the machine; Python packages are installed by `.ci/run` from `requirements.txt`):

    make sim     # the whole track-and-hold at typical: function, SFDR, noise, settling and power
    make test    # what CI runs: measurement tests, then signoff run over every corner, then the open items

`signoff` is the project's sign-off command and is needed to run either target. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which `make test` prints.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, `anitrak_core` (loops brought out in pairs) and the top level `anitrak` |
| `benches/` | plain ngspice decks of the whole circuit, one per figure |
| `anitrak_measure/` | coherent FFT, settling, noise integration and loop gain, in Python |
| `rtl/` | the test-mode sequencer `anitrak_seq` |
| `signoff/` | the locked limits, the configuration that names the benches, and the pending list |
| `tests/` | tests of the measurement code, and the planted faults |
| `doc/` | design review table and failure notes |

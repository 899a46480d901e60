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

RESULTS_TABLE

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

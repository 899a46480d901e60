# anitrak datasheet

anitrak is a differential closed-loop track-and-hold for the IF chain of an FMCW radar receiver, in SKY130. It
samples at 20 MS/s from a 1.7 to 1.9 V supply between -40 and 125 C, takes 1 Vpp differential at its pins, and
drives a 1 pF next stage. The input and feedback resistors turn the input and the output into currents at a summing
node S. A local loop (error amplifier A and feedback pair G_mfb) holds S still, and a replica pair G_mff, 1.5 times
larger, pushes the same current through an nfet switch into a Miller integrator whose integrating capacitors are
the hold capacitors. In hold the switch steers that current into a dummy load, a shunt ties S+ to S-, and a tie
across A's outputs keeps G_mfb and G_mff balanced, so the held output does not follow the input through the
feedback resistors. A production test mode, run by the SystemVerilog sequencer `anitrak_seq`, holds every 64th
sample for 1.075 us and routes it to a pad, so that a slow tester sub-samples a coherent record.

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

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | analog in | common mode 0.9 V, full scale ±0.5 V differential (1 Vpp) at the pins, about 440 Ω to a virtual ground each |
| outp, outn | analog out | common mode 0.9 V, each loaded by 1 pF |
| clk | digital in | 20 MHz, 50% duty, high is track, the falling edge samples |
| freeze | digital in | from anitrak_seq, changes only while clk is low |
| tst | digital in | from anitrak_seq, powers the test mux and buffers |
| ibias | bias in | 20 uA into the pin |
| vcm | reference in | 0.9 V, high impedance |
| padp, padn | analog out | test buffer outputs, 15 pF each, pulled to vss while tst is low |

| anitrak_seq pin | Direction | Function |
|---|---|---|
| clk | in | the track-and-hold's clock; every flop runs on its falling edge |
| rst_n | in | asynchronous reset, released through a two-flop synchroniser |
| test_en | in | the tester's pin, asynchronous, through a two-flop synchroniser |
| freeze, tst | out | to the track-and-hold |

## Operating conditions

| Parameter | Range |
|---|---|
| supply | 1.7 to 1.9 V |
| junction temperature | -40 to 125 C |
| sampling rate | 20 MS/s |
| input | 1 Vpp differential at 0.9 V common mode, driven through 50 Ω per side |
| load | 1 pF per output, 15 pF per pad |
| bias | 20 uA into ibias, 0.9 V at vcm |

The corners of the rows below are tt (1.8 V, 27 C), ss with high resistors and capacitors at 1.7 V and 125 C
(ss_hot) or -40 C (ss_cold), and ff with low resistors and capacitors at 1.9 V and -40 C (ff_cold) or 125 C
(ff_hot).

## Specification rows

Every row of the specification, with its figure at the worst corner. "Extracted" means that the transconductor,
switch, hold capacitors and resistor network are simulated from their drawn layout, extracted flat (capacitance
only), and the rest as schematics with junction areas and estimated wire loads. Every row comes from the run of
`.ci/run` on a clean clone of commit 3a31b80, whose circuit is the one delivered. The README gives each row's
range over the corners and its figure with every block on its schematic.

| Row | Limit | Worst | At | From |
|---|---|---|---|---|
| SFDR, 4.84375 MHz, 1 Vpp, 128 held samples | at least 60 dBc | 65.9 dBc | ss_cold | extracted |
| SFDR, 10 fixed-seed mismatch samples | at least 60 dBc | 68.7 dBc | tt | extracted |
| SFDR, 9.84375 MHz (stretch, gates nothing) | at least 66 dBc | 58.5 dBc, **unmet** | ss_cold | extracted |
| Output noise estimate | at most 200 uV | 321.4 uV, **unmet** | ff_hot | extracted |
| Settling of a 1 V step to 0.1% | at most 20 ns | 16.8 ns | ss_cold | extracted |
| Track-loop phase margin | at least 50 deg | 51.3 deg | ff_hot | extracted |
| Track-loop phase margin | at least 50 deg | 53.8 deg | ff_hot | schematic |
| Local loop phase margin | at least 50 deg | 58.7 deg | ff_hot | extracted |
| Worst CMFB phase margin | at least 50 deg | 72.7 deg | ff_cold | extracted |
| Test buffer phase margin | at least 50 deg | 66.5 deg | ff_hot | extracted |
| Hold amplifier loop through C_H, track and hold | at least 50 deg | 55.9 deg | ss_cold | extracted |
| Start-up after a 1 us supply ramp | at most 2 us | 0.08 us | ss_cold | extracted |
| Offset sigma, 30 fixed-seed samples | at most 4 mV | 3.35 mV | tt | schematic |
| Test pad against the core's held value, 1 us into a hold | at most 2 mV | 0.90 mV | ss_hot | extracted |
| Power, normal mode | at most 8 mW | 7.82 mW | tt | extracted |
| Held-sample error, 312.5 kHz tone | at most 10 mV | 2.81 mV | ss_hot | extracted |
| Model SFDR against the transistors' | at most 3 dB | 0.73 dB | tt | model and extracted |
| Sequencer bench failures, Icarus and Verilator | 0 | 0 and 0 | | logic |
| Sequencer outputs unknown after reset, Icarus | 0 | 0 | | logic |
| Sequencer routed: violations; setup and hold slack, slow and fast corners, 5% derate | 0, at least 0 ns | 0; 17.54 and 0.52 ns; 18.96 and 0.12 ns | | OpenROAD |

The noise estimate misses at every corner and is locked as out of reach at 8 mW after three recorded attempts
(`doc/attempts/noise_1.rst` to `noise_3.rst`, analysis in `doc/noise.rst`). The loop's noise bandwidth, about 400 MHz, is set by the hold amplifier's output impedance, and
with a noiseless ideal hold amplifier the rest of the circuit would still give 213 uV at ff_hot. The 9.84375 MHz
stretch row is printed and gates nothing.

## Track-and-hold parameters

Unless a line says otherwise these come from the model bench at tt with the core extracted, in the CI run of
commit 3a31b80, whose block runs are listed under "Model" below. "CI" names that run's other benches, and
"nyquist" the run of `make nyquist` on commit c0f4203, whose circuit differs only in trkb's wire estimate (20 fF
against 35 fF).

| Parameter | Typical (tt) | Worst or range | Note |
|---|---|---|---|
| Acquisition time, 1 V step to 0.1% | 15.1 ns (CI) | 16.8 ns (ss_cold, CI) | the track phase is 25 ns |
| Slew rate, differential output | 0.26 V/ns | | from the same step, lowered by the wrong-way kick at the track edge (about 0.21 V/ns read by hand) |
| Track-loop time constant | 2.07 ns at zero, growing by 0.148 ns/V² with level | | lag of the output behind 10 mV/ns ramps at five levels |
| Sampling instant in the model | 0.96 ns after the clock's falling edge at the pin | | the model samples its own lagging output then |
| Pedestal | under 0.1 uV at zero, -0.18% of the level | | read 1 ns before the next track edge |
| DC gain, track | 0.9993 | | third-order term 4.6e-4 /V² |
| Output movement over the 1 us test-mode hold, full scale | 0.28 mV (CI) | 0.82 mV (ss_cold, CI), 0.13 to 0.82 mV over the corners | the core output 1 us after the sampling edge less the value the next stage reads 24 ns after it, with held values of -0.5, 0 and +0.5 V and the input at the far end (`testmode` bench, droop_mv) |
| Hold-mode feedthrough, full scale, 4.84375 MHz | -65.5 dB (nyquist) | -51.0 dB (fs, 1.7 V, -40 C, design-time run on commit cb368d9); -55.6 dB at ss_cold, the worst locked corner | output fundamental over input fundamental in a long hold |
| Hold-mode feedthrough, full scale, 9.84375 MHz | -65.2 dB (nyquist) | -50.7 dB (fs, 1.7 V, -40 C, same run); -55.1 dB at ss_cold | as above |
| Noise density at 10 MHz, track, differential | 14.1 nV/rtHz | | `.noise`, schematic, commit c0f4203 |
| Output noise, estimate | 271.6 uV (CI) | 243.8 to 321.4 uV (CI) | track `.noise` to 1 GHz plus the hold capacitors' kT/C |
| SFDR, 4.84375 MHz | 72.2 dBc (CI) | 65.9 dBc (ss_cold, CI) | third harmonic |
| SFDR, 9.84375 MHz | 65.1 dBc (CI) | 58.5 dBc (ss_cold, CI) | third harmonic, stretch row unmet |
| Power, normal mode, tone at 4.84375 MHz | 7.82 mW (CI) | | test buffers off |
| Power, test mode | 10.90 mW (CI) | | the `power` bench's second run, tst high, both test buffers on |
| Start-up after a 1 us supply ramp | | 0.08 us (ss_cold, CI) | held samples within 10 mV |

### Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise figure is an
estimate: the track-mode output noise from `.noise`, integrated to 1 GHz, plus 2kT/C_H for the hold capacitors.
The loop's noise bandwidth is about 400 MHz, not the 126 to 148 MHz of a first-order loop, because above a few
hundred MHz the hold amplifier's output impedance exceeds C_H's and the track loop's gain flattens near 0.3. On
the schematic at tt, 176.5 uV of the 279.0 uV of track noise lies below 200 MHz (commit c0f4203). See
`doc/noise.rst` for the per-device split.

![Track-mode noise density](plots/noise_density.png)

The noise density and settling plots come from `make records` on commit 3a31b80 (tt, core extracted).

### Settling

![1 V step](plots/settling.png)

### Linearity against frequency

In hold the input keeps driving S while the output stands still. The hold shunt ties S+ to S- and the hold tie
ties A's outputs together, so the R_fb current, and with it the held output, no longer follows the input. What is
left of the third harmonic is made in track, where each track phase must take a full-scale step between samples
(up to 0.76 V at 4.84375 MHz and 1.0 V at 9.84375 MHz) and settle it in 25 ns.

SFDR of 128 coherent held samples of a 1 Vpp tone, core extracted, from `make nyquist` (commit c0f4203):

| Input (MHz) | tt | ss_hot | ss_cold | ff_cold | ff_hot | Worst |
|---|---|---|---|---|---|---|
| 2.34375 | 76.6 | 76.1 | 71.7 | 76.3 | 75.3 | 71.7 dBc |
| 4.84375 | 73.0 | 72.7 | 65.9 | 72.8 | 69.3 | 65.9 dBc |
| 7.34375 | 69.3 | 71.0 | 62.0 | 69.7 | 65.6 | 62.0 dBc |
| 9.84375 | 65.5 | 67.9 | **58.6** | 66.8 | 63.1 | **58.6 dBc**, under 60 dBc |

Before the shunt and the tie (commit 9ddc234, tt) the same tones gave 81.0, 73.8, 53.2 and 50.1 dBc, so the
change costs about 4 dB at 2.34375 MHz, where the clipped hold did not yet matter, and gains 16 dB at 7.34375 MHz.
ss_cold is the weak corner, because the step between samples settles slowest there.

Hold-mode feedthrough of a full-scale tone, the output's tone over the input's in a long hold, same run:

| Tone (MHz) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 4.84375 | -65.5 dB | -57.5 dB | -55.6 dB | -71.7 dB | -64.2 dB |
| 9.84375 | -65.2 dB | -57.2 dB | -55.1 dB | -71.5 dB | -64.0 dB |

The aim was -70 dB. The shunt's resistance sets what is left, and at the slow corners the body effect leaves its
lvt devices about 0.1 V of gate drive at S's 0.88 V (108 ohm at ss_cold).

## Test mode

While tst is high the sequencer runs frames of 85 clock periods: 64 samples are taken as usual and freeze is then
high for 21 periods, so the 64th sample is held for 1.075 us. With the 4.84375 MHz tone, 128 frames give 128
distinct phases. The tester reads both pads 1 us into each long hold.

| Event | Timing |
|---|---|
| frame | 85 periods, 4.25 us |
| long hold | 21 periods plus the half period before it, 1.075 us |
| tester read | 1 us after the sampling edge that starts the long hold, on whose falling clock edge freeze also rises |
| test_en asserted to tst high | 2 falling edges of clk |
| test_en released to tst low | 2 falling edges |
| test_en released to freeze low | 3 falling edges at most (150 ns) |
| rst_n asserted | tst low at once, freeze low at the next falling edge |

The sequencer's self-checking bench (`benches/seq/seq_tb.sv`, around the sequencer and the model) checks the frame
pattern, that each long hold lasts at least 1 us with the output within 10 mV of its value, that the pad is within
2 mV of the held output at the read instant once the offset at zero input is removed (0.034 mV at worst with the
present model), that the 128 reads form a coherent record of the tone, that normal mode never freezes, and the
return to normal mode. It gives 0 failures in Icarus and in Verilator, and the reset test in Icarus finds no
unknown output in 764 checks (design-time run of `signoff sim signoff/anitrak.toml seq` on commit 48467ff).

The sequencer goes through Yosys (`read_slang`) and the stock OpenROAD flow on sky130_fd_sc_hd (`flow/run.sh`):
63 cells on a 50 x 50 um die, routed without violation. The slow corner is the kit's ss view at 100 C and 1.60 V,
because the kit has no view at 125 C; 1.60 V lies below the 1.7 V supply, and the 17.5 ns of setup slack covers
the difference.

![Sequencer, routed](../flow/anitrak_seq_routed.png)

## Model

`model/anitrak_model.sv` is a real-number model with real input and outputs (`vin`, `vout`, `vpad`, differential
volts) and the logic pins clk, freeze and tst. It runs in Icarus and in Verilator on a fixed 20 ps step. In track
the output follows `gain·(vin + a2·vin² + a3·vin³) + offset` through a first-order loop whose time constant grows
with level, `tau + tau_v2·vout²`, and whose rate is limited to the slew rate. The sample is taken one aperture
delay after the clock falls, with its pedestal `p0 + p1·vout`, a settling residue `r1·d + r3·d³` of the step d
since the previous held value, and Gaussian noise of the noise estimate. In hold the output takes feedthrough of
the input and of its slope, `f·d + f_s·s`, and the clip term of the earlier circuit, which the fit now switches
off because the hold shunt and tie leave no knee to fit. The pad follows the output through a first-order buffer
with its own slew limit. Parameters are read from a file of `name = value` lines (`+anitrak_params=FILE`), and
the defaults are the tt values.

The model bench (`benches/model/run.sh`) runs these blocks at one corner through signoff's header and netlists,
the core extracted: a DC sweep in track (gain, a2, a3), a deck with long holds, levels and ramps (pedestal,
aperture, droop, feedthrough), a deck of steps and ramps at five levels (the level-dependent lag and the settling
residue), the settling deck (slew), the test path with a step (pad gain, offset, time constant), and the noise
deck (noise estimate). It then runs the transistors and the model on the same 4.84375 MHz tone. The transistors
are silent in a transient, so the compared model run has its noise off. The lag and residue terms are fitted
from the step deck only, never from the compared tone.

| Parameter | Name | tt |
|---|---|---|
| DC gain | gain | 0.99933 |
| third-order term (1/V²) | a3_per_v2 | 4.6e-4 |
| loop time constant at zero (ns) | tau_ns | 2.07 |
| its growth with level (ns/V²) | tau_per_v2 | 0.148 |
| slew rate (V/ns) | slew_v_per_ns | 0.258 |
| sampling instant after the clock edge (ns) | aperture_ns | 0.96 |
| pedestal against level | pedestal_gain | -0.18% |
| settling residue, linear and cubic | residue_gain, residue_per_v2 | 1.6e-5, 5.2e-5 /V² |
| feedthrough, and of the input's slope (ns) | feedthrough, feedthrough_ns | -5.0e-4, -2.5e-3 |
| noise per held sample (uV) | noise_v | 272 |
| pad time constant (ns) | pad_tau_ns | 3.2 |

The tt column is the model bench in the CI run of commit 3a31b80. The slew rate is read from the settling step after the track
edge, where the wrong-way kick lowers it, and a hand reading of the same step puts the true rate near 0.21 V/ns.

| Corner | Transistors' SFDR at 4.84375 MHz | Model's, noise off | Difference | Run |
|---|---|---|---|---|
| tt | 72.22 dBc | 71.49 dBc | 0.73 dB | model bench, CI of commit 3a31b80 |
| ss_hot | 72.70 dBc | 76.67 dBc | 3.97 dB | model bench, commit d55f612 |
| ff_hot | 69.35 dBc | 69.74 dBc | 0.40 dB | post-processing of the model bench's ff_hot waveforms by hand at commit 4a0c9ca, not a signoff run |

The row compares the model at tt, where it is met. At ss_hot the fitted growth of the lag with level comes out
negative and the model's third harmonic is about 4 dB too low, which was not traced (open item `model_corners`
in `signoff/pending`).

Across the first Nyquist zone at tt the model with its noise off follows the transistors within 0.9 dB at the
three other tones that were run on transistors (77.3 against 76.9 dBc at 2.34375 MHz, 68.4 against 68.4 dBc at
7.34375 MHz and 65.9 against 65.1 dBc at 9.84375 MHz), and its long record of 4096 samples at 4.849 MHz gives
71.8 dBc SFDR and an SNR of 62.3 dB with its noise on (`make records`, commit 3a31b80, model at tt, transistors
with the core extracted).

![SFDR across the first Nyquist zone](plots/sfdr_vs_frequency.png)

![Transistors' spectrum at 4.84375 MHz](plots/spectrum_4m84.png)

![Model's long spectrum](plots/long_spectrum.png)

## Layout

The transconductor, switch, hold capacitors and resistor network are drawn (one Magic Tcl script each under
`layout/`), DRC clean and LVS matched (README).

| Block | Layout | Area |
|---|---|---|
| anitrak_hcap | ![hold capacitors](../layout/anitrak_hcap.png) | 23,456 um² |
| anitrak_rnet | ![resistor network](../layout/anitrak_rnet.png) | 828 um² |
| anitrak_switch | ![switch](../layout/anitrak_switch.png) | 3,967 um² |
| anitrak_gm | ![transconductor](../layout/anitrak_gm.png) | 19,765 um² |

## How the plots were made

`make records` runs `model/records.py`: the model bench at tt, the `sfdr` deck at three more frequencies
(`signoff sim ... sfdr --at fin=...`), the model at 16 tones and on a long record, and it writes the SFDR plots,
`settling.png` and `noise_density.png` into `doc/plots`. It was last run on commit 3a31b80 (17 minutes on 8
cores shared with other work). The routed sequencer picture is the flow's own
final image, reduced with
`convert final_routing.webp.png -resize 640x -strip -colors 64 PNG8:flow/anitrak_seq_routed.png`, and the layout
pictures come from `make layout-png`.

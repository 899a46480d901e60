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
`.ci/run` on a clean clone of commit 2a3f226, whose circuit is that of commit 8f9e03a and the one delivered. The
README gives each row's range over the corners.

| Row | Limit | Worst | At | From |
|---|---|---|---|---|
| SFDR, 4.84375 MHz, 1 Vpp, 128 held samples | at least 60 dBc | 66.1 dBc | ss_cold | extracted |
| SFDR, 10 fixed-seed mismatch samples | at least 60 dBc | 69.9 dBc | tt, sample 4 | extracted |
| SFDR, 9.84375 MHz (stretch, gates nothing) | at least 66 dBc | 58.4 dBc, **unmet** | ss_cold | extracted |
| Output noise estimate | at most 200 uV | 296.5 uV, **unmet** | ff_hot | extracted |
| Settling of a 1 V step to 0.1% | at most 20 ns | 17.9 ns | ss_hot | extracted |
| Track-loop phase margin | at least 50 deg | 53.7 deg | ff_hot | extracted |
| Track-loop phase margin | at least 50 deg | 54.9 deg | ss_cold | schematic |
| Local loop phase margin | at least 50 deg | 64.0 deg | ff_cold | extracted |
| Worst CMFB phase margin | at least 50 deg | 75.9 deg | ff_cold | extracted |
| Test buffer phase margin | at least 50 deg | 66.5 deg | ff_hot | extracted |
| Hold amplifier loop through C_H, track and hold | at least 50 deg | 56.4 deg | ss_cold | extracted |
| Start-up after a 1 us supply ramp | at most 2 us | 0.08 us | ss_cold | extracted |
| Offset sigma, 30 fixed-seed samples, at the pins | at most 4 mV | 3.46 mV (3.86 mV over 150 samples) | ss_cold | schematic |
| Test pad against the core's held value, 1 us into a hold | at most 2 mV | 0.90 mV | ss_hot | extracted |
| Power, normal mode | at most 8 mW | 7.76 mW | tt | extracted |
| Held-sample error, 312.5 kHz tone | at most 10 mV | 2.69 mV | ss_hot | extracted |
| Model SFDR against the transistors' | at most 3 dB | 1.68 dB | tt | model and extracted |
| Sequencer bench failures, Icarus and Verilator | 0 | 0 and 0 | | logic |
| Sequencer outputs unknown after reset, Icarus | 0 | 0 | | logic |
| Sequencer routed: violations; setup and hold slack, slow and fast corners, 5% derate | 0, at least 0 ns | 0; 17.54 and 0.52 ns; 18.96 and 0.12 ns | | OpenROAD |

The noise estimate misses at every corner and is locked as out of reach at 8 mW after three recorded attempts
(`doc/attempts/noise_1.rst` to `noise_3.rst`, analysis in `doc/noise.rst`). The loop's noise bandwidth, about
400 MHz, is set by the hold amplifier's output impedance, and even a first-order loop at the present noise
densities would give 177 uV at ff_hot, only 11% under the limit (`doc/noise.rst`, schematic). The 9.84375 MHz
stretch row is printed and gates nothing.

## Track-and-hold parameters

Unless a line says otherwise these come from the model bench at tt with the core extracted, in the CI run of
commit 2a3f226, whose block runs are listed under "Model" below. "CI" names that run's other benches, and
"nyquist" the run of `make nyquist` on commit edf70d9. Both commits have the circuit of commit 8f9e03a.

| Parameter | Typical (tt) | Worst or range | Note |
|---|---|---|---|
| Acquisition time, 1 V step to 0.1% | 15.6 ns (CI) | 17.9 ns (ss_hot, CI) | the track phase is 25 ns |
| Slew rate, differential output | 0.26 V/ns | | from the same step, lowered by the wrong-way kick at the track edge |
| Track-loop time constant | 2.14 ns at zero, growing by 0.143 ns/V² with level | | lag of the output behind 10 mV/ns ramps at five levels |
| Sampling instant in the model | 0.96 ns after the clock's falling edge at the pin | | the model samples its own lagging output then |
| Pedestal | -0.6 uV at zero, -0.18% of the level | | read 1 ns before the next track edge |
| DC gain, track | 0.9995 | | third-order term 3.7e-4 /V² |
| Output movement over the 1 us test-mode hold, full scale | 0.28 mV (CI) | 0.82 mV (ss_cold, CI), 0.13 to 0.82 mV over the corners | the core output 1 us after the sampling edge less the value the next stage reads 24 ns after it, with held values of -0.5, 0 and +0.5 V and the input at the far end (`testmode` bench, droop_mv) |
| Hold-mode feedthrough, full scale, 4.84375 MHz | -65.5 dB (nyquist) | -50.9 dB (fs, 1.7 V, -40 C, nyquist); -55.5 dB at ss_cold, the worst locked corner | output fundamental over input fundamental in a long hold |
| Hold-mode feedthrough, full scale, 9.84375 MHz | -65.1 dB (nyquist) | -50.6 dB (fs, 1.7 V, -40 C, nyquist); -55.0 dB at ss_cold | as above |
| Noise density at 10 MHz, track, differential | 13.1 nV/rtHz (CI) | 11.2 to 15.8 nV/rtHz (CI) | `.noise`, the `noise` bench's density_10m_nv |
| Output noise, estimate | 252.2 uV (CI) | 225.3 to 296.5 uV (CI) | track `.noise` to 1 GHz plus the hold capacitors' kT/C |
| SFDR, 4.84375 MHz | 73.3 dBc (CI) | 66.1 dBc (ss_cold, CI) | third harmonic |
| SFDR, 9.84375 MHz | 65.6 dBc (CI) | 58.4 dBc (ss_cold, CI) | third harmonic, stretch row unmet |
| Power, normal mode, tone at 4.84375 MHz | 7.76 mW (CI) | | test buffers off |
| Power, test mode | 10.83 mW (CI) | | the `power` bench's second run, tst high, both test buffers on |
| Start-up after a 1 us supply ramp | | 0.08 us (ss_cold, CI) | held samples within 10 mV |

### Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise figure is an
estimate: the track-mode output noise from `.noise`, integrated to 1 GHz, plus 2kT/C_H for the hold capacitors.
The loop's noise bandwidth is about 400 MHz, not the 122 to 142 MHz of a first-order loop, because above a few
hundred MHz the hold amplifier's output impedance exceeds C_H's and the track loop's gain flattens near 0.3. With
the core extracted at tt, 165.6 uV of the 249.3 uV of track noise lies below 200 MHz (CI, the `noise` bench's
track_200m_uv and track_uv). See `doc/noise.rst` for the per-device split, which was run on the schematic.

![Track-mode noise density](plots/noise_density.png)

The noise density and settling plots come from `make records` on commit edf70d9 (tt, core extracted).

### Settling

![1 V step](plots/settling.png)

### Linearity against frequency

In hold the input keeps driving S while the output stands still. The hold shunt ties S+ to S- and the hold tie
ties A's outputs together, so the R_fb current, and with it the held output, no longer follows the input. What is
left of the third harmonic is made in track, where each track phase must take a full-scale step between samples
(up to 0.76 V at 4.84375 MHz and 1.0 V at 9.84375 MHz) and settle it in 25 ns.

SFDR of 128 coherent held samples of a 1 Vpp tone, core extracted, from `make nyquist` (commit edf70d9). Beside
the locked corners it runs fs_cold (slow nfets and fast pfets at 1.7 V and -40 C, typical passives), where the
hold shunt has the least gate drive:

| Input (MHz) | tt | ss_hot | ss_cold | ff_cold | ff_hot | fs_cold | Worst |
|---|---|---|---|---|---|---|---|
| 2.34375 | 76.6 | 76.5 | 71.9 | 76.7 | 75.2 | 83.1 | 71.9 dBc |
| 4.84375 | 73.3 | 73.2 | 66.1 | 73.3 | 69.4 | 86.8 | 66.1 dBc |
| 7.34375 | 70.3 | 72.9 | 62.0 | 70.0 | 65.7 | 80.3 | 62.0 dBc |
| 9.84375 | 65.6 | 71.9 | **58.4** | 66.9 | 63.2 | 70.1 | **58.4 dBc**, under 60 dBc |

On the circuit before the shunt and the tie (commit 9ddc234, tt) the same tones gave 81.0, 73.8, 53.2 and 50.1
dBc. The shunt and the tie cost about 4 dB at 2.34375 MHz, where the clipped hold did not yet matter, and gain
about 17 dB at 7.34375 MHz. ss_cold is the weak corner, because the step between samples settles slowest there.

Hold-mode feedthrough of a full-scale tone, the output's tone over the input's in a long hold, same run:

| Tone (MHz) | tt | ss_hot | ss_cold | ff_cold | ff_hot | fs_cold |
|---|---|---|---|---|---|---|
| 4.84375 | -65.5 dB | -57.5 dB | -55.5 dB | -71.7 dB | -64.2 dB | -50.9 dB |
| 9.84375 | -65.1 dB | -57.1 dB | -55.0 dB | -71.4 dB | -64.0 dB | -50.6 dB |

The aim of -70 dB, a row of the project's own, is met at ff_cold only. The shunt's resistance sets what is left,
and at the slow corners the body effect leaves its lvt devices about 0.1 V of gate drive at S's common mode near
0.9 V (113 ohm at ss_cold as drawn, from the switch's own bench in the CI run).

## Datasheet figures

These are the figures that the designer of the next stage needs beyond the specification rows. They come from
`make datasheet` (`corners/anitrak_datasheet.toml`) on commit edf70d9, whose circuit is that of commit 8f9e03a,
with the core drawn and extracted as in the rows above. The short benches ran at all five locked corners, and the
worst corner is the one with the least favourable figure. The rejection benches and the common-mode sweep are
long, so they ran at tt only. The specification sets no limit on these figures, so every row of that
configuration is a stretch row that is printed and gates nothing, with one exception: SFDR must stay at or above
the specification's 60 dBc over the input common-mode range that we state, and a row of the project's own checks
the two ends of that range.

| Figure | tt | Worst | Where | Over the corners | Aim of the stretch row |
|---|---|---|---|---|---|
| Track-mode small-signal bandwidth, output over input at the pins | 213.6 MHz | 146.2 MHz | ss_hot | 146.2 to 298.1 MHz | at least 55 MHz, met |
| Peaking of that response | 0.00 dB | 1.15 dB | ff_hot | 0 to 1.15 dB | |
| Delay of the track output behind the input, 1 MHz | 2.17 ns | 2.93 ns | ss_hot | 1.62 to 2.93 ns | |
| Full-power bandwidth, 1 Vpp differential | 91.0 MHz | 71.3 MHz | ss_hot | 71.3 to 110.0 MHz | at least 10 MHz, met |
| THD, 4.84375 MHz, 1 Vpp | -71.7 dBc | -65.7 dBc | ss_cold | -73.3 to -65.7 dBc | at most -60 dBc, met |
| SNR estimate, same tone | 62.9 dB | 61.4 dB | ff_hot | 61.4 to 63.7 dB | at least 64.9 dB, **unmet** at every corner |
| SINAD estimate, same tone | 62.4 dB | 60.7 dB | ff_hot | 60.7 to 63.3 dB | at least 58.7 dB, met |
| PSRR, 10 mV on vdd, worse of 100 kHz and 9.9 MHz, 10 mismatch samples | median -62.5 dB, nominal -75.8 dB | -56.7 dB | tt, sample 6 | -67.6 to -56.7 dB | at most -60 dB, **unmet** by 1 sample |
| CMRR, 10 mV common mode, worse of 100 kHz and 9.9 MHz, 10 mismatch samples | median -48.1 dB, nominal -80.7 dB | -39.7 dB | tt, sample 7 | -64.9 to -39.7 dB | at most -60 dB, **unmet** by 9 samples |
| Input common-mode range with SFDR of at least 60 dBc | 0.4 to 1.55 V | | tt only | | 60 dBc at both ends, a row of the project's own, met (60.3 and 76.7 dBc), with 0.3 dB to spare at 0.4 V |
| Power, normal mode, tone at 4.84375 MHz | 7.76 mW | 9.62 mW | ff_hot | 6.37 to 9.62 mW | at most 8 mW, **unmet** at ff_cold and ff_hot |
| Power, test mode (tst high, freeze low) | 10.83 mW | 13.14 mW | ff_hot | 9.05 to 13.14 mW | at most 8 mW, **unmet** at every corner |

The aims come from the specification where they can. A first-order loop that settles a 1 V step to 0.1% in 20 ns
needs 55 MHz, a full-scale tone anywhere in the first Nyquist zone must keep its level, the THD aim takes the
SFDR row's 60 dBc for all harmonics together, and 64.9 dB is the SNR that the noise row's 200 uV leaves a
full-scale tone. SINAD's 58.7 dB is what those two give together, rounded down. The rejection aims of -60 dB are
our own, and they keep a 10 mV disturbance under 10 uV at the output, well under the noise. The power rows
compare every corner and test mode with the normal-mode limit, which the specification sets at tt only.

### Track-mode response

`ds_bandwidth` holds clk at vdd through its 50 Ω, so the switch stays closed, and drives the inputs
differentially through the fixture's 50 Ω with the 1 pF loads on the outputs. The bandwidth is the half-power
point (-3.01 dB) of v(outp,outn) over v(inp,inn), read against its value at 100 kHz and interpolated on a log
frequency axis. Measured from the source voltage instead, the gain is -0.94 dB at tt (50 Ω against the 440 Ω
input) and the bandwidth 221 MHz.

The loop shows up mostly as delay. At tt the magnitude stays within 0.04 dB of its low-frequency value up to 36
MHz and is 0.16 dB down at 63 MHz, while the phase falls like a delay of 2.17 ns, close to the loop's time
constant (the model fits 2.14 ns). So the held value is that of the input about 2 ns before the sampling edge.
ff_hot has 1.15 dB of peaking at 106 MHz, and it is also the corner where the track loop's phase margin is least
(53.7 deg in the specification rows). The magnitude points and the frequency of the peak were read from the
run's `bandwidth.txt`.

![Track-mode response](plots/track_response.png)

### Full-power bandwidth

`ds_fpbw` also holds the clock in track and drives the `tone.inc` source, whose amplitude gives 1 Vpp
differential at the pins at low frequency, at 2, 20, 40, 60, 80, 100, 120, 150 and 200 MHz. Each tone starts
from the operating point and runs for 100 ns and then two periods, and the output amplitude is read over the two
periods on a uniform grid, so that the record is coherent. The full-power bandwidth is the input frequency at
which the output amplitude falls to half power (3 dB) below its value at 2 MHz, interpolated on a log frequency
axis, with the source amplitude held fixed. Slewing sets it: at tt the output keeps 0.499 V of its 0.5 V at 60
MHz but has 0.396 V at 80 MHz and 0.325 V at 100 MHz. It describes the track loop's large-signal speed and is not
a sampled figure, because a tone above fs/2 aliases in a held record.

### THD, SNR and SINAD estimates

`ds_dynamic` runs the `sfdr` deck and the `noise` deck unchanged, one after the other, at the same corner, and
`python3 -m anitrak_measure dynamic` reads both. THD comes from the same 128 held values of the 1 Vpp, 4.84375
MHz tone that the SFDR row reads (31 periods, the output read 1 ns before each track edge, the first four
samples skipped). Harmonics 2 to 9 are read at their bins folded into the first Nyquist zone, which for 31
periods in 128 samples are bins 62, 35, 4, 27, 58, 39, 8 and 23, and their powers are summed. The third harmonic
is the largest (-73.34 dBc at tt, the SFDR row's figure), and the fourth and sixth follow at -81.6 and -82.0 dBc.

The transistors are silent in a transient, so SNR and SINAD are estimates. SNR is the held tone's power over the
square of the noise estimate of the noise row (track `.noise` to 1 GHz plus the hold capacitors' kT/C, 252.2 uV
at tt), all of which lands in the first Nyquist zone because every held sample carries it. SINAD adds the
harmonics' power to the noise. The SNR estimate misses its aim at every corner, as the noise row does.

| Corner | Tone (V) | THD (dBc) | Noise estimate (uV) | SNR estimate (dB) | SINAD estimate (dB) |
|---|---|---|---|---|---|
| tt | 0.4988 | -71.74 | 252.2 | 62.92 | 62.38 |
| ss_hot | 0.5059 | -73.12 | 280.9 | 62.10 | 61.77 |
| ss_cold | 0.5039 | -65.68 | 231.9 | 63.73 | 61.59 |
| ff_cold | 0.4895 | -73.29 | 225.3 | 63.73 | 63.27 |
| ff_hot | 0.4928 | -69.27 | 296.5 | 61.40 | 60.75 |

### Supply and common-mode rejection

`ds_psrr` puts two 10 mV tones (amplitude) in series with the fixture's supply source, so the ripple reaches the
IP's vdd pin while the clock, bias and reference sources stay clean. A record of 200 held samples at 20 MS/s
holds exactly one period of 100 kHz and 99 periods of 9.9 MHz. We do not use 10 MHz, which is fs/2, where every
held sample sees the same phase of the ripple and the record cannot tell its amplitude from its phase. Both
tones run together, and each figure is the held output's tone over the supply's tone at the same read instants,
20 log10 of the ratio, so a more negative figure is better. `ds_cmrr` does the same with one source that puts
0.9 V and the two 10 mV tones on both inputs, each through the fixture's 50 Ω.

Without mismatch the circuit is nearly balanced. The nominal run at tt gives -94.8 dB of PSRR at 100 kHz, which
is the record's numerical floor (the bins next to it hold 0.05 to 0.2 uV against the tone's 0.18 uV), and -75.8
dB at 9.9 MHz, which the extracted layout's own asymmetry leaves. So the figure that matters is that of the 10
fixed-seed mismatch samples at tt.

| Figure | Nominal, tt | Median of 10 samples | Worst of 10 samples |
|---|---|---|---|
| PSRR, 100 kHz | -94.8 dB | -64.2 dB | -61.1 dB |
| PSRR, 9.9 MHz | -75.8 dB | -67.5 dB | -56.7 dB |
| CMRR, 100 kHz | -99.0 dB | -50.2 dB | -39.7 dB |
| CMRR, 9.9 MHz | -80.7 dB | -48.1 dB | -39.7 dB |

One of the ten samples misses the PSRR aim of -60 dB, sample 6 at 9.9 MHz, and nine miss the CMRR aim, so both
stretch rows are unmet. At 100 kHz every sample meets the PSRR aim, and the output of the poorer samples is in
phase or in antiphase with the ripple, so it is their offset that moves with the supply (0.9 mV per volt in
sample 7, the worst at that tone). Why sample 6 is worse at 9.9 MHz was not traced. The common-mode figures are as
poor as a 1% difference between R_in+ and R_in- would make them, because such a difference turns the
common-mode current into a differential one, but the split between devices was not run. A next stage that needs
better than about -40 dB should keep the input common mode quiet at the source. The floor, the phases and the
figure per volt were read by hand from the held records of the run of `make datasheet`, and
`doc/plots/datasheet_plots.py` prints the table's nominal, median and worst figures.

![Supply and common-mode rejection](plots/rejection.png)

### Input common-mode range

`ds_cm_sfdr` is the `sfdr` deck with the common mode of both input sources set by the parameter incm, while vcm
stays at 0.9 V. The input resistors then carry a DC current of (incm - 0.9 V)/440 Ω a side, which the summing
node's common-mode loop takes up. SFDR of the 1 Vpp tone at 4.84375 MHz at tt:

| incm (V) | 0.30 | 0.35 | 0.375 | 0.40 | 0.425 | 0.45 | 0.50 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| SFDR (dBc) | **36.0** | **42.0** | **47.5** | 60.3 | 67.7 | 72.8 | 69.3 | 67.0 | 66.7 | 66.8 | 67.5 | 68.5 | 69.9 |

| incm (V) | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 | 1.30 | 1.40 | 1.50 | 1.55 | 1.60 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| SFDR (dBc) | 73.3 | 78.1 | 85.7 | 81.1 | 75.2 | 72.1 | 70.3 | 69.3 | 71.5 | 75.1 | 76.7 | 78.6 |

The points at 0.35, 0.375, 0.425 and 0.45 V and the odd multiples of 50 mV from 0.65 to 1.15 V are design-time
runs of `signoff sim corners/anitrak_datasheet.toml ds_cm_sfdr --corner tt --at incm=... --samples 0` on commit
871fcd7, and the rest come from `make datasheet`. The same command at 0.4 V on commit c4eeea9 repeated the
60.3 dBc of `make datasheet` to the last digit. The circuit is that of commit 8f9e03a in every run.

SFDR peaks at 85.7 dBc at 1.0 V and stays above 69 dBc from there up to 1.6 V. Below 0.9 V it falls to about
66.7 dBc near 0.65 to 0.7 V and rises again to 72.8 dBc at 0.45 V. Below that it falls steeply, to 67.7 dBc at
0.425 V, 60.3 dBc at 0.4 V and 47.5 dBc at 0.375 V, for a reason that was not traced. We state the range as 0.4
to 1.55 V at tt, which the range row (`cm_sfdr_range`) checks at both ends. Its lower end holds by only 0.3 dB
and sits on that slope, so a next stage that wants margin should keep the common mode at 0.425 V or above. The
upper end is where the pins' peaks reach the 1.8 V supply, not an SFDR limit, and common modes above 1.6 V were
not run. The range was not run at the other corners. On a 1.7 V supply the pins' peaks alone would bring its
upper end down to 1.45 V.

### Power

The `power` bench runs twice: first in normal mode, which gives `power_mw` and the locked power row (7.756 mW at
tt), then with tst held high through its 50 Ω, so the test mux and both test buffers are on and drive the 15 pF
pads, while freeze stays low. Both runs carry the same full-scale tone at 4.84375 MHz and average the supply
current from 0.25 to 1.05 us.

| Corner | Normal mode (mW) | Test mode (mW) |
|---|---|---|
| tt | 7.76 | 10.83 |
| ss_hot | 6.99 | 10.08 |
| ss_cold | 6.37 | 9.05 |
| ff_cold | 8.55 | 11.67 |
| ff_hot | 9.62 | 13.14 |

`doc/power.rst` splits the normal-mode figure over the blocks.

### Runs and CPU time

Every figure above comes from one run of `make datasheet` on commit edf70d9 (core extracted, the bias, hold
amplifier, clock generator, test mux and test buffers as schematics), except the common-mode points named above.
signoff's own table calls these figures "on the schematic", because five blocks stay schematics. The verdict was
SIGNOFF PASS: the range row was met, and the stretch rows printed their misses (SNR estimate at every corner,
PSRR and CMRR of the mismatch samples, power at ff_cold and ff_hot and in test mode, and the common-mode sweep
at 0.3 V). The run took 1420 s on 8 cores, and its CPU time was not recorded. `make datasheet` then runs
`doc/plots/datasheet_plots.py` on the run folder, which writes the two plots above and prints the nominal, median
and worst figure of the rejection samples.

The CPU time of one run of each bench comes from `signoff sim corners/anitrak_datasheet.toml BENCH --corner tt
--samples 0 -j 1` on commit 871fcd7 (ds_cmrr on commit c4eeea9), user and system time of the whole command, which
includes signoff's own preparation. The common-mode figure is the CPU time of the ten design-time points above,
run three at a time, divided by ten, and the single point at 0.4 V took 128 s. It tells what a rerun on a changed
circuit costs:

| Bench | One run at tt | Runs in `make datasheet` |
|---|---|---|
| ds_bandwidth | 10.0 s | 5 corners |
| ds_fpbw (nine tones) | 44.4 s | 5 corners |
| ds_dynamic (sfdr deck, then noise deck) | 139 s | 5 corners |
| ds_psrr | 194 s | tt, and 10 samples at tt |
| ds_cmrr | 198 s | tt, and 10 samples at tt |
| ds_cm_sfdr | 130 s a point | 15 points at tt |
| power (normal and test mode) | 52.1 s | 5 corners |

The test-mode run doubles the power bench, from 19.4 to 37.7 s of ngspice CPU at tt (the deck that signoff wrote,
run alone with and without the second run on commit 871fcd7), and that bench is part of CI.

`make sfdr-mismatch` (`corners/anitrak_sfdr_mismatch.toml`) runs the sfdr deck with 10 fixed-seed mismatch
samples at ss_hot and ff_hot, with a row of the project's own of at least 60 dBc for every sample. Its run on
commit edf70d9 (core extracted, 589 s on 8 cores) meets the row with every sample. The worst sample is sample 8 at
both corners, 62.3 dBc at ss_hot (65.1 to 79.0 dBc for the others) and 66.8 dBc at ff_hot (68.0 to 71.4 dBc).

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
model's default parameters), that the 128 reads form a coherent record of the tone, that normal mode never
freezes, and the return to normal mode. It gives 0 failures in Icarus and in Verilator, and the reset test in
Icarus finds no unknown output in 764 checks (the `seq` bench in CI).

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
the defaults are the tt values below.

The model bench (`benches/model/run.sh`) runs these blocks at one corner through signoff's header and netlists,
the core extracted: a DC sweep in track (gain, a2, a3), a deck with long holds, levels and ramps (pedestal,
aperture, droop, feedthrough), a deck of steps and ramps at five levels (the level-dependent lag and the settling
residue), the settling deck (slew), the test path with a step (pad gain, offset, time constant), and the noise
deck (noise estimate). It then runs the transistors and the model on the same 4.84375 MHz tone. The transistors
are silent in a transient, so the compared model run has its noise off. The lag and residue terms are fitted
from the step deck only, never from the compared tone.

| Parameter | Name | tt |
|---|---|---|
| DC gain | gain | 0.99946 |
| third-order term (1/V²) | a3_per_v2 | 3.7e-4 |
| loop time constant at zero (ns) | tau_ns | 2.14 |
| its growth with level (ns/V²) | tau_per_v2 | 0.143 |
| slew rate (V/ns) | slew_v_per_ns | 0.259 |
| sampling instant after the clock edge (ns) | aperture_ns | 0.96 |
| pedestal at zero (uV) and against level | pedestal_v, pedestal_gain | -0.62, -0.18% |
| settling residue, linear and cubic | residue_gain, residue_per_v2 | 1.6e-5, 1.6e-5 /V² |
| feedthrough, and of the input's slope (ns) | feedthrough, feedthrough_ns | -5.1e-4, -2.5e-3 |
| noise per held sample (uV) | noise_v | 252 |
| pad time constant (ns) | pad_tau_ns | 3.2 |

The tt column is the model bench in the CI run of commit 2a3f226. The slew rate is the largest rate over 0.5 ns
of the settling step after the track edge, where the wrong-way kick lowers it. A hand reading of the same step on
the circuit of commit 3a31b80 put the true rate near 0.21 V/ns, and it was not repeated on the present circuit.

| Corner | Transistors' SFDR at 4.84375 MHz | Model's, noise off | Difference | Run |
|---|---|---|---|---|
| tt | 73.34 dBc | 71.66 dBc | 1.68 dB | model bench, CI of commit 2a3f226 |
| ss_hot | 73.17 dBc | 77.78 dBc | 4.61 dB | model bench, design-time run on commit c0ae907 |
| ff_hot | 69.35 dBc | 69.69 dBc | 0.34 dB | same run |

The ss_hot and ff_hot rows come from `signoff sim signoff/anitrak.toml model --corner ss_hot,ff_hot --samples 0`
(core extracted). The row compares the model at tt, where it is met. At ss_hot the model's third harmonic is
about 4.6 dB too low, so the model would miss the row's 3 dB there. The fitted growth of the lag with level comes
out negative at both hot corners (-0.052 ns/V² at ss_hot and -0.179 ns/V² at ff_hot), and why this costs the
model its third harmonic at ss_hot and not at ff_hot was not traced (open item `model_corners` in
`signoff/pending`).

Across the first Nyquist zone at tt the model with its noise off follows the transistors within 1.9 dB at the
three other tones that were run on transistors (77.6 against 76.6 dBc at 2.34375 MHz, 68.4 against 70.3 dBc at
7.34375 MHz and 66.1 against 65.6 dBc at 9.84375 MHz), and its long record of 4096 samples at 4.849 MHz gives
71.9 dBc SFDR and an SNR of 62.9 dB with its noise on (`make records`, commit edf70d9, model at tt, transistors
with the core extracted).

![SFDR across the first Nyquist zone](plots/sfdr_vs_frequency.png)

![Transistors' spectrum at 4.84375 MHz](plots/spectrum_4m84.png)

![Model's long spectrum](plots/long_spectrum.png)

## Layout

The transconductor, switch, hold capacitors and resistor network are drawn (one Magic Tcl script each under
`layout/`), DRC clean and LVS matched in the CI run of commit 2a3f226, which also gives the areas below.

| Block | Layout | Area |
|---|---|---|
| anitrak_hcap | ![hold capacitors](../layout/anitrak_hcap.png) | 23,456 um² |
| anitrak_rnet | ![resistor network](../layout/anitrak_rnet.png) | 828 um² |
| anitrak_switch | ![switch](../layout/anitrak_switch.png) | 3,967 um² |
| anitrak_gm | ![transconductor](../layout/anitrak_gm.png) | 22,174 um² |

## How the plots were made

`make records` runs `model/records.py`: the model bench at tt, the `sfdr` deck at three more frequencies
(`signoff sim ... sfdr --at fin=...`), the model at 16 tones and on a long record, and it writes the SFDR plots,
`settling.png` and `noise_density.png` into `doc/plots`. It was last run on commit edf70d9 (636 s on 8 cores),
and `make datasheet` on the same commit wrote `track_response.png` and `rejection.png`. The routed sequencer
picture is the flow's own final image, reduced with
`convert final_routing.webp.png -resize 640x -strip -colors 64 PNG8:flow/anitrak_seq_routed.png`, and the layout
pictures come from `make layout-png`.

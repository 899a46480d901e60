Crossed-corner margin, attempt 1: a lead resistor in series with C_H
=====================================================================

At slow transistors with low passives (1.7 V, 125 C) the track loop crosses at 94 MHz, where the local loop
(178 MHz) and the hold amplifier (217 MHz) are slowest, and it has 45.2 deg. A resistor R_z in series with each
side's hold capacitor puts a zero at 1/(R_z C_H) into the integrator's transimpedance, and because R_z and C_H
follow the same passive corners as the loop's crossing, the zero keeps its place relative to it. We tried R_z of
res_high_po 5.73 um wide between C_H's output plate and the output, in series with all four units of a side, at
lengths of 0.5, 0.86 and 1.6 um (about 100, 120 and 160 ohm at tt).

The track loop gained 12 to 19 deg at the crossing, but the same resistor with the capacitance at X puts a pole
into the hold amplifier's own loop through C_H, and that loop lost what the track loop gained. At ss_cold, where
the hold amplifier crosses at 460 MHz, it fell to 35.9 deg, and the 1 V step took 1.8 ns longer. Rejected,
because the hold amplifier's loop with the switch closed (a row of the project's own, at least 50 deg) fails at a
locked corner.

Runs: `signoff sim corners/anitrak_crossed.toml loop --corner ss_passives_low` and `signoff sim
signoff/anitrak.toml loop|settle --corner C`, design-time, on a scratch copy of commit 48467ff with R_z added
in anitrak_core. Transconductor, switch and resistor network extracted; in the second and third rows the hold
capacitors are on their schematic, in the first they are extracted.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - Track loop
     - Hold amplifier loop, switch closed
     - 1 V step
   * - delivered, C_H extracted
     - ss, passives low
     - 45.2 deg at 94.0 MHz
     - 50.7 deg
     - 20.25 ns
   * - R_z 100, 120, 160 ohm, C_H extracted
     - ss, passives low
     - 57.5, 59.7, 63.8 deg
     - 40.2, 37.8, 32.8 deg
     -
   * - delivered, C_H schematic (see below)
     - ss, passives low / ss_cold / ss_hot
     - 44.0 / 68.0 / 61.6 deg
     - 51.1 / 56.5 / 73.4 deg
     - 19.88 / 16.29 / 15.92 ns
   * - R_z 100 ohm, C_H schematic
     - ss, passives low / ss_cold / ss_hot / ff_hot
     - 55.8 / 82.7 / 74.9 / 62.3 deg
     - 43.0 / 35.9 / 54.5 / 58.2 deg
     - 16.68 / 18.12 / 14.69 ns / not run

The rows of the delivered circuit with C_H on its schematic come from the same scratch copy with R_z made of 30
bars in parallel (about 3 to 4 ohm), which stands in for a wire.

Crossed-corner margin, attempt 3: more current in the hold amplifier's output stage
====================================================================================

Attempts 1 and 2 moved phase between the track loop and the hold amplifier's loop without making either faster.
The hold amplifier's output devices run at their class-AB quiescent current, which sets g_m2 and so its
non-dominant pole. Here the two 15 uA class-AB bias stacks (XMKN, XMKP) were made 1.25 and 1.5 times wider, which
raises the quiescent current of both output stages by the same factor, alone and together with the 100 ohm R_z of
attempt 1.

Alone, the extra current helps the hold amplifier's loop a great deal (62.8 and 71.5 deg at the crossing) and the
track loop little (46.8 and 48.6 deg), and the power row goes to 8.25 and 8.72 mW at tt against 8 mW. With R_z
the crossing is met (59.0 and 51.9 deg at 1.25 times, settling in 16.80 ns), but the hold amplifier is faster
still at ss_cold, where its loop crosses at 550 to 620 MHz with 39.1 and 42.0 deg. Rejected on the power row, and
with R_z also on the hold amplifier's loop at ss_cold.

The three attempts agree on the cause. The hold amplifier's and the local loop's speed follow the transistors and
temperature at a fixed bias current, while the track loop's crossing follows the passives, so the hold amplifier
crosses at about 1.9 times the frequency at ss_cold that it does at the crossing (406 against 220 MHz). A fix that holds both ends needs a bias for the hold
amplifier whose g_m does not rise at cold, or more current than the power row leaves. Neither was built here.

Runs as in attempt 1 (design-time `signoff sim ... loop|settle|power`, scratch copy of commit 48467ff, hold
capacitors on their schematic, the other drawn blocks extracted). Power is the `power` bench at tt.

.. list-table::
   :header-rows: 1

   * - Circuit
     - ss, passives low: track, hold amplifier
     - ss_cold: track, hold amplifier
     - ff_hot: track, hold amplifier
     - 1 V step: passives low, ss_cold, ss_hot
     - Power at tt
   * - delivered, C_H schematic (see below)
     - 44.0, 51.1 deg
     - 68.0, 56.5 deg
     - 50.2, 71.9 deg
     - 19.88, 16.29, 15.92 ns
     - 7.82 mW
   * - quiescent x1.25
     - 46.8, 62.8 deg
     - 69.7, 63.9 deg
     - 51.5, 80.0 deg
     - not run
     - 8.25 mW
   * - quiescent x1.5
     - 48.6, 71.5 deg
     - 70.8, 67.9 deg
     - 52.5, 86.4 deg
     - not run
     - 8.72 mW
   * - quiescent x1.25, R_z 100 ohm
     - 59.0, 51.9 deg
     - 84.7, 39.1 deg
     - 63.8, 63.6 deg
     - 16.80, 18.16, 16.02 ns
     - not run
   * - quiescent x1.5, R_z 100 ohm
     - 60.9, 58.3 deg
     - 85.9, 42.0 deg
     - 64.8, 67.8 deg
     - not run
     - not run

The rows of the delivered circuit with C_H on its schematic come from the same scratch copy with R_z made of 30
bars in parallel (about 3 to 4 ohm), which stands in for a wire.

Crossed-corner margin, attempt 2: a lead on part of C_H, and the hold amplifier's nulling resistors
====================================================================================================

Attempt 1 showed that R_z in series with the whole of C_H costs the hold amplifier's loop as much as it gives the
track loop, because above 1/(R_z C_X) the feedback from the output to X falls away. Here R_z was put in series
with only part of each side's C_H, so that the other units keep a direct path from the output to X and the zero
is followed by a pole: three of the four units through about 117 ohm (res_high_po 5.73 by 0.8 um), or two of
the four through about 234 ohm. With three units, the hold amplifier's Miller nulling resistors (XRZa and XRZb,
1.41 um wide) were also lengthened from 3.35 um to 4.5, 6 and 8 um, which moves their zero down and gives the
hold amplifier's loop back some phase at the crossing.

At the crossing, three units through R_z with 4.5 to 8 um nulling resistors bring both loops over 50 deg (52.8
and 51.2 deg at 4.5 um, 56.1 and 58.8 deg at 8 um), and the 1 V step settles in 17.33 ns (3.3 ns sooner, at 3.35
um). At ss_cold the hold amplifier crosses at 420 to 540 MHz, and there the same changes take its loop to 30 to
44 deg, and the longer nulling resistors also take its loop with the switch open from 78 to 44 deg. Two units
through R_z leave the crossing short (49.9 and 44.7 deg, 50.7 and 48.5 deg with 4 um nulling resistors) and
ss_cold at 49.1 deg. Rejected: no setting holds both loops at 50 deg at the crossing and at ss_cold.

Runs as in attempt 1 (design-time `signoff sim ... loop|settle`, scratch copy of commit 48467ff, hold capacitors
on their schematic, split in anitrak_core, the other drawn blocks extracted).

.. list-table::
   :header-rows: 1

   * - Circuit
     - ss, passives low: track, hold amplifier
     - ss_cold: track, hold amplifier (switch open)
     - ss_hot
     - ff_hot
   * - 3 of 4 units through 117 ohm
     - 51.5, 45.2 deg; step 17.33 ns
     - 77.4, 43.9 deg (78.4)
     - 70.1, 61.1 deg
     - 57.9, 62.2 deg
   * - same, nulling resistors 4.5 um
     - 52.8, 51.2 deg
     - 77.9, 41.0 deg (66.0)
     - 70.9, 61.4 deg
     - 59.0, 67.8 deg
   * - same, nulling resistors 6 um
     - 54.3, 56.5 deg
     - 78.6, 36.1 deg (54.1)
     - 71.8, 58.6 deg
     - 60.2, 70.7 deg
   * - same, nulling resistors 8 um
     - 56.1, 58.8 deg
     - 79.6, 30.2 deg (44.1)
     - 73.0, 53.6 deg (50.3)
     - 61.7, 68.4 deg
   * - 2 of 4 units through 234 ohm
     - 49.9, 44.7 deg
     - 75.7, 49.1 deg (79.7)
     - not run
     - 56.5, 62.6 deg
   * - same, nulling resistors 4 um
     - 50.7, 48.5 deg
     - 76.0, 48.6 deg (72.4)
     - not run
     - 57.1, 66.5 deg

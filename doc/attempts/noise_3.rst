Noise attempt 3: a wider hold amplifier pair
============================================

On top of attempt 2 we widened the hold amplifier's input pair XM1 and XM2 from 200 to 320 um and lowered its four
nulling resistors from 1.1 to 0.73 kohm (res_high_po 1.41 um wide, 3.35 to 2.2 um long), keeping the 650 uA tail
that attempt 1 had shown settling needs. This went in with commit 1bf0fb7, every block on its schematic, and gave 5
uV less noise at tt and 4 uV less at ff_hot than attempt 2 at the same power. The crossed corners, which came in
with commit 5c6af6b, then showed the hold amplifier's loop through C_H with the switch closed at 45.1 deg at ss
with low passives (1.7 V, 125 C), where the track loop is fastest against a slow hold amplifier, and at 48.6 deg at
sf_cold, against the 50 deg of that configuration's row. The pair and resistors of commit 6e19ac2 gave 54.6 and
55.8 deg there, so commit 5c6af6b took the change back and the attempt was rejected. The crossed runs were
design-time runs made while commit 5c6af6b was prepared. The history does not name their working copy more closely,
nor whether 45.1 and 48.6 deg were read on the schematic or with the drawn blocks extracted (the figures of the
earlier pair are on the schematic). No settling figure of this circuit is recorded.

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 2
     - Attempt 3
     - Run
   * - noise estimate at tt
     - 271.0 uV
     - 265.9 uV (track 263.0 uV, kT/C 38.8 uV)
     - ``signoff sim signoff/anitrak.toml noise --corner tt --schematic``, design-time run on commit 1bf0fb7
   * - noise estimate at ff_hot
     - 318.4 uV
     - 314.5 uV (track 310.9 uV, kT/C 47.6 uV)
     - the same bench at ff_hot
   * - power at tt
     - 7.80 mW
     - 7.80 mW
     - ``power`` at tt, schematic, design-time runs whose commits are not recorded
   * - loop through C_H, switch closed, ss with low passives (the row that decided)
     - 54.6 deg
     - 45.1 deg
     - ``loop`` in ``corners/anitrak_crossed.toml``, design-time runs while commit 5c6af6b was prepared
   * - the same at sf_cold
     - 55.8 deg
     - 48.6 deg
     - as above

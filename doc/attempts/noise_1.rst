Noise attempt 1: a faster hold amplifier
========================================

A per-device split of the ``noise`` bench had put more than half of the noise power above 200 MHz, where the hold
amplifier's own noise reaches the output, so we first made the hold amplifier faster and quieter. Its tail went
from 650 to 750 uA with the first-stage sinks scaled to match, its input pair XM1 and XM2 from 200 to 440 um, and
its four nulling resistors from 1.1 to 0.73 kohm. It was run between commits 6e19ac2 and 1bf0fb7, so on the circuit
of 6e19ac2 with the change in the working copy, every block on its schematic, and it was never committed. It took
26 uV off the noise at tt and 22 uV at ff_hot for 0.04 mW more, but the 1 V step at ss_hot took 24.4 ns against the
20 ns of the settling row, and every tail above 650 uA that was tried gave 19.8 ns or more there. The attempt was
rejected for the settling row. The history does not record which tails between 650 and 750 uA were tried, nor any
figure of this circuit at ss_cold and ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 1
     - Run
   * - noise estimate at tt
     - 278.3 uV
     - 252.6 uV
     - ``signoff sim signoff/anitrak.toml noise --corner tt --schematic``, design-time runs on commit 6e19ac2 and
       on its working copy with the change
   * - noise estimate at ff_hot
     - 326 uV
     - 304.1 uV
     - the same bench at ff_hot. The figure before is that of the CI run of commit d8c6dd6, whose circuit equals
       that of 6e19ac2
   * - power at tt
     - 7.75 mW
     - 7.79 mW
     - ``power`` at tt, schematic. Before: CI run of commit d8c6dd6. Attempt: design-time run on the working copy
   * - settling at ss_hot (the row that decided)
     - 17.4 ns
     - 24.4 ns
     - ``settle`` at ss_hot, schematic. Before: CI run of commit d8c6dd6. Attempt: design-time run on the working
       copy

Noise attempt 2: degenerated S sinks
====================================

The S sinks XMsp and XMsn were then the largest single source of noise in the transconductor (83 uV a side at tt in
a per-device split of the ``noise`` bench on the circuit of commit d8c6dd6), and S sits at 0.88 V, so it has
headroom to spare. We gave each sink about 1.2 kohm of res_high_po in its source (XRsp and XRsn, 0.48 V of the 0.88
V at S at tt) and fed the sinks from a reference of their own (XMb5, XMb6 and XRb6, a 1/20 replica), so their
current stays at half the G_mfb tail. Like attempt 1 it was first run between commits 6e19ac2 and 1bf0fb7, on the
circuit of 6e19ac2 with the change in the working copy, every block on its schematic. The noise fell by 7 to 8 uV
at both corners for 0.05 mW more, settling at ss_hot was 17.1 ns, and the margins did not move, so the attempt was
kept. It went in with commit 1bf0fb7 and is part of the delivered circuit (commit 48467ff). The row stays unmet,
and the last line of the table shows where later changes for other rows left it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 2
     - Run
   * - noise estimate at tt
     - 278.3 uV
     - 271.0 uV
     - ``signoff sim signoff/anitrak.toml noise --corner tt --schematic``, design-time runs on commit 6e19ac2 and
       on its working copy with the change
   * - noise estimate at ff_hot
     - 326 uV
     - 318.4 uV
     - the same bench at ff_hot. The figure before is that of the CI run of commit d8c6dd6, whose circuit equals
       that of 6e19ac2
   * - power at tt
     - 7.75 mW
     - 7.80 mW
     - ``power`` at tt, schematic. Before: CI run of commit d8c6dd6. Attempt: design-time run on the working copy
   * - settling at ss_hot (the row that decided)
     - 17.4 ns
     - 17.1 ns
     - ``settle`` at ss_hot, schematic. Before: CI run of commit d8c6dd6. Attempt: design-time run on the working
       copy
   * - noise estimate of the delivered circuit
     -
     - 271.6 uV at tt, 321.4 uV at ff_hot, 7.82 mW
     - CI run of commit 6727501, core extracted, whose circuit equals that of 48467ff

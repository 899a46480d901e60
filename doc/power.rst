Power budget
============

The power row allows 8 mW at tt in normal mode with the test buffers off. The design takes 7.80 mW, so 0.20 mW
(0.11 mA at 1.8 V) is left, and every change that adds current has to be weighed against it.

The split below comes from the ``power`` bench's deck at tt with the drawn core extracted (the circuit of commit
26d09ca), changed by hand to feed each block's vdd through its own 0 V source and to average each source's current
over the same 0.25 to 1.05 us window as the bench. The 20 uA of ibias comes from the bench's own source and is not
counted, as in the row. With the hold shunt, the tie across A's outputs and the trkb inverter, the row gives 7.82 mW (CI of commit
6727501), 0.02 mW more, and the split below was not run again on that circuit.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Power
     - Where it goes
   * - anitrak_gm
     - 2.570 mA
     - 4.63 mW
     - G_mff tail 1.2 mA (slew), G_mfb tail 0.8 mA (hold-mode input current), A 0.64 mA, Sigma CMFB, references
   * - anitrak_hamp
     - 1.680 mA
     - 3.02 mW
     - input pair tail 0.65 mA, class-AB output stages at their quiescent current, CMFB and bias
   * - anitrak_bias
     - 0.069 mA
     - 0.12 mW
     - mirrors and the reference divider
   * - anitrak_clkgen
     - 0.012 mA
     - 0.02 mW
     - clock buffers and gating at 20 MHz
   * - anitrak_switch, anitrak_tmux, anitrak_tbuf
     - under 0.1 uA
     - none
     - off in normal mode
   * - total
     - 4.331 mA
     - 7.80 mW
     - the bench gives 7.7966 mW

The tails in anitrak_gm are set by rows other than noise: G_mfb must carry the input current of a full-scale tone
through a hold (SFDR), and G_mff the slew current (settling). So the levers that the noise and offset rows asked for
had almost no current to spend: a 750 uA hold amplifier tail (noise attempt 1) and a 0.7 mA tail for A (tried for
the offset) each took the total to 7.8 to 8.0 mW, and A's tail stayed at 0.64 mA, 7.80 mW (doc/failures.rst).

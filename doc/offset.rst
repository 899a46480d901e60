Offset budget
=============

In track the local loop holds the summing node S still, and the track loop settles where the G_mff current
into Sigma is zero. Every threshold mismatch that changes one of those two balances moves the output. A
mismatch in G_mff must be met by a differential voltage on y that cancels it, and G_mfb then drives that
voltage times its own gm into S, where only the feedback resistors can take it. A mismatch in G_mfb drives
its gm times the mismatch into S directly. Either way the output moves by roughly R_fb times gm_fb times the
mismatch, so the two pairs count about equally. A mismatch in A's input pair or loads moves S itself, and S
reaches the output with the noise gain of the resistor network, which is 2.

The pairs' share grows with gm_fb times R_fb, and that product is largest at ss_cold, where the resistors are
high and the cold pfets have their highest mobility. A's share does not change over the corners. So ss_cold is
the corner that sets the row: with 1 mV in series with one G_mfb gate the output moves 0.98 mV there against
0.72 mV at tt.

The offset row asks for a sigma of at most 4 mV over 30 fixed-seed mismatch samples on the schematic, and like
every row of the specification it holds at every corner. A sigma taken from 30 samples is uncertain by about 13%,
so the project's own row ``offset_150`` holds the same figure over 150 samples at each locked corner. Its bench,
``offset_track``, takes one operating point a sample with the clock held high, divides the differential output by
the track gain from the pins and subtracts the pins' own differential voltage, so the figure is the offset at the
pins. That voltage is not zero, because the IP's offset draws a differential current through the sources' 50 ohm
(0.11 mV sigma at ss_cold). The locked row's ``offset`` bench subtracts the pins at each sampling edge from the held
value it reads, and over seeds 1 to 30 the two benches give the same sigma within 0.03 mV at all five corners. The samples come from the kit's own mismatch model, which draws one threshold shift per
MOS instance and one resistance shift per poly bar and per bar head, in netlist order. A device added anywhere in
the netlist therefore redraws every device after it.

Method
------

The budget is a DC operating point in track (clock held high, both inputs at 0.9 V) with the kit's mismatch
switched off and every block on its schematic, as the ``offset_track`` bench simulates it. For each MOS the
threshold is stepped by 1 mV through the ``delvto`` instance parameter, which is where the kit applies its
mismatch draw, so the step is the same as a 1 mV source in series with the gate. Note that ngspice takes an
instance ``delvto`` in place of the model's own, and the kit's corner models carry their process shift there, so
the step is written as the model's value plus 1 mV. Written as 1 mV alone it is harmless at tt and moves the
device by tens of mV at ss_cold. For each res_high_po bar the body is stepped by 1%. Each step gives a
sensitivity of the differential output less the differential voltage at the pins, and the sensitivity times the kit's sigma for that device is its
contribution. The contributions add as a root sum of squares. The bar heads were not stepped. For the S sink
resistors, the only bars that count, the kit's head sigma (2.6%) on a head that is 4% of the bar would add about
0.2 mV in root sum, which moves the totals below by under 0.01 mV.

The kit's sigmas, with W and L in um:

.. list-table::
   :header-rows: 1

   * - Device
     - Sigma
   * - nfet_01v8
     - 3.356 mV um / sqrt(WL), times the kit's size factor (1.14 for A's pair)
   * - nfet_01v8_lvt
     - 5.456 mV um / sqrt(WL)
   * - pfet_01v8
     - 5.856 mV um / sqrt(WL)
   * - pfet_01v8_lvt
     - 10.89 mV um / sqrt(WL)
   * - res_high_po body
     - 2.06% um / sqrt(WL)

The deck steps every MOS and every bar of the whole circuit (193 MOS and 49 bars, 243 operating points, about 2
minutes of one core a corner). Capacitors do not enter a DC run.

Budget
------

The sensitivities below come from the deck on the schematic of the delivered circuit at ss_cold and at tt. Each
pair's figure is the root sum of its two devices, whose sensitivities are equal and opposite.

.. list-table:: Budget, schematic
   :header-rows: 1

   * - Devices
     - Size (um)
     - Sigma, one device
     - Output per unit, ss_cold
     - Pair, ss_cold
     - Pair, tt
   * - G_mfb pair (XMfp, XMfn), pfet_01v8_lvt
     - 80 / 0.62
     - 1.55 mV
     - 0.98 mV/mV
     - 2.15 mV
     - 1.57 mV
   * - G_mff pair (XMzp, XMzn), pfet_01v8_lvt
     - 120 / 0.62
     - 1.26 mV
     - 1.15 mV/mV
     - 2.05 mV
     - 1.56 mV
   * - A's input pair (XMap, XMan), nfet_01v8
     - 150 / 0.35
     - 0.53 mV
     - 2.03 mV/mV
     - 1.52 mV
     - 1.51 mV
   * - A's diode loads (XMdp, XMdn), pfet_01v8
     - 65 / 0.25
     - 1.45 mV
     - 0.69 mV/mV
     - 1.42 mV
     - 1.35 mV
   * - A's cross-coupled pair (XMxp, XMxn), pfet_01v8
     - 52 / 0.25
     - 1.62 mV
     - 0.55 mV/mV
     - 1.27 mV
     - 1.21 mV
   * - Sigma sinks (XMkp, XMkn), nfet_01v8
     - 64 / 2
     - 0.30 mV
     - 0.97 mV/mV
     - 0.41 mV
     - 0.33 mV
   * - everything else (S sinks and their resistors, Sigma CM sinks, cascodes, resistor network, hold amplifier)
     -
     -
     -
     - 0.42 mV
     - 0.39 mV
   * - total
     -
     -
     -
     - 3.88 mV
     - 3.28 mV

The two transconductor pairs give 58% of the variance at ss_cold and 46% at tt. The pfet_01v8_lvt pairs carry
the kit's largest coefficient, and only they reach the output through gm_fb times R_fb.

The samples agree with the budget. Over 150 fixed-seed samples (seeds 1 to 150) at the track operating point
the sigma is:

.. list-table:: ``offset_track``, 150 samples, schematic
   :header-rows: 1

   * - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 3.28 mV
     - 3.26 mV
     - 3.86 mV
     - 3.26 mV
     - 2.90 mV

The locked row's 30 samples of the ``offset`` bench give 2.99, 2.99, 3.46, 2.98 and 2.70 mV at the same corners
with CI's seed, and 3.21 mV at tt with ``--seed 2``. All of these are design-time runs of ``signoff sim
signoff/anitrak.toml offset_track`` (or ``offset_schematic``) ``--corner CORNER`` on commit b9f5fb2, whose
circuit is that of commit 8f9e03a, as is the budget above.

Sizing
------

Two levers set the pairs' share. One is gm_fb, the other is the pairs' area. Both cost the local loop, whose
crossing goes as A's gm times gm_fb over the capacitance on y, and the track loop's margin and the settling time
both need that crossing. The gate area of G_mfb and G_mff is about two thirds of the capacitance on y.

The pairs run in strong inversion, so at a given length their gm goes as the square root of the current, and
their sigma times their gm does not depend on the width. The design therefore takes gm_fb down through the
current. Both pair tails run at 0.8 of their slew sizing (0.64 and 0.96 mA, so N stays 1.5 at equal current
density), and A takes the 0.4 mA that they gave up (1.04 mA), with its loads widened in proportion so that y keeps
its level. A's pair is in weak inversion, so its gm rises nearly with the current. That speed pays for pairs
0.62 um long instead of 0.55 um, which lowers their sigma by 6% and their gm a little further. At tt gm_fb falls
from 2.42 to 2.04 mS a device and A's gm rises from 5.26 to 7.62 mS, and the local loop comes out faster than
before (``doc/failures.rst`` gives the runs). The S and Sigma sinks follow their tails.

Degenerating the pairs with resistors, the other way to lower gm_fb, lowers the local loop's gain at the same
capacitance and costs the settling row on the drawn core (``doc/failures.rst``). The other levers were tried on
scratch copies of the present circuit, core extracted. With the offset read at the output, before the benches
referred it to the pins, where the present sizes give 3.78 mV at ss_cold, a 40% wider A pair gave 3.62 mV but took
4 deg from the local loop and left 50.2 deg in the track loop at ff with low passives, 1.7 V and 125 C, and pairs
0.66 um long gave 3.65 mV and 18.4 ns of settling at that crossing. Neither was kept.

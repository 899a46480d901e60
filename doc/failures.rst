Design failures
===============

Each note gives what failed, why, and what was changed. Figures name the bench and corner that showed them.

Error amplifier output common mode oscillated
---------------------------------------------

The first error amplifier A had pfet current-source loads and a CMFB that sensed y through 50 kohm resistors and
trimmed part of A's tail. The ``cmfb`` bench gave -4 deg at 164 MHz for that loop at tt, and a second version with a
high-impedance CMFB output and a 0.5 pF dominant-pole capacitor gave -55 deg. y is a high-impedance common-mode node
(about 100 kohm and 0.6 pF, a pole near 3 MHz), so the loop had three poles within a decade of each other. In the
transient the common mode of y swung from 0.1 to 1.6 V at about 60 MHz, switched the G_mfb and G_mff tails off on
every cycle, and the ``function`` bench read 42 mV of held error at tt.

Fix: A now has diode-connected pfet_01v8 loads with cross-coupled pfets at 0.8 of their width. The diodes hold y at
vdd less one regular-threshold Vsg, so y needs no CMFB, and the headroom of the lvt tails above the pairs (a regular
Vsg less an lvt Vsg) follows process and temperature. The cross-coupled pair brings the differential gain back to
about 15. The ``function`` bench then read 1.7 mV at tt.

The hold-capacitor node floats in hold
--------------------------------------

X has no DC path in hold, so an operating point taken in hold puts it at 0.1 V through gmin, and the dummy node of the
steering switch floated the same way in track. Benches that started in hold began with a transient far from any
real state, and the first hold after start-up pulled Sigma to 0.2 V.

Fix: every transient bench starts in track, the dummy nodes get 50 kohm each to the 0.5 V reference (light against
the Sigma CM loop), and the AC benches that run in hold give X its DC level through 1 Gohm from the bench, which at
1 kHz is 1/30000 of C_H's admittance.

Mirror ratios off by 10 to 15 percent
-------------------------------------

The first transconductor mirrored its tails and sinks from references with other finger widths and lengths, and ran
the pfet tails with 0.25 V across them. The tails came out 15% low and the S sinks 10% high, S sat 13 mV low, and
the Sigma CMFB sat at the end of its range with Sigma 110 mV under its 0.5 V target (operating point at tt).

Fix: every mirror copies its reference finger for finger, the tails are 1 um long with 0.3 to 0.4 V across them, the
G_mfb cascode at S was dropped to free that headroom, and the Sigma CMFB controls 0.18 mA of each 0.48 mA sink with
twice the sense current. Sigma sits within 3 mV of 0.5 V at tt and within 70 mV at ff_hot.

Error amplifier headroom at ss_cold
-----------------------------------

With 0.5 um diode loads y sat at 0.40 V at ss_cold while A's tail node sat at 0.23 V, which left A's input pair
0.16 V and nearly in triode (operating point, ss_cold). Shortening the loads to 0.25 um lowered their Vsg and put y
at 0.52 V.

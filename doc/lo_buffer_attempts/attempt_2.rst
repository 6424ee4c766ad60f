.. ==============================================================================
.. attempt_2.rst  LO buffer swing, upsizings of the 8 um2 design
.. ==============================================================================

1 Attempt 2: upsizings of the 8 um2 buffer within the supply
============================================================

1.1 Design
----------

The buffer as built drives two C_LO paths of the 8 um2 gate network, about
150 fF with wire. It is the NAND2 of LO and en (PMOS W=6, NMOS W=3.6 in
series), then three inverters of fanout near 2 (PMOS W=12, 26 and 40, NMOS
W=2.4, 4.8 and 12, L=0.15), with L=0.18 headers of four times the PMOS width
on the first and last stages for power-down leakage and 1.8 pF on the last
stage's rail. Four upsizings of this chain were tried.

1.2 Figures
-----------

The figures of the design as built are from ``signoff sim signoff/farlow.toml
conversion --corner ss_cold -j 2 --samples 0`` and ``--corner tt`` at commit
ab792d9, on the schematic with the mixer core extracted. The four upsizings
are recorded in section 2.1 of the design notes, from the conversion bench on
the schematic. They are listed in the following table.

==========================================================  ================  =================
Design                                                      Swing at ss_cold  Added at tt
==========================================================  ================  =================
As built (ab792d9)                                          80.4%             none, 9.73 mA
Output PMOS W=56 with a 320 um header                       80.6%             not recorded
The same with wider first and second stages                 did not settle    not recorded
Output PMOS W=48 with both headers doubled                  75%               0.94 mA
NAND and first stage 1.33 to 1.5 times wider                82.3%             0.40 mA
==========================================================  ================  =================

As built, the buffer swings 105% of vdd at tt (overshoot included) with a gate
edge of 46.9 ps, and draws 6.75 mA at tt and 3.96 mA at ss_cold.

1.3 Analysis
------------

At ss_cold each stage takes 120 to 170 ps a transition against a half period
of 207 ps, because Vtn + |Vtp| exceeds 1.4 V there. A wider output PMOS fixed
the rising edge, but its larger gate slowed the second stage, whose late
rising edge then left the output's low level at 0.26 V. Widening the earlier
stages as well narrowed the pulse that each stage passes on, and the chain
lost the pulse before it settled. The best upsizing reached 82.3% at 0.40 mA
more, which is more than the 0.27 mA left under the supply limit at tt. The
chain needs to be about 1.4 times stronger in every stage, and the buffer
current grows in proportion.

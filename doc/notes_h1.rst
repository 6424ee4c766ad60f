.. ==============================================================================
.. notes_h1.rst  LO buffers and gate drive, results and failures met
.. ==============================================================================

1 LO buffers and gate drive
===========================

Each lo_buffer is a NAND2 of lo and en followed by three inverters with a
fanout near 2.2 and a p/n width ratio near 5. The two stages whose PMOS is off
with en low (the first inverter and the output stage) take their supply
through a static header PMOS of L = 0.18 um and four times their width, gated
by en_b. The output stage (PMOS W = 80, NMOS W = 16) drives two C_LO paths and
the wire, about 225 fF at tt. A 1.8 pF MIM holds the output stage's header
rail within about 70 mV at ss_hot. The buffers are sized at 1.4 V on the slow
corners, where ss_cold binds because its PMOS threshold is highest.

The gate coupler has C_RF of 340 fF and C_LO of 143 fF at tt (MIM W = L =
12.9 um and 8.3 um). With C_g = 85 fF (C_gg of the 16 um2 device at LO high,
tt) and 4 fF of gate wire, C_tot is 572 fF, a = 0.60, b = 0.25 and
C_RF/C_g = 4.0. The MIM corners move a and b to 0.60 and 0.25 with capacitors
high (ss) and to 0.58 and 0.24 with capacitors low (ff).

1.1 Results
-----------

The figures below are from the schematic, each from one run of
``signoff sim signoff/farlow.toml conversion --corner CORNER``. Gate figures
are given for a pair-A gate and a pair-B gate (gia1, gib1). The gate high level
is the median of the gate samples above the gate mean, less the mean.

.. list-table::
   :header-rows: 1

   * - Corner
     - lo_swing_pct
     - gate_swing_v (A, B)
     - gate_high_v (A, B)
     - lo_edge_ps
     - gain_db (I, Q)
     - supply_ma
     - lo_buffer_ma
   * - tt
     - 108.0
     - 0.478, 0.469
     - 0.191, 0.192
     - 36.3
     - 11.68, 11.68
     - 15.29
     - 11.68
   * - tt at 1.4 V
     - 106.8
     - 0.365, 0.360
     - 0.132, 0.135
     - 48.9
     - 11.29, 11.29
     - 10.20
     - 7.24
   * - ss_hot
     - 99.6
     - 0.350, 0.344
     - 0.118, 0.123
     - 46.3
     - 10.58, 10.58
     - 11.71
     - 7.39
   * - ss_cold
     - 93.7
     - 0.335, 0.327
     - 0.118, 0.116
     - 67.1
     - 11.46, 11.45
     - 7.58
     - 6.41
   * - ff_hot
     - 106.3
     - 0.493, 0.483
     - 0.207, 0.208
     - 30.5
     - 7.05, 7.03
     - 24.84
     - 13.66
   * - ff_cold
     - 107.6
     - 0.521, 0.501
     - 0.205, 0.216
     - 27.1
     - 11.57, 11.57
     - 15.52
     - 12.63

The buffer swing includes the overshoot of the output, so it can exceed 100%.
With en low the supply current at ff_hot is 0.138 uA
(``signoff sim signoff/farlow.toml startup --corner ff_hot``, power_down_ua),
against 12.45 uA before. The two-state noise estimate at tt is 21.1 dB
(``signoff sim signoff/farlow.toml noise --corner tt``), against 23.3 dB with
the previous coupling. That figure is only a relative check, because the bench
freezes the gates at a fixed share of vdd.

1.2 Open items
--------------

*Supply current.* The buffers draw 11.7 mA at tt and the whole circuit
15.3 mA, against a buffer budget of 5.5 mA and the specification's 10 mA. The
load alone costs 4 x 225 fF x 1.8 V x 2.42 GHz = 3.9 mA. The output stage
needs about 96 um of gate width to swing the load rail to rail at ss_cold, and
its gate and drain capacitance together with the second stage are about twice
the load again. Trimming the output PMOS to W = 64 or the second stage to
W = 40 saved 2 to 6% of the buffer current in development decks and cut the
ss_cold swing from 96% to 92 or 93%, so these trims were not taken. A buffer
rail does not close the budget either. The same chain gives 63% of its rail at
tt at 1.2 V, and at 1.4 V it still draws 7.2 mA at tt (tt at 1.4 V in the
table above). Closing the budget needs less LO load, i.e. a smaller C_tot
through a, b or C_g.

*Gain at ff_hot.* The gain is 7.0 dB at ff_hot and the circuit draws 24.8 mA
there, of which the buffers draw 13.7 mA. The remaining 11.2 mA is drawn
outside the buffers, by the bias and core, which is where it must be traced.
The gate swing is 0.49 V there, so the LO-low device is well below threshold.

*Common mode at ss_cold.* The output common mode is 0.628 V at ss_cold,
because the bias current falls there (the gain is 11.5 dB).

2 Design notes
==============

*Duty-cycle collapse at 1.4 V.* At ss_cold and ss_hot each inverter's slow edge
narrows the pulse that the next stage sees, and a chain near its limit loses
the pulse altogether. For example, widening the NAND NMOS from 6 to 8 um took
the ss_cold swing from 96% to 68% in a development deck, and a first-stage
header twice the PMOS width left the output at 0 V at ss_hot. The taper was
made a fanout near 2.2 with a p/n ratio near 5 in every inverter. The first
stage's header is four times its PMOS width, and every size was checked at
ss_cold and ss_hot together.

*Model failure on two-finger NMOS.* nfet_01v8 at L = 0.15 with nf = 2 and
fingers of 3 or 3.4 um, and with nf = 3 and 2 um fingers, stops ngspice with
a negative Pclm at the ff corners (also at tt for 2 um fingers). The buffer
uses 4 um fingers, or a single finger up to 7 um.

*PMOS leakage at L = 0.15.* pfet_01v8 at L = 0.15 with V_GS = 0 leaks about
98 nA/um at ff_hot, 1.98 V, against 0.5 nA/um at L = 0.18. The buffer without
headers leaked 10 uA a buffer in a development deck. Headers of L = 0.15 still
let 0.58 uA a buffer through, and headers of L = 0.18 let 22 nA through. The
headers are therefore L = 0.18.

*Buffer current in the deck against the bench.* A development deck with a
20 kohm gate bias and drains held at 0.55 V read 20% less buffer current
at tt than the conversion bench. Sizes were chosen in the deck and every
figure above is from the bench.

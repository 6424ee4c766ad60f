.. ==============================================================================
.. layout.rst  drawn I/Q mixer core
.. ==============================================================================

1 Mixer core layout
===================

Each mixer device is four units of two fingers of W=4 L=0.25, and
layout/mixer_core.tcl draws every unit from the kit's nfet_01v8 generator with
w 4, nf 2 and l 0.25. The floorplan is the one of the W=8 core: four rows of
eight units between end dummies, rows 1 and 3 turned to face one gate channel
a pair, the spines and the R_L array unchanged. Every height in the array is
taken from one variable, half (2.0 um), the distance from the row centre to
the diffusion edge, because the generator moves the gate contacts, the
contact metal and the diffusion edge with it and leaves the widths alone.

1.1 Derived geometry
--------------------

The heights that follow half are listed below in um, with the values of the
W=8 core (half 4.0) for comparison. The output and vss tracks stand at
multiples of a track pitch of 0.3 half, so bb_ip mirrors bb_in and bb_qp
mirrors bb_qn about the vss track, and the vss shields stay between the I and
Q outputs.

======================================  ==================  =========  =========
Item                                    Expression          half 4.0   half 2.0
======================================  ==================  =========  =========
Poly bar joining the fingers            half + 0.13 to 0.44 4.13       2.13
Enlarged bottom contact pad             -(half + 0.48)      -4.48      -2.48
Gate riser and dummy strap start        half + 0.16         4.16       2.16
Track pitch                             0.3 half            1.2        0.6
Tracks bb_qn, bb_in, bb_ip, bb_qp       -3, -1, 1, 3 pitch  -3.6..3.6  -1.8..1.8
vss shields                             -2, 2 pitch         -2.4, 2.4  -1.2, 1.2
First gate track, tap strip offset      half + 1.2          5.2        3.2
Row pitch within a pair                 2 (half + 1.2) + 7  17.4       13.4
Row pitch across a tap strip            2 half + 2.7        10.7       6.7
Ring bottom                             -(half + 3.0)       -7.0       -5.0
======================================  ==================  =========  =========

The vss track over the row centre is drawn 0.4 um wide, not 0.6 um, because
at a 0.6 um track pitch the wider track would leave 0.1 um to its neighbours
against the 0.14 um metal2 spacing. The outer tracks sit at 1.8 um, so their
via1 pads end 0.04 um inside the 2.0 um drain strip.

The core is 129.25 um by 72.45 um (9364 um2, figure mixer_core.area_um2),
against 129.25 um by 88.45 um (11432 um2) for the earlier W=8 core. The width is set by the eighteen R_L segments and does not change.

1.2 Results
-----------

The R_L segments were later lengthened to L=29.4 (7.4 kohm a load), which
widens the core to 11899 um2 (figure mixer_core.area_um2) with the same
floorplan. In the CI run on commit b0f2271, ``signoff run signoff/core.toml``
gave SIGNOFF PASS: Magic DRC and the kit's KLayout deck find no error, netgen
LVS matches, and the planted R_L segment fault fails LVS. The conversion bench
of that configuration runs the whole circuit with the core extracted, and its
figures are given in the following table.

=======  ==============  ==============
Corner   gain_db, I, Q   iq_gain_db
=======  ==============  ==============
tt       11.66, 11.69    -0.028
ss_cold  10.24, 10.25    -0.013
ss_hot   10.45, 10.46    -0.013
ff_hot   9.54, 9.56      -0.016
ff_cold  11.60, 11.60    -0.002
=======  ==============  ==============

The row extracted_iq_balance (0.2 dB) is met at every corner.

The wiring capacitance of each net below is the sum of the coupling
capacitors on that net in build/extracted/mixer_core.spice, written by
``signoff extract signoff/core.toml mixer_core`` from the core before R_L was
lengthened.

=======================  ==============  ==============
Net                      W=4 core (fF)   W=8 core (fF)
=======================  ==============  ==============
gia1, gia2               13.16, 13.22    15.45, 15.60
gib1, gib2               13.31, 13.39    15.60, 15.68
gqa1, gqa2               14.05, 13.95    16.36, 16.26
gqb1, gqb2               14.28, 14.23    16.57, 16.39
bb_ip, bb_in             72.96, 72.94    65.04, 65.04
bb_qp, bb_qn             50.63, 50.50    55.41, 55.31
bb_ip to bb_qp           0.99            1.26
bb_ip to bb_qn           0.64            0.84
=======================  ==============  ==============

Each gate carries about 2.3 fF less wire than before, because the spines and
risers are shorter by the 12 um that the rows lost. The Q gates carry about
0.9 fF more than the I gates, since their spines stand farther out. The I
outputs gained 8 fF and the Q outputs lost 5 fF. The I tracks are longer
(55.5 um a row against 41.5 um) and now lie 0.2 um from a vss track on both
sides, while the outer Q tracks have a shield on one side only. At the 20 MHz
IF the 22 fF difference against 2.5 kohm of load shifts the phase by less
than a millidegree.

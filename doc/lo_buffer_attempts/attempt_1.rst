.. ==============================================================================
.. attempt_1.rst  LO buffer swing, full-swing drive of the 16 um2 gate
.. ==============================================================================

1 Attempt 1: full-swing buffers for the 16 um2 device
=====================================================

1.1 Design
----------

The first full-swing design drove the gate network of a 16 um2 mixer device
(four units of W=16 nf=2 L=0.25, C_RF 340 fF and C_LO 143 fF), which loads
each buffer with about 225 fF. The buffer was the NAND2 of LO and en followed
by three inverters, sized so that every stage swings rail to rail at 1.4 V on
the slow process, cold. The output stage was a PMOS of W=80 and an NMOS of
W=16 at L=0.15.

1.2 Figures
-----------

The figures were taken from the records of this design in section 2.1 of the
design notes and in attempt 2 of the noise figure attempts, from the conversion
and noise benches on the schematic. They are listed in the following table.

==========================================  ===================
Figure                                      Value
==========================================  ===================
Buffer output swing at ss_cold              92% of vdd or more
Buffer current at tt (four buffers)         11.7 mA
Supply current at tt                        15.3 mA
Gate swing at tt                            0.48 V peak to peak
==========================================  ===================

Trims of the output or second stage saved 2 to 6% of the buffer current and
took the swing at ss_cold down to 92%.

1.3 Analysis
------------

The swing row was met, and the supply limit of 10 mA at tt was missed by more
than half. The load alone costs 4 x 225 fF x 1.8 V x 2.42 GHz = 3.9 mA, and
the chain's own gate and drain capacitance and its crowbar current add about
twice that. The mixer device was halved to 8 um2 and the couplers and buffers
were scaled with it, so this design was not kept.

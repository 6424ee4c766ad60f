.. ==============================================================================
.. noise_attempts.rst  recorded attempts on the noise figure row
.. ==============================================================================

1 Noise figure attempts
=======================

The specification holds the double-sideband noise figure estimate to 18 dB at
every corner. The estimate is made by the noise bench as architecture section
4 (Noise) of the plan describes: the gates are frozen at 16 phases of one LO
period at the levels of the same run's transient, .noise runs at 20 MHz in
each, white parts are averaged over the phases and parts that are slow against
the LO (device flicker, R_G) are combined as the square of their mean
amplitude. Three attempts were made, and the row stays unmet with the best
figure of the design as built. Every figure below is from the schematic, in
single-bench runs of ``signoff sim signoff/farlow.toml noise --corner tt``.

1.1 Floor of the core
---------------------

With an ideal gate drive (gates at vb_mix +- 0.35 V, 40 ps edges, a noiseless
common-mode source, bleeders and R_G left out, a = 0.65, 1 mA in the LO-high
device, tt) the plan gives a floor of 18.9 dB for an 8 um2 device, 17.1 dB for
12 um2, 16.0 dB for 16 um2 and 13.9 dB for 32 um2. The bleeders and R_G add
about 15% to the output noise, and the gain is lower at ss_hot than at tt, so
a design that meets 18 dB with margin needs about 16 um2 a device or more.
Each LO path then loads its buffer with about 230 fF, and the supply limit of
10 mA at tt caps the four buffers near 5.5 mA.

1.2 Attempt 1: 16 um2 devices with the first-cut drive
------------------------------------------------------

The mixer device was doubled to 16 um2 (four units of W=16 nf=2 L=0.25) with
C_RF 340 fF and C_LO 143 fF (a = 0.60, b = 0.25, C_RF/C_g = 4.0), and the
first cut's buffers. The estimate was 19.71 dB (two-state mean 21.37 dB), with
device flicker 47%, device thermal 38% and the bleeders 15% of the output
noise. The gate swung about 0.42 V peak to peak, so both devices of an output
conducted through most of the cycle and the thermal noise of the LO-low device
was paid for without gain.

1.3 Attempt 2: 16 um2 devices with a full-swing drive
-----------------------------------------------------

The LO buffers were resized for a rail-to-rail output at 1.4 V on the slow
process into the 16 um2 gate network (output stage PMOS W=80, NMOS W=16). The
estimate was 19.73 dB (two-state mean 21.20 dB), with device flicker 49%,
device thermal 36% and the bleeders 14%. The gate swing rose only to 0.48 V
peak to peak at tt, because b stayed at 0.25, and the full-swing drive did not
move the estimate. The buffers drew 11.7 mA and the whole circuit 15.3 mA at
tt, against the 10 mA limit, so this design could not be kept.

1.4 Attempt 3: 8 um2 devices within the supply limit
----------------------------------------------------

The mixer device was halved to 8 um2 (four units of W=8 nf=2 L=0.25) so that
the buffers fit the supply limit, with C_RF and C_LO scaled for its 45 fF gate
(MIM 10.05 um and 6.5 um square) and the buffers scaled with them. The
LO-high device carries about 0.73 mA, and R_L was lengthened to 7.4 kohm for
gain. The bench also holds each coupler's bootstrap nodes at their level in
every phase. In the sign-off run before the final one, on the schematic with
the core extracted, the estimate was 22.54 dB at tt (two-state mean 24.14 dB),
21.19 dB at ff_cold, 22.92 dB at ss_cold, 23.87 dB at ff_hot and 25.21 dB at
ss_hot. At tt the device flicker gave 44.8% of the output noise, device
thermal 34.4%, the bleeders 20.1%, R_L 0.55% and R_G 0.12%. At ss_hot device
thermal noise leads (44.0%), because the gate swings only 0.32 V peak to peak
there and the LO-low device conducts through much of the cycle. The figure is
about 3.6 dB above the plan's floor for this area at tt, from the bleeders
(about 1 dB), the lower current (0.73 mA against 1 mA) and the soft gate drive
(b near 0.25).

1.5 Conclusion
--------------

The supply limit and the noise row meet at the LO buffers. The plan's floor
with an ideal drive is above 18 dB for an 8 um2 device at tt, and at 16 um2,
where the floor is 16.0 dB, the buffers alone took 11.7 mA at tt. A softer
drive (b near 0.25) was needed to keep even the 8 um2 design within 10 mA, and
it raises the thermal part. Meeting 18 dB at every corner therefore needs a
change of plan: a buffer rail regulated near 1.2 V (the buffer current goes as
the rail), or a larger device driven with a resonant or lower-swing LO path.
Neither fits the present architecture, and the row stays unmet with its best
figure from the final sign-off run.

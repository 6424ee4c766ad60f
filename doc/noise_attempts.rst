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

@ATTEMPT3

1.5 Conclusion
--------------

@CONCLUSION

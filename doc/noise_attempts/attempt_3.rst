.. ==============================================================================
.. attempt_3.rst  noise figure attempt within the supply limit
.. ==============================================================================

1 Noise figure attempt 3: 8 um2 devices within the supply limit
================================================================

1.1 Design
----------

Each mixer device was halved to 8 um2, four units of W=8 nf=2 L=0.25, so that
the LO buffers fit the supply limit. C_RF and C_LO were scaled to its 45 fF
gate (MIM of 10.05 um and 6.5 um square), the buffers were scaled with them,
and R_L was lengthened to 7.4 kohm for gain. The LO-high device carries about
0.73 mA. This is the design as built.

1.2 Figures
-----------

The figures below are from the noise bench in the sign-off run before the one
recorded in the README, on the schematic with the mixer core extracted. The
estimate is the double-sideband noise figure from .noise with the LO frozen at
16 phases, and it is stated as such.

.. list-table::
   :header-rows: 1

   * - Corner
     - DSB noise figure estimate
   * - tt
     - 22.54 dB (two-state mean 24.14 dB)
   * - ss_cold
     - 22.92 dB
   * - ss_hot
     - 25.21 dB
   * - ff_hot
     - 23.87 dB
   * - ff_cold
     - 21.19 dB

At tt the device flicker gave 44.8% of the output noise, device thermal noise
34.4%, the bleeders 20.1%, R_L 0.55% and R_G 0.12%. At ss_hot device thermal
noise leads with 44.0%, because the gate swings only 0.32 V peak to peak there
and the LO-low device conducts through much of the cycle. The supply current
at tt is 9.73 mA, of which the buffers take 6.75 mA.

1.3 Analysis
------------

The plan's floor for an 8 um2 device with an ideal drive is 18.9 dB at tt, so
this area cannot reach 18 dB. The design is 3.6 dB above that floor because of
the bleeders (about 1 dB), the lower device current (0.73 mA against 1 mA) and
the soft gate drive (b near 0.25), which was needed to keep the buffers within
the supply. Closing that gap within the supply still leaves the estimate above
18 dB at ss_hot, where the gain is lowest.

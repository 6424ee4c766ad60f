.. ==============================================================================
.. attempt_1.rst  noise figure attempt with 16 um2 devices
.. ==============================================================================

1 Noise figure attempt 1: 16 um2 devices, first-cut drive
==========================================================

1.1 Design
----------

Each mixer device was doubled to 16 um2, four units of W=16 nf=2 L=0.25. The
coupling capacitors were scaled to the larger gate, with C_RF 340 fF and C_LO
143 fF, so that a = 0.60, b = 0.25 and C_RF/C_g = 4.0. The LO buffers were
those of the first cut.

1.2 Figures
-----------

The figures below are from the noise bench on the schematic at tt, in a
single-bench run of ``signoff sim signoff/farlow.toml noise --corner tt`` on
the design of this attempt. The estimate is the double-sideband noise figure
from .noise with the LO frozen at 16 phases, and it is stated as such.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DSB noise figure estimate
     - 19.71 dB
   * - Two-state mean
     - 21.37 dB
   * - Device flicker share
     - 47%
   * - Device thermal share
     - 38%
   * - Bleeder share
     - 15%

1.3 Analysis
------------

With an ideal gate drive the plan puts the floor of a 16 um2 device at 16.0 dB
at tt. This attempt is 3.7 dB above it, because the gate swung only about
0.42 V peak to peak. Both devices of an output then conduct through most of
the LO cycle, so the channel noise of the LO-low device is paid for without
its gain. The first-cut drive cannot close that gap, and a stronger drive is
the subject of attempt 2.

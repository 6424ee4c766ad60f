.. ==============================================================================
.. attempt_2.rst  noise figure attempt with a full-swing drive
.. ==============================================================================

1 Noise figure attempt 2: 16 um2 devices, full-swing drive
===========================================================

1.1 Design
----------

The 16 um2 devices and coupling of attempt 1 were kept, and the LO buffers
were resized for a rail-to-rail output at 1.4 V on the slow process into the
16 um2 gate network. The output stage became PMOS W=80 and NMOS W=16, with
the earlier stages scaled to drive it.

1.2 Figures
-----------

The figures below are from the noise and conversion benches on the schematic
at tt, in single-bench runs of ``signoff sim signoff/farlow.toml noise
--corner tt`` and ``signoff sim signoff/farlow.toml conversion --corner tt`` on
the design of this attempt. The noise figure is an estimate from .noise with
the LO frozen at 16 phases.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DSB noise figure estimate
     - 19.73 dB
   * - Two-state mean
     - 21.20 dB
   * - Device flicker share
     - 49%
   * - Device thermal share
     - 36%
   * - Bleeder share
     - 14%
   * - Gate swing, peak to peak
     - 0.48 V
   * - LO buffer current
     - 11.7 mA
   * - Supply current
     - 15.3 mA, against the 10 mA limit

1.3 Analysis
------------

The full-rail buffer output raised the gate swing only to 0.48 V peak to
peak, because the LO share b of the gate divider stayed at 0.25, and the
estimate did not move. The gate network of a 16 um2 device loads each buffer
with about 230 fF. At the buffers' efficiency of about 43% that load alone
takes about 9.3 mA at tt, so the design drew 15.3 mA and could not be kept.
A larger b would raise the swing only with still more LO charge.

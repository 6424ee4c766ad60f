.. ==============================================================================
.. design_notes.rst  design failures met and their fixes
.. ==============================================================================

1 Design notes
==============

Each failure met while the first cut of the whole circuit was built is kept
here with its cause and fix. Figures are from schematic simulation at the
corner named, in development decks or in single-bench runs of the project's
benches. Failures that are still open also stand in signoff/pending.

1.1 Mixer core
--------------

*Gain of the W=4 finger.* With four fingers of W=4 L=0.25 at 0.25 mA a finger
and ideal gate drive, the core gave 7.7 dB at tt. The LO-high device's output
resistance was only about 4 kohm, which shunts R_L. The finger was widened to
W=8, which lowers the overdrive at the same current and raises the output
resistance, and the ideal-drive gain rose to 12.2 dB.

*Stale replica and couplers after the finger change.* The first run of the
whole circuit gave 6.5 dB at tt, because bias_gen still copied the W=4 finger
(vb_mix 0.1 V high, the devices over-biased) and the couplers were sized for
the smaller gate, so a fell to 0.55. The replica was made W=8 and C_RF and C_LO
were scaled for the larger gate capacitance. The gain became 10.4 dB.

*Bleeder output resistance.* The bleeders at L=0.25 loaded each output and
cost about 1.3 dB of gain. They were lengthened to L=0.5 at twice the width,
which keeps their gate voltage at ss_cold.

1.2 Gate network and LO buffers
-------------------------------

*Junction conduction in the bias path.* Pseudo-resistor devices of L=0.3 and
longer conducted through their forward-biased drain junctions rather than
their channels, which leaves the gate bias to a parasitic the model lacks.
L=0.15 was used, where the channel dominates.

*Bias-path mismatch.* Narrow devices (W=0.42 to 1) in three or four pairs let
mismatch move the gate mean by up to 17 mV. Eight pairs of W=4 keep the
3-sigma shift at tt within 8 mV.

*Buffer swing at ss_cold.* The first buffer, with a p/n ratio near 2 and a
fanout of 3, gave a gate swing of 0.15 V at ss_cold. A p/n ratio near 4 and a
3 um NAND pull-up restored 0.31 V with the load of the W=4 gate.

*Buffer swing after the coupler resize.* With C_LO scaled for the W=8 gate,
each buffer drives about 80 fF, and the gate swing at ss_hot fell to 0.08 V,
so the gain there is 2.2 dB. This is open.

*Raw vector names.* ngspice renames vectors by their type when it writes a
raw file, so the gate bias bench sets the type of its offset and current
vectors before writing them.

1.3 Bias and common-mode loop
-----------------------------

*vb_mix higher than planned.* The W=4 finger needs about 1.05 V of Vgs for
0.25 mA at a 0.55 V drain, so vb_mix sat near 0.83 V against the 0.8 V of the
plan. With the W=8 finger it is about 0.69 V.

*Level-shift offset.* The OTA that puts vdd/10 across R_V had 16 mV of offset
from its low gain. Longer inputs and a W=1 L=2 load brought it to 3 mV.

*CM OTA stalled hot.* The OTA's W=1 L=2 NMOS load needed more than 1 V of Vgs
at ss_hot and ff_hot, which pushed the input pair into triode and held the
outputs near 0.1 V. A W=4 L=1 load fixed it.

*Model failure on small fingers.* nfet_01v8 fingers of W=0.5, 0.55 and 1 at
L=0.25 stop ngspice with a fatal BSIM parameter error, so the bias core uses
2 um fingers.

*Slow common-mode recovery.* With a 27 uA OTA tail and a 1.6 pF dominant-pole
capacitor, the common mode took more than 80 ns to recover from the step
between the operating point and the running LO, and the output drift moved the
gate means through the drain overlap capacitance. Most mismatch samples failed
the half-window check. The tail was tripled and the capacitor cut to a quarter
of its area. The common mode then settles in about 25 ns, and the phase margin
at tt is 72 degrees at a 52 MHz crossover.

*Bias current at ss_cold.* The beta multiplier's reference falls from 16 uA at
tt to 8 uA at ss_cold, and the replica current with it, so the mixer devices
carry less than R_L alone. The bleeders turn off, the CM loop loses its gain
and the outputs rise to about 1.17 V. This is open.

1.4 Benches and measurement
---------------------------

*Instance parameters.* ngspice 45 refuses ``params:`` on an instance line and
reports an unknown subcircuit, so the LO sources take their parameters bare.

*Detrending.* A straight line fitted together with the IF tone took up part of
the LO residue, because a ramp is not orthogonal to a coherent sine, and moved
the IF amplitude by 3%. The line through the window's two ends is used
instead, since every coherent component has the same value at both ends.

*Compression reference.* The first compression deck measured its first window
on the -24 dBm step, so the 1 dB drop was referred to a gain that could
already be compressed. The -40 dBm step now lasts to 90 ns and holds the first
window, and the post step refuses a reference within 10 dB of the sweep.

*Gate settling target.* The settling switches first tied each gate to vb_mix,
so the operating point had every gate at vb_mix rather than at its LO level.
A target that steps with the gate's LO fixed the start, but over the whole
settling time it pulled each gate mean toward the mean of its LO, 6 mV off
vb_mix with a 50.5% duty cycle. The target now steps with the LO only at the
operating point and is vb_mix alone from 2 ns.

*Choke current in the noise bench.* The 10 H chokes that freeze the gates for
.noise stay in the transient. With the gates at their LO levels and the chokes
at vb_mix, the operating point put 45 uA in each choke, which then charged the
gate for the whole run. The choke sources follow the LO in the transient, so
the chokes start with no current.

*RF turned on mid-run.* The first mismatch deck took the offset with the LO
alone and then turned RF on at 46 ns. In 13 of 20 samples at tt the Q output
then drifted, and its half-window gains differed by 0.11 to 0.24 dB. The same
sample with RF from the start held within 0.01 dB. The deck now runs RF from
the start, measures the gain first and takes the offset after RF stops at
90 ns.

*Charge into vb_mix at the start.* LO phases that left six gates rising and
two falling at t = 0 made the settling switches dump charge into vb_mix
(+60 mV). The noise bench now starts its LO phases as the other benches do,
four up and four down, and vb_mix moves by about 8 mV.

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

2 Corners and the drawn core
============================

The failures below were met while the corners were closed and the core was
drawn. Figures are from schematic simulation, or from the extracted core where
that is named, in single-bench runs of the project's benches
(``signoff sim``) or in development decks where the note says so. The sizes
named are those of the run that showed the failure, and some have changed
since.

The design departs from the plan in the points listed in the following
table, each for the reason given.

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - Design
     - Reason
   * - Mixer device
     - about 16 um2, 1 mA LO-high
     - 8 um2, about 0.73 mA LO-high
     - the buffers for 16 um2 drew 11.7 mA at tt
   * - R_L
     - about 2.5 kohm
     - 7.4 kohm
     - gain at the slow corners at no supply cost
   * - Common mode
     - bleeders add current
     - bleeders add, sinks at 0.8 of R_L's current take it away
     - I_RL/I_dev spans 6 to 1 over the corners
   * - Compression bench
     - -24 dBm up in 3 dB steps
     - -18 dBm up in 6 dB and then 3 dB steps, stopped at 1.3 dB
     - CPU time
   * - Mismatch gate start
     - zero of the bias-path current by DC
     - the same, summed over 8 LO phases read from a short run
     - R_G sees the bootstrapped swing only with r and rg at their running levels

2.1 LO buffers and gate drive
-----------------------------

*Buffer current with the 16 um2 device.* Buffers sized for full swing at
ss_cold into the gate network of a 16 um2 device drew 11.7 mA at tt, and the
whole circuit 15.3 mA. The load alone costs 4 x 225 fF x 1.8 V x 2.42 GHz =
3.9 mA, and the output stage with the second stage adds about twice that
again. Trims of the output or second stage saved 2 to 6% of the buffer current
and cut the ss_cold swing to 92%. The mixer device was halved to 8 um2 and the
couplers and buffers were scaled with it.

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

*Mixer starved at ss_cold.* With the 8 um2 device, the scaled couplers and
R_L of 2.5 kohm the gain was 3.75 dB at ss_cold and 8.0 dB at tt. Each output
carried a mean mixer current of 0.08 mA at ss_cold, the sink took 0.28 mA
against R_L's 0.30 mA and the bleeder was nearly off. The LO-high gate sits
only 0.10 V above vb_mix there, while the replica assumed 0.165 V, and the sink
was sized to R_L's current rather than the mixer's. R_L was lengthened to
7.4 kohm (four segments of L=29.4) with the sink reference following it, and
the gain became 9.2 dB at ss_cold and 11.7 dB at tt.

*Sinks wasting supply.* At 1.2 times R_L's current the four sinks drew
0.49 mA each at tt. With the larger R_L and a sink reference of 268 kohm they
carry about 0.8 times R_L's current, and the supply at tt fell from 10.84 to
9.55 mA.

*Level shift and supply.* vb_mix is the replica's gate less the tap voltage,
so setting the level-shift ratio to the measured LO-high level (0.1045 of
vdd) raised the mixer current and took the supply at tt to 10.07 mA. The
replica feed was cut from 14 to 12 units. With R_L this large the output
resistances set R_eff, so the lower current also raised the gain at ff_hot.

*Bleeder degeneration.* Degenerating the bleeders with 360 ohm rather than
120 ohm, to cut their noise, took the common mode to 0.476 V at ff_hot at
1.4 V, because the bleeder could no longer source its current within the OTA's
output range. It was kept at 120 ohm. A wider bleeder (W=960) moved the common
mode by 2 mV and cost 0.15 dB of gain.

*Buffer swing at ss_cold.* With the buffers scaled for the 8 um2 gate the
output swing is 80% of vdd at ss_cold. Each stage there takes 120 to 170 ps
per transition against a 207 ps half period. A 56 um output PMOS with a
320 um header fixed the rising edge but left the low level at 0.26 V (80.6%).
Wider first and second stages on top of it left stage 1 at 0.19 V and the
record did not settle. A 48 um output PMOS with both headers doubled gave 75%
and 0.94 mA more at tt. The NAND and first stage 1.33 to 1.5 times wider gave
82.3% and 0.40 mA more at tt. The chain would need to be about 1.4 times
stronger everywhere, with the buffer current in proportion, so the swing row
stays open. A regulated buffer rail is the likely fix.

*Development decks against signoff.* A copy of a run deck run without the
simulator initialisation that signoff gives it (ngbehavior=hsa) read 0.4 mA
more supply and 0.06 dB less gain. Development decks use the same
initialisation.

2.2 Bias, common mode and gate bias path
----------------------------------------

*Sinks that halve with the devices.* The first sinks mirrored the beta
multiplier, so at ss_cold they fell with the mixer devices while R_L's
current did not, and the output stayed at 1.10 V with the bleeders off. The
sink reference was moved to a res_high_po from vdd, so that it follows R_L.

*Sinks too small.* At 0.84 times R_L's current the output was 0.656 V at
ss_cold and 0.683 V at ff_cold with the bleeders off. The reference resistor
was cut from 70 kohm to 48 kohm.

*Bleeder out of headroom at 1.4 V.* With the LO frozen high at ss_cold and
ss_hot, the bleeders of W = 280 and then 400 at L = 0.5 needed more gate drive
than the OTA gives, its output sat at 0.11 V and the loop gain fell to 14 to
15 dB. The bleeders became W = 640, L = 0.25, with 120 ohm of degeneration in
place of 200 ohm.

*R_G gate through a coupling cap.* Coupling R_G's gate to r through 9.5 fF
gave it about half of r's swing. Its gate-source voltage then followed the
LO, R_G carried 0.3 uA at the LO-low peaks at ff_cold and the gate mean moved
34 mV in 50 ns. The gate got its own LO divider at about 1.3 times r's share.

*PMOS R_G out of range.* A PMOS R_G needs its gate about 0.8 V below its
source at ss_cold, which is below vss with vb_mix near 0.6 V, so R_G is an
nfet with its gate above vb_mix.

*Unsigned device current.* ngspice gives a MOS [id] without the sign of a
reversed channel, so the first gate_bias runs read a current of one sign at
every offset. The bench takes the sign from v(g) - v(r).

*vctl pumped by one coupler.* With one coupler, the LO step at the start of
the run moved vctl through the gate divider, and R_G read 50 mV off. The bench
has the partner coupler on the complementary LO, as in the core, and the steps
cancel.

*vctl pre-charge.* Pulling vctl to vdd during the tie drove about 100 uA into
vb_mix through the vctl replica, lifted vb_mix and the gates to 0.95 V, and
left them there. The pre-charge was replaced by about 1.5 uA into the
replica during the tie, and vctl's capacitor was cut to 50 fF.

*Start-up bench run time.* With the LO at 2.42 GHz through the 6 us after en
and a 0.2 ns step limit the whole-circuit transient ran for many minutes. The
LO runs at a twentieth of 2.42 GHz in that bench, where the gate reactance
(2.9 kohm) stays far below the tie and the bootstrap dividers still follow.

*Start from the LO-running gate levels.* The transient benches start each
gate at its LO-running level while r and rg sit at their DC, so in the
operating point R_G of every LO-low gate conducts hard, draws about 5 uA from
vb_mix and pulls it 0.12 V low at ff_cold. With R_S at 50 kohm and 2 pF on
vb_mix it took 100 ns to recover, past the gates' release, and the gain read
-0.3 dB at ff_cold. R_S and R_V became 25 kohm and the vb_mix capacitor 0.1 pF,
so vb_mix recovers in a few ns, and the gain reads 7.7 dB there.

*Supply cost of the sinks.* The sinks carry about R_L's current, so the supply
at tt rose from 7.8 mA to 10.26 mA with the first sizing. The sink reference
was raised to 56 kohm, the replica cut from 15 to 14 units and the CM OTA tail
from 4.5 to 4 units, which gives 9.88 mA. The slow corners hold the common
mode only because the sinks are this large, since there the LO buffers give
0.06 to 0.12 V of gate swing and the mixer devices carry almost nothing. Once
the buffers swing fully at the slow corners, the devices carry their design
current and the sinks can drop to about a third of R_L's current.

*Crossing of ff, -40 C, 1.98 V and resistors high.* In a development deck of
the conversion bench at that crossing (ff models, res_high and cap_high), the
output common mode is 0.563 V with the bleeders at 0.16 mA and the sinks at
0.50 mA. The first cut's bleeders were off there.

*Gate mean shift after the coupler change.* With C_BD and C_GD left as they
were trimmed for the 16 um2 device, the gate_bias bench gave a shift of 3.6 to
4.2 mV at tt, ss_cold and ff_cold, and 20 samples at tt gave 2.5 to 4.9 mV, so
the 3 mV row was missed by the nominal offset, not by the spread. The node r
swung about 6% less than the gate (state means 371 against 394 mV at tt), and
the shift goes roughly as e(e - 2k)/(2 Vt), where e is the gate's swing less
r's and k what is left of R_G's gate-source swing. C_BD of 3.17 um brings r's
swing close to the gate's, and C_GD of 2.84 um centres the three corners. The
shift is then within 0.25 mV at every corner, with a sigma of 0.08 to 0.28 mV.
The shift moves about 9 mV per um of C_BD at tt, and a C_BD of 2.56 um
overdrove r so far (474 against 394 mV) that the bias-path current had no
zero in the bench's range.

2.3 Mixer core layout
---------------------

*Cell names with a path.* Magic's ``save build/layout/NAME`` renames the cell
in memory to the whole path, so the array could not find its unit cells. The
layout script changes into build/layout first and saves under plain names.

*Via sizes.* In the kit's Magic technology, via1 and via2 are drawn at the cut
plus its enclosure (0.26 and 0.28 um), while licon and mcon are drawn at the
cut. The first draw used the bare cut sizes and gave 618 Magic DRC errors.

*Staggered gate contacts.* The nfet_01v8 generator puts the gate contacts of
two L=0.25 fingers at opposite ends, because two poly contacts do not fit side
by side. A poly bar joins the fingers above the diffusion and the gate is taken
from the top contact. The unused bottom contact's metal1 was under the minimum
area (0.067 against 0.083 um2) and is enlarged in the unit cell.

*Shorted load links.* The first table of top link tracks put two links of
different loads on one track, which joined three segment ends. LVS reported
seven resistors against four. The table now gives each of the four
overlapping links of a half its own track, and the right half mirrors the left.

*Leaves flattened into the core bench.* xschem writes a cell's netlist with
its .subckt lines commented out. signoff restores them only for listed cells,
so the core bench, which includes the other leaves as files, failed with an
unknown subcircuit bias_gen. ``make subckts`` writes copies with the lines
restored into build/subckt, and bench/core_conversion.sp includes those.

*Gate wiring.* In the first layout each row had its own channel of gate
tracks, the eight gate spines ran over all four rows at a 1 um pitch and the
tracks stood at 0.8 um. Each gate carried 21 to 26 fF of wiring, with up to
6.8 fF to a neighbouring gate, I against Q included. On the extracted core at
tt the gain was 10.39 dB and the quadrature 90.58 deg, against 10.79 dB and
89.99 deg with the schematic core in the same bench. Spreading the spines to a
2 um pitch, with 3 um between the I and Q spines, gave 10.53 dB and 90.06 deg.
The rows were then turned in pairs to face one shared channel, so each gate
needs two tracks and a spine half as long, and each gate now carries 15 to
17 fF.

*Output coupling.* With the rows paired, bb_ip ran beside bb_qp (7.3 fF) and
the quadrature at tt read 89.88 deg. Moving bb_ip beside bb_qn halved the
coupling but turned its sign, and the quadrature fell to 89.55 deg. vss
shield tracks now stand between the output tracks, and the extracted core
gives 89.95 deg and 10.62 dB for I, 10.64 dB for Q.

*Load resistance of four segments.* Each R_L is drawn as four
sky130_fd_pr__res_high_po_5p73 segments of L=10.75 (now 9.79), so the drawn length
matches the schematic's L=43 and LVS matches. The 5p73 model gives each
segment 68 ohm of contact, so a drawn load is about 2.70 kohm against the
2.46 kohm of the schematic's single res_high_po, 10% higher. A shorter segment
would hold the resistance but fail the length match, so the difference is
left in the extraction.

*Layout hidden in the top-level configuration.* signoff/farlow.toml listed
farlow_mixer as a cell, and a listed parent hides its child's layout, so
``signoff sim signoff/farlow.toml conversion`` still simulated the core's
schematic after the layout key was added. The configuration now lists the
leaves alone, and bench/rig.spice includes the top level as a file.

*Planted segment fault.* Leaving one R_L segment of bb_ip out, bridged by a
metal1 strap, is caught by LVS, because the merged bb_ip load is L=32.25
against 43. signoff then writes no extraction, so the fault entry names LVS.
With RLIP set to L=32.25 in the schematic of a copy of the project, so that
signoff writes the extraction, the fault moves the I gain at tt from 10.62 to 10.08 dB and the I/Q balance row from -0.02 to
-0.57 dB, so that row would catch it too.

*Fault patch offset.* The redraw added ten lines ahead of the load array,
so ``patch -p1 --dry-run`` applied tests/faults/core_rl_segment.patch with an
offset. The hunk now starts at line 258. On a scratch copy of the project the
patched layout passes drc and fails lvs on XRLIP_1 (L=29.37 in the layout
against 39.16 in the schematic).

*Bench without its subcircuit copies.* The first extracted conversion run
stopped with no file build/subckt/bias_gen.spice, because only
``make netlists`` had been run. ``make subckts`` writes those copies.

*Quadrature of the extracted core.* The extracted core reads 90.11 deg at tt
against 89.995 deg for the schematic core. In development decks built from
the signoff run folder, the unchanged extracted core gave 90.097 deg, moving
the sixteen I to Q gate coupling capacitors to vss gave 90.060 deg and the
same edit on the four I to Q output capacitors gave 90.098 deg. The gate
coupling therefore accounts for about a third of the offset and the output
coupling for none, and the rest follows the gate wiring itself. The same
gate edit turned the I/Q gain difference from -0.015 dB to +0.010 dB. No
limit of the specification applies to the quadrature, and the offset is left
in the layout.

2.4 Benches and measurement
---------------------------

*False operating point in the noise phases.* With only the gates held, the
operating point of each frozen phase found the common-mode loops and vb_mix at
states the running circuit never has. The noise bench now also holds the four
outputs, vb_mix and the two CM OTA outputs at their transient means through
chokes.

*Redirection in a control line.* A ``>`` inside an ngspice ``if`` in a
control block redirected output to a file rather than comparing. The noise
bench compares with ``gt``.

*Probe current sign.* The mismatch bench reads each gate's bias-path current
through a zero-volt probe, whose current ngspice gives as flowing into its
positive node. The root of the summed current is taken with that sign.

*Choke nodes in the noise transient.* The noise transient stopped at 2.6 fs
with a timestep too small, because each choke node floated between 10 H and a
1e15 ohm open switch, a time constant of 10 fs. Each choke node has 1 fF to
ground.

*Bootstrap nodes at DC in the noise phases.* A plain operating point puts the
AC-coupled nodes r and rg of each coupler at their DC (r at 0.645 V beside a
0.446 V gate), so R_G carried the whole gate swing. The noise bench holds r and
rg at their level at each phase and vctl at its mean.

*No zero of the bias-path current.* The mismatch bench's DC sweep first held
r and rg at DC and found no zero of a gate's mean bias-path current. It now
reads every gate, r and rg at 8 phases of one LO period from a 24 ns run, and
sweeps each phase with all 24 nodes forced there. A first version with only
two LO states put every gate 5 to 8 mV low. The gates' mean bias-path current
at the found points was still -101 to +40 pA in a separate transient, about
-10 to +5 mV at an R_G near 100 Mohm, and those readings moved by up to 60 pA
between windows, so each sample's start is known to about 5 mV.

*Small-signal LO shares.* An AC analysis at the operating point reads the gate
at 0.298 of the buffer swing, while the large-signal swing is 0.248, so the
mismatch bench reads the levels from its short run.

*Save list across analyses.* The save list of the short run carried over into
the DC sweeps, so the probe currents were missing. The bench deletes it and
saves all before the sweeps.

*Compression at the wrong supply.* The compression deck's own vdd parameter
overrode the corner's 1.4 V, so its figures at the ss corners were taken at
1.8 V. The parameter was removed.

*Compression stop margin.* The in-deck estimate of the drop read 0.1 dB above
the post step at ss_cold, so the sweep stops at 1.3 dB rather than 1.1 dB.

*Switch state in .ac.* After a transient the stability bench's hold switches
stayed open in the AC analysis, although the operating point showed them
closed. The gates are held through resistors set by alter.

*Choke resonance.* 10 H chokes resonate with the gate network near 80 kHz and
moved the CM loop gain by 9 dB there. The stability bench uses 1 MH, which
moves the resonance near 300 Hz, below the sweep.

*Voltage injection alone.* Voltage injection alone read the beta loop's peak
as -4.9 dB against -6.1 dB with both injections, because the diode at the
break is not low in impedance against the next gate. Every loop is broken by
voltage and current injection.

*vb_mix in the frozen state.* At ff_cold the frozen gates' bias paths draw
about 1.3 uA through R_S and move vb_mix 32.5 mV from its running mean. The
false-state check of the stability bench uses vbp, and vb_mix is printed.

*Compensation capacitor of the CM loop.* The two W=640 bleeder gates dominate
the OTA output node, so leaving the CM loop's compensation capacitor C5
unconnected costs only 4.7 degrees of margin. The planted stability fault
therefore lifts the sense-divider bypass capacitors off the tap instead, which
takes the margin to 31 degrees at tt.

*Startup time-out at ff_cold.* The startup bench's whole-circuit transient
of about 25 us ran for more than 10 minutes at ff_cold while other benches
shared the machine, so its time-out was raised to 40 minutes.

*Output wire of the drawn core.* The extraction puts 68 fF to vss on each I
output and 43 fF on each Q output, because the I tracks are longer. Beside the filter model's 0.5 pF a side
this is a small difference, and the quadrature reads within 0.4 degrees of
90 at every corner on the extraction. The imbalance is left in the layout.


3 Model and model bench
=======================

The failures below were met while the Verilog-A model and its bench were
built. Figures are from runs of the model bench at one corner
(``signoff sim signoff/farlow.toml model --corner C``) or from its block
decks rerun by hand in that run's folder.

*R_eff at one held phase.* The first output run held every gate at the
phase where pair A is furthest apart. It read R_eff as 1.59 kohm at tt, and
the model's gain came out 1.75 dB under the transistors'. The output node's
time constant is several LO periods, so the IF sees the devices' conductance
averaged over the period, not the conductance with one device fully on. The
output run now holds 8 phases of the period and takes R_eff from the mean
admittance, 2.04 kohm at tt, and the model's gain came within 0.26 dB.

*Compression with the drains held.* With the drains held at the common mode,
the quasi-static estimate of the core's 1 dB point was -3.0 dBm at tt, 7 dB
above the -10.4 dBm of the transistors' compression bench in the CI run on
b0f2271. A second device run now sweeps the drain with the gate, and the
estimate lets each drain swing with the IF output through the load of one
output. It gives -9.7 dBm at tt, so the core's compression comes from the
output swing taking the on devices out of saturation.

*Script lines read as a title.* ngspice's ``source`` read the first line of
the sweep's command file as a title, so the compression deck held an empty
netlist. Each command file the bench writes starts with ``*ng_script``.

*Start-up leakage in the two-tone bins.* With the model's window starting at
10 ns, the filter's settling from t = 0 left a decaying part in the record,
which the FFT spreads into every bin. The third-order products then fell by
only 10 dB for 10 dB less drive. The window starts at 30 ns.

*Simulator error in the product bins.* At a 1 ps step ceiling the two-tone
record held a floor about 55 dB under the fundamentals at 10 and 40 MHz, and
the I and Q intercepts differed by 1 dB at -20 dBm a tone. At 0.25 ps the
floor fell by about 30 dB and the intercepts at -30 dBm and -20 dBm a tone
agree within 1 dB.

*Planted fault that voided the transistor run.* Swapping the lower plates of
C_RF and C_LO in gate_coupler took the model's gain to about -4.5 dB at
ff_hot, but the transistors' conversion record under the fault failed the
half-window settling check (-0.19 dB), so the bench gave no figure at all.
Drawing R_B at 1.3 or 3 um in place of 13 um over-biases the devices so far
that the fit refuses the held transconductance. The planted fault is R_B at
31 um, two digits swapped, which leaves both runs measurable. At ff_hot it
takes the fitted gm from 3.77 to 3.05 mS, R_eff from 1.40 to 2.18 kohm and the
model's common mode to 0.81 V, where the row on the model's common mode
catches it. The transistors' gain there rose from 9.54 to 10.63 dB, so no
gain row would at that corner. At ss_cold the same fault left the
transistors' record unsettled (-0.16 dB between the half windows) while the
model's gain fell to 5.8 dB, so the fault is aimed at model_fit, the fit and
the model's own run without the transistors, where the common mode is
measured at every corner (0.81 V at ff_hot, 0.55 to 0.57 V elsewhere).

4 Gate bias path
================

Each mixer gate is biased through R_G, one nfet (MR) whose source r and gate
rg are bootstrapped from the gate's own LO through MIM dividers. MR's gate
now also carries the RF: C_RG from rf puts on rg about n/2 of the gate's RF
share, so that MR's gate sits at the midpoint of g and r for the RF and its
current is odd in the RF across it (a sinh in weak inversion). A symmetric
tone then moves no gate mean to second order. Pair B takes rf on vss, so its
C_RG is the dummy that keeps its rg at pair A's LO share. A start-up tie
holds every gate at r, and so at vb_mix, through a 200 kohm res_high_po and a
transmission gate. The tie is timed in bias_gen by a current from the beta
multiplier charging a 62 fF MIM, so the pulse starts once the bias runs, and
the timer is held in reset while vdd rises by 1.9 pF of MIM from vdd into a
diode whose current a mirror takes from the timing node. Every rising en
discharges the timer and fires the tie again.

4.1 Sizes
---------

The parts that were added or changed are listed in the following table.

========  ==========================  ==============================================
Part      Size                        Reason
========  ==========================  ==============================================
C_RG      MIM 1.9 x 1.9 um, rf to rg  RF share of rg near n/2 of the gate's
C_GD      MIM 1.75 x 1.75 um          rg's LO share, centres the shift at three corners
MT        nfet W=2 L=0.15             tie switch, was W=10 nf=2
MTP       pfet W=4 L=0.15             tie switch where MT cannot conduct (ss_cold)
MIP, MIN  W=0.84 and 0.42, L=0.15     local tie inverter for MTP
M39       pfet W=0.42 L=2 from vbp    timer current, about 35 nA at tt
C4        MIM 5.4 x 5.4 um (62 fF)    timer, about 1.5 to 2 us
C5        MIM 31 x 31 um (1.9 pF)     ramp sense from vdd
M40, M41  nfet L=1, W=0.42 and 1.68   ramp diode and its 4-fold mirror out of the timer
M42-M44   pfet W=0.42 L=3, nfets L=1  sink of about half the slowest ramp's current
M25       pfet W=0.42 L=8             R_G replica current halved, R_G doubled
========  ==========================  ==============================================

4.2 Results
-----------

The figures below are from commit db9bcda, each from one run of
``signoff sim signoff/farlow.toml BENCH --corner C -j 1 --samples 0``, with the
samples row from ``--samples 20``. The gate_bias figures are from the
schematic of gate_coupler and bias_gen. The startup, conversion and
compression figures are from the whole circuit with the extracted mixer core
and the other blocks' schematics.

The gate_bias bench gave the figures in the following table. The shift is the
zero of the mean bias-path current less vb_mix, without RF, with a -18 dBm
tone (74 mV at rf) and with a -10 dBm tone.

========  ============  ================  ================  ===========
Corner    Shift (mV)    -18 dBm (mV)      -10 dBm (mV)      R_G (Mohm)
========  ============  ================  ================  ===========
tt        -0.64         -0.69             8.17              194
ss_cold   1.42          1.10              11.92             178
ss_hot    3.22          1.56              11.61             582
ff_hot    -0.24         -0.15             6.92              253
ff_cold   -1.33         -0.57             6.70              103
========  ============  ================  ================  ===========

Over 20 fixed-seed mismatch samples at tt the shift without RF spanned
-1.52 to 0.16 mV as mean less and plus 3 sigma (sigma 0.28 mV), within the
3 mV of gate_bias_shift_mismatch. At
ss_cold the band was 0.80 to 2.04 mV (sigma 0.21 mV), within the row. At
ff_cold it was -3.85 to 0.99 mV (sigma 0.81 mV, samples from -3.15 to
-0.23 mV), so gate_bias_shift_mismatch is missed at ff_cold. Each sampled
run took 42 to 52 CPU seconds.

The startup bench gave the figures in the following table. Each event's tie
release and settling time are counted from the start of the ramp or from
the rising en, and the offset is the worst gate's mean less its r over the
check window. gate_settling is the larger settling time of the two events.

========  ================  =============  ===============  =============  ===========
Corner    Ramp tie (us)     Ramp (us, mV)  en tie (us)      en (us, mV)    Off (uA)
========  ================  =============  ===============  =============  ===========
tt        9.10              11.11, -3.05   1.68             3.80, -7.93    0.0048
ss_cold   7.64              9.65, -0.75     1.19             fails, +45.0   0.0010
ss_hot    15.58             17.59, 4.03    2.76             3.80, -0.78    0.019
ff_hot    9.44              11.45, -3.99   1.79             3.80, -7.71    0.82
ff_cold   6.20              8.21, -4.46    1.42             3.80, -8.60    0.0029
========  ================  =============  ===============  =============  ===========

The conversion and compression benches gave the figures in the following
table, against 11.66 dB, 9.73 mA and -10.44 dBm at tt and 9.54 dB at ff_hot
before the change.

========  ==============  =================  ==============
Corner    Gain (dB)       Supply (mA)        P1dB (dBm)
========  ==============  =================  ==============
tt        11.71           9.74               -10.46
ss_cold   10.34           4.96               -7.85
ss_hot    10.50           6.97               -11.44
ff_hot    9.58            12.53              -9.95
ff_cold   11.65           10.43              -9.52
========  ==============  =================  ==============

The CPU time of one run was 41 to 43 s for gate_bias (three cases of three
steps), 212 to 456 s for startup (456 s at ff_cold), 190 to 218 s for
conversion and 334 to 382 s for compression.

The gate level under a tone near the P1dB is not yet taken into the
compression bench. A -10 dBm tone lifts the zero of the bias-path current by
7 to 12 mV above its level without RF, so the compression steps start their
gates up to 12 mV under the level that their tone leaves, and input_p1db is
that of gates held there.

4.3 Start-up records
--------------------

``make startup-records`` runs two benches of records/farlow_records.toml at
tt outside CI. The late-LO record (commit 3e45f79,
``signoff sim records/farlow_records.toml startup_late_lo --corner tt -j 1
--samples 0``, extracted core, 232 CPU seconds) raises en 40 us after a 1 us
supply ramp with the LO held and starts the LO 3 us later. The tie released
2.3 us after en, and 3.3 us after the LO started every gate stood 212 to
214 mV above its r. The LO must therefore run before en rises. The 100 us
ramp record with en tied to vdd and the LO running was stopped unfinished
after about 30 CPU minutes, so it has no figure. In a development deck of
bias_gen alone, a 100 us ramp held the tie to about 109 us at ss_hot and to
the end of the ramp at ss_cold.

4.4 Failures met
----------------

*Failing cases confirmed at tt.* The gate_bias bench with a -18 dBm tone on
the coupler of commit ab792d9 found no zero of the bias-path current below a
gate offset of +2.3 mV. The current there was -93 pA against -12 pA without
the tone at +0.2 mV, so the tone lifted the zero by about 7 mV at the local
slope of 14 pA/mV (DR-30). With the redesigned coupler the late-LO record
(en at 40 us, LO started 3 us later) left every gate 212 to 214 mV above its
r 3.3 us after the LO started, so a gate pushed up by the LO still stays up
(DR-27). The startup bench's first check against vb_mix found the two faults
below, which the gate's own final mean had hidden (DR-29). DR-28 and DR-32
were not rerun on the base design.

*RF share of R_G's gate too large.* C_RG at 2.41 um overturned the tone's
shift to -5.2 mV at tt and moved the shift without RF to 3.0 mV at tt and
5.8 mV at ss_cold, since C_RG and C_GD together set rg's LO share. C_RG of
1.9 um with C_GD of 1.5 um gave -0.3 to 1.1 mV without RF at tt, ss_cold and
ff_cold, but R_G fell to 23 Mohm at ff_cold. M25 was lengthened from 4 to
8 um, which halves the replica current and doubles R_G.

*vb_mix lifted by the vctl boost.* During the tie a boost drove about 1.5 uA
through the R_G replica into vb_mix, which rose 43 mV at tt. The gates were
tied to the raised level and sat 17 to 25 mV above vb_mix after the release.
The boost was removed. vctl now rises at about 20 mV/us after en at tt, and
R_G is simply higher until it arrives, while the gates hold the level that
the tie left.

*Charge injection of the tie switch.* The W=10 nf=2 tie switch moved every
gate by -25 mV when it opened. A W=2 nfet with a W=4 pfet driven by a local
inverter cut this to -2.9 mV with the LO held and to -7.4 mV for the gates
whose LO was high at the release (tt). The smaller switch moved the shift
without RF from -0.04 to -1.63 mV at tt, and C_GD went from 1.5 to 1.75 um
to centre it again.

*Slow release of the ramp detector.* The ramp diode decays logarithmically
once vdd stops, and its 4-fold mirror still took 7 to 12 nA from the timer
16 us after a 1 us ramp at tt, so the tie did not release within the bench.
A sink of about half the slowest ramp's current (M42 to M44) drains the
diode. An 8-fold mirror then held the tie past 16 us after a 1 us ramp at
ss_hot, so the mirror is 4-fold. In a bench of bias_gen alone the tie then
releases about 16 us after a 1 us ramp at ss_hot, and through a 100 us ramp
it is held to about 109 us at ss_hot but only to the end of the ramp at
ss_cold, where the timer current is largest. The detector sees a ramp of
slope S only while S times C5 exceeds the sink, and it drains at about the
sink over C5 after the ramp, so a faster release would lose the 100 us ramp.
The sink is off with en low, so the first tie after a power-up with en low
lasts longer, by up to 4 us in that bench of bias_gen alone. No bench of the
whole circuit raises en soon after power-up.

*Shift spread at ff_cold.* With the RF share on rg and the transmission
gate, sigma of the shift without RF at ff_cold rose to 0.81 mV against
0.28 mV at tt and 0.21 mV at ss_cold, and with a nominal -1.33 mV the 3-sigma
band reached -3.85 mV. The part of the bias path that carries the spread is
not isolated yet, and C_GD was not retrimmed for it.

*Full-rate check after a change of LO rate.* A change from the slow LO to
2.42 GHz moves each gate by its buffer's duty change times its LO share
(up to 13 mV from vb_mix at tt), while r returns to vb_mix through R_X within
tens of ns and the gate keeps its charge. The last full-rate periods then
read 22 to 32 mV from r. The check therefore stays at the slow rate, over the
last 20 periods, against each coupler's own r.

*Tie at ss_cold.* At 1.4 V and -40 C neither tie device conducts well near
0.7 V. MT conducts in the LO-low phase and MTP hardly at all. The gates stood
up to 45 mV above r 2.4 us after the 1.2 us tie that followed the rising en
with the LO running, so gate_settling is not met at ss_cold and the startup
run there gives no figure. The bench's LO is slowed twenty times, and at that
rate r droops by about 40% between edges. A run of the whole circuit with the
LO at its full rate, which is not one of the project's benches, also left the
gates standing off r after the tie at ss_cold, so the slowed LO is not the
cause. The cause is not isolated.

5 Mismatch and offset
=====================

The mismatch bench (bench/mismatch.sp) runs each sample in three steps. A
24 ns run without RF reads every gate, r and rg at 16 phases of the last LO
period, and each gate's release step. Three DC points a phase (-4, 0 and
+4 mV about vb_mix) give each gate's mean bias-path current, and the parabola
through them gives the gate's zero. One main run then starts every gate at its
zero, runs the LO alone until 40 ns and RF from 40 ns. The offsets are the DC
of 36 LO periods from 25 ns, and the I/Q gain is taken over one IF period from
60 ns. The post step also divides each gate's mean bias-path current over the
offset window by its DC conductance, which places the gate against the zero of
its current in the transient itself (gate_start_mv). The failures below were
met while the bench was rebuilt. Figures are from the schematic blocks with
the extracted core. Each note names its run, and a development copy is
bench/mismatch.sp at the commit named with the gate, r, rg, vb_mix and vctl
nodes also saved.

*Transient fallback at ss_cold.* At ss_cold the operating point of every DC
sweep failed Newton, gmin and source stepping and fell back to ngspice's
transient operating point (the bench on ab792d9, and a hand run of a copy of
its ss_cold deck that printed vb_mix and vctl). That state was false: vctl sat
at -0.54 V at two of the phases, one gate's conductance read 0.64 mS, and
another gate's current fell as its voltage rose, so the bench stopped. The
forced r and rg nodes push a current through R_X and R_Y that cancels only
over the whole LO period, and at a single phase it dragged vctl, the replica
level in bias_gen, off its running value. The DC points now hold vb_mix and
vctl at their means from the short run, and gmin stays at the transient's
1e-12 rather than 1e-16. Every DC point then converged without the fallback
at tt, ss_cold and ff_cold (nominal runs of the development copy).

*r and rg pinned by the rig.* The rig's settle switches held r and rg at
vb_mix and vctl through 5 kohm until 20.1 ns. Their LO reactance is near
2 kohm, so the switch stopped most of their swing, and at release r jumped by
up to 60 mV as its LO stood. For the 8 ns that r took to return, R_G carried
that step into the gate, and the gate means ended 7 to 10 mV off their
target at tt. The bench raises the threshold of those 16 switches to 1.5 V, so
they hold r and rg only while the rig's control still steps with the LO (the
first 1.5 ns), and r and rg then settle through R_X and R_Y long before the
gates are released.

*Release step of the gates.* While the rig's switch holds a gate, it pulls
the LO square toward its target by about a tenth of the swing each half
period, and it opens at 20.06 ns at one phase of that droop. The gate means
then stood +8.1 or -8.4 mV from their target for I and +2.3 or -2.1 mV for Q
at tt, as each gate's LO stood. The step depends on the LO phase at release
and on the gate waveform, not on the target, so the short run measures it
and the main run's target is the zero less the step. At tt and ff_cold
nominal, in the development copy on ae98b47, every gate mean then sat within
0.7 mV of its zero between 40 and 90 ns.

*RF moves the DC.* With the -40 dBm tone running from t = 0 (run on 712a031,
``signoff sim studies/offset.toml mismatch_checks --corner tt,ss_cold
--samples 3 -j 2``, figures read from its raw files over 40 to 90 ns), the
window DC differed from that of the same sample without RF by -0.54 to
-0.56 mV on I and -6.34 to -6.53 mV on Q at tt (three samples), and by -3.09
and -3.12 mV on I and +2.11 and +2.13 mV on Q at ss_cold (two samples). The
difference builds over the first 15 ns of the tone and then holds, and it is
the same on every sample, so it is systematic and not mismatch. Its cause is
not isolated. The offset row is defined without RF, so the main run now
holds RF off until 40 ns and takes the offset before it. The nominal Q
offset at tt is +0.23 mV this way, against -6.2 mV under the tone.

*40 MHz IF.* A 25 ns window holds 60.5 LO periods at 2.42 GHz and 61.5 RF
periods at 2.46 GHz, so neither tone is coherent in it, and the post step
refused the record. A 40 MHz IF needs the 50 ns window of 20 MHz and saves
nothing, so the bench stays at 20 MHz.

*Step ceiling.* In the same study run the main transient at a 4 ps ceiling
moved the offsets by at most 0.10 mV and the I/Q gain by at most 0.003 dB
against 2 ps, at tt (three samples) and ss_cold (two samples), about 0.004 and
0.03 of their spreads. The main run uses 4 ps.

*False vctl at the short run's operating point.* In sample 4 of 20 at tt the
short run's operating point put vctl at -0.19 V and vb_mix at 0.650 V, so
every R_G was off (3 pS where the other samples read about 7 nS) and no gate
had a zero within reach (``signoff sim signoff/farlow.toml mismatch --corner
tt --samples 20 -j 2`` on ae98b47). vctl is the drain of a diode fed with
nanoamperes, and at that operating point the rig's settle switches tie every
rg to vctl plus or minus its LO step through 5 kohm. A small imbalance between
the eight R_Y currents can then carry vctl to a false level, which is the
likely cause but was not checked further. A second pass of DC points about
each gate's own zero did not help, and neither did a nodeset of 1.2 V on vctl,
both tried by hand on that sample's deck. The bench refuses the sample, so
the three rows have no figure at tt. The remedy belongs in the rig, whose rg
holds should not reference vctl at the operating point.

*Gate start against the transient.* In the 19 measured samples at tt, the
eight gates of a sample read 4.2 to 4.8 mV above the zero of their mean
current in the transient, alike within 0.35 mV (standard deviation, at most
0.87 mV from the sample's common level), with gate_start_mv at most 5.55 mV.
The 16-phase DC sum and the transient therefore disagree by about 4.6 mV of
gate, alike for every gate, and the part that differs between the gates of a
channel, which is what moves the offset, stays under 1 mV. The cause is not
isolated. The gate edges falling between the 16 phases is the likely one. A
zero placed from the short run's own mean current instead, tried in the
development copy at tt, put gates 10 to 33 mV off, because r and rg still
settle in that run. At ss_cold the common part
was 2.5 to 7.1 mV and the spread within a sample up to 3.4 mV, because vb_mix
still settles there over the first 50 ns (next note). gate_start_mv is above
the 3 mV aim at every corner, and the row stays open.

*Slow settling at ss_cold.* At ss_cold the differential DC of one sample
still moved by 2.3 mV between 22 and 38 ns, and its I gain moved by 0.106 dB
between the two halves of the gain window, so the post step refused it (sample
17 of 20 in ``signoff sim signoff/farlow.toml mismatch --corner ss_cold
--samples 20 -j 2`` on ae98b47). vb_mix and the gates relax there for about
50 ns after the rig's start, whose r and rg levels are the shares read at tt.
A start with r, rg and vb_mix at each sample's own running levels is the fix.
An operating point forced to the node levels at the LO's starting phase was
tried in the development copy, but it sampled the gates in the middle of
their edge, since the buffers delay the LO by about half a period, and it was
not finished.

*Mean of the Q offset.* The CI run on 898fb56 put the Q samples' mean at
-19.1 mV at tt against -2.3 mV for I. With the bench above, the nominal Q
offset without RF is +0.23 mV at tt, against -6.2 mV under the tone, so part
of that mean was the tone's systematic shift, which the old bench carried into
its LO-alone window 5 ns after RF stopped. The 20 samples below still give a Q
mean of -11.4 mV at tt and -12.6 mV at ff_cold, with I near -1.5 mV at both.
The two corners share their seeds, so the two means are one draw seen twice,
and -11.4 mV is 1.6 standard errors (30.3 mV over the root of 19) from zero.
The remaining mean is therefore consistent with the draw of these seeds. A
second seed set and the run with the I and Q LO phases swapped
(bench/mismatch_swapped.sp) were not run.

The three corners were run once each on ae98b47, with ``signoff sim
signoff/farlow.toml mismatch --corner C --samples 20 -j 2``, and are listed in
the following table. Each figure is the mean and the mean less and plus
3 sigma (sample deviation) of the samples that gave figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples measured
     - iq_gain_db, mean (-3 to +3 sigma)
     - offset_i_mv
     - offset_q_mv
     - CPU a sample
   * - tt
     - 19 of 20 (false vctl)
     - 0.013 (-0.38 to 0.40)
     - -1.2 (-75.7 to 73.3)
     - -11.4 (-102.4 to 79.6)
     - 1.46 min
   * - ss_cold
     - 19 of 20 (gain unsettled)
     - 0.013 (-0.62 to 0.64)
     - 1.7 (-46.2 to 49.6)
     - -5.5 (-62.5 to 51.5)
     - 1.77 min
   * - ff_cold
     - 20 of 20
     - 0.014 (-0.31 to 0.34)
     - -1.6 (-77.0 to 73.8)
     - -12.6 (-106.1 to 80.9)
     - 1.62 min

The CPU column is the ngspice process time of the measured samples, read
every 5 s while the runs shared the machine with other work. The last CI run
took about 4 minutes a sample at tt and 8 to 10 at ss_cold. Because one sample
at tt and one at ss_cold gave no figure, signoff judges none of the three rows
at those corners. At ff_cold iq_gain_mismatch and offset_i are met and
offset_q is missed by 6 mV.

*Offset split.* The offset sensitivity study (``signoff sim studies/offset.toml
offset_sensitivity --samples 0 -j 2`` on d05da80) steps one instance of each
part at the nominal draw, and doc/budget.py --offset-only turns its steps and
the samples above into doc/offset_budget.rst. One volt of gate shift moves the
output by 6.4 to 6.6 V/V at tt, 4.7 at ss_cold and 6.9 at ff_cold, and every
mixer device is eight W=4, L=0.25 fingers of 1.6 mV threshold sigma together.
The mixer devices give 15 to 22 mV of the sigma, 56 to 67% of the predicted
variance at every corner. The bleeders' degeneration resistors (R7 and R8 of
cm_loop, W=5.73, L=2.06) come next at tt and ff_cold with 12 mV, because the
kit draws each resistor's contact head (59 ohm, 2.6% sigma) once and the
offset moves 5 mV for each ohm there. The gate means give 6.6 mV at tt and
10 to 12 mV at the cold corners, and the bleeder and sink thresholds, the sink
resistors and R_L 0.6 to 4.6 mV each. The root sum is within 20% of the
measured sigma at every corner and channel. By the same arithmetic, not
simulated, four parallel segments of four times the length in each bleeder
resistor would cut that part to about 2 mV and the tt sigma to about 22 mV,
and doubling the mixer device area would cut the devices' part to 15 mV at
tt, which the 10 mA supply does not allow with today's LO buffers. Reaching
22 mV a channel at ff_cold needs both.

5.1 Bleeder degeneration resistors
----------------------------------

Each bleeder degeneration resistor of cm_loop is four parallel res_high_po
segments of W=5.73, L=12.17 (R7 with R13 to R15 on source_p, R8 with R16 to
R18 on source_n). The kit model draws the contact head of every instance once,
and in a single W=5.73, L=2.06 instance that head (59 ohm, 2.6% sigma) was the
larger part of the resistor's sigma. Four heads in parallel each move the
total by a sixteenth of their own change, and their draws add in quadrature,
so the head's share of the total sigma falls to an eighth. The segment length
holds the total resistance. With the kit's tt library, one operating point
deck gave 186.4 ohm for the four segments against 186.5 ohm for the single
instance. The schematic text had called the single instance 120 ohm, while
the kit model gives 186 ohm at tt, and the text now gives the model's figure.

The offset sensitivity study (``signoff sim studies/offset.toml
offset_sensitivity --corner tt,ff_cold --samples 0 -j 2`` on 00a2a84,
schematic blocks with the extracted core) steps the body of one segment (R7)
by 1%. Its figures and the part that follows from them are listed in the
following table. The part is the root of eight segments (four a side) times
the segment's offset per ohm times its sigma (body and head drawn apart, as
doc/budget.py takes them). The former part is that of doc/offset_budget.rst.
doc/budget.py still takes the bleeder resistor as one W=5.73, L=2.06
instance a side, so it must be given the segment count and length before the
offset budget is generated again.

=========  ===============  =============  ===========  ===========  ==========
Corner     Offset per ohm   Segment body   Segment      Part, 1      Former
           of one segment   and head       sigma        sigma        part
=========  ===============  =============  ===========  ===========  ==========
tt         -0.309 mV        704 / 59 ohm   2.33 ohm     2.0 mV       12.3 mV
ff_cold    -0.350 mV        602 / 52 ohm   2.01 ohm     2.0 mV       12.1 mV
=========  ===============  =============  ===========  ===========  ==========

One segment's ohm moves the offset by a sixteenth of what one ohm of the whole
resistor moved before (about 5 mV), as the parallel connection gives. The
study was not run at ss_cold, where the former part was 1.6 mV.

The change costs nothing that the conversion and stability benches show at tt
(``signoff sim signoff/farlow.toml conversion --corner tt --samples 0 -j 2``
and ``signoff sim signoff/farlow.toml stability --corner tt,ss_cold
--samples 0 -j 2`` on 00a2a84). The figures are listed in the following
table, against those of the single instance given in section 6.2.

=====================  ===========  ===========
Figure at tt           Segments     Single
=====================  ===========  ===========
Gain                   11.70 dB     11.69 dB
Gain at 1.4 V          10.98 dB     10.98 dB
Supply current         9.746 mA     9.746 mA
Output CM              0.541 V      0.541 V
Output CM at 1.4 V     0.531 V      0.531 V
CM phase margin        62.7 deg     62.7 deg
CM crossover           33.3 MHz     33.3 MHz
=====================  ===========  ===========

*Stability transient stops at ss_cold.* With the segments, the stability
bench at ss_cold stopped 3.76 ns into its transient with a time step too
small at xbias.kick, the start-up node of bias_gen, so cm_phase_margin and
cm_crossover have no figure there. The operating point printed in its log is
that of the single instance to the printed digits, and the same bench on a
copy of 32e9132 (single instance) gave 60.1 deg and 17.3 MHz.
The same deck run by hand with every segment at L=12.16 and at L=12.18
finished and gave a phase margin of 60.8 deg with a crossover of 15.8 MHz
(I loop, 61.0 deg and 15.5 MHz for Q). The stop is therefore numerical and
not a loss of margin. The time step collapsed at the start-up node of
bias_gen, so the fix belongs there or in the bench's transient, not in the
bleeder. Until then the stability rows have no figure at ss_cold on this
design, and the row stands open. The hand runs also read vb_mix 4 mV and vbp
13 mV higher over 30 to 50 ns than the run on 32e9132, which suggests that
the start-up path is still settling in that window at ss_cold. This was not
checked further.

The planted bypass fault (tests/faults/cm_bypass_foot.patch) touches lines
31 and 35 of the schematic, which did not move, and it still applies to a
copy with ``patch -p1 --dry-run``. It was not rerun.
The mismatch bench was then run with the segments at ff_cold and at tt
(``signoff sim signoff/farlow.toml mismatch --corner C --samples 20 -j 2`` on
00a2a84, one corner at a time, schematic blocks with the extracted core). The
figures are listed in the following table, as the mean and the mean less and
plus 3 sigma (sample deviation) of the samples that gave figures. ss_cold was
not rerun, and its figures with the single instance are those of section 5.

=========  =================  =======================  ======================  ======================
Corner     Samples measured   iq_gain_db               offset_i_mv             offset_q_mv
=========  =================  =======================  ======================  ======================
tt         19 of 20           -0.00 (-0.25 to 0.25)    2.6 (-62.8 to 68.1)     -4.9 (-76.8 to 66.9)
ff_cold    20 of 20           -0.00 (-0.24 to 0.23)    2.1 (-63.9 to 68.1)     -5.8 (-79.5 to 67.9)
=========  =================  =======================  ======================  ======================

At ff_cold the three rows are met, where offset_q read -106.1 to 80.9 mV with
the single instance. At tt sample 4 again gave no figure (false vctl at the
short run's operating point, vctl at -0.19 V and vb_mix at 0.650 V, as in
section 5), so signoff judges none of the three rows there, although the 19
measured samples are within every limit. The seeds are those of the former
runs, and the Q sigma fell from 30.3 to 23.9 mV at tt and from 31.2 to
24.6 mV at ff_cold, while the Q mean moved from -11.4 to -4.9 mV and from
-12.6 to -5.8 mV. Part of the former Q mean was therefore the draw of the
bleeder resistors in these seeds.

With the sensitivity figures above and the gate shifts of these samples, the
split predicts 22.6 mV (I) and 22.7 mV (Q) at tt, against 21.8 and 23.9 mV
measured, and 25.0 and 24.9 mV at ff_cold, against 22.0 and 24.6 mV. The
mixer devices now give 21 to 22 mV of it, the gate means 6.6 mV at tt and
9.5 mV at ff_cold, and the bleeder thresholds 4.3 to 4.6 mV. Every part of
cm_loop together gives 5.5 to 5.9 mV, so no further change in that cell can
move the sigma by more than about 1 mV. The next part that can move is the
gate means, which belong to the gate bias path.

6 LO buffers, common mode and crossings
=======================================

The failures below were met while the LO buffer swing at ss_cold and the
common mode at the crossings were worked on, and in the crossing runs. Every
figure is from the whole circuit with the mixer core extracted and the other
blocks from their schematics, in single-bench runs named with their commit,
or from development decks where the note says so.

6.1 LO buffers
--------------

*Short output pulse at ss_cold.* At ss_cold the buffer output is high for
only 38% of the LO period (a development deck of one buffer with its two
couplers). Its rising edge follows the LO through the NAND's series NMOS and
the two PMOS that sit behind headers, while the falling edge passes two PMOS
without headers, so the rising path slows most where the overdrive is least.
Widening the NAND's en NMOS to W=4.8 and the output NMOS to W=16, with a MIM
on the first stage's header rail, gave a 48% duty cycle and 82.64% of vdd in
``signoff sim signoff/farlow.toml conversion --corner ss_cold -j 1 --samples
0`` on a copy at ab792d9 (80.40% as built), but cost 0.24 mA at tt and slowed
the gate edge at tt from 46.9 to 49.4 ps. It was not kept.

*Swing out of reach.* With the duty cycle balanced, the output stage still
reaches neither rail within a half period at ss_cold. The chain made 1.4 times
stronger in every device gave 97.30% at ss_cold but 11.30 mA at tt against
9.75 mA (conversion bench on a copy at 86a3478). The swing row is therefore
out of reach within the supply limit, and its three attempts are recorded in
doc/lo_buffer_attempts. A regulated buffer rail cannot help, because the row
takes the swing as a share of vdd.

6.2 Common mode
---------------

*Common mode under 0.50 V at ss, 105 C, 1.4 V, passives low.* The output
common mode was 0.496 V there. In a development deck of the conversion bench
at that crossing the OTA output sat at 0.455 V against its balanced level of
0.853 V (the mirror diode), because each bleeder had to carry 0.64 mA. With
the OTA's gain near 28 dB (input pair L=0.25, load L=1), that excursion took
15 mV at the tap, 46 mV at the outputs. The bleeders could carry more with a
lower gate, so the OTA's gain set the error rather than the bleeders' size.
The input pair was lengthened to L=0.5 at W=32 and the load to L=2
at W=8, which raised the loop's DC gain to about 42 dB, and the deck then read
0.5235 V. The input pair alone at L=0.5 gave 0.518 V. The crossing run on d388db0 (the crossings record)
reads 0.523 V there.

*Headroom of the OTA tail.* The longer input pair raises the tail node to
1.18 V at that crossing, which leaves the tail device 0.22 V at 1.4 V. A
further step in input length or in tail current would need the tail device
to be shortened or widened first.

The figures of the five corners after the change are listed in the following
table. They are from ``signoff sim signoff/farlow.toml conversion --corner C
-j 2 --samples 0`` and ``signoff sim signoff/farlow.toml stability --corner C
-j 1 --samples 0`` at commit 86a3478. Before the change the CI run on 2340b79
gave 0.506 to 0.561 V at the corner's supply, 0.506 to 0.511 V at 1.4 V and a
phase margin of 68.0 to 73.5 degrees.

=========  ===========  ===========  =============  =======  ==========
Corner     CM (V)       CM at 1.4 V  Gain at 1.4 V  PM       Crossover
=========  ===========  ===========  =============  =======  ==========
tt         0.541        0.531        10.98 dB       62.7     33.3 MHz
ss_cold    0.518        0.518        10.15 dB       60.1     17.3 MHz
ss_hot     0.530        0.530        10.54 dB       64.5     25.7 MHz
ff_hot     0.551        0.530        9.02 dB        64.3     39.4 MHz
ff_cold    0.543        0.529        10.47 dB       60.3     38.1 MHz
=========  ===========  ===========  =============  =======  ==========

At tt the gain is 11.69 dB and the supply current 9.746 mA (11.66 dB and
9.730 mA at ab792d9), and the buffer figures are unchanged. The planted
bypass fault, applied to a copy at 86a3478, takes the phase margin at tt to
17.4 degrees (stability bench at tt).

*Stretch gain at 1.4 V.* The higher common mode raised the gain at 1.4 V by
0.08 dB at tt and 0.13 dB at ff_hot, where it is least (9.02 dB against the
11 dB of the stretch row). The gain there is set by the gate swing that the
buffers give at 1.4 V (0.33 V against 0.47 V at 1.98 V) and by R_eff. Longer
bleeders would raise R_eff, but their gates already dominate the OTA's output
node, and by a hand estimate twice their gate area would take the crossover
at ss_cold under 10 MHz. The buffers 1.4 times stronger gave 11.23 dB at tt and 1.4 V, at the
supply cost given above.

6.3 Crossings
-------------

The failures below were met in the crossing run on 252e61c (``make -j 2
crossings``), whose figures are given in
Crossings, section 1. The figures are from the schematic blocks with the
extracted mixer core. The gate levels quoted beside the bench's own
check are period means over the LO taken from the same run's startup record.
None of the four has been mended yet.

*Tie release step at ss, -40 C, 1.98 V.* At ss_cold_high_supply the check
after a rising en found qb1 -18.54 mV from its r, 2.60 us after the tie
released. While tied every gate stood about -3.5 mV from its r. At the release
four gates stepped to -10.4 to -10.6 mV and the other four to -17.9 to
-18.5 mV, and each held that level to the check because a released gate
returns only through R_G. The two groups follow the LO phase at the release,
as the charge injection of the tie switch does at tt (section 4.4), but the
step is about twice as large here. The supply-ramp check there passed, with
every gate within 3.4 mV of its r. A smaller step needs a smaller or slower
switching tie, which is a change to bias_gen and gate_coupler and was not
tried.

*Tie at ss, -40 C, 1.4 V, passives low.* At ss_cold_passives_low the gates
stood +33.5 to +34.4 mV above r during the tie that followed the rising en and
+23.0 to +25.1 mV after it, so the check found ia2 +25.36 mV from its r. This
is the offset after the tie that also misses gate_settling at ss_cold
(section 4.4), with the passives at their low end. The supply-ramp check
passed, within 2.8 mV.

*Tie outlasting the bench at ff, -40 C, 1.4 V, passives high.* At
ff_cold_passives_high_low_supply the tie after the rising en lasted 3.59 us,
against 1.42 us at ff_cold and 2.70 us at ff_cold_passives_high. The bias
current there is the lowest of the crossings (7.16 uA) and the timer's MIM is
at its high end, which both lengthen the tie, but the cause was not isolated
further. The bench's record ends 3.8 us after en, so its check window started
0.045 us after the release and the post step refused it. The gates stood +26
to +29 mV above r at the release with the LO running, the same sign as the
offset at ss_cold, so a longer record would most likely fail the check as
well. The supply-ramp tie released 14.6 us after the start of the ramp, and the
supply-ramp check passed within 1.0 mV.

*Stability transient at ff, -40 C, 1.4 V, passives high.* At
ff_cold_passives_high_low_supply the stability bench's transient stopped at
1.4 fs with a timestep too small at the branch of v_inj_shift, the break in
bias_gen's shift loop, after an operating point that needed gmin stepping. The
same bench finished at this crossing on d388db0, before the gate bias path was
redesigned, and the bench has not changed since, so the new bias_gen or
gate_coupler sets the operating point that the transient cannot leave. Which
part does is not found. A copy of the run's deck with ``.option rshunt=1e9``
in place of 1e12, run by hand with ``ngspice -b``, went through and gave
64.4 degrees and 17.3 MHz, so a node of very high impedance at t = 0 is the
likely trigger. A 1 Gohm shunt on every node also loads the gate bias path
(R_G is 267 Mohm there), so those figures are not taken for the rows, and
the bench was not changed.

7 Reports and CI
================

*A refused noise run stopped the datasheet.* In the CI run on ad65335 the
noise bench's post step refused the ff_hot run, and doc/datasheet.py and
doc/budget.py then stopped on its missing share lines, so no tables were
written. Both now leave out a corner whose post step printed an error, and
name it as having no figure in the plot and the budget.

*CPU minutes read as zero.* .ci/run took the children's CPU time from bash's
times inside a command substitution, which runs in a subshell that has no
children, and it printed 0 CPU minutes for that run. times now writes to a
file from the script's own shell. The bench table of the README comes from
doc/cpu.py, which reads each run's folder.

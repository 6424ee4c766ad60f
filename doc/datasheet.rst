.. ==============================================================================
.. datasheet.rst  datasheet of the farlow-mixer IP
.. ==============================================================================

=======================
farlow-mixer datasheet
=======================

1 Description
=============

Farlow-mixer is a 2.44 GHz I/Q direct-conversion downconversion mixer for the
receiver of a wireless microcontroller, in SKY130 (nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1). It takes the single-ended LNA output and four LO
phases at 2.42 GHz, and drives differential I and Q baseband at a 0.55 V common
mode into the baseband filter.

Each channel is a single-layer mixer. Four source-grounded nfet_01v8 devices
form two drain-coupled pairs, and every device both transconducts and
commutates, so exactly one transistor stands between each load and ground. The
gates of pair A carry RF plus LO and RF plus the LO complement, summed through
MIM capacitors. The gates of pair B carry the LO alone in the opposite sense.
The LO feedthrough, the RF feedthrough and the RF square cancel at the output,
and only the RF-LO product remains.

The gate bias vb_mix comes from a beta multiplier whose resistor is
res_high_po like the loads, through a replica of one mixer unit held at the
gate's LO-high level, so gm·R_L tracks over process, supply and temperature.
Each gate is biased through R_G, an nfet in weak inversion whose far end and
gate follow the LO. Its gate also carries half the gate's RF share, so that
its current is odd in the RF across it and a strong tone moves the gate mean
little. A start-up tie holds every gate at its level after each rising en
(section 6). A PMOS-input five-transistor OTA in each channel holds the
baseband common mode at vref_cm through PMOS bleeders and NMOS sinks. The
signal flow is shown below.

.. code-block:: text

    rf ───────────────────────────────┬──────────────────────────┐
    lo_0, lo_180  ─► lo_buffer x2 ─► gate_coupler x4 (I) ─► gia1 gia2 gib1 gib2 ─┐
    lo_90, lo_270 ─► lo_buffer x2 ─► gate_coupler x4 (Q) ─► gqa1 gqa2 gqb1 gqb2 ─┤
                                            ▲ vb_mix                            ▼
    en ─► bias_gen ── vb_mix, vbp      mixer_core (I and Q quads, R_L) ─► bb_ip bb_in bb_qp bb_qn
                            └─ vbp ─► cm_loop I, cm_loop Q ◄── sense ──┘   ▲ bleeder current
    vref_cm ───────────────────────────────┘

The design has no clocked logic. The en pin is decoded by transistor switches
in bias_gen, lo_buffer and cm_loop, so no logic bench, reset test or OpenROAD
flow applies.

2 Pins
======

The pins of farlow_mixer are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - supply and ground
   * - en
     - input
     - enable, active high; low powers every block down
   * - rf
     - input
     - RF from the LNA output, single-ended, AC-coupled inside
   * - lo_0, lo_90, lo_180, lo_270
     - input
     - LO phases, CMOS levels, each a quarter period after the one before
   * - vref_cm
     - input
     - baseband common-mode reference
   * - bb_ip, bb_in, bb_qp, bb_qn
     - output
     - differential I and Q baseband

3 Operating conditions
======================

The operating conditions are listed in the following table. The source and
load are those of every testbench: the LNA model at rf and the baseband filter
model at each output pair.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Condition
   * - Supply voltage, vdd
     - 1.4
     - 1.8
     - 1.98
     - V
     -
   * - Temperature
     - -40
     - 27
     - 105
     - C
     -
   * - RF frequency
     -
     - 2.44
     -
     - GHz
     -
   * - LO frequency
     -
     - 2.42
     -
     - GHz
     - four phases from 0 V to vdd
   * - Baseband frequency
     -
     - 20
     -
     - MHz
     -
   * - vref_cm
     -
     - 0.55
     -
     - V
     -
   * - Source resistance at rf
     -
     - 50
     -
     - ohm
     - with 100 fF of pad and wire to vss
   * - Load resistance, each output
     -
     - 40
     -
     - kohm
     - to 0.55 V, with 0.5 pF to vss

Input power is the available power of the 50 ohm source. Gain is the
differential baseband amplitude over the RF amplitude at the rf pin.

4 Electrical characteristics
============================

The tables of this section are generated from a sign-off run, which is named at
their head. In every bench of the whole circuit the mixer core is simulated
from its extracted layout and the other blocks from their schematics with
estimated wire loads (source "extracted core"). The gate bias bench simulates
one gate coupler and its partner from their schematics (source "schematic"),
and the model rows come from the Verilog-A model (source "model").

.. include:: characteristics.rst

The conversion gain of I and Q at each corner is shown in the following
figure, at the corner's own supply and at 1.4 V.

.. figure:: plots/gain_corners.png

   Conversion gain at 2.44 GHz RF and 20 MHz IF against the corner.

The gain against input power at the typical corner is shown in the following
figure, from the compression bench's record beside the model's curve.

.. figure:: plots/compression.png

   Conversion gain against available input power at tt.

5 Noise estimate
================

ngspice has no periodic noise analysis, and its devices make no noise in a
transient. The double-sideband noise figure is therefore an estimate from
.noise with the LO frozen, and it is stated as such wherever it is given.

The noise bench first runs its own transient with the LO running. It takes the
gate, bootstrap and output levels at 16 phases of the last LO period, holds the
circuit at each set of levels through 10 H chokes, which add no noise, and runs
.noise at 20 MHz in each phase. Parts that are white at the IF (channel
thermal noise, R_L and the bleeders) pass the periodically switched circuit as
the mean of their output density over the phases. Parts that are slow against
the LO (the flicker noise of each device, and R_G's noise behind the gate
capacitance) pass as the square of the mean of their amplitude. The source
noise is referred to the output through the conversion gain from the source
EMF of the same transient, once for each sideband.

The bench also prints the plain mean of the two LO states (nf_two_state_db).
That form counts the flicker of a switched device at half its density rather
than a quarter, and it leaves out the transitions, so it reads higher. The
share of each group of sources in the output noise at each corner is shown in
the following figure.

.. figure:: plots/noise_shares.png

   Output noise at 20 MHz by group of sources, with the noise figure estimate
   of each corner.

The noise figure row is not met. The reasons, and the three attempts made on
it, are given in section 11.

6 Settling after en and power-down
==================================

Every mixer gate is AC-coupled, and R_G sets its mean with a time constant
of 14 us or more. After every rising en a start-up tie therefore holds each
gate at its coupler's bootstrap node r, which R_X holds at vb_mix, through
200 kohm and a transmission gate. The tie's timer is a 62 fF MIM charged from
the beta multiplier's current, so the pulse starts only once the bias runs.
With en low every block is powered down and every gate is pulled to vss.

With the bias already settled, the tie lasts about 1.2 to 2.8 us after a
rising en. A rising en soon after power-up gives a longer tie, and the gates
are released, with their release step, correspondingly later. The ramp
detector described below is drained by a sink mirrored from vbp, which is off
while en is low, so after power-up with en low the detector still holds the
timer when en rises.

While vdd rises, the displacement current of a 1.9 pF MIM from vdd into a
diode, the ramp detector, holds the timer in reset. A fast ramp gives enough
current for this. After a 1 us supply ramp with en tied to vdd the tie ended
5.2 to 14.6 us after the ramp at the five corners. A slower ramp gives less
current, and the tie can then end before the ramp does. The rest of the ramp
then lifts the gates through C_LO wherever the LO runs, and such a gate
returns only through R_G, as described below. With a supply ramp slower than
1 us, en must therefore rise once vdd has settled.

The tie times above are from the startup bench on commit db9bcda, whole
circuit with the extracted core (design notes, section 4.2). The CI run on
47962dc gave the same times at tt, ss_hot, ff_hot and ff_cold, where its post
step finished. The startup bench runs no slower ramp, and it raises en only
once the bias has settled.

The design needs the following sequence.

1. The LO runs before en rises. The benches start it at least 100 ns before.
2. en is taken low whenever the LO stops, and raised again once the LO runs.
3. en may be tied to vdd where vdd ramps from 0 V in 1 us, the ramp of the
   startup bench. The ramp then fires the tie once the bias runs, and the tie
   ends after the ramp. After a slower ramp, en must rise once vdd has
   settled.

A gate that an event pushes up while the tie is open (the LO started after
en, or the rest of a slow supply ramp after the tie has ended, for example)
returns only through R_G, whose current saturates near V_T/R_G in that
direction, and it stays some 0.2 V off for about a millisecond. The sequence
above avoids that case, which is listed in section 11.

The startup bench ramps vdd from 0 V in 1 us with en tied to vdd and the LO
held. It then takes en low from settled gates and raises it again with the LO
running at a twentieth of its rate, which keeps the run short. Each gate's
mean over LO periods is compared with its coupler's r 2 us after each tie
release, where a released gate can only relax toward its level, and a gate
more than 10 mV off at that check fails. The bias current after the ramp
(bias_startup), the time from each event to the check that every gate passes
(gate_settling) and the supply current with en low, with the baseband filter
model powered down too (power_down_current), are given in the table of
section 4 at every corner where the run gave them.

At ss_cold the gates stand off r after the tie that follows a rising en, and
the check fails there (section 11). A run of the whole circuit with the LO at
its full rate (2.42 GHz, 40 ps edges through 100 ohm, en rising with the LO
running), which is not one of the project's benches, left the gates standing
off r after the tie at ss_cold as well, so the bench's slowed LO is not the
cause. The conversion and compression benches start every gate at its running
level, so the ss_cold gain and compression figures of section 4 are those of
settled gates, and they hold once the gates have settled. In the full-rate
run, the gain and compression read in the microseconds after the tie, before
R_G had settled the gates, differed from them.

7 Error budget
==============

The split of gain, noise and offset across the blocks at each corner is given
below, each part with the run that gives it.

.. include:: error_budget.rst

8 Model
=======

The model's agreement with the transistors on conversion gain is the row
model_agreement of section 4, and the linearity records (input IP3 and the
compression curve) run on the model.

.. include:: model.rst

9 Layout
========

The I and Q mixer quads and their load resistors are drawn as one
common-centroid core by a Magic Tcl script from the kit's device generators.
Each mixer device is four units of two fingers of W=4 L=0.25, placed in four
rows of eight units between end dummies, so every device of I and Q shares the
array centre. Rows 1 and 3 are turned so that each pair faces one gate
channel. The four R_L are interleaved res_high_po segments of W=5.73 with end
dummies, and a guard ring surrounds the core.

The output tracks are mirrored about a vss track, bb_ip against bb_in and
bb_qp against bb_qn, and vss shields lie between the I and Q outputs. The vss
track over each row centre is drawn narrower than the others to hold the
metal2 spacing at the 0.6 um track pitch.

The drawn core is shown in the following figure. Its DRC, LVS and extraction
results and its area (mixer_core.area_um2) are given in the check and figure
tables of section 4.

.. figure:: mixer_core_layout.png

   The drawn I/Q mixer core, drawn layers only.

10 Comparison
=============

The technique follows section 2 of "A single-layer direct-conversion frequency
mixer for low-voltage, low-power multiband RF-SoC". In that mixer the RF
drives one device of each drain-coupled pair and the LO the other, while here
the RF and LO are summed on the gates of pair A and pair B carries the LO
alone, so the LO feedthrough also cancels. The paper describes one channel in
0.18 um CMOS for the 3 to 5 GHz UWB bands, measured on a board.

.. include:: comparison.rst

11 Unmet rows and open items
============================

The noise figure row is out of reach within the 10 mA supply in this
architecture, and it is printed as unmet with its best figure. Its three
attempts are recorded in the design records "Noise figure attempt 1" to
"Noise figure attempt 3": 16 um2 devices with the first-cut drive (19.71 dB
at tt), 16 um2 devices with a full-swing drive (19.73 dB at tt, 15.3 mA) and
the 8 um2 design as built (22.54 dB at tt, 25.21 dB at ss_hot). The LO charge
that the gates take each cycle grows with the device area that flicker at the
IF needs. The gate network loads each buffer with about 1.9 times the device's
gate capacitance at a = 0.65 and b = 0.25, and the buffers deliver that charge
at about 43% efficiency. 18 dB at ss_hot needs a floor near 14 dB at tt,
which is that of a 32 um2 device with an ideal drive, about four times today's
LO charge. Meeting the row needs a change of architecture, such as a buffer
rail regulated near 1.2 V or a resonant LO path that recovers the gate charge.

.. include:: unmet.rst

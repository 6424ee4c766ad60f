.. ==============================================================================
.. attempt_3.rst  LO buffer swing, balanced edge paths
.. ==============================================================================

1 Attempt 3: balanced edge paths with a decoupled first-stage rail
==================================================================

1.1 Design
----------

At ss_cold the buffer output as built is high for only 38% of the LO period.
The output's rising edge follows the LO's rising edge through the NAND's
series NMOS, the first stage's PMOS behind its header, the second stage's NMOS
and the output PMOS behind its header. The falling edge passes two PMOS
without headers and no series stack. Both paths have two PMOS edges, so the
duty cycle is 50% at tt, but the headers and the stack slow the rising path
most where the overdrive is least, and the output's high pulse is too short
to reach the rail. This attempt balances the two paths at ss_cold without a
stronger chain. The NAND's en NMOS was widened from W=3.6 to W=4.8, so the
series stack falls faster, and a MIM of 15 x 15 um (about 0.45 pF) was
placed on the first stage's header rail, so that the header carries the
stage's mean current rather than its peak. The output NMOS was widened from
W=12 to W=16 to hold the low level with the shorter low pulse. Neither the
LO pin load nor any PMOS grew.

1.2 Figures
-----------

The figures are from ``signoff sim signoff/farlow.toml conversion --corner
ss_cold -j 1 --samples 0`` and ``--corner tt`` on a copy of the project at
commit ab792d9 with cells/lo_buffer.sch changed as above, on the schematic
with the mixer core extracted. They are listed in the following table beside
the design as built, from the same command at ab792d9.

==========================  ===============  ===============
Figure                      As built         Attempt 3
==========================  ===============  ===============
lo_swing_pct, ss_cold       80.40%           82.64%
gain_db, ss_cold            10.24 dB         10.16 dB
lo_edge_ps, ss_cold         74.1             81.6
lo_swing_pct, tt            105.04%          104.96%
lo_edge_ps, tt              46.9             49.4
gate_swing_v, tt            0.447 to 0.455   0.446 to 0.461
gain_db, tt                 11.66 dB         11.70 dB
supply_ma, tt               9.730            9.971
==========================  ===============  ===============

A development deck of one buffer driving two gate couplers and four mixer
device units, from the bench's LO source, reads 81.1% at ss_cold for the
design as built (80.4% in the bench). In that deck the output was high for
38% of the period at ss_cold as built and for 48% in this attempt. With the
NAND's en NMOS alone at W=4.2 and the rail MIM, the duty cycle was 50% and the
swing 81%, with both levels short of the rails.

The chain that the analysis below calls for was run as well, on a copy of the
project at commit 86a3478 with every device of cells/lo_buffer.sch 1.4 times
wider (NAND and headers included, the output NMOS as W=16.8 nf=4), by the
same commands with ``-j 2`` at ss_cold. Its figures are listed in the following
table beside the design as built at 86a3478.

==========================  ===============  ===============
Figure                      As built         Chain x 1.4
==========================  ===============  ===============
lo_swing_pct, ss_cold       80.40%           97.30%
gain_db, ss_cold            10.15 dB         11.76 dB
lo_swing_pct, tt            105.04%          107.28%
lo_edge_ps, tt              46.9             39.8
gate_swing_v, tt            0.447 to 0.455   0.456 to 0.464
supply_ma, tt               9.746            11.304
==========================  ===============  ===============

1.3 Analysis
------------

A balanced duty cycle is not enough. With the high and low pulses equal at
ss_cold, the output stage still reaches neither rail within a half period, so
the swing is set by the stage's strength against its 150 fF load and its own
capacitance. By a hand estimate the chain's own gates and drains (about 250 fF
a buffer) take about 60% of the buffer current at tt and the load the rest,
which leaves little crowbar current for a split drive to save. Only a stronger
chain reaches 90%, and the chain 1.4 times stronger that reaches it draws 1.56
mA more at tt, against the 0.25 mA left under the supply limit. It also
sharpens the gate edge at tt from 46.9 to 39.8 ps, while the couplers' C_BD
and C_GD were trimmed with the present swing and edges.

A buffer rail regulated near 1.2 V cannot meet the row either. The row takes
the swing as a share of vdd, so a 1.2 V rail fails it at 1.8 and 1.98 V (67%
and 61%) and reaches at most 86% at 1.4 V. A rail that follows vdd at 1.4 V is
a pass device in dropout, which is what the headers already are, and it gives
today's 80%. The rail would also change the gate swing at tt. Its saving in
current is small as well, because at a fixed gate swing b must grow as the
rail falls, and the coupler's charge per cycle then hardly depends on the
rail. Only the chain's own share (about 4.1 of the 6.75 mA at tt by the same
estimate) scales with the rail.

The row is therefore out of reach within the 10 mA supply limit in this
architecture. The design as built is kept, with its swing of 80.4% at ss_cold,
where the gain is 10.15 dB at commit 86a3478 against the 8 dB of the
conversion gain row.

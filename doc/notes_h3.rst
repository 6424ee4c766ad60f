.. ==============================================================================
.. notes_h3.rst  design notes of the drawn mixer core
.. ==============================================================================

1.4 Mixer core layout
---------------------

The figures below come from ``signoff sim signoff/core.toml conversion`` at
the corner named, on the extracted core, or on the schematic core where it is
named (``--schematic``).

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

*Layout hidden in the top-level configuration.* signoff/farlow.toml lists
farlow_mixer as a cell, and a listed parent hides its child's layout, so
``signoff sim signoff/farlow.toml conversion`` still simulates the core's
schematic after the layout key was added. The benches there will see the
extraction once farlow_mixer leaves the cell list and each deck includes the
top level, as bench/core_conversion.sp does. This is open.

*Planted segment fault.* Leaving one R_L segment of bb_ip out, bridged by a
metal1 strap, is caught by LVS, because the merged bb_ip load is L=32.25
against 43. signoff then writes no extraction, so the fault entry names LVS.
With RLIP set to L=32.25 in the schematic of a copy of the project, so that
signoff writes the extraction, the fault moves the I gain at tt from 10.62 to 10.08 dB and the I/Q balance row from -0.02 to
-0.57 dB, so that row would catch it too.

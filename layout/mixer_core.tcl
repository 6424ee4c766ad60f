# ==============================================================================
# mixer_core.tcl  common-centroid I/Q mixer core layout
# ==============================================================================

file mkdir build/layout
cd build/layout
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers, all in um
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc place {cell x y {orientation 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------------
# Two fingers of W 4 L 0.25, source, drain, source. The generator puts the two
# gate contacts at opposite ends, so a poly bar joins the fingers at the top
# and the gate is taken from the top contact only. The bottom contact's metal
# is enlarged to the minimum area. Every height in the array below follows
# half, the distance from the row centre to the diffusion edge.
set half 2.0

cellname create mixer_unit
load mixer_unit
set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set params w [expr {2 * $half}]
dict set params l 0.25
dict set params nf 2
dict set params guard 0
sky130::sky130_fd_pr__nfet_01v8_draw $params
rect poly -0.395 [expr {$half + 0.13}] 0.395 [expr {$half + 0.44}]
rect metal1 -0.415 [expr {-$half - 0.48}] -0.125 [expr {-$half - 0.16}]
save mixer_unit

# One quarter of R_L
cellname create load_segment
load load_segment
set params [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
dict set params l [set segment_length 29.4]
dict set params guard 0
sky130::sky130_fd_pr__res_high_po_5p73_draw $params
save load_segment

cellname create mixer_core
load mixer_core

# ------------------------------------------------------------------------------
# Transistor array
# ------------------------------------------------------------------------------
# Each row holds one unit of every device, mirrored about x = 0 with each
# device's partner (A1 with A2, B1 with B2), and the rows are mirrored about
# the array centre, so every device of I and Q has its centroid there.
set rows {
    {ia1 ib1 qa1 qb1 qb2 qa2 ib2 ia2}
    {qa1 qb1 ia1 ib1 ib2 ia2 qb2 qa2}
    {qa2 qb2 ia2 ib2 ib1 ia1 qb1 qa1}
    {ia2 ib2 qa2 qb2 qb1 qa1 ib1 ia1}
}
set unit_pitch 2.0

# Rows 1 and 3 are turned by 180 degrees, so that each pair of rows faces one
# channel of gate tracks. A gate net then needs one track a channel and a
# spine that spans two channels, not four rows.
set gate_track_base  [expr {$half + 1.2}]
set gate_track_pitch 1.0
set pair_pitch [expr {2 * $gate_track_base + 7 * $gate_track_pitch}]
set tap_pitch  [expr {2 * $half + 2.7}]
set row_y [list 0.0 $pair_pitch [expr {$pair_pitch + $tap_pitch}] [expr {2 * $pair_pitch + $tap_pitch}]]
set row_turn   {1 -1 1 -1}
set channel_of {0 0 1 1}

set drain_net {ia1 bb_ip ib1 bb_ip ia2 bb_in ib2 bb_in qa1 bb_qp qb1 bb_qp qa2 bb_qn qb2 bb_qn}

# Tracks over the diffusion, rising from the row centre. vss shields stand
# between the outputs, because the quadrature moved with the I to Q coupling.
set track_pitch [expr {0.3 * $half}]
set track_y [dict create]
foreach {net step} {bb_qn -3 bb_in -1 vss 0 bb_ip 1 bb_qp 3} {
    dict set track_y $net [expr {$step * $track_pitch}]
}
set shield_y [list [expr {-2 * $track_pitch}] [expr {2 * $track_pitch}]]

# Gate tracks in the channel above rows 0 and 2
set gate_order {ia1 ia2 ib1 ib2 qa1 qa2 qb1 qb2}
set channel_y [list [expr {[lindex $row_y 0] + $gate_track_base}] [expr {[lindex $row_y 2] + $gate_track_base}]]
set tap_y [list [expr {[lindex $row_y 1] + $gate_track_base}] [expr {[lindex $row_y 3] + $gate_track_base}]]

# Gate spines, A1/B1 nets on the left and their partners mirrored on the right.
# The spines are spread out, with the I spines kept apart from the Q spines,
# because LO coupled from one spine to the next moves the quadrature.
set gate_spine_x {ia1 -11.0 ib1 -13.0 qa1 -16.0 qb1 -18.0 ia2 11.0 ib2 13.0 qa2 16.0 qb2 18.0}

# Output lines come down from the loads
set segment_pitch 7.0
proc segment_x {index} {
    global segment_pitch
    return [expr {($index - 7.5) * $segment_pitch}]
}
set output_x [dict create bb_ip [segment_x 14] bb_in [segment_x 1] bb_qp [segment_x 12] bb_qn [segment_x 3]]

# Ring, inner and outer edges
set ring_left   [expr {[segment_x -1] - 5.0}]
set ring_right  [expr {[segment_x 16] + 5.0}]
set ring_bottom [expr {-$half - 3.0}]
set ring_width  1.0

set first_row_x [expr {-4.5 * $unit_pitch}]
set gate_reach [dict create]

for {set row 0} {$row < 4} {incr row} {
    set y0 [lindex $row_y $row]
    set turn [lindex $row_turn $row]
    set channel [lindex $channel_of $row]
    set devices [lindex $rows $row]

    # Units and end dummies
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {$first_row_x + $column * $unit_pitch}]
        place mixer_unit $x $y0 [expr {$turn > 0 ? 0 : 180}]
        if {$column == 0 || $column == 9} {
            foreach offset {-0.54 0.0 0.54} {
                via1 [expr {$x + $offset}] $y0
            }
            set strap_top [expr {$y0 + $turn * ($half + 0.39)}]
            rect metal1 [expr {$x + $turn * 0.125}] [expr {$y0 + $turn * ($half + 0.16)}] [expr {$x + $turn * 0.655}] $strap_top
            rect metal1 [expr {$x + $turn * 0.425}] [expr {$y0 + $turn * ($half - 0.1)}]  [expr {$x + $turn * 0.655}] $strap_top
            continue
        }
        set device [lindex $devices [expr {$column - 1}]]
        set drain [dict get $drain_net $device]

        # Sources to vss, drain to its output track
        via1 [expr {$x - 0.54}] $y0
        via1 [expr {$x + 0.54}] $y0
        via1 $x [expr {$y0 + [dict get $track_y $drain]}]

        # Gate riser to the device's track in the channel
        set gate_y [expr {[lindex $channel_y $channel] + [lsearch $gate_order $device] * $gate_track_pitch}]
        set riser_x [expr {$x + $turn * 0.27}]
        rect metal1 [expr {$riser_x - 0.145}] [expr {$y0 + $turn * ($half + 0.16)}] [expr {$riser_x + 0.145}] $gate_y
        via1 $riser_x $gate_y
        dict lappend gate_reach "$channel $device" $riser_x
    }

    # Output and vss tracks
    set row_left  [expr {$first_row_x - 1.0}]
    set row_right [expr {-$first_row_x + 1.0}]
    foreach net {bb_ip bb_in bb_qp bb_qn} {
        set y [expr {$y0 + [dict get $track_y $net]}]
        set line [dict get $output_x $net]
        if {$line < 0} {
            hwire metal2 $line $row_right $y 0.4
        } else {
            hwire metal2 $row_left $line $y 0.4
        }
        via2 $line $y
    }
    hwire metal2 [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $y0 0.4
    via1 [expr {$ring_left + 0.5}] $y0
    via1 [expr {$ring_right - 0.5}] $y0
    foreach offset $shield_y {
        set y [expr {$y0 + $offset}]
        hwire metal2 [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $y 0.4
        via1 [expr {$ring_left + 0.5}] $y
        via1 [expr {$ring_right - 0.5}] $y
    }

    # Substrate tap above each turned row, joined to the ring
    if {$turn > 0} {
        continue
    }
    set tap [lindex $tap_y $channel]
    rect psubdiff [expr {$ring_left + 0.5}] [expr {$tap - 0.3}] [expr {$ring_right - 0.5}] [expr {$tap + 0.3}]
    rect locali   [expr {$ring_left + 0.5}] [expr {$tap - 0.3}] [expr {$ring_right - 0.5}] [expr {$tap + 0.3}]
    rect psubdiffcont [expr {$ring_left + 1.0}] [expr {$tap - 0.085}] [expr {$ring_right - 1.0}] [expr {$tap + 0.085}]
}

# Gate tracks, each from its spine to the farthest unit it serves
dict for {key reach} $gate_reach {
    lassign $key channel device
    set gate_y [expr {[lindex $channel_y $channel] + [lsearch $gate_order $device] * $gate_track_pitch}]
    set spine [dict get $gate_spine_x $device]
    if {$spine < 0} {
        set end [expr {[tcl::mathfunc::max {*}$reach] + 0.16}]
    } else {
        set end [expr {[tcl::mathfunc::min {*}$reach] - 0.16}]
    }
    hwire metal2 $spine $end $gate_y 0.4
    via2 $spine $gate_y
}

set array_top [expr {[lindex $tap_y 1] + 0.3}]

# Gate spines
dict for {net x} $gate_spine_x {
    vwire metal3 $x [expr {[lindex $channel_y 0] - 0.5}] [expr {[lindex $channel_y 1] + 7 * $gate_track_pitch + 0.5}] 0.4
}

# ------------------------------------------------------------------------------
# Load array
# ------------------------------------------------------------------------------
# Four segments a load, placed as ip in qp qn in ip qn qp | qn qp in ip qn qp
# ip in between the end dummies. The order is mirrored about x = 0 with bb_ip
# against bb_in and bb_qp against bb_qn, so every load has its centroid at the
# array centre. Each load runs from vdd at the bottom of its first segment to
# its output at the bottom of its last, in the series order below.
set series {
    ip {0 5 11 14}
    in {15 10 4 1}
    qp {2 7 9 12}
    qn {13 8 6 3}
}
set head_top    [expr {$segment_length / 2 + 2.5}]
set load_y      [expr {$array_top + $head_top + 9.605}]
set bottom_base [expr {$load_y - $head_top - 1.105}]
set top_base    [expr {$load_y + $head_top + 1.105}]
set link_pitch  0.8

for {set index -1} {$index <= 16} {incr index} {
    place load_segment [segment_x $index] $load_y
}

# Links between segments. The top links of each half overlap, so they take
# four tracks, and the right half mirrors the left.
set top_level    {0 2 1 3}
set bottom_track {ip 0 in 1 qp 2 qn 3}
proc riser {x y_head y_track} {
    vwire metal1 $x $y_head $y_track 0.5
    via1 $x $y_track
}
dict for {load order} $series {
    lassign $order s1 s2 s3 s4
    foreach {first second} [list $s1 $s2 $s3 $s4] {
        set low  [expr {min($first, $second)}]
        set high [expr {max($first, $second)}]
        if {$low >= 8} {
            set low [expr {15 - $high}]
        }
        set y [expr {$top_base + [lindex $top_level $low] * $link_pitch}]
        foreach index [list $first $second] {
            riser [segment_x $index] [expr {$load_y + $head_top - 0.5}] $y
        }
        hwire metal2 [segment_x $first] [segment_x $second] $y 0.4
    }
    set y [expr {$bottom_base - [dict get $bottom_track $load] * $link_pitch}]
    foreach index [list $s2 $s3] {
        riser [segment_x $index] [expr {$load_y - $head_top + 0.5}] $y
    }
    hwire metal2 [segment_x $s2] [segment_x $s3] $y 0.4
}

# Supply track, under the links
set vdd_y [expr {$bottom_base - 4 * $link_pitch}]
dict for {load order} $series {
    riser [segment_x [lindex $order 0]] [expr {$load_y - $head_top + 0.5}] $vdd_y
}
hwire metal2 [segment_x 0] [segment_x 15] $vdd_y 0.4

# Outputs, down to the transistor rows
set output_y [expr {$vdd_y - 1.0}]
dict for {load order} $series {
    set net bb_$load
    set x [segment_x [lindex $order 3]]
    vwire metal1 $x [expr {$load_y - $head_top + 0.5}] $output_y 0.5
    via1 $x $output_y
    via2 $x $output_y
    vwire metal3 $x [expr {[dict get $track_y bb_qn] + 0.1}] $output_y 0.6
}

# Dummy segments to vss at both ends
foreach index {-1 16} {
    set x [segment_x $index]
    foreach y [list [expr {$load_y + $head_top - 1.0}] [expr {$load_y - $head_top + 1.0}]] {
        if {$index < 0} {
            hwire metal1 $ring_left $x $y 0.8
        } else {
            hwire metal1 $x $ring_right $y 0.8
        }
    }
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
set ring_top [expr {$top_base + 4 * $link_pitch + 1.5}]
set inner [expr {$ring_width}]
foreach side [list \
        [list $ring_left $ring_bottom [expr {$ring_left + $inner}] $ring_top] \
        [list [expr {$ring_right - $inner}] $ring_bottom $ring_right $ring_top] \
        [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $inner}]] \
        [list $ring_left [expr {$ring_top - $inner}] $ring_right $ring_top]] {
    lassign $side x1 y1 x2 y2
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali   $x1 $y1 $x2 $y2
    rect metal1   $x1 $y1 $x2 $y2
}
foreach side [list \
        [list [expr {$ring_left + 0.3}] [expr {$ring_bottom + 0.3}] [expr {$ring_left + 0.7}] [expr {$ring_top - 0.3}]] \
        [list [expr {$ring_right - 0.7}] [expr {$ring_bottom + 0.3}] [expr {$ring_right - 0.3}] [expr {$ring_top - 0.3}]] \
        [list [expr {$ring_left + 0.3}] [expr {$ring_bottom + 0.3}] [expr {$ring_right - 0.3}] [expr {$ring_bottom + 0.7}]] \
        [list [expr {$ring_left + 0.3}] [expr {$ring_top - 0.7}] [expr {$ring_right - 0.3}] [expr {$ring_top - 0.3}]]] {
    lassign $side x1 y1 x2 y2
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect viali        $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin vss metal1 [expr {$ring_left + 0.15}] [expr {($ring_bottom + $ring_top) / 2.0}]
pin vdd metal2 0.0 $vdd_y
dict for {net x} $output_x {
    pin $net metal3 $x [expr {$output_y - 2.0}]
}
dict for {net x} $gate_spine_x {
    pin g$net metal3 $x [expr {$gate_track_base - 0.3}]
}

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "mixer_core: $errors Magic DRC errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "drc: $why, [llength $boxes] places, first at [lindex $boxes 0]"
    }
    exit 1
}

save mixer_core
gds write mixer_core.gds
quit -noprompt

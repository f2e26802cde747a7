# delta-vgs cell, one 10 um finger a slot: I is the iref diode xdiode, C the iref copy xcopy, W the
# eight wide devices xwide1..8 on the source resistor. each row is mirror-symmetric and both rows
# hold the same count of every symbol, so the three centroids meet
set placement(cell) {
    {D W W W W I C W W W W W W W W C I W W W W W W W W I C W W W W W W W W C I W W W W D}
    {D W W W W W W W W W I C W W W W W W W C I I C W W W W W W W C I W W W W W W W W W D}
}
set centroid(cell) common

# tail-unit diode xtail, two fingers of 8 um
set placement(tail) {
    {T T}
}
set centroid(tail) none

# pmos 1:8 mirror: P is xpcell, T the tail copies xptail1..8
set placement(ptail) {
    {D T T T T P T T T T D}
}
set centroid(ptail) common

# pmos 4:2 mirror: Q is xpdiode0..3, R the copies xpcopy0..1 into vbd
set placement(pdac) {
    {D Q R Q Q R Q D}
}
set centroid(pdac) common

# dac reference diode, 17 native units in two columns between dummy rows. the odd slot is a filler
# dummy at the top of the second column, which leaves the units' centroid a quarter pitch low
set placement(reference) {
    {D D}
    {U D}
    {U U}
    {U U}
    {U U}
    {U U}
    {U U}
    {U U}
    {U U}
    {U U}
    {D D}
}
set centroid(reference) centred

# terminals of each symbol: gate drain source. pmos dummies sit wholly on vdd, nmos ones on vss
set terminals(cell)      {I {nir nir vss} C {nir pgate vss} W {nir pcell cell_source} D {vss vss vss}}
set terminals(tail)      {T {vbn vbn vss}}
set terminals(ptail)     {P {pcell pcell vdd} T {pcell vbn vdd} D {vdd vdd vdd}}
set terminals(pdac)      {Q {pgate pgate vdd} R {pgate vbd vdd} D {vdd vdd vdd}}
set terminals(reference) {U {vbd vbd vss} D {vss vss vss}}

# unit device of each banded group: generator, finger width, length
set unit(cell)  {nfet_01v8 10 1}
set unit(tail)  {nfet_01v8 8 0.5}
set unit(ptail) {pfet_01v8 2 4}
set unit(pdac)  {pfet_01v8 4 4}

set pmos_bands {{ptail pdac}}
set nmos_bands {{cell tail}}

# channel lines from left to right, a pin pitch apart
set nets {vdd pcell vbn pgate vbd nir cell_source vss iref}
set ports {vdd vss iref vbn vbd}

set track_pitch 0.8
set gate_pitch 0.6
set line_pitch 1.6
set group_gap 2.5
set ring_margin 0.8
set ring_width 0.5

# source resistor: three working segments of l/3 in series, a dummy on each side
set resistor_segments 3
set resistor_length [expr {round(107.0 / $resistor_segments * 100) / 100.0}]

# native reference unit, drawn flat so that the gate poly runs through the column
set native_l 20.0
set native_w 0.42
set native_pitch 1.0
set native_gap 1.3

source ../../layout/common/shapes.tcl
source ../../layout/common/native.tcl

proc line_x {net} {
    global nets channel_x line_pitch
    return [expr {$channel_x + [lsearch -exact $nets $net] * $line_pitch}]
}

# each channel line runs only between its highest and lowest joint
proc reach_line {net y} {
    global line_reach
    if {[dict exists $line_reach $net]} {
        lassign [dict get $line_reach $net] low high
        dict set line_reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set line_reach $net [list $y $y]
    }
}

# metal2 from x_from to the net's channel line, joined by via2
proc track_to_line {net x_from y} {
    set x_line [line_x $net]
    reach_line $net $y
    rect metal2 $x_from [expr {$y - 0.16}] $x_line [expr {$y + 0.16}]
    via via2 $x_line $y
}

proc by_line {a b} {
    global nets
    return [expr {[lsearch -exact $nets $a] - [lsearch -exact $nets $b]}]
}

# kit generator into a cell of its own
proc generated {name device parameters} {
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name -silent
        set generator sky130::sky130_fd_pr__$device
        ${generator}_draw [dict merge [${generator}_defaults] $parameters]
        load cc_bias
    }
    return $name
}

proc place {cell x y} {
    at $x $y $x $y
    getcell $cell child 0 0
}

proc unit_cell {group} {
    global unit
    lassign $unit($group) device width length
    return [generated "cc_bias_[string map {. p} ${device}_w${width}_l${length}]" $device \
        [list w $width l $length nf 1 guard 0 topc 0 botc 1]]
}

proc group_pitch {group} {
    global unit
    return [expr {[lindex $unit($group) 2] + 1.1}]
}

proc group_width {group} {
    global placement
    return [expr {[llength [lindex $placement($group) 0]] * [group_pitch $group]}]
}

proc band_width {groups} {
    global group_gap
    set width [expr {-$group_gap}]
    foreach group $groups {
        set width [expr {$width + [group_width $group] + $group_gap}]
    }
    return $width
}

proc band_rows {groups} {
    global placement
    return [tcl::mathfunc::max {*}[lmap group $groups {llength $placement($group)}]]
}

# one band holds row r of each of its groups. every unit has its own diffusion; sources and drains
# rise in metal1 to metal2 tracks above the row, gates fall to tracks below, and each track runs to
# its net's channel line. drains face the nearer end of the row, so the orientations mirror about the
# middle. returns {left bottom right top}
proc draw_band {groups row x_left y_top} {
    global placement terminals unit track_pitch gate_pitch group_gap

    set above {}
    set below {}
    set half_width 0.0
    foreach group $groups {
        foreach symbol [lindex $placement($group) $row] {
            lassign [dict get $terminals($group) $symbol] gate drain source
            lappend above $drain $source
            lappend below $gate
        }
        set half_width [expr {max($half_width, [lindex $unit($group) 1] / 2.0)}]
    }
    set above [lsort -unique -command by_line $above]
    set below [lsort -unique -command by_line $below]

    # track heights
    set top_track [expr {$y_top - 0.2}]
    set y_device [expr {$top_track - ([llength $above] - 1) * $track_pitch - 0.8 - $half_width - 0.2}]
    set tracks {}
    foreach net $above {
        dict set tracks above $net [expr {$top_track - [lsearch -exact $above $net] * $track_pitch}]
    }
    set first_gate [expr {$y_device - $half_width - 0.5 - 0.8}]
    foreach net $below {
        dict set tracks below $net [expr {$first_gate - [lsearch -exact $below $net] * $gate_pitch}]
    }
    set y_bottom [expr {$first_gate - ([llength $below] - 1) * $gate_pitch - 0.2}]

    # units and their straps
    set starts {}
    set x $x_left
    foreach group $groups {
        set symbols [lindex $placement($group) $row]
        set cell [unit_cell $group]
        set pitch [group_pitch $group]
        set offset [expr {[lindex $unit($group) 2] / 2.0 + 0.145}]
        set y_contact [expr {$y_device - [lindex $unit($group) 1] / 2.0 - 0.12}]
        set count [llength $symbols]
        for {set slot 0} {$slot < $count} {incr slot} {
            lassign [dict get $terminals($group) [lindex $symbols $slot]] gate drain source
            set x_slot [expr {$x + ($slot + 0.5) * $pitch}]
            place $cell $x_slot $y_device

            set side [expr {2 * $slot + 1 < $count ? -1 : 1}]
            foreach {net x_strap} [list $source [expr {$x_slot - $side * $offset}] $drain [expr {$x_slot + $side * $offset}]] {
                set y_track [dict get $tracks above $net]
                rect metal1 [expr {$x_strap - 0.115}] $y_device [expr {$x_strap + 0.115}] $y_track
                via via1 $x_strap $y_track
                first_joint starts above $net $x_strap
            }
            set y_track [dict get $tracks below $gate]
            rect metal1 [expr {$x_slot - 0.115}] $y_track [expr {$x_slot + 0.115}] $y_contact
            via via1 $x_slot $y_track
            first_joint starts below $gate $x_slot
        }
        set x [expr {$x + [group_width $group] + $group_gap}]
    }

    # tracks start at their net's first joint in the band
    foreach side {above below} {
        dict for {net y} [dict get $tracks $side] {
            track_to_line $net [expr {[dict get $starts $side $net] - 0.16}] $y
        }
    }
    return [list [expr {$x_left - 0.3}] $y_bottom [expr {$x - $group_gap}] $y_top]
}

proc first_joint {name side net x} {
    upvar $name starts
    if {![dict exists $starts $side $net] || $x < [dict get $starts $side $net]} {
        dict set starts $side $net $x
    }
}

# rows of bands from y_start down, right-justified at the widest band; gives the ring's inner box
# with strips, a tap strip runs between rows, because a channel must lie within 15 um of a tap (LU.2)
proc draw_bands {bands y_start {strips 0}} {
    global x_left widest ring_margin strip_y
    set strip_y {}
    set y_cursor $y_start
    set extent {}
    foreach band $bands {
        for {set row 0} {$row < [band_rows $band]} {incr row} {
            lassign [draw_band $band $row [expr {$x_left + $widest - [band_width $band]}] $y_cursor] left bottom right top
            lappend extent $left $bottom $right $top
            set y_cursor [expr {$bottom - 1.0}]
            if {$strips} {
                lappend strip_y [expr {$bottom - 0.6}]
                set y_cursor [expr {$bottom - 1.9}]
            }
        }
    }
    if {$strips} {
        set strip_y [lrange $strip_y 0 end-1]
    }
    return [list \
        [expr {[tcl::mathfunc::min {*}[lmap {a b c d} $extent {set a}]] - $ring_margin}] \
        [expr {[tcl::mathfunc::min {*}[lmap {a b c d} $extent {set b}]] - $ring_margin}] \
        [expr {[tcl::mathfunc::max {*}[lmap {a b c d} $extent {set c}]] + $ring_margin}] \
        [expr {[tcl::mathfunc::max {*}[lmap {a b c d} $extent {set d}]] + $ring_margin}]]
}

# start from an empty cell, since load reads a cell left by an earlier run
foreach file [glob -nocomplain cc_bias*.mag cc_bias.gds] {
    file delete $file
}
drc off
load cc_bias -silent
set line_reach {}

# the channel sits right of the widest band
set widest 0.0
foreach band [concat $pmos_bands $nmos_bands] {
    set widest [expr {max($widest, [band_width $band])}]
}
set x_left 0.0
set channel_x [expr {$x_left + $widest + $ring_margin + $ring_width + 2.0}]

# pmos band in one nwell with an ntap ring on vdd
lassign [draw_bands $pmos_bands 0.0] ring_x1 ring_y1 ring_x2 ring_y2
tap_ring nsubdiff nsubdiffcont $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
rect nwell [expr {$ring_x1 - $ring_width - 0.3}] [expr {$ring_y1 - $ring_width - 0.3}] \
    [expr {$ring_x2 + $ring_width + 0.3}] [expr {$ring_y2 + $ring_width + 0.3}]
set x_tap [expr {$ring_x2 + $ring_width / 2.0}]
via via1 $x_tap [expr {$ring_y2 + $ring_width / 2.0}]
track_to_line vdd $x_tap [expr {$ring_y2 + $ring_width / 2.0}]
set y_top [expr {$ring_y2 + $ring_width + 0.3}]

# nmos bands with a substrate ring on vss, held 3 um off the well so the cell sees no well edge
set well_bottom [expr {$ring_y1 - $ring_width - 0.3}]
lassign [draw_bands $nmos_bands [expr {$well_bottom - 3.0 - $ring_width - $ring_margin}] 1] \
    ring_x1 ring_y1 ring_x2 ring_y2
tap_ring psubdiff psubdiffcont $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
foreach y $strip_y {
    rect psubdiff $ring_x1 [expr {$y - 0.25}] $ring_x2 [expr {$y + 0.25}]
    rect locali [expr {$ring_x1 - 0.1}] [expr {$y - 0.165}] [expr {$ring_x2 + 0.1}] [expr {$y + 0.165}]
    rect metal1 [expr {$ring_x1 - 0.1}] [expr {$y - 0.165}] [expr {$ring_x2 + 0.1}] [expr {$y + 0.165}]
    rect psubdiffcont [expr {$ring_x1 + 0.1}] [expr {$y - 0.085}] [expr {$ring_x2 - 0.1}] [expr {$y + 0.085}]
    rect viali [expr {$ring_x1 + 0.1}] [expr {$y - 0.085}] [expr {$ring_x2 - 0.1}] [expr {$y + 0.085}]
}
set x_tap [expr {$ring_x2 + $ring_width / 2.0}]
via via1 $x_tap [expr {$ring_y2 + $ring_width / 2.0}]
track_to_line vss $x_tap [expr {$ring_y2 + $ring_width / 2.0}]
set strip_top [expr {$ring_y1 - $ring_width - 1.5}]

# native reference array below the substrate ring, in its own thick-oxide tap ring. sources face a
# tap between the two columns and drains face out; column a's drains lie on the left
set rows [llength $placement(reference)]
set half_l [expr {$native_l / 2}]
set contact_x [expr {$half_l + 0.145}]
set diff_end [expr {$half_l + 0.29}]
set tap_gap 0.4
set tap_width 0.6
set column_x [list [expr {$x_left + $diff_end + $tap_gap + $tap_width}]]
lappend column_x [expr {[lindex $column_x 0] + 2 * $diff_end + 2 * $tap_gap + $tap_width}]
set drain_side {-1 1}

# row heights from the top: dummy row, unit rows 1 um apart, dummy row, with a wider gap at each
# dummy row for the strips that contact the gates. the array sits at the bottom of a strip at least
# tall enough for the resistor, the link and their joints above the vbd run
set array_height [expr {2 * $tap_width + 0.62 + 0.58 + 2 * $native_gap + ($rows - 3) * $native_pitch + 0.75 + 0.45}]
set strip_height [expr {max($array_height, 13.5)}]
set top_tap_y2 [expr {$strip_top - $strip_height + $array_height}]
set top_tap_y1 [expr {$top_tap_y2 - $tap_width}]
set top_strip_y [expr {$top_tap_y1 - 0.62}]
set row_y [list [expr {$top_strip_y - 0.58}]]
for {set row 1} {$row < $rows - 1} {incr row} {
    lappend row_y [expr {[lindex $row_y 0] - $native_gap - ($row - 1) * $native_pitch}]
}
lappend row_y [expr {[lindex $row_y end] - $native_gap}]
set bottom_dummy_y [lindex $row_y end]
set bottom_strip_y [expr {$bottom_dummy_y - 0.75}]
set bottom_tap_y2 [expr {$bottom_strip_y - 0.45}]
set bottom_tap_y1 [expr {$bottom_tap_y2 - $tap_width}]
set gate_y1 [expr {$bottom_dummy_y + 0.68}]
set gate_y2 [expr {$bottom_dummy_y + 0.85}]

foreach x $column_x side $drain_side column {0 1} {
    set x_drain [expr {$x + $side * $contact_x}]
    for {set row 0} {$row < $rows} {incr row} {
        native_unit $x [lindex $row_y $row] $native_l $native_w
    }

    # poly joins rows of one symbol, so units share the gate contacted below them and a filler
    # dummy shares the top dummy's
    for {set row 0} {$row < $rows - 1} {incr row} {
        set upper [lindex $row_y $row]
        set lower [lindex $row_y [expr {$row + 1}]]
        if {[lindex $placement(reference) $row $column] eq [lindex $placement(reference) [expr {$row + 1}] $column]} {
            rect poly [expr {$x - $half_l}] [expr {$lower + 0.3}] [expr {$x + $half_l}] [expr {$upper - 0.3}]
        }
    }

    # unit gates, contacted above the bottom dummy and joined to the drains beside them
    set highest_unit ""
    for {set row [expr {$rows - 2}]} {$row > 0} {incr row -1} {
        if {[lindex $placement(reference) $row $column] eq "U"} {
            set highest_unit [lindex $row_y $row]
        }
    }
    native_gate_contact $x $gate_y1 $gate_y2 $native_l
    rect poly [expr {$x - $half_l}] $gate_y2 [expr {$x + $half_l}] [expr {[lindex $row_y end-1] - 0.3}]
    rect metal1 [expr {min($x_drain, $x + $side * ($half_l - 0.2))}] [expr {$gate_y1 - 0.05}] \
        [expr {max($x_drain, $x + $side * ($half_l - 0.2))}] [expr {$gate_y2 + 0.05}]
    rect metal1 [expr {$x_drain - 0.115}] [expr {$gate_y1 - 0.05}] [expr {$x_drain + 0.115}] [expr {$highest_unit + 0.21}]
    via via1 $x [expr {($gate_y1 + $gate_y2) / 2.0}]

    # dummy gates contacted outside the array, dummy drains to the vss strips
    native_gate_contact $x $bottom_strip_y [expr {$bottom_strip_y + 0.17}] $native_l
    native_gate_contact $x $top_strip_y [expr {$top_strip_y + 0.17}] $native_l
    rect poly [expr {$x - $half_l}] [expr {$bottom_strip_y + 0.17}] [expr {$x + $half_l}] [expr {$bottom_dummy_y - 0.3}]
    rect poly [expr {$x - $half_l}] [expr {[lindex $row_y 0] + 0.3}] [expr {$x + $half_l}] $top_strip_y
    rect metal1 [expr {$x_drain - 0.115}] [expr {$bottom_strip_y - 0.05}] [expr {$x_drain + 0.115}] $bottom_dummy_y
    set lowest_dummy [lindex $row_y 0]
    for {set row 1} {$row < $rows - 1 && [lindex $placement(reference) $row $column] eq "D"} {incr row} {
        set lowest_dummy [lindex $row_y $row]
    }
    rect metal1 [expr {$x_drain - 0.115}] [expr {$lowest_dummy - 0.21}] [expr {$x_drain + 0.115}] [expr {$top_strip_y + 0.22}]
}

# taps: a ring and a column between the sources, all on vss with the sources
lassign $column_x column_a column_b
set left_tap_x2 [expr {$column_a - $diff_end - $tap_gap}]
set left_tap_x1 [expr {$left_tap_x2 - $tap_width}]
set right_tap_x1 [expr {$column_b + $diff_end + $tap_gap}]
set right_tap_x2 [expr {$right_tap_x1 + $tap_width}]
set middle_tap_x1 [expr {$column_a + $diff_end + $tap_gap}]
native_tap $left_tap_x1 $bottom_tap_y1 $right_tap_x2 $bottom_tap_y2
native_tap $left_tap_x1 $top_tap_y1 $right_tap_x2 $top_tap_y2
native_tap $left_tap_x1 $bottom_tap_y1 $left_tap_x2 $top_tap_y2
native_tap $right_tap_x1 $bottom_tap_y1 $right_tap_x2 $top_tap_y2
native_tap $middle_tap_x1 $bottom_tap_y1 [expr {$middle_tap_x1 + $tap_width}] $top_tap_y2
rect metal1 [expr {$column_a + $contact_x - 0.115}] $bottom_tap_y1 [expr {$column_b - $contact_x + 0.115}] $top_tap_y2
foreach {y1 y2} [list $bottom_tap_y1 [expr {$bottom_strip_y + 0.22}] [expr {$top_strip_y - 0.05}] $top_tap_y2] {
    rect metal1 [expr {$left_tap_x1 + 0.05}] $y1 [expr {$right_tap_x2 - 0.05}] $y2
}

# source resistor right of the array, turned to lie along x. from the generator's drawing, the
# segments are 0.83 um apart and their heads reach 2.105 um beyond the body
set resistor_cell [generated cc_bias_res_high_po_0p35_l[string map {. p} $resistor_length] res_high_po_0p35 \
    [list l $resistor_length nx [expr {$resistor_segments + 2}] guard 0]]
set head_inner [expr {$resistor_length / 2.0 - 0.055}]
set head_outer [expr {$head_inner + 2.105}]
set resistor_x [expr {$right_tap_x2 + 3.0 + $head_outer}]
set resistor_y [expr {$strip_top - 3.0}]
at $resistor_x $resistor_y $resistor_x $resistor_y
getcell $resistor_cell 90 child 0 0

set segment_pitch 0.83
proc segment_y {index} {
    global resistor_y segment_pitch resistor_segments
    return [expr {$resistor_y + ($index - ($resistor_segments + 1) / 2.0) * $segment_pitch}]
}
set left_head [expr {$resistor_x - ($head_inner + $head_outer) / 2.0}]
set right_head [expr {$resistor_x + ($head_inner + $head_outer) / 2.0}]

# working segments joined at alternate ends, cell_source on the first and vss on the last
for {set index 1} {$index < $resistor_segments} {incr index} {
    set x [expr {$index % 2 ? $right_head : $left_head}]
    rect metal1 [expr {$x - 0.3}] [expr {[segment_y $index] - 0.125}] [expr {$x + 0.3}] [expr {[segment_y [expr {$index + 1}]] + 0.125}]
}

# dummies shorted along their length, and joined with the last segment's far end to a vss strap
# beyond the heads that drops to the bus
set last [expr {$resistor_segments + 1}]
foreach index [list 0 $last] {
    rect metal1 [expr {$resistor_x - $head_outer}] [expr {[segment_y $index] - 0.125}] \
        [expr {$resistor_x + $head_outer}] [expr {[segment_y $index] + 0.125}]
}
set x_strap [expr {$resistor_x + $head_outer + 0.5}]
rect metal1 [expr {$right_head - 0.3}] [expr {[segment_y $resistor_segments] - 0.125}] [expr {$right_head + 0.3}] [expr {[segment_y $last] + 0.125}]
rect metal1 [expr {$resistor_x + $head_outer - 0.1}] [expr {[segment_y $last] - 0.125}] [expr {$x_strap + 0.15}] [expr {[segment_y $last] + 0.125}]
rect metal1 [expr {$resistor_x + $head_outer - 0.1}] [expr {[segment_y 0] - 0.125}] [expr {$x_strap + 0.15}] [expr {[segment_y 0] + 0.125}]
set bus_y2 [expr {$bottom_tap_y2}]
set bus_y1 [expr {$bottom_tap_y1 + 0.05}]
rect metal1 [expr {$x_strap - 0.15}] $bus_y1 [expr {$x_strap + 0.15}] [expr {[segment_y $last] + 0.125}]

# gate link right of the resistor, nir above and iref below
set link_cell [generated cc_bias_res_generic_po_w0p5_l1 res_generic_po {w 0.5 l 1 guard 0}]
set link_x [expr {$x_strap + 2.0}]
set link_y [expr {$resistor_y - 5.0}]
place $link_cell $link_x $link_y

# vss bus under the strip, out to its channel line
set x_bus [line_x vss]
rect metal1 [expr {$left_tap_x1 + 0.05}] $bus_y1 [expr {$x_bus + 0.25}] $bus_y2
set y_bus [expr {($bus_y1 + $bus_y2) / 2.0}]
via via1 $x_bus $y_bus
via via2 $x_bus $y_bus
reach_line vss $y_bus

# strip nets out to their channel lines
set y_vbd [expr {($gate_y1 + $gate_y2) / 2.0}]
track_to_line vbd [expr {$column_a - 0.16}] $y_vbd
via via1 $left_head [segment_y 1]
track_to_line cell_source [expr {$left_head - 0.16}] [segment_y 1]
foreach {net y} [list nir [expr {$link_y + 1.6}] iref [expr {$link_y - 1.6}]] {
    via via1 $link_x $y
    track_to_line $net [expr {$link_x - 0.16}] $y
}

# channel lines; port lines run up to the north edge, where their pins sit
set y_north [expr {$y_top + 1.0}]
foreach net $ports {
    reach_line $net [expr {$y_north - 0.25}]
}
foreach net $nets {
    lassign [dict get $line_reach $net] low high
    rect metal3 [expr {[line_x $net] - 0.25}] [expr {$low - 0.25}] [expr {[line_x $net] + 0.25}] [expr {$high + 0.25}]
}
foreach net $nets {
    set x [line_x $net]
    set y_end [expr {[lindex [dict get $line_reach $net] 1] + 0.25}]
    if {$net in $ports} {
        label_port $net metal3 [expr {$x - 0.25}] [expr {$y_end - 0.5}] [expr {$x + 0.25}] $y_end $ports
    } else {
        label_net $net metal3 [expr {$x - 0.25}] [expr {$y_end - 0.5}] [expr {$x + 0.25}] $y_end
    }
}

# write before drc, because a second cif pass in one session (drc makes one) drops the rpm implant
# of the high-ohm resistor
select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write cc_bias

drc_listing
quit -noprompt

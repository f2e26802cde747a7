# input pair: A is M1 (inn, tl), B is M2 (inp, tr)
set placement(pair) {
    {D A B B A A B B A A B B A A B B A D}
}
set centroid(pair) common

# tl mirror: A is P3 (diode side, tl), B is P5 (nd)
set placement(mirror_left) {
    {D A B B A A B B A D}
}
set centroid(mirror_left) common

# tr mirror: A is P4 (diode side, tr), B is P6 (out)
set placement(mirror_right) {
    {D A B B A A B B A D}
}
set centroid(mirror_right) common

# nmos mirror: A is N7 (diode, nd), B is N8 (out). each is split into two fingers of 3.5 um, because
# one finger apiece cannot share a centroid
set placement(mirror_nmos) {
    {D A B B A D}
}
set centroid(mirror_nmos) common

# tail M9, sixteen fingers
set placement(tail) {
    {T T T T T T T T T T T T T T T T}
}
set centroid(tail) none

# level-shift sinks, each a stack of two tail units of two fingers: L and M are the upper and
# lower device of xsl (gl), R and S those of xsr (gr)
set placement(shift) {
    {L R M S S M R L}
}
set centroid(shift) common

# terminals of each symbol: gate drain source. pmos dummies sit wholly on vdd, the one net their
# well lets them share
set terminals(pair)         {A {inn tl tail} B {inp tr tail} D {vss vss vss}}
set terminals(mirror_left)  {A {gl tl vdd} B {gl nd vdd} D {vdd vdd vdd}}
set terminals(mirror_right) {A {gr tr vdd} B {gr out vdd} D {vdd vdd vdd}}
set terminals(mirror_nmos)  {A {nd nd vss} B {nd out vss} D {vss vss vss}}
set terminals(tail)         {T {vbn tail vss}}
set terminals(shift)        {L {vbn gl shift_left} M {vbn shift_left vss} R {vbn gr shift_right} S {vbn shift_right vss}}

# unit device of each group: generator, finger width, length
set unit(pair)         {nfet_01v8_lvt 10 0.5}
set unit(mirror_left)  {pfet_01v8 6 0.55}
set unit(mirror_right) {pfet_01v8 6 0.55}
set unit(mirror_nmos)  {nfet_01v8 3.5 1.25}
set unit(tail)         {nfet_01v8 8 0.5}
set unit(shift)        {nfet_01v8 8 0.5}

# bands from top to bottom, groups left to right
set pmos_bands {{mirror_right mirror_left}}
set nmos_bands {{mirror_nmos shift} {tail pair}}

# channel lines from left to right. tracks follow the same order, which keeps tl away from tr and
# gl away from gr, because their coupling acts differentially on the mirror poles
set nets {nd vss tl gl shift_left vdd shift_right gr tail tr inn inp vbn out}
set ports {vdd vss inp inn out vbn tl tr}

set track_pitch 0.8

# gate tracks stay packed, because at 0.8 um the far edge of the pair's diffusion lies more than
# 15 um from the substrate ring (LU.2)
set gate_pitch 0.6
set line_pitch 1.0
set group_gap 2.5
set ring_margin 0.8
set ring_width 0.5

source ../../layout/common/shapes.tcl

# geometry helpers, all in um on the 5 nm grid

proc um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1_at {x y} {
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    paint_box metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc line_x {net} {
    global nets channel_x line_pitch
    return [expr {$channel_x + [lsearch -exact $nets $net] * $line_pitch}]
}

# metal2 from x_from to the net's channel line, joined by via2
proc track_to_line {net x_from y} {
    set x_line [line_x $net]
    reach_line $net $y
    set x_end [expr {$x_from < $x_line ? $x_line + 0.19 : $x_line - 0.19}]
    paint_box metal2 $x_from [expr {$y - 0.16}] $x_end [expr {$y + 0.16}]
    via2_at $x_line $y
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

proc by_line {a b} {
    global nets
    return [expr {[lsearch -exact $nets $a] - [lsearch -exact $nets $b]}]
}

# unit cells, one per device kind, drawn by the kit generator into a cell of their own

proc unit_cell {group} {
    global unit
    lassign $unit($group) device width length
    set name "cc_ota_[string map {. p} ${device}_w${width}_l${length}]"
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name -silent
        set generator sky130::sky130_fd_pr__$device
        ${generator}_draw [dict merge [${generator}_defaults] \
            [list w $width l $length nf 1 guard 0 topc 0 botc 1]]
        load cc_ota
    }
    return $name
}

proc group_pitch {group} {
    global unit
    return [expr {[lindex $unit($group) 2] + 1.1}]
}

proc group_width {group} {
    global placement
    set slots 0
    foreach row $placement($group) {
        set slots [expr {max($slots, [llength $row])}]
    }
    return [expr {$slots * [group_pitch $group]}]
}

# one band holds row r of each of its groups. every unit has its own diffusion, so a slot is wired
# by its symbol alone and any order of the same symbols gives the same circuit. sources and drains
# rise in metal1 to metal2 tracks above the row, gates fall to tracks below, and each track runs to
# its net's metal3 line in the channel. returns {left bottom right top}

proc draw_band {groups row_index x_left y_top} {
    global placement terminals unit track_pitch gate_pitch group_gap group_span gate_track drain_track

    set above {}
    set below {}
    set half_width 0.0
    foreach group $groups {
        set row [lindex $placement($group) $row_index]
        foreach symbol $row {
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
    set index 0
    foreach net $above {
        dict set track_y above $net [expr {$top_track - $index * $track_pitch}]
        incr index
    }
    set first_gate [expr {$y_device - $half_width - 0.5 - 0.8}]
    set index 0
    foreach net $below {
        dict set track_y below $net [expr {$first_gate - $index * $gate_pitch}]
        incr index
    }
    set y_bottom [expr {$first_gate - ([llength $below] - 1) * $gate_pitch - 0.2}]

    # units and their straps
    set x $x_left
    foreach group $groups {
        set cell [unit_cell $group]
        set pitch [group_pitch $group]
        set offset [expr {[lindex $unit($group) 2] / 2.0 + 0.145}]

        # gate straps stop at the gate contact, which keeps them off the channel and away from the drain
        set y_contact [expr {$y_device - [lindex $unit($group) 1] / 2.0 - 0.12}]
        set symbols [lindex $placement($group) $row_index]
        set slot 0
        foreach symbol $symbols {
            lassign [dict get $terminals($group) $symbol] gate drain source
            set x_slot [expr {$x + ($slot + 0.5) * $pitch}]
            box values [um $x_slot] [um $y_device] [um $x_slot] [um $y_device]
            getcell $cell child 0 0

            set side [drain_side $symbols $slot]
            set x_source [expr {$x_slot - $side * $offset}]
            set x_drain [expr {$x_slot + $side * $offset}]
            foreach {net x_strap} [list $source $x_source $drain $x_drain] {
                set y_track [dict get $track_y above $net]
                first_joint track_start above $net $x_strap
                paint_box metal1 [expr {$x_strap - 0.115}] $y_device [expr {$x_strap + 0.115}] $y_track
                via1_at $x_strap $y_track
            }
            set y_track [dict get $track_y below $gate]
            first_joint track_start below $gate $x_slot
            paint_box metal1 [expr {$x_slot - 0.115}] $y_track [expr {$x_slot + 0.115}] $y_contact
            via1_at $x_slot $y_track
            incr slot
        }
        set group_span($group) [list $x [expr {$x + [group_width $group]}]]
        set x [expr {$x + [group_width $group] + $group_gap}]
    }
    set x_right [expr {$x - $group_gap}]

    # tracks start at their net's first joint in the band
    foreach side {above below} {
        dict for {net y} [dict get $track_y $side] {
            track_to_line $net [expr {[dict get $track_start $side $net] - 0.16}] $y
            set joint [list $y [expr {[dict get $track_start $side $net] - 0.16}]]
            foreach group $groups {
                if {$side eq "below"} {
                    set gate_track($group,$net) $joint
                } else {
                    set drain_track($group,$net) $joint
                }
            }
        }
    }
    return [list [expr {$x_left - 0.3}] $y_bottom $x_right $y_top]
}

# a drain faces a neighbour of its own symbol, so that like drains sit side by side and sources
# face each other between unlike units. otherwise it faces the nearer end of the row, which keeps
# both orientations equal in number on a symmetric placement. returns 1 for right, -1 for left
proc drain_side {symbols slot} {
    set symbol [lindex $symbols $slot]
    if {$slot + 1 < [llength $symbols] && [lindex $symbols [expr {$slot + 1}]] eq $symbol} {
        return 1
    }
    if {$slot > 0 && [lindex $symbols [expr {$slot - 1}]] eq $symbol} {
        return -1
    }
    return [expr {2 * $slot + 1 < [llength $symbols] ? -1 : 1}]
}

proc first_joint {name side net x} {
    upvar $name starts
    if {![info exists starts] || ![dict exists $starts $side $net] || $x < [dict get $starts $side $net]} {
        dict set starts $side $net $x
    }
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
    set rows 0
    foreach group $groups {
        set rows [expr {max($rows, [llength $placement($group)])}]
    }
    return $rows
}

# start from an empty cell, since load reads a cell left by an earlier run
foreach file [glob -nocomplain cc_ota*.mag cc_ota.gds] {
    file delete $file
}
drc off
load cc_ota -silent
set line_reach {}

# the channel sits right of the widest band, and every band ends at the same right edge, which
# keeps the tracks of narrow bands short
set widest 0.0
foreach band [concat $pmos_bands $nmos_bands] {
    set widest [expr {max($widest, [band_width $band])}]
}
set x_left 0.0
set channel_x [expr {$x_left + $widest + $ring_margin + $ring_width + 2.0}]

# rows of bands from y_start down, right-justified at the widest band; gives the ring's inner box
proc draw_bands {bands y_start} {
    global x_left widest ring_margin
    set y_cursor $y_start
    set extent {}
    foreach band $bands {
        for {set row 0} {$row < [band_rows $band]} {incr row} {
            lassign [draw_band $band $row [expr {$x_left + $widest - [band_width $band]}] $y_cursor] left bottom right top
            lappend extent $left $bottom $right $top
            set y_cursor [expr {$bottom - 1.0}]
        }
    }
    return [list \
        [expr {[tcl::mathfunc::min {*}[lmap {a b c d} $extent {set a}]] - $ring_margin}] \
        [expr {[tcl::mathfunc::min {*}[lmap {a b c d} $extent {set b}]] - $ring_margin}] \
        [expr {[tcl::mathfunc::max {*}[lmap {a b c d} $extent {set c}]] + $ring_margin}] \
        [expr {[tcl::mathfunc::max {*}[lmap {a b c d} $extent {set d}]] + $ring_margin}]]
}

# pmos bands in one nwell with an ntap ring
lassign [draw_bands $pmos_bands 0.0] ring_x1 ring_y1 ring_x2 ring_y2
tap_ring nsubdiff nsubdiffcont $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
paint_box nwell [expr {$ring_x1 - $ring_width - 0.3}] [expr {$ring_y1 - $ring_width - 0.3}] \
    [expr {$ring_x2 + $ring_width + 0.3}] [expr {$ring_y2 + $ring_width + 0.3}]
set y_vdd [expr {$ring_y2 + $ring_width / 2.0}]
via1_at [expr {$ring_x2 + $ring_width / 2.0}] $y_vdd
track_to_line vdd [expr {$ring_x2 + $ring_width / 2.0}] $y_vdd
set y_top [expr {$ring_y2 + $ring_width + 0.3}]

# nmos bands with a substrate ring
lassign [draw_bands $nmos_bands [expr {$ring_y1 - $ring_width - 0.3 - 1.5 - $ring_width - $ring_margin}]] \
    ring_x1 ring_y1 ring_x2 ring_y2
tap_ring psubdiff psubdiffcont $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
set y_vss [expr {$ring_y1 - $ring_width / 2.0}]
via1_at [expr {$ring_x2 + $ring_width / 2.0}] $y_vss
track_to_line vss [expr {$ring_x2 + $ring_width / 2.0}] $y_vss

# mim capacitors, each over the pmos group whose gates are its bottom plate. the plates join that
# group's own tracks, the bottom plate through a via2 under its strip, so no plate needs a lane of
# its own to the channel. each is as wide as its group and reaches north of the well, because the
# gates and wiring on gl and gr divide the coupling down at high frequency
set cap_w 14
set cap_l 28
set cap_cell cc_ota_cap_mim_m3_1_w${cap_w}_l${cap_l}
load $cap_cell -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $cap_w l $cap_l]]
load cc_ota

# the generator's cell spans 7.93 um by l/2 + 0.2 um about its origin. turned by 180 degrees, its
# bottom plate strip lies 7.43 to 7.91 um left of the origin and its top plate reaches 7.5 um to the
# right. the bottom edge sits 16.2 um below the top of the well
set strip_inner 7.43
set strip_outer 7.91
set y_cap [expr {$y_top - 16.2 + $cap_l / 2.0 + 0.2}]
set y_clear [expr {max($y_top, $y_cap + $cap_l / 2.0 + 0.2)}]
set strip_x {}
foreach {top bottom} {tl gl tr gr} {
    set cap_group ""
    foreach group [concat {*}$pmos_bands] {
        if {$bottom in [lmap {symbol pins} $terminals($group) {lindex $pins 0}]} {
            set cap_group $group
        }
    }
    lassign $group_span($cap_group) x1 x2
    set x_cap [expr {($x1 + $x2) / 2.0}]
    box values [um $x_cap] [um $y_cap] [um $x_cap] [um $y_cap]
    getcell $cap_cell 180 child 0 0

    # top plate, out at the height of its drain track and down onto it just right of the capacitor
    lassign $drain_track($cap_group,$top) y_track x_start
    set x_drop [expr {$x_cap + 9.6}]
    paint_box metal4 [expr {$x_cap + 7.0}] [expr {$y_track - 0.25}] [expr {$x_drop + 0.2}] [expr {$y_track + 0.25}]
    paint_box metal3 [expr {$x_drop - 0.25}] [expr {$y_track - 0.25}] [expr {$x_drop + 0.25}] [expr {$y_track + 0.25}]
    via3_at $x_drop $y_track
    via2_at $x_drop $y_track
    paint_box metal2 [expr {$x_drop - 0.19}] [expr {$y_track - 0.16}] [expr {$x_start + 0.32}] [expr {$y_track + 0.16}]

    # bottom plate
    set x_strip [expr {$x_cap - ($strip_inner + $strip_outer) / 2.0}]
    lassign $gate_track($cap_group,$bottom) y_track x_start
    paint_box metal2 [expr {$x_strip - 0.19}] [expr {$y_track - 0.16}] [expr {$x_start + 0.32}] [expr {$y_track + 0.16}]
    via2_at $x_strip $y_track
    dict set strip_x $bottom $x_strip
}

# level-shift resistors above the nwell. the near end goes straight to its line, and the far end
# climbs to metal4 and drops onto its capacitor's strip. the farthest strip takes the inner riser and
# the highest lane, so that no two joins cross
set resistor_cell cc_ota_res_high_po_0p35_l67
load $resistor_cell -silent
sky130::sky130_fd_pr__res_high_po_0p35_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 67 guard 0}]
load cc_ota

# the generator's cell reaches 35.6 um either side of its origin, with its contacts centred at 34.5 um
set resistor_reach 35.6
set contact_offset 34.5
set joins [llength [dict keys $strip_x]]
set by_reach [lmap pair [lsort -real -decreasing -index 1 [lmap {net x} $strip_x {list $net $x}]] {lindex $pair 0}]
set y_resistor [expr {$y_clear + 0.5 + $joins * 1.0}]
set x_resistor [expr {$ring_x1 - $ring_width + $resistor_reach}]
foreach {near far} {tl gl tr gr} {
    box values [um $x_resistor] [um $y_resistor] [um $x_resistor] [um $y_resistor]
    getcell $resistor_cell 90 child 0 0
    set x_near [expr {$x_resistor + $contact_offset}]
    set x_far [expr {$x_resistor - $contact_offset}]
    paint_box metal1 [expr {$x_near - 0.6}] [expr {$y_resistor - 0.16}] [expr {$x_near + 0.6}] [expr {$y_resistor + 0.16}]
    paint_box metal1 [expr {$x_far - 0.6}] [expr {$y_resistor - 0.16}] [expr {$x_far + 0.6}] [expr {$y_resistor + 0.16}]
    via1_at $x_near $y_resistor
    track_to_line $near $x_near $y_resistor
    via1_at $x_far $y_resistor

    set rank [lsearch -exact $by_reach $far]
    set x_join [expr {$x_far - 1.5 * $rank}]
    set y_join [expr {$y_clear + 0.7 + 1.0 * ($joins - 1 - $rank)}]
    set x_strip [dict get $strip_x $far]
    paint_box metal2 [expr {$x_far + 0.16}] [expr {$y_resistor - 0.16}] [expr {$x_join - 0.19}] [expr {$y_resistor + 0.16}]
    paint_box metal3 [expr {$x_join - 0.25}] [expr {$y_resistor - 0.25}] [expr {$x_join + 0.25}] [expr {$y_resistor + 0.25}]
    via2_at $x_join $y_resistor
    via3_at $x_join $y_resistor
    paint_box metal4 [expr {$x_join - 0.25}] [expr {$y_join - 0.25}] [expr {$x_join + 0.25}] [expr {$y_resistor + 0.2}]
    paint_box metal4 [expr {$x_join - 0.25}] [expr {$y_join - 0.25}] [expr {$x_strip + 0.24}] [expr {$y_join + 0.25}]
    paint_box metal4 [expr {$x_strip - 0.24}] [expr {$y_cap + $cap_l / 2.0 - 1.0}] [expr {$x_strip + 0.24}] [expr {$y_join + 0.25}]
    set y_resistor [expr {$y_resistor + 3.0}]
}

# channel lines, with the ports and the probed inner nets labelled on them
foreach net $nets {
    lassign [dict get $line_reach $net] low high
    paint_box metal3 [expr {[line_x $net] - 0.25}] [expr {$low - 0.25}] [expr {[line_x $net] + 0.25}] [expr {$high + 0.25}]
}
set labelled $ports
foreach net $nets {
    if {[lsearch -exact $labelled $net] < 0} {
        lappend labelled $net
    }
}
foreach net $labelled {
    set x [line_x $net]
    set y_end [expr {[lindex [dict get $line_reach $net] 1] + 0.25}]
    box values [um [expr {$x - 0.25}]] [um [expr {$y_end - 0.5}]] [um [expr {$x + 0.25}]] [um $y_end]
    label $net n metal3
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# write before drc, because a second cif pass in one session (drc makes one) drops the rpm implant
# of the high-ohm resistors
writeall force
gds write cc_ota

drc_listing
quit -noprompt

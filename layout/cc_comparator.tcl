# input pair: A is xm1 (inp, x1), B is xm2 (inn, x2), each split in two fingers of 6 um
set placement(pair) {
    {D A B B A D}
}
set centroid(pair) common

# each A faces its B drain to drain, so that x1 and x2 see the same neighbours (a tail strap and the
# other drain) and the dummies border sources only. a fF more on one of them moves the trip point
# by millivolts
set drain_facing(pair) {west east west east west east}

# latch and precharge devices, each side the mirror image of the other about the pair's axis
set placement(latch_n) {
    {m3 m4}
}
set centroid(latch_n) none

set placement(latch_p) {
    {m5 m6}
}
set centroid(latch_p) none

set placement(precharge_left) {
    {p3 p1}
}
set centroid(precharge_left) none

set placement(precharge_right) {
    {p2 p4}
}
set centroid(precharge_right) none

# clocked tail switch, on the axis
set placement(tail) {
    {t}
}
set centroid(tail) none

# buffers and nand latch, the set side west and the reset side east
set placement(logic_p) {
    {b1 b3 l1a l1b l2b l2a b4 b2}
}
set centroid(logic_p) none

set placement(buffer_left) {
    {b1 b3}
}
set centroid(buffer_left) none

set placement(nand_n) {
    {l1c l1d l2d l2c}
}
set centroid(nand_n) none

set placement(buffer_right) {
    {b4 b2}
}
set centroid(buffer_right) none

# terminals of each symbol: gate drain source
set terminals(pair)            {A {inp x1 tail} B {inn x2 tail} D {vss vss vss}}
set terminals(latch_n)         {m3 {outp outn x1} m4 {outn outp x2}}
set terminals(latch_p)         {m5 {outp outn vdd} m6 {outn outp vdd}}
set terminals(precharge_left)  {p3 {clk x1 vdd} p1 {clk outn vdd}}
set terminals(precharge_right) {p2 {clk outp vdd} p4 {clk x2 vdd}}
set terminals(tail)            {t {clk tail vss}}
set terminals(logic_p) {
    b1 {outn on1 vdd} b3 {on1 sn vdd} l1a {sn q vdd} l1b {qb q vdd}
    l2b {q qb vdd} l2a {rn qb vdd} b4 {op1 rn vdd} b2 {outp op1 vdd}
}
set terminals(buffer_left)     {b1 {outn on1 vss} b3 {on1 sn vss}}
set terminals(nand_n)          {l1c {sn q l1_mid} l1d {qb l1_mid vss} l2d {q l2_mid vss} l2c {rn qb l2_mid}}
set terminals(buffer_right)    {b4 {op1 rn vss} b2 {outp op1 vss}}

# unit device of each group: generator, finger width, length
set unit(pair)            {nfet_01v8 6 0.5}
set unit(latch_n)         {nfet_01v8 2 0.5}
set unit(latch_p)         {pfet_01v8 2 0.5}
set unit(precharge_left)  {pfet_01v8 1 0.15}
set unit(precharge_right) {pfet_01v8 1 0.15}
set unit(tail)            {nfet_01v8 4 0.15}
set unit(logic_p)         {pfet_01v8_hvt 0.84 0.15}
set unit(buffer_left)     {nfet_01v8 0.42 0.15}
set unit(nand_n)          {nfet_01v8 0.84 0.15}
set unit(buffer_right)    {nfet_01v8 0.42 0.15}

# regions from north to south, each in its own tap ring, and their bands: one row of groups each,
# west to east, with the side their gate contacts face. the precharge gates face away from the
# latch gates, so that no clk track runs beside an outn or outp track
set regions {
    {psubdiff {{north pair} {south latch_n} {south tail}}}
    {nsubdiff {{north {precharge_left precharge_right}} {south latch_p} {south logic_p}}}
    {psubdiff {{north {buffer_left nand_n buffer_right}}}}
}

# metal3 lines either side of the rings, from the rings outward ("-" leaves a slot free). the supply
# lines run between the latch outputs and the lines of q and clk, which pass the whole height on
# their way to the pins. the tail runs on the axis, the inputs drop from their pins, and the logic's
# inner nets rise over their own devices, where no other line runs
set west_lines {x1 outn vss - q}
set east_lines {x2 outp vdd - clk}
set fixed_lines {tail 0.0 inp -1.6 inn 1.6 on1 -3.75 op1 3.75 sn -2.5 rn 2.5 qb 1.25}

# nets of the two halves in mirrored pairs, and the nets they share. a track of the first spans the
# mirror image of its partner's too, one of the second its own, so that each half crosses the same
# lines. q and qb are paired because the q tracks cross the outn line on their way to the pin. the
# buffer nets keep short tracks
set mirrored {x1 x2 outn outp inp inn q qb}
set centred {clk tail vdd vss}
set ports {vdd vss inp inn clk q}

# pitches and clearances (um)
set track_pitch 0.8
set track_clearance 0.6
set line_pitch 1.0
set group_gap 1.0
set band_gap 0.6
set ring_margin 0.5
set ring_width 0.5
set region_gap 2.0

source ../../layout/common/shapes.tcl

# unit cells, one per device and gate side, drawn by the kit generator. each records the reach of
# its cell above and below its origin, its gate contact and the centre of its diffusion contacts
proc unit_cell {group side} {
    global unit unit_shape
    lassign $unit($group) device width length
    set name "cc_comparator_[string map {. p} ${device}_w${width}_l${length}]_$side"
    if {![info exists unit_shape($name)]} {
        load $name -silent
        set generator sky130::sky130_fd_pr__$device
        set contacts [expr {$side eq "north" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        ${generator}_draw [dict merge [${generator}_defaults] \
            [list w $width l $length nf 1 guard 0 {*}$contacts]]

        # magic reads boxes back in internal units of 5 nm
        select top cell
        lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
        box values -100000 -100000 100000 100000
        select area polycont
        lassign [lmap value [select bbox] {expr {$value * 0.005}}] - gate_y1 - gate_y2
        select clear
        select area [expr {[string match pfet* $device] ? "pdiffc" : "ndiffc"}]
        lassign [lmap value [select bbox] {expr {$value * 0.005}}] - contact_y1 contact_x2 contact_y2
        select clear
        set unit_shape($name) [dict create top $y2 bottom [expr {-$y1}] \
            gate [expr {($gate_y1 + $gate_y2) / 2}] contact [expr {($contact_y1 + $contact_y2) / 2}] \
            offset [expr {$contact_x2 - 0.085}]]
        load cc_comparator
    }
    return $name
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

# slots of a band centred on the axis: group, symbol, x and the side its drain faces (1 for east).
# without a drain_facing list a drain faces away from the axis, so each device is the mirror image
# of its opposite
proc band_slots {groups} {
    global placement drain_facing
    set x [expr {-[band_width $groups] / 2}]
    set slots {}
    foreach group $groups {
        set pitch [group_pitch $group]
        set index 0
        foreach symbol [lindex $placement($group) 0] {
            set x_slot [expr {$x + ($index + 0.5) * $pitch}]
            if {[info exists drain_facing($group)]} {
                set side [expr {[lindex $drain_facing($group) $index] eq "east" ? 1 : -1}]
            } else {
                set side [expr {$x_slot < 0 ? -1 : 1}]
            }
            lappend slots [list $group $symbol $x_slot $side]
            incr index
        }
        set x [expr {$x + [group_width $group] + $::group_gap}]
    }
    return $slots
}

proc line_x {net} {
    global line_position
    if {![dict exists $line_position $net]} {
        return ""
    }
    return [dict get $line_position $net]
}

# tracks of one side of a band on levels from the devices outward, the shortest nearest; tracks that
# do not overlap share a level, as the mirrored nets of the two halves do. of two equal tracks the
# one of the first side goes nearer, and the bands alternate it, so neither half keeps the inner level
proc allocate {joints first} {
    global track_clearance mirrored centred
    set reach {}
    dict for {net places} $joints {
        set line [line_x $net]
        if {$line ne ""} {
            lappend places $line
        }
        dict set reach $net [list [expr {[tcl::mathfunc::min {*}$places] - 0.2}] [expr {[tcl::mathfunc::max {*}$places] + 0.2}]]
    }
    set partners [concat $mirrored [lreverse $mirrored]]
    set spans {}
    dict for {net extent} $reach {
        lassign $extent low high
        set partner [expr {[dict exists $partners $net] ? [dict get $partners $net] : $net}]
        if {($net in $centred || $partner ne $net) && [dict exists $reach $partner]} {
            lassign [dict get $reach $partner] partner_low partner_high
            set low [expr {min($low, -$partner_high)}]
            set high [expr {max($high, -$partner_low)}]
        }
        lappend spans [list $net $low $high [expr {$high - $low}]]
    }
    set levels {}
    set taken {}
    if {$first eq "west"} {
        set order [lsort -real -index 1 $spans]
    } else {
        set order [lsort -real -decreasing -index 2 $spans]
    }
    foreach span [lsort -real -index 3 $order] {
        lassign $span net low high
        set level 0
        while {1} {
            set free 1
            set used [expr {[dict exists $taken $level] ? [dict get $taken $level] : {}}]
            foreach {other_low other_high} $used {
                if {$low < $other_high + $track_clearance && $other_low < $high + $track_clearance} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
            incr level
        }
        dict lappend taken $level $low $high
        dict set levels $net [list $level $low $high]
    }
    return $levels
}

# line positions
set line_position $fixed_lines
set widest 0.0
foreach region $regions {
    foreach band [lindex $region 1] {
        set widest [expr {max($widest, [band_width [lindex $band 1]])}]
    }
}
set ring_half [expr {$widest / 2 + $ring_margin}]
set first_line [expr {$ring_half + $ring_width + 1.5}]
foreach {lines sign} [list $west_lines -1 $east_lines 1] {
    set index 0
    foreach net $lines {
        if {$net ne "-"} {
            dict set line_position $net [expr {$sign * ($first_line + $index * $line_pitch)}]
        }
        incr index
    }
}

# start from an empty cell, since load reads a cell left by an earlier run
foreach file [glob -nocomplain cc_comparator*.mag cc_comparator.gds] {
    file delete $file
}
drc off
load cc_comparator -silent
set line_joints {}
set band_count 0

# one band from y_top down: devices, straps to their tracks, tracks to their lines.
# returns the band's bottom edge
proc draw_band {side groups y_top} {
    global unit_shape track_pitch line_joints

    set other [expr {$side eq "north" ? "south" : "north"}]
    set slots [band_slots $groups]
    set gate_joints {}
    set diffusion_joints {}
    set reach_north 0.0
    set reach_south 0.0
    foreach slot $slots {
        lassign $slot group symbol x side_drain
        set shape $unit_shape([unit_cell $group $side])
        lassign [dict get $::terminals($group) $symbol] gate drain source
        set offset [expr {$side_drain * [dict get $shape offset]}]
        dict lappend gate_joints $gate $x
        dict lappend diffusion_joints $drain [expr {$x + $offset}]
        dict lappend diffusion_joints $source [expr {$x - $offset}]
        set reach_north [expr {max($reach_north, [dict get $shape top])}]
        set reach_south [expr {max($reach_south, [dict get $shape bottom])}]
    }
    set first [expr {[incr ::band_count] % 2 ? "west" : "east"}]
    set levels [dict create $side [allocate $gate_joints $first] $other [allocate $diffusion_joints $first]]
    set count {}
    foreach face {north south} {
        set highest -1
        dict for {net placed} [dict get $levels $face] {
            set highest [expr {max($highest, [lindex $placed 0])}]
        }
        dict set count $face [expr {$highest + 1}]
    }

    # device row and track heights
    set y_device [expr {$y_top - $reach_north}]
    if {[dict get $count north]} {
        set y_device [expr {$y_device - 1.0 - ([dict get $count north] - 1) * $track_pitch}]
    }
    set track_y {}
    foreach face {north south} sign {1 -1} reach [list $reach_north $reach_south] {
        dict for {net placed} [dict get $levels $face] {
            set level [lindex $placed 0]
            dict set track_y $face $net [expr {$y_device + $sign * ($reach + 0.6 + $level * $track_pitch)}]
        }
    }
    set y_bottom [expr {$y_device - $reach_south}]
    if {[dict get $count south]} {
        set y_bottom [expr {$y_bottom - 1.0 - ([dict get $count south] - 1) * $track_pitch}]
    }

    # devices and straps
    foreach slot $slots {
        lassign $slot group symbol x side_drain
        set cell [unit_cell $group $side]
        set shape $unit_shape($cell)
        at $x $y_device $x $y_device
        getcell $cell child 0 0

        lassign [dict get $::terminals($group) $symbol] gate drain source
        set offset [expr {$side_drain * [dict get $shape offset]}]
        set y_contact [expr {$y_device + [dict get $shape contact]}]
        foreach net [list $drain $source] x_strap [list [expr {$x + $offset}] [expr {$x - $offset}]] {
            set y_track [dict get $track_y $other $net]
            rect metal1 [expr {$x_strap - 0.115}] $y_contact [expr {$x_strap + 0.115}] $y_track
            via via1 $x_strap $y_track
        }
        set y_gate [expr {$y_device + [dict get $shape gate]}]
        set y_track [dict get $track_y $side $gate]
        rect metal1 [expr {$x - 0.115}] $y_gate [expr {$x + 0.115}] $y_track
        via via1 $x $y_track
    }

    # tracks, each joined to its net's line where it has one
    foreach face {north south} {
        dict for {net placed} [dict get $levels $face] {
            lassign $placed level low high
            set y [dict get $track_y $face $net]
            rect metal2 $low [expr {$y - 0.16}] $high [expr {$y + 0.16}]
            set x_line [line_x $net]
            if {$x_line ne ""} {
                via via2 $x_line $y
                dict lappend line_joints $net $y
            } else {
                label_net $net metal2 [expr {$low + 0.2}] [expr {$y - 0.16}] [expr {$low + 0.5}] [expr {$y + 0.16}]
            }
        }
    }
    return $y_bottom
}

# regions from the top down, each ring tied at a lower corner to its supply line
set y_ring_top 0.0
foreach region $regions {
    lassign $region tap bands
    set y_inner_top [expr {$y_ring_top - $ring_width}]
    set y_cursor [expr {$y_inner_top - $ring_margin}]
    foreach band $bands {
        set y_cursor [expr {[draw_band {*}$band $y_cursor] - $band_gap}]
    }
    set y_inner_bottom [expr {$y_cursor + $band_gap - $ring_margin}]
    tap_ring $tap [expr {$tap eq "nsubdiff" ? "nsubdiffcont" : "psubdiffcont"}] \
        -$ring_half $y_inner_bottom $ring_half $y_inner_top $ring_width

    set supply [expr {$tap eq "nsubdiff" ? "vdd" : "vss"}]
    set x_corner [expr {($ring_half + $ring_width / 2.0) * ([line_x $supply] < 0 ? -1 : 1)}]
    set y_tie [expr {$y_inner_bottom - $ring_width / 2.0}]
    via via1 $x_corner $y_tie
    rect metal2 $x_corner [expr {$y_tie - 0.16}] [line_x $supply] [expr {$y_tie + 0.16}]
    via via2 [line_x $supply] $y_tie
    dict lappend line_joints $supply $y_tie
    if {$tap eq "nsubdiff"} {
        set well [expr {$ring_half + $ring_width + 0.3}]
        rect nwell -$well [expr {$y_inner_bottom - $ring_width - 0.3}] $well [expr {$y_inner_top + $ring_width + 0.3}]
    }
    set y_ring_top [expr {$y_inner_bottom - $ring_width - $region_gap}]
}

# lines, the ports carried up to pins on the north edge and the inner nets labelled at their top
set y_pin 2.0
dict for {net joints} $line_joints {
    set x [line_x $net]
    set low [expr {[tcl::mathfunc::min {*}$joints] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$joints] + 0.25}]
    if {$net in $ports} {
        set high $y_pin
    }
    rect metal3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
    if {$net in $ports} {
        label_port $net metal3 [expr {$x - 0.25}] [expr {$high - 0.5}] [expr {$x + 0.25}] $high $ports
    } else {
        label_net $net metal3 [expr {$x - 0.25}] [expr {$high - 0.5}] [expr {$x + 0.25}] $high
    }
}

writeall force
gds write cc_comparator

drc_listing
quit -noprompt

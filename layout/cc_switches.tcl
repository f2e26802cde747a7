# rows from north to south, slots from west to east. the inn side (s4, s3, fb_open) is the mirror
# image of the inp side (s1, s2, in_vcm), so that both inputs see the same load and injection

# transmission gates (G), one finger each at the schematic's width. the lvt models are binned by finger
# width, and two fingers of half the width raised Ron(S1) at ss_cold from 1330 to 1513 ohm
set placement(switch_n) {
    {1G 2G 4G 3G}
}
set centroid(switch_n) none

set placement(switch_p) {
    {1G 2G 4G 3G}
}
set centroid(switch_p) none

# break-before-make logic under each gate: S and T the nor's series pfets, P and Q its nfets,
# A and B the two drivers, I and F the inverters of in_vcm and fb_open
set placement(logic_p) {
    {1S 1T 1A 1B I 2B 2A 2T 2S 4S 4T 4A 4B F 3B 3A 3T 3S}
}
set centroid(logic_p) none

set placement(logic_n) {
    {1P 1Q 1A 1B I 2B 2A 2Q 2P 4P 4Q 4A 4B F 3B 3A 3Q 3P}
}
set centroid(logic_n) none

# terminals of each symbol: gate drain source
set terminals(switch_n) {1G {s1_ng inp vin} 2G {s2_ng inp vcm} 3G {s3_ng inn out} 4G {s4_ng inn vcm}}
set terminals(switch_p) {1G {s1_pg inp vin} 2G {s2_pg inp vcm} 3G {s3_pg inn out} 4G {s4_pg inn vcm}}
set terminals(logic_p) {
    1S {in_vcm s1_mid vdd} 1T {s2_ng s1_en s1_mid} 1A {s1_en s1_pg vdd} 1B {s1_pg s1_ng vdd}
    2S {in_vcm_b s2_mid vdd} 2T {s1_ng s2_en s2_mid} 2A {s2_en s2_pg vdd} 2B {s2_pg s2_ng vdd}
    4S {fb_open_b s4_mid vdd} 4T {s3_ng s4_en s4_mid} 4A {s4_en s4_pg vdd} 4B {s4_pg s4_ng vdd}
    3S {fb_open s3_mid vdd} 3T {s4_ng s3_en s3_mid} 3A {s3_en s3_pg vdd} 3B {s3_pg s3_ng vdd}
    I {in_vcm in_vcm_b vdd} F {fb_open fb_open_b vdd}
}
set terminals(logic_n) {
    1P {in_vcm s1_en vss} 1Q {s2_ng s1_en vss} 1A {s1_en s1_pg vss} 1B {s1_pg s1_ng vss}
    2P {in_vcm_b s2_en vss} 2Q {s1_ng s2_en vss} 2A {s2_en s2_pg vss} 2B {s2_pg s2_ng vss}
    4P {fb_open_b s4_en vss} 4Q {s3_ng s4_en vss} 4A {s4_en s4_pg vss} 4B {s4_pg s4_ng vss}
    3P {fb_open s3_en vss} 3Q {s4_ng s3_en vss} 3A {s3_en s3_pg vss} 3B {s3_pg s3_ng vss}
    I {in_vcm in_vcm_b vss} F {fb_open fb_open_b vss}
}

# device and length of each group, and the finger width of each kind of symbol (its last letter)
set unit(switch_n) {nfet_01v8_lvt 0.15}
set unit(switch_p) {pfet_01v8_lvt 0.35}
set unit(logic_p)  {pfet_01v8 0.15}
set unit(logic_n)  {nfet_01v8 0.15}
set width(switch_n) {G 6}
set width(switch_p) {G 12}
set width(logic_p)  {S 1.26 T 1.26 A 2 B 1.3 I 0.84 F 0.84}
set width(logic_n)  {P 0.42 Q 0.42 A 1 B 0.65 I 0.42 F 0.42}

# metal3 lines of the inp side, west to east; the inn side mirrors them about vcm
set lines {in_vcm -1.0 vin 0.75 s1_en 1.75 s1_pg 2.75 s1_ng 3.75 inp 5.0 in_vcm_b 6.25 s2_ng 7.5 s2_pg 8.5 s2_en 9.5}
set mirror_names {in_vcm fb_open in_vcm_b fb_open_b vin out inp inn s1 s3 s2 s4}

set ports {vdd vss vin vcm out inp inn in_vcm fb_open}

set slot_pitch 1.25
set track_pitch 0.6
set line_width 0.5
set port_width 0.8
set ring_width 0.5
set ring_margin 0.8
set well_gap 1.0

source ../../layout/common/shapes.tcl

# names on the inn side

proc mirror_net {net} {
    global mirror_names
    foreach {near far} $mirror_names {
        if {$net eq $near} {return $far}
        if {$net eq $far} {return $near}
        if {[string match ${near}_* $net]} {return $far[string range $net [string length $near] end]}
        if {[string match ${far}_* $net]} {return $near[string range $net [string length $far] end]}
    }
    return $net
}

proc line_width {net} {
    global ports line_width port_width
    return [expr {$net in $ports ? $port_width : $line_width}]
}

# unit cells, one per device and width, drawn by the kit generator with the gate contact below

proc unit_cell {group width} {
    global unit
    lassign $unit($group) device length
    set name "cc_switches_[string map {. p} ${device}_w${width}_l${length}]"
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name -silent
        set generator sky130::sky130_fd_pr__$device
        ${generator}_draw [dict merge [${generator}_defaults] \
            [list w $width l $length nf 1 guard 0 topc 0 botc 1]]
        load cc_switches
    }
    return $name
}

proc symbol_width {group symbol} {
    global width
    return [dict get $width($group) [string index $symbol end]]
}

# a drain faces a neighbour of its own symbol, otherwise its net's line where it has one, and the
# nearer end of the row where it has none. returns 1 for east, -1 for west
proc drain_side {group symbols slot x} {
    global terminals line_x
    set symbol [lindex $symbols $slot]
    if {$slot + 1 < [llength $symbols] && [lindex $symbols [expr {$slot + 1}]] eq $symbol} {
        return 1
    }
    if {$slot > 0 && [lindex $symbols [expr {$slot - 1}]] eq $symbol} {
        return -1
    }
    set drain [lindex [dict get $terminals($group) $symbol] 1]
    if {[dict exists $line_x $drain]} {
        return [expr {[dict get $line_x $drain] > $x ? 1 : -1}]
    }
    return [expr {2 * $slot + 1 < [llength $symbols] ? -1 : 1}]
}

# slot centres. the logic sits on a common pitch, and each gate's fingers are centred over the
# columns of its own logic
proc slot_x {group} {
    global placement unit slot_pitch
    set symbols [lindex $placement($group) 0]
    if {[string match logic_* $group]} {
        return [lmap index [lsearch -all $symbols *] {expr {($index + 0.5) * $slot_pitch}}]
    }
    set pitch [expr {[lindex $unit($group) 1] + 1.1}]
    set logic [lindex $placement(logic_n) 0]
    set result {}
    foreach symbol $symbols {
        set columns [lsearch -all -glob $logic [string index $symbol 0]?]
        set count [llength [lsearch -all -exact $symbols $symbol]]
        set centre [expr {([tcl::mathop::+ {*}$columns] / double([llength $columns]) + 0.5) * $slot_pitch}]
        set rank [llength [lsearch -all -exact [lrange $symbols 0 [llength $result]] $symbol]]
        lappend result [expr {$centre + ($rank - 1 - ($count - 1) / 2.0) * $pitch}]
    }
    return $result
}

# lanes: tracks of a net and of its mirror share a lane, and lanes are packed west to east on the
# inp side's half of each track, so the inn side comes out as its mirror image
proc pack_lanes {spans} {
    global centre
    set classes {}
    dict for {net span} $spans {
        lassign $span low high
        set key [lsort [list $net [mirror_net $net]]]
        if {$low >= $centre} {
            continue
        }
        dict set classes $key [list $low [expr {min($high, $centre)}]]
    }
    set order [lsort -real -index 1 [lmap {key span} $classes {list $key [lindex $span 0]}]]
    set ends {}
    set lane_of {}
    foreach entry $order {
        set key [lindex $entry 0]
        lassign [dict get $classes $key] low high
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] + 0.3 > $low} {
            incr lane
        }
        if {$lane == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $lane $high
        }
        foreach net $key {
            dict set lane_of $net $lane
        }
    }
    return [list [llength $ends] $lane_of]
}

proc reach_line {net y} {
    global line_reach
    if {[dict exists $line_reach $net]} {
        lassign [dict get $line_reach $net] low high
        dict set line_reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set line_reach $net [list $y $y]
    }
}

# one row: units, drains and sources up to tracks above, gates down to tracks below, every track to
# its net's line, and the supply tracks to the sides of the row's ring. returns the row's bottom
proc draw_row {group y_top supply_x} {
    global placement terminals unit line_x track_pitch

    set symbols [lindex $placement($group) 0]
    set xs [slot_x $group]
    set offset [expr {[lindex $unit($group) 1] / 2.0 + 0.145}]
    lassign $supply_x supply_west supply_east

    # joints of each net on each side
    set joints(above) {}
    set joints(below) {}
    set widest 0.0
    foreach symbol $symbols x $xs slot [lsearch -all $symbols *] {
        lassign [dict get $terminals($group) $symbol] gate drain source
        set side [drain_side $group $symbols $slot $x]
        dict lappend joints(above) $source [expr {$x - $side * $offset}]
        dict lappend joints(above) $drain [expr {$x + $side * $offset}]
        dict lappend joints(below) $gate $x
        set widest [expr {max($widest, [symbol_width $group $symbol])}]
    }
    foreach side {above below} {
        set spans {}
        dict for {net places} $joints($side) {
            if {[dict exists $line_x $net]} {
                lappend places [dict get $line_x $net]
            }
            if {$net in {vdd vss}} {
                lappend places $supply_west $supply_east
            }
            dict set spans $net [list [expr {[tcl::mathfunc::min {*}$places] - 0.2}] [expr {[tcl::mathfunc::max {*}$places] + 0.2}]]
        }
        set span($side) $spans
        lassign [pack_lanes $spans] count($side) lanes($side)
    }

    # heights, with lane 0 of each side nearest the units. the generator's diffusion sits up to
    # 0.18 um above the cell's origin, and its gate pad reaches 0.26 um below the diffusion
    set lowest_above [expr {$y_top - 0.2 - ($count(above) - 1) * $track_pitch}]
    set y_device [expr {$lowest_above - 0.6 - 0.18 - $widest / 2.0}]
    set first_gate [expr {$y_device - $widest / 2.0 - 0.26 - 0.6}]
    set track_y(above) {}
    for {set lane 0} {$lane < $count(above)} {incr lane} {
        lappend track_y(above) [expr {$lowest_above + $lane * $track_pitch}]
    }
    set track_y(below) {}
    for {set lane 0} {$lane < $count(below)} {incr lane} {
        lappend track_y(below) [expr {$first_gate - $lane * $track_pitch}]
    }

    foreach symbol $symbols x $xs slot [lsearch -all $symbols *] {
        lassign [dict get $terminals($group) $symbol] gate drain source
        set w [symbol_width $group $symbol]
        set cell [unit_cell $group $w]
        at $x $y_device $x $y_device
        getcell $cell child 0 0

        set side [drain_side $group $symbols $slot $x]
        foreach {net x_strap} [list $source [expr {$x - $side * $offset}] $drain [expr {$x + $side * $offset}]] {
            set y [lindex $track_y(above) [dict get $lanes(above) $net]]
            rect metal1 [expr {$x_strap - 0.115}] $y_device [expr {$x_strap + 0.115}] $y
            via via1 $x_strap $y
        }

        # gate straps stop inside the contact pad, clear of the source and drain strips
        set y [lindex $track_y(below) [dict get $lanes(below) $gate]]
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y_device - $w / 2.0 - 0.12}]
        via via1 $x $y
    }

    foreach side {above below} {
        dict for {net range} $span($side) {
            set y [lindex $track_y($side) [dict get $lanes($side) $net]]
            lassign $range low high
            rect metal2 $low [expr {$y - 0.16}] $high [expr {$y + 0.16}]
            if {[dict exists $line_x $net]} {
                via via2 [dict get $line_x $net] $y
                reach_line $net $y
            }
            if {$net in {vdd vss}} {
                via via1 $supply_west $y
                via via1 $supply_east $y
            }
            if {![dict exists $line_x $net] && $net ni {vdd vss}} {
                label_net $net metal2 $low [expr {$y - 0.16}] [expr {$low + 0.4}] [expr {$y + 0.16}]
            }
        }
    }
    return [expr {[lindex $track_y(below) end] - 0.2}]
}

# start from an empty cell, since load reads a cell left by an earlier run
foreach file [glob -nocomplain cc_switches*.mag cc_switches.gds] {
    file delete $file
}

# every symbol's nets and width mirror those of the symbol in the mirrored slot
foreach group [array names placement] {
    set symbols [lindex $placement($group) 0]
    foreach symbol $symbols partner [lreverse $symbols] {
        set nets [lmap net [dict get $terminals($group) $symbol] {mirror_net $net}]
        if {$nets ne [dict get $terminals($group) $partner] || [symbol_width $group $symbol] != [symbol_width $group $partner]} {
            error "$group: $partner is not the mirror image of $symbol"
        }
    }
}

drc off
load cc_switches -silent
set line_reach {}

# lines of both sides
set centre [expr {[llength [lindex $placement(logic_n) 0]] * $slot_pitch / 2.0}]
set line_x [dict create vcm $centre]
foreach {net x} $lines {
    dict set line_x $net $x
    dict set line_x [mirror_net $net] [expr {2 * $centre - $x}]
}
set west [expr {[tcl::mathfunc::min {*}[dict values $line_x]] - 1.0}]
set east [expr {[tcl::mathfunc::max {*}[dict values $line_x]] + 1.0}]

# rings: the nwell ring spans the lines, the substrate ring spans the nwell
set nwell_x1 [expr {$west - $ring_width - 0.3}]
set nwell_x2 [expr {$east + $ring_width + 0.3}]
set psub_x1 [expr {$nwell_x1 - $well_gap}]
set psub_x2 [expr {$nwell_x2 + $well_gap}]
set nwell_sides [list [expr {$west - $ring_width / 2.0}] [expr {$east + $ring_width / 2.0}]]
set psub_sides [list [expr {$psub_x1 - $ring_width / 2.0}] [expr {$psub_x2 + $ring_width / 2.0}]]

# ports sit at the top of their lines, under the supply rails
set pin_top 0.0
set pin_height 1.0

# transmission gates' nfets, under the pins
set y [draw_row switch_n [expr {$pin_top - $pin_height - 0.3}] $psub_sides]

# pfets in one nwell with its ntap ring
set nwell_top [expr {$y - $well_gap}]
set ring_top [expr {$nwell_top - 0.3 - $ring_width}]
set y [expr {$ring_top - $ring_margin}]
set y [draw_row switch_p $y $nwell_sides]
set y [draw_row logic_p [expr {$y - 0.4}] $nwell_sides]
set ring_bottom [expr {$y - $ring_margin}]
tap_ring nsubdiff nsubdiffcont $west $ring_bottom $east $ring_top $ring_width
rect nwell $nwell_x1 [expr {$ring_bottom - $ring_width - 0.3}] $nwell_x2 $nwell_top
set nwell_bottom [expr {$ring_bottom - $ring_width - 0.3}]

# logic nfets, then the substrate ring around the whole cell
set y [draw_row logic_n [expr {$nwell_bottom - $well_gap}] $psub_sides]
set psub_bottom [expr {$y - $ring_margin}]
set psub_top [expr {$pin_top + 0.6}]
tap_ring psubdiff psubdiffcont $psub_x1 $psub_bottom $psub_x2 $psub_top $ring_width

# lines, the ports at the north end of theirs
dict for {net x} $line_x {
    lassign [dict get $line_reach $net] low high
    set half [expr {[line_width $net] / 2.0}]
    if {$net in $ports} {
        set high $pin_top
        rect metal3 [expr {$x - $half}] [expr {$low - 0.25}] [expr {$x + $half}] $high
        label_port $net metal3 [expr {$x - $half}] [expr {$pin_top - $pin_height}] [expr {$x + $half}] $pin_top $ports
    } else {
        rect metal3 [expr {$x - $half}] [expr {$low - 0.25}] [expr {$x + $half}] [expr {$high + 0.25}]
        label_net $net metal3 [expr {$x - $half}] [expr {$high - 0.25}] [expr {$x + $half}] [expr {$high + 0.25}]
    }
}

# supply rails along the north edge: vss on the substrate ring, vdd beyond it, fed from the
# corners of the nwell ring by metal2
set vss_y [expr {$psub_top + $ring_width / 2.0}]
set vdd_y [expr {$vss_y + 1.6}]
set rail_x1 [expr {$psub_x1 - $ring_width}]
set rail_x2 [expr {$psub_x2 + $ring_width}]
rect metal3 $rail_x1 [expr {$vss_y - 0.5}] $rail_x2 [expr {$vss_y + 0.5}]
rect metal3 $rail_x1 [expr {$vdd_y - 0.5}] $rail_x2 [expr {$vdd_y + 0.5}]
for {set x [expr {$psub_x1 + 0.5}]} {$x < $psub_x2} {set x [expr {$x + 2.0}]} {
    if {min(abs($x - [lindex $nwell_sides 0]), abs($x - [lindex $nwell_sides 1])) > 1.0} {
        stack 1 3 $x $vss_y
    }
}
set nwell_top_ring [expr {$ring_top + $ring_width / 2.0}]
foreach x $nwell_sides {
    via via1 $x $nwell_top_ring
    rect metal2 [expr {$x - 0.16}] $nwell_top_ring [expr {$x + 0.16}] $vdd_y
    via via2 $x $vdd_y
}
label_port vdd metal3 $rail_x1 [expr {$vdd_y - 0.5}] [expr {$rail_x1 + 1.0}] [expr {$vdd_y + 0.5}] $ports
label_port vss metal3 [expr {$rail_x2 - 1.0}] [expr {$vss_y - 0.5}] $rail_x2 [expr {$vss_y + 0.5}] $ports

# write before drc, as in cc_ota
select top cell
writeall force
gds write cc_switches

drc_listing
quit -noprompt

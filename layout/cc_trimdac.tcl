# rows from top to bottom; 0 to 5 are the bits, H the half unit, D a dummy tied to vss.
# bit 5 alternates between the columns, the others sit in pairs of rows mirrored about the centre
set placement(units) {
    {D D}
    {4 5}
    {5 3}
    {4 5}
    {5 2}
    {4 5}
    {5 3}
    {4 5}
    {5 4}
    {3 5}
    {5 4}
    {2 5}
    {5 4}
    {3 5}
    {5 4}
    {1 5}
    {5 0}
    {H 5}
    {5 1}
    {4 5}
    {5 3}
    {4 5}
    {5 2}
    {4 5}
    {5 3}
    {4 5}
    {5 4}
    {3 5}
    {5 4}
    {2 5}
    {5 4}
    {3 5}
    {5 4}
    {D D}
}
set centroid(units) centred

# terminals of each symbol: gate drain source
set terminals(units) {
    0 {vbd bit0 vss} 1 {vbd bit1 vss} 2 {vbd bit2 vss} 3 {vbd bit3 vss}
    4 {vbd bit4 vss} 5 {vbd bit5 vss} H {vbd bit_half vss} D {vss vss vss}
}

set symbols {0 1 2 3 4 5 H}
set controls {c0 c1 c2 c3 c4 c5 half}
set ports {vdd vss vbd c0 c1 c2 c3 c4 c5 half tl tr}

# unit: nfet_05v0_nvt w 0.42 l 20, drawn flat so that the gate poly runs through each column
set unit_l 20.0
set unit_w 0.42
set diff_end [expr {$unit_l / 2 + 0.29}]
set contact_x [expr {$unit_l / 2 + 0.145}]

# column centres, with a substrate tap between the two sources (LU.2 keeps every channel within 15 um of a tap)
set tap_gap 0.4
set tap_width 0.6
set column_a 0.0
set column_b [expr {2 * $diff_end + 2 * $tap_gap + $tap_width}]
set middle_tap_x1 [expr {$diff_end + $tap_gap}]
set middle_tap_x2 [expr {$middle_tap_x1 + $tap_width}]

# rows: bottom dummy at 0, a gap for the vbd contact, then the units at 1 um, then the top dummy
set row_pitch 1.0
set first_unit_y 1.3
set dummy_gap 1.3

# bit lines beside the drains, one track a symbol on each side
set bus_offset 0.75
set bus_step 0.6
set exit_step 0.8

# box values sets in lambda but reads in internal units, so boxes are set in microns
proc at {x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# metals are painted larger than the cut, to meet every enclosure rule
proc via {type x y} {
    switch $type {
        mcon {set layers {metal1}; set cut 0.17; set pad 0.29}
        via1 {set layers {metal1 metal2}; set cut 0.26; set pad 0.32}
        via2 {set layers {metal2 metal3}; set cut 0.28; set pad 0.40}
    }
    foreach layer $layers {
        rect $layer [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
    }
    rect $type [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
}

proc label_port {name layer x1 y1 x2 y2} {
    global ports
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

proc label_net {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
}

# one cell per device kind, then copies with the device's centre where asked
proc device {kind generator args} {
    global cell
    box 0 0 0 0
    magic::gencell sky130::$generator proto_$kind {*}$args
    select cell proto_$kind
    cellname rename [instance list celldef] cc_trimdac_$kind
    set cell($kind) cc_trimdac_$kind
    delete
    select clear
}

proc place {kind x y} {
    global cell
    at $x $y $x $y
    getcell $cell($kind) child 0 0
}

source ../../layout/common/native.tcl

file delete -force cc_trimdac.mag cc_trimdac.gds
load cc_trimdac -force
select top cell
edit

device switch sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf 1 guard 0
device inverter_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0
device inverter_p sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 1

set rows [llength $placement(units)]
set columns [llength [lindex $placement(units) 0]]
set column_x [list $column_a $column_b]
set drain_side {-1 1}

# row heights, top row first
set unit_rows [expr {$rows - 2}]
set row_y [list [expr {$first_unit_y + ($unit_rows - 1) * $row_pitch + $dummy_gap}]]
for {set row 1} {$row <= $unit_rows} {incr row} {
    lappend row_y [expr {$first_unit_y + ($unit_rows - $row) * $row_pitch}]
}
lappend row_y 0.0
set top_dummy_y [lindex $row_y 0]

# bit track of each symbol on each side. the bits with the most units lie nearest the drains,
# because every drain strap crosses the tracks inside its own, and a crossing between two bits
# couples tl to tr once the code steers them apart
set track_order {5 4 3 2 1 0 6}

# exit lines from south to north. bit 5 runs beside the half unit alone, which is held on vdd
# while the buffer runs
set exit_order {0 1 2 3 4 6 5}
proc track {side index} {
    global column_x drain_side contact_x bus_offset bus_step track_order
    set column [lsearch $drain_side $side]
    set pad [expr {[lindex $column_x $column] + $side * ($contact_x + 0.115)}]
    set position [lsearch -exact $track_order $index]
    return [expr {$pad + $side * ($bus_offset + $position * $bus_step)}]
}

# units, and each drain out to its track
set lowest [dict create]
for {set row 0} {$row < $rows} {incr row} {
    set y [lindex $row_y $row]
    for {set column 0} {$column < $columns} {incr column} {
        set symbol [lindex $placement(units) $row $column]
        set x [lindex $column_x $column]
        set side [lindex $drain_side $column]
        set pad [expr {$x + $side * $contact_x}]
        native_unit $x $y $unit_l $unit_w
        if {$symbol eq "D"} {
            continue
        }
        set index [lsearch $symbols $symbol]
        set track [track $side $index]
        rect metal1 [expr {min($pad, $track) - 0.16}] [expr {$y - 0.15}] [expr {max($pad, $track) + 0.16}] [expr {$y + 0.15}]
        via via1 $track $y
        set key "$side $index"
        if {![dict exists $lowest $key] || $y < [dict get $lowest $key]} {
            dict set lowest $key $y
        }
    }
}

# gate poly through each column, contacted in the gap above the bottom dummy
set vbd_y1 0.68
set vbd_y2 0.85
set vbd_y [expr {($vbd_y1 + $vbd_y2) / 2}]
foreach x $column_x {
    native_gate_contact $x $vbd_y1 $vbd_y2 $unit_l
    for {set row 1} {$row < $unit_rows} {incr row} {
        set upper [lindex $row_y $row]
        set lower [lindex $row_y [expr {$row + 1}]]
        rect poly [expr {$x - $unit_l / 2}] [expr {$lower + 0.3}] [expr {$x + $unit_l / 2}] [expr {$upper - 0.3}]
    }
    rect poly [expr {$x - $unit_l / 2}] [expr {$vbd_y2}] [expr {$x + $unit_l / 2}] [expr {$first_unit_y - 0.3}]
    via via1 $x $vbd_y
}

# dummies: gates contacted outside the array, drains down or up to the vss strips
set bottom_strip_y [expr {-0.75}]
set top_strip_y [expr {$top_dummy_y + 0.58}]
foreach x $column_x side $drain_side {
    native_gate_contact $x $bottom_strip_y [expr {$bottom_strip_y + 0.17}] $unit_l
    native_gate_contact $x $top_strip_y [expr {$top_strip_y + 0.17}] $unit_l
    rect poly [expr {$x - $unit_l / 2}] [expr {$bottom_strip_y + 0.17}] [expr {$x + $unit_l / 2}] -0.3
    rect poly [expr {$x - $unit_l / 2}] [expr {$top_dummy_y + 0.3}] [expr {$x + $unit_l / 2}] $top_strip_y
    set pad [expr {$x + $side * $contact_x}]
    rect metal1 [expr {$pad - 0.115}] [expr {$bottom_strip_y - 0.05}] [expr {$pad + 0.115}] 0.0
    rect metal1 [expr {$pad - 0.115}] $top_dummy_y [expr {$pad + 0.115}] [expr {$top_strip_y + 0.22}]
}

# substrate taps: a ring and a column between the sources, all on vss
set left_tap_x2 [expr {[track -1 6] - 0.16 - 0.6}]
set left_tap_x1 [expr {$left_tap_x2 - $tap_width}]
set right_tap_x1 [expr {[track 1 6] + 0.16 + 0.6}]
set right_tap_x2 [expr {$right_tap_x1 + $tap_width}]
set bottom_tap_y2 [expr {$bottom_strip_y - 0.45}]
set bottom_tap_y1 [expr {$bottom_tap_y2 - $tap_width}]
set top_tap_y1 [expr {$top_strip_y + 0.62}]
set top_tap_y2 [expr {$top_tap_y1 + $tap_width}]
native_tap $left_tap_x1 $bottom_tap_y1 $right_tap_x2 $bottom_tap_y2
native_tap $left_tap_x1 $top_tap_y1 $right_tap_x2 $top_tap_y2
native_tap $left_tap_x1 $bottom_tap_y1 $left_tap_x2 $top_tap_y2
native_tap $right_tap_x1 $bottom_tap_y1 $right_tap_x2 $top_tap_y2
native_tap $middle_tap_x1 $bottom_tap_y1 $middle_tap_x2 $top_tap_y2

# vss in metal1: the sources, the middle tap and the strips above and below the array
set source_x1 [expr {$column_a + $contact_x - 0.115}]
set source_x2 [expr {$column_b - $contact_x + 0.115}]
rect metal1 $source_x1 $bottom_tap_y1 $source_x2 $top_tap_y2
foreach {y1 y2} [list $bottom_tap_y1 [expr {$bottom_strip_y + 0.22}] [expr {$top_strip_y - 0.05}] $top_tap_y2] {
    rect metal1 [expr {$left_tap_x1 + 0.05}] $y1 [expr {$right_tap_x2 - 0.05}] $y2
}

# vbd across both gate contacts and out on the left
set vbd_x1 [expr {$left_tap_x1 - 1.5}]
rect metal2 $vbd_x1 [expr {$vbd_y - 0.15}] [expr {$column_b + 0.16}] [expr {$vbd_y + 0.15}]

# tracks up to their exit lines over the array; each line starts at its leftmost track
set exit_y0 [expr {$top_tap_y2 + 1.0}]
set exit_start [dict create]
dict for {key y} $lowest {
    lassign $key side index
    set x [track $side $index]
    set exit [expr {$exit_y0 + [lsearch -exact $exit_order $index] * $exit_step}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] $exit
    via via2 $x $exit
    if {![dict exists $exit_start $index] || $x < [dict get $exit_start $index]} {
        dict set exit_start $index $x
    }
    set net [expr {$index == 6 ? "bit_half" : "bit$index"}]
    label_net $net metal2 [expr {$x - 0.15}] [expr {$exit - 1.0}] [expr {$x + 0.15}] [expr {$exit - 0.6}]
}

# steering sits right of the array, clear of the thick-oxide region
set column_step 5.0
set column_x0 [expr {$right_tap_x2 + 5.0}]

# steering columns: switch to tl (tr for the half unit), switch to tr (vdd), inverter
set switch_a_y [expr {$exit_y0 - 2.0}]
set line_tl [expr {$switch_a_y - 1.6}]
set switch_b_y [expr {$switch_a_y - 3.2}]
set line_tr [expr {$switch_a_y - 4.8}]
set inverter_n_y [expr {$switch_a_y - 6.4}]
set line_vss [expr {$switch_a_y - 8.0}]
set inverter_p_y [expr {$switch_a_y - 10.5}]
set line_vdd [expr {$switch_a_y - 12.9}]
set port_y [expr {$switch_a_y - 14.5}]

set small_pad_inner 0.105
set small_pad_half 0.21
set small_gate 0.485
set p_gate 0.74
set p_ring 1.25

foreach index {0 1 2 3 4 5 6} control $controls {
    set x [expr {$column_x0 + $index * $column_step}]
    set bit_x [expr {$x - 1.0}]
    set complement_x [expr {$x - 1.6}]
    set near_x [expr {$x + 0.9}]
    set far_x [expr {$x + 1.5}]
    place switch $x $switch_a_y
    place switch $x $switch_b_y
    place inverter_n $x $inverter_n_y
    place inverter_p $x $inverter_p_y

    # bit: its line over the top of the array down to both switches
    set exit [expr {$exit_y0 + [lsearch -exact $exit_order $index] * $exit_step}]
    rect metal3 [expr {[dict get $exit_start $index] - 0.2}] [expr {$exit - 0.2}] [expr {$bit_x + 0.2}] [expr {$exit + 0.2}]
    via via2 $bit_x $exit
    rect metal2 [expr {$bit_x - 0.15}] $switch_b_y [expr {$bit_x + 0.15}] $exit
    foreach y [list $switch_a_y $switch_b_y] {
        rect metal1 [expr {$bit_x - 0.16}] [expr {$y - $small_pad_half}] [expr {$x - $small_pad_inner}] [expr {$y + $small_pad_half}]
        via via1 $bit_x $y
    }

    # unused gate contacts grown to the minimum metal1 area
    rect metal1 [expr {$x - 0.145}] [expr {$switch_a_y + 0.37}] [expr {$x + 0.145}] [expr {$switch_a_y + 0.69}]
    foreach y [list $switch_b_y $inverter_n_y] {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.69}] [expr {$x + 0.145}] [expr {$y - 0.37}]
    }
    rect metal1 [expr {$x - 0.145}] [expr {$inverter_p_y - 0.945}] [expr {$x + 0.145}] [expr {$inverter_p_y - 0.625}]

    # control: gates of the first switch and of both inverter devices
    rect metal2 [expr {$x - 0.15}] $port_y [expr {$x + 0.15}] [expr {$switch_a_y - 0.95}]
    rect metal1 [expr {$x - 0.145}] [expr {$switch_a_y - 1.11}] [expr {$x + 0.145}] [expr {$switch_a_y - $small_gate}]
    via via1 $x [expr {$switch_a_y - 0.95}]
    rect metal1 [expr {$x - 0.145}] [expr {$inverter_n_y + $small_gate}] [expr {$x + 0.145}] [expr {$inverter_n_y + 1.11}]
    via via1 $x [expr {$inverter_n_y + 0.95}]
    rect metal1 [expr {$x - 0.145}] [expr {$inverter_p_y + $p_gate}] [expr {$x + 0.145}] [expr {$inverter_p_y + 1.46}]
    via via1 $x [expr {$inverter_p_y + 1.3}]

    # complement: inverter drains to the gate of the second switch
    rect metal2 [expr {$complement_x - 0.15}] $inverter_p_y [expr {$complement_x + 0.15}] [expr {$switch_b_y + 1.0}]
    rect metal1 [expr {$x - 0.145}] [expr {$switch_b_y + $small_gate}] [expr {$x + 0.145}] [expr {$switch_b_y + 1.16}]
    rect metal1 [expr {$complement_x - 0.16}] [expr {$switch_b_y + 0.84}] [expr {$x + 0.145}] [expr {$switch_b_y + 1.16}]
    via via1 $complement_x [expr {$switch_b_y + 1.0}]
    foreach y [list $inverter_n_y $inverter_p_y] {
        rect metal1 [expr {$complement_x - 0.16}] [expr {$y - $small_pad_half}] [expr {$x - $small_pad_inner}] [expr {$y + $small_pad_half}]
        via via1 $complement_x $y
    }

    # sources to the lines below each device
    if {$control eq "half"} {
        set first_line $line_tr
        set second_line $line_vdd
    } else {
        set first_line $line_tl
        set second_line $line_tr
    }
    foreach {y line jog_x} [list $switch_a_y $first_line $near_x $switch_b_y $second_line $far_x \
            $inverter_n_y $line_vss $near_x $inverter_p_y $line_vdd $near_x] {
        rect metal1 [expr {$x + $small_pad_inner}] [expr {$y - $small_pad_half}] [expr {$jog_x + 0.16}] [expr {$y + $small_pad_half}]
        via via1 $jog_x $y
        rect metal2 [expr {$jog_x - 0.15}] $line [expr {$jog_x + 0.15}] $y
        via via2 $jog_x $line
    }

    # n well tap of the inverter to vdd
    set tap_y [expr {$inverter_p_y - $p_ring}]
    via mcon $x $tap_y
    rect metal1 [expr {$x - 0.145}] [expr {$tap_y - 0.145}] [expr {$near_x + 0.16}] [expr {$tap_y + 0.145}]
    via via1 $near_x $tap_y
}

# substrate tap under the vss line, tied up to it beside every column
set tap_x1 [expr {$column_x0 - 2.0}]
set tap_x2 [expr {$column_x0 + 6 * $column_step + 2.0}]
rect psd $tap_x1 [expr {$line_vss - 0.3}] $tap_x2 [expr {$line_vss + 0.3}]
rect locali [expr {$tap_x1 + 0.1}] [expr {$line_vss - 0.2}] [expr {$tap_x2 - 0.1}] [expr {$line_vss + 0.2}]
rect metal1 [expr {$tap_x1 + 0.1}] [expr {$line_vss - 0.2}] [expr {$tap_x2 - 0.1}] [expr {$line_vss + 0.2}]
rect psc [expr {$tap_x1 + 0.3}] [expr {$line_vss - 0.085}] [expr {$tap_x2 - 0.3}] [expr {$line_vss + 0.085}]
rect mcon [expr {$tap_x1 + 0.3}] [expr {$line_vss - 0.085}] [expr {$tap_x2 - 0.3}] [expr {$line_vss + 0.085}]
foreach index {0 1 2 3 4 5 6} {
    set x [expr {$column_x0 + $index * $column_step + 2.6}]
    via via1 $x $line_vss
    via via2 $x $line_vss
}

# lines across the columns; vss also reaches the guard ring
set line_x1 [expr {$column_x0 - 2.0}]
# the lines run past the last column to their pins, so that a strap from the north lands on each
# clear of the control straps
set line_x2 [expr {$column_x0 + 6 * $column_step + 7.0}]
foreach line [list $line_tl $line_tr $line_vdd] {
    rect metal3 $line_x1 [expr {$line - 0.2}] $line_x2 [expr {$line + 0.2}]
}
set ring_tap_x [expr {($right_tap_x1 + $right_tap_x2) / 2}]
rect metal3 [expr {$ring_tap_x - 0.2}] [expr {$line_vss - 0.2}] $line_x2 [expr {$line_vss + 0.2}]
via via2 $ring_tap_x $line_vss
via via1 $ring_tap_x $line_vss

# ports, in the schematic's order, each on a metal3 pad that a strap from the north can land on
proc pin {name x y} {
    global ports
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    label_port $name metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
foreach name {tl tr vss vdd} line [list $line_tl $line_tr $line_vss $line_vdd] step {0 1 2 3} {
    pin $name [expr {$line_x2 - 0.25 - 1.5 * $step}] $line
}
set vbd_pin_x [expr {$vbd_x1 + 0.25}]
via via2 $vbd_pin_x $vbd_y
pin vbd $vbd_pin_x $vbd_y
foreach index {0 1 2 3 4 5 6} control $controls {
    set x [expr {$column_x0 + $index * $column_step}]
    via via2 $x [expr {$port_y + 0.25}]
    pin $control $x [expr {$port_y + 0.25}]
}

select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write cc_trimdac
quit -noprompt

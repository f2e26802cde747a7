# rows from top to bottom; 0 to 5 are the bits, H the half unit, D a dummy tied to vss
set placement(units) {
    {D D D D D D}
    {D 5 3 5 4 D}
    {D 4 5 4 5 D}
    {D 5 4 5 3 D}
    {D 2 5 4 5 D}
    {D 5 3 5 4 D}
    {D 4 5 3 5 D}
    {D 5 4 5 2 D}
    {D 5 1 H 5 D}
    {D 5 0 1 5 D}
    {D 2 5 4 5 D}
    {D 5 3 5 4 D}
    {D 4 5 3 5 D}
    {D 5 4 5 2 D}
    {D 3 5 4 5 D}
    {D 5 4 5 4 D}
    {D 4 5 3 5 D}
    {D D D D D D}
}
set centroid(units) centred

set symbols {0 1 2 3 4 5 H}
set controls {c0 c1 c2 c3 c4 c5 half}
set ports {vdd vss vbd c0 c1 c2 c3 c4 c5 half tl tr}

# slot pitch and the unit's place inside its slot (um)
set pitch_x 23.4
set pitch_y 6.4
set unit_x 11.7
set top_y 4.5
set bottom_y 1.9
set track_y0 0.5
set track_step 0.8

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

file delete -force cc_trimdac.mag cc_trimdac.gds
load cc_trimdac -force
select top cell
edit

device unit sky130_fd_pr__nfet_01v8 w 0.5 l 20 nf 1 guard 0
device switch sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf 1 guard 0
device inverter_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0
device inverter_p sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 1

set rows [llength $placement(units)]
set columns [llength [lindex $placement(units) 0]]
set array_width [expr {$columns * $pitch_x}]
set array_height [expr {$rows * $pitch_y}]

# unit terminals, relative to a device centre
set pad_inner 10.03
set pad_outer 10.26
set pad_half 0.25
set strip_inner 0.41
set strip_outer 0.64
set strip_end 9.98

# bus zone and steering columns right of the array
set ring_gap 2.0
set ring_width 1.0
set bus_x0 [expr {$array_width + 0.5 + $ring_gap + $ring_width + 2.1}]
set bus_step 0.8
set column_x0 [expr {$bus_x0 + 6 * $bus_step + 5.2}]
set column_step 5.0

# unit array
set lowest_track [dict create]
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {($rows - 1 - $row) * $pitch_y}]
    set top [expr {$y0 + $top_y}]
    set bottom [expr {$y0 + $bottom_y}]
    set used {}
    for {set column 0} {$column < $columns} {incr column} {
        set symbol [lindex $placement(units) $row $column]
        set x0 [expr {$column * $pitch_x}]
        set centre [expr {$x0 + $unit_x}]
        set left_pad [expr {$centre - ($pad_inner + $pad_outer) / 2}]
        set right_edge [expr {$centre + $pad_outer}]
        place unit $centre $top
        place unit $centre $bottom

        # source of the lower device to the column's vss rail, the middle node on the right
        rect metal1 [expr {$x0 + 0.3}] [expr {$bottom - $pad_half}] [expr {$centre - $pad_inner}] [expr {$bottom + $pad_half}]
        rect metal1 [expr {$centre + $pad_inner}] [expr {$top - $pad_half}] [expr {$right_edge + 0.64}] [expr {$top + $pad_half}]
        rect metal1 [expr {$centre + $pad_inner}] [expr {$bottom - $pad_half}] [expr {$right_edge + 0.64}] [expr {$bottom + $pad_half}]
        rect metal1 [expr {$right_edge + 0.34}] [expr {$bottom - $pad_half}] [expr {$right_edge + 0.64}] [expr {$top + $pad_half}]

        if {$symbol eq "D"} {
            # every terminal on vss, so that LVS drops the dummy
            set gate_end [expr {$centre - $strip_end + 0.05}]
            rect metal1 [expr {$x0 + 0.3}] [expr {$top - $pad_half}] [expr {$centre - $pad_inner}] [expr {$top + $pad_half}]
            rect metal1 [expr {$x0 + 0.3}] [expr {$top - $strip_outer}] $gate_end [expr {$top - $strip_inner}]
            rect metal1 [expr {$x0 + 0.3}] [expr {$bottom + $strip_inner}] $gate_end [expr {$bottom + $strip_outer}]
            rect metal1 [expr {$right_edge + 0.34}] [expr {$bottom + 1.05}] [expr {$x0 + $pitch_x + 0.3}] [expr {$bottom + 1.35}]
            continue
        }

        # gates to the vbd rail
        via via1 $centre [expr {$top - ($strip_inner + $strip_outer) / 2}]
        via via1 $centre [expr {$bottom + ($strip_inner + $strip_outer) / 2}]

        # drain of the upper device to its bit track
        set index [lsearch $symbols $symbol]
        set track [expr {$y0 + $track_y0 + $index * $track_step}]
        via via1 $left_pad $top
        set low [expr {min($top, $track) - 0.15}]
        set high [expr {max($top, $track) + 0.15}]
        rect metal2 [expr {$left_pad - 0.15}] $low [expr {$left_pad + 0.15}] $high
        via via2 $left_pad $track
        if {$index ni $used} {lappend used $index}
    }

    # one track a symbol in this row, out to its bus
    foreach index $used {
        set track [expr {$y0 + $track_y0 + $index * $track_step}]
        set bus [expr {$bus_x0 + $index * $bus_step}]
        rect metal3 1.2 [expr {$track - 0.2}] [expr {$bus + 0.2}] [expr {$track + 0.2}]
        via via2 $bus $track
        if {![dict exists $lowest_track $index] || $track < [dict get $lowest_track $index]} {
            dict set lowest_track $index $track
        }
    }
}

# vss rails over substrate taps, one left of every column and one closing the array
# the taps keep every unit's diffusion within the 15 um latch-up distance
for {set column 0} {$column <= $columns} {incr column} {
    set x0 [expr {$column * $pitch_x}]
    set y1 [expr {-$ring_gap - 0.5}]
    set y2 [expr {$array_height + $ring_gap + 0.5}]
    rect psd [expr {$x0 - 0.05}] $y1 [expr {$x0 + 0.55}] $y2
    rect locali [expr {$x0 + 0.05}] $y1 [expr {$x0 + 0.45}] $y2
    rect metal1 $x0 $y1 [expr {$x0 + 0.5}] $y2
    rect psc [expr {$x0 + 0.165}] $y1 [expr {$x0 + 0.335}] $y2
    rect mcon [expr {$x0 + 0.165}] $y1 [expr {$x0 + 0.335}] $y2
}

# vbd rails, joined below the array and brought out on the left
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x + $unit_x}]
    rect metal2 [expr {$x - 0.15}] -1.5 [expr {$x + 0.15}] $array_height
}
rect metal2 [expr {-$ring_gap - $ring_width - 2.0}] -1.5 [expr {($columns - 1) * $pitch_x + $unit_x + 0.15}] -1.0

# substrate guard ring
set ring_x1 [expr {-$ring_gap - $ring_width}]
set ring_y1 $ring_x1
set ring_x2 [expr {$array_width + 0.5 + $ring_gap + $ring_width}]
set ring_y2 [expr {$array_height + $ring_gap + $ring_width}]
set sides [list \
    [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]] \
    [list $ring_x1 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2] \
    [list $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2] \
    [list [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2]]
foreach side $sides {
    lassign $side x1 y1 x2 y2
    rect psd $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
foreach side $sides {
    lassign $side x1 y1 x2 y2
    rect psc [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
}
foreach side $sides {
    lassign $side x1 y1 x2 y2
    rect mcon [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
}

# steering columns: switch to tl (tr for the half unit), switch to tr (vdd), inverter
set switch_a_y [expr {$array_height + 1.3}]
set line_tl [expr {$switch_a_y - 1.6}]
set switch_b_y [expr {$switch_a_y - 3.2}]
set line_tr [expr {$switch_a_y - 4.8}]
set inverter_n_y [expr {$switch_a_y - 6.4}]
set line_vss [expr {$switch_a_y - 8.0}]
set inverter_p_y [expr {$switch_a_y - 10.5}]
set line_vdd [expr {$switch_a_y - 12.9}]
set port_y [expr {$switch_a_y - 14.5}]
set exit_y0 [expr {$switch_a_y + 2.0}]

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

    # bit: from its bus over the top to both switches
    set exit [expr {$exit_y0 + $index * $bus_step}]
    set bus [expr {$bus_x0 + $index * $bus_step}]
    rect metal2 [expr {$bus - 0.15}] [dict get $lowest_track $index] [expr {$bus + 0.15}] $exit
    via via2 $bus $exit
    rect metal3 [expr {$bus - 0.2}] [expr {$exit - 0.2}] [expr {$bit_x + 0.2}] [expr {$exit + 0.2}]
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
set line_x2 [expr {$column_x0 + 6 * $column_step + 3.0}]
foreach line [list $line_tl $line_tr $line_vdd] {
    rect metal3 $line_x1 [expr {$line - 0.2}] $line_x2 [expr {$line + 0.2}]
}
set ring_tap_x [expr {$ring_x2 - $ring_width / 2}]
rect metal3 [expr {$ring_tap_x - 0.2}] [expr {$line_vss - 0.2}] $line_x2 [expr {$line_vss + 0.2}]
via via2 $ring_tap_x $line_vss
via via1 $ring_tap_x $line_vss

# ports, in the schematic's order
set edge [expr {$line_x2 - 0.4}]
label_port vdd metal3 $edge [expr {$line_vdd - 0.2}] $line_x2 [expr {$line_vdd + 0.2}]
label_port vss metal3 $edge [expr {$line_vss - 0.2}] $line_x2 [expr {$line_vss + 0.2}]
set vbd_x [expr {-$ring_gap - $ring_width - 2.0}]
label_port vbd metal2 $vbd_x -1.5 [expr {$vbd_x + 0.4}] -1.0
foreach index {0 1 2 3 4 5 6} control $controls {
    set x [expr {$column_x0 + $index * $column_step}]
    label_port $control metal2 [expr {$x - 0.15}] $port_y [expr {$x + 0.15}] [expr {$port_y + 0.4}]
}
label_port tl metal3 $edge [expr {$line_tl - 0.2}] $line_x2 [expr {$line_tl + 0.2}]
label_port tr metal3 $edge [expr {$line_tr - 0.2}] $line_x2 [expr {$line_tr + 0.2}]

select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write cc_trimdac
quit -noprompt

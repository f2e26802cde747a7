# the blocks from west to east, each with its instance name in spice/catcal_ota.spice and the
# macro net on each of its ports
set row {
    xcmp  cc_comparator {vdd vdd vss vss inp out inn vcm clk cmp_clk q cmp}
    xsw   cc_switches   {vdd vdd vss vss vin vin vcm vcm out out inp inp inn inn in_vcm in_vcm fb_open fb_open}
    xota  cc_ota        {vdd vdd vss vss inp inp inn inn out out vbn vbn tl tl tr tr}
    xdac  cc_trimdac    {vdd vdd vss vss vbd vbd c0 c0 c1 c1 c2 c2 c3 c3 c4 c4 c5 c5 half half tl tl tr tr}
    xbias cc_bias       {vdd vdd vss vss iref iref vbn vbn vbd vbd}
}
set cell_gap 4.0

# channel tracks from the row northward, each a net and its width. the clocked and digital lines
# lie south of the vss rail and the analog ones north of it, so that no clocked line runs beside
# vcm, inp, inn, tl or tr, and the straps of the clocked lines never reach the analog tracks
set tracks {
    vdd 2.0
    cmp_clk 0.4 cmp 0.4 in_vcm 0.4 fb_open 0.4 half 0.4 c0 0.4 c1 0.4 c2 0.4 c3 0.4 c4 0.4 c5 0.4
    vss 2.0
    vbd 0.4 vbn 0.4 iref 0.4 vin 0.4 out 0.4 tl 0.4 tr 0.4 inp 0.4 inn 0.4 vcm 0.4
}
set track_space 0.6
set channel_gap 2.0

# macro pins, in the order of the .subckt line, each at the end of its track on the side named
set pins {
    vdd west vss west vin west vcm west out west iref east
    c0 west c1 west c2 west c3 west c4 west c5 west half west
    in_vcm west fb_open west cmp_clk west cmp west
}
set pin_length 1.0
set edge_margin 2.0

source ../../layout/common/shapes.tcl

# ports of a drawn block as name -> {x1 y1 x2 y2} in um, read from its .mag, where a port label is
# followed by its port line. the file's units are 10 nm, or 5 nm under magscale 1 2
proc block_ports {cell} {
    set handle [open $cell.mag]
    set lines [split [read $handle] "\n"]
    close $handle
    set unit 0.01
    set ports [dict create]
    set previous ""
    foreach line $lines {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        }
        if {[lindex $line 0] eq "port" && [lindex $previous 0] eq "rlabel"} {
            lassign $previous keyword layer x1 y1 x2 y2 position name
            if {$layer ne "metal3"} {
                error "$cell: port $name is on $layer, and the straps land on metal3"
            }
            dict set ports $name [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
        set previous $line
    }
    return $ports
}

# box values reads in internal units of 5 nm
proc block_box {cell} {
    load $cell -silent
    select top cell
    set box [lmap value [box values] {expr {$value * 0.005}}]
    load catcal_ota
    return $box
}

# start from an empty cell, since load reads a cell left by an earlier run
foreach file [glob -nocomplain catcal_ota.mag catcal_ota.gds catcal_ota.lef] {
    file delete $file
}
drc off

# the blocks come from their gds, because Magic saves the generators' cells at 10 nm and rounds their
# 5 nm edges
foreach {instance cell joins} $row {
    gds read $cell.gds
}
load catcal_ota -silent

# the row, bottoms aligned at y = 0
set x 0.0
set row_top 0.0
set landings {}
foreach {instance cell joins} $row {
    lassign [block_box $cell] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {-$y1}]
    at $dx $dy $dx $dy
    getcell $cell child 0 0
    identify $instance
    set row_top [expr {max($row_top, $y2 + $dy)}]

    set ports [block_ports $cell]
    dict for {port net} $joins {
        if {![dict exists $ports $port]} {
            error "$cell has no port $port"
        }
        lassign [dict get $ports $port] px1 py1 px2 py2
        lappend landings $net [expr {($px1 + $px2) / 2 + $dx}] [expr {($py1 + $py2) / 2 + $dy}]
    }
    set x [expr {$x + $x2 - $x1 + $cell_gap}]
}
set row_east [expr {$x - $cell_gap}]
set west [expr {-$edge_margin}]
set east [expr {$row_east + $edge_margin}]

# track heights; a net listed twice lands on its first track
set y [expr {$row_top + $channel_gap}]
set track_y [dict create]
set track_width [dict create]
foreach {net width} $tracks {
    set centre [expr {$y + $width / 2}]
    if {![dict exists $track_y $net]} {
        dict set track_y $net $centre
        dict set track_width $net $width
    }
    set y [expr {$y + $width + $track_space}]
}
set north [expr {$y - $track_space + $edge_margin}]

# straps: metal4 from each port north to its track, with a cut at each end
set reach [dict create]
foreach {net x y} $landings {
    if {![dict exists $track_y $net]} {
        error "no track for $net"
    }
    set y_track [dict get $track_y $net]
    rect metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $y_track
    via via3 $x $y
    via via3 $x $y_track
    dict lappend reach $net $x
}

# pins reach the edge of the macro
dict for {net side} $pins {
    dict lappend reach $net [expr {$side eq "west" ? $west : $east}]
}

# tracks, each from its westmost to its eastmost joint
dict for {net places} $reach {
    set y_track [dict get $track_y $net]
    set half [expr {[dict get $track_width $net] / 2}]
    set x1 [tcl::mathfunc::min {*}$places]
    set x2 [tcl::mathfunc::max {*}$places]
    rect metal3 [expr {$x1 - 0.25}] [expr {$y_track - $half}] [expr {$x2 + 0.25}] [expr {$y_track + $half}]
}

# inner nets labelled on their tracks, so that the extraction keeps their names
dict for {net places} $reach {
    if {![dict exists $pins $net]} {
        set y_track [dict get $track_y $net]
        set x [tcl::mathfunc::min {*}$places]
        label_net $net metal3 [expr {$x - 0.25}] [expr {$y_track - 0.2}] [expr {$x + 0.25}] [expr {$y_track + 0.2}]
    }
}

# labelled pins on metal3 at the edge
set port_names [dict keys $pins]
dict for {net side} $pins {
    set y_track [dict get $track_y $net]
    set half [expr {[dict get $track_width $net] / 2}]
    if {$side eq "west"} {
        set x1 [expr {$west - 0.25}]
        set x2 [expr {$x1 + $pin_length}]
    } else {
        set x2 [expr {$east + 0.25}]
        set x1 [expr {$x2 - $pin_length}]
    }
    label_port $net metal3 $x1 [expr {$y_track - $half}] $x2 [expr {$y_track + $half}] $port_names
    port use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
}

# the macro's outline, for the lef
set outline [list [expr {$west - 0.25}] [expr {-$edge_margin}] [expr {$east + 0.25}] $north]
select top cell
property FIXED_BBOX [join [lmap value $outline {expr {round($value * 100)}}]]

# only the macro's own cell is saved, so that the blocks' files stay as their scripts wrote them
save catcal_ota
gds write catcal_ota
lef write catcal_ota -hide

puts "macro: [format %.2f [expr {[lindex $outline 2] - [lindex $outline 0]}]] x [format %.2f [expr {[lindex $outline 3] - [lindex $outline 1]}]] um"
select top cell
drc style drc(full)
drc on
drc check
drc catchup
foreach {rule places} [drc listall why] {
    puts "drc: [llength $places] x $rule"
}
quit -noprompt

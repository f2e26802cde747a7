# the blocks in two rows about a channel of tracks: instance name in spice/catcal_ota.spice, cell,
# row, orientation (0, or v for upside down, h for left to right), west edge in um, and the macro
# net on each of its ports. cc_ota's channel lines face east, so cc_trimdac is turned to put its
# steering beside them. cc_switches and cc_bias lie upside down, with their pins facing the channel,
# and cc_switches ends west of the ota's lines, whose straps would meet its own
set blocks {
    xota  cc_ota        south 0 0.0   {vdd vdd vss vss inp inp inn inn out out vbn vbn tl tl tr tr}
    xdac  cc_trimdac    south h 80.0  {vdd vdd vss vss vbd vbd c0 c0 c1 c1 c2 c2 c3 c3 c4 c4 c5 c5 half half tl tl tr tr}
    xcmp  cc_comparator north 0 0.0   {vdd vdd vss vss inp out inn vcm clk cmp_clk q cmp}
    xsw   cc_switches   north v 29.5  {vdd vdd vss vss vin vin vcm vcm out out inp inp inn inn in_vcm in_vcm fb_open fb_open}
    xbias cc_bias       north v 64.6  {vdd vdd vss vss iref iref vbn vbn vbd vbd}
}

# channel tracks from south to north, each a net and its width. vss parts the output and the
# feedback node from the input, and tl and tr lie apart
set tracks {
    vdd 1.5
    tl 0.4 vbd 0.4 tr 0.4 vbn 0.4 iref 0.4 out 0.4 inn 0.4
    vss 1.5
    inp 0.4 vin 0.4 vcm 0.4
}
set track_space 0.5
set row_gap 1.5

# the clocked and digital nets never enter the channel: each leaves its block straight to the
# nearer edge of the macro, the controller's side
set exits {
    cmp_clk north cmp north in_vcm north fb_open north
    c0 south c1 south c2 south c3 south c4 south c5 south half south
}

# macro pins in the order of the .subckt line: the channel's at the end of their track, on the side
# named, and the exits' where they meet the edge
set pins {
    vdd west vss west vin west vcm west out west iref east
    c0 south c1 south c2 south c3 south c4 south c5 south half south
    in_vcm north fb_open north cmp_clk north cmp north
}
set pin_length 1.0
set edge_margin 2.0

source ../../layout/common/shapes.tcl

# ports of a drawn block as name -> {x y} at the centre of its pin, in um, read from its .mag, where a
# port label is followed by its port line. the file's units are 10 nm, or 5 nm under magscale 1 2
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
            dict set ports $name [list [expr {($x1 + $x2) / 2.0 * $unit}] [expr {($y1 + $y2) / 2.0 * $unit}]]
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

# a point of the block in the macro, with the block's origin at x0 y0
proc turned {orientation x0 y0 x y} {
    switch $orientation {
        0 {return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]}
        h {return [list [expr {$x0 - $x}] [expr {$y0 + $y}]]}
        v {return [list [expr {$x0 + $x}] [expr {$y0 - $y}]]}
    }
}

# start from an empty cell, since load reads a cell left by an earlier run
foreach file [glob -nocomplain catcal_ota.mag catcal_ota.gds catcal_ota.lef] {
    file delete $file
}
drc off

# the blocks come from their gds, because Magic saves the generators' cells at 10 nm and rounds their
# 5 nm edges
foreach {instance cell row orientation west joins} $blocks {
    gds read $cell.gds
}
load catcal_ota -silent

# outlines of the blocks once turned, as x1 y1 x2 y2 with the block's origin at 0 0
set outline [dict create]
set height [dict create south 0.0 north 0.0]
foreach {instance cell row orientation west joins} $blocks {
    lassign [block_box $cell] x1 y1 x2 y2
    lassign [turned $orientation 0 0 $x1 $y1] a b
    lassign [turned $orientation 0 0 $x2 $y2] c d
    dict set outline $instance [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
    dict set height $row [expr {max([dict get $height $row], max($b, $d) - min($b, $d))}]
}

# track heights; a net with two tracks takes the nearer
set channel_south [expr {[dict get $height south] + $row_gap}]
set y $channel_south
set track_y [dict create]
set track_width [dict create]
foreach {net width} $tracks {
    dict lappend track_y $net [expr {$y + $width / 2}]
    dict set track_width $net $width
    set y [expr {$y + $width + $track_space}]
}
set north_row [expr {$y - $track_space + $row_gap}]
set south [expr {-$edge_margin}]
set north [expr {$north_row + [dict get $height north] + $edge_margin}]

# the rows: the south one's bottoms on y = 0, the north one's on the channel
set straps {}
set east 0.0
foreach {instance cell row orientation west joins} $blocks {
    lassign [dict get $outline $instance] x1 y1 x2 y2
    set x0 [expr {$west - $x1}]
    set y0 [expr {$row eq "south" ? -$y1 : $north_row - $y1}]
    at $x0 $y0 $x0 $y0
    getcell $cell $orientation child 0 0
    identify $instance
    set east [expr {max($east, $west + $x2 - $x1)}]

    set ports [block_ports $cell]
    dict for {port net} $joins {
        if {![dict exists $ports $port]} {
            error "$cell has no port $port"
        }
        lassign [turned $orientation $x0 $y0 {*}[dict get $ports $port]] x y
        if {[dict exists $exits $net]} {
            set to [expr {[dict get $exits $net] eq "north" ? $north : $south}]
        } else {
            if {![dict exists $track_y $net]} {
                error "no track for $net"
            }
            set to ""
            foreach candidate [dict get $track_y $net] {
                if {$to eq "" || abs($candidate - $y) < abs($to - $y)} {
                    set to $candidate
                }
            }
        }
        lappend straps [list $net $x $y $to]
    }
}
set west [expr {-$edge_margin}]
set east [expr {$east + $edge_margin}]

# straps of different nets must not meet
foreach first $straps {
    lassign $first net x y1 y2
    foreach second $straps {
        lassign $second other u v1 v2
        if {$net ne $other && abs($x - $u) < 0.9 && min(max($y1, $y2), max($v1, $v2)) > max(min($y1, $y2), min($v1, $v2)) - 0.9} {
            error "the straps of $net and $other meet near x = $x"
        }
    }
}

# straps in metal4 from each port to its track, with a cut at both ends, or on to the edge
set reach [dict create]
foreach strap $straps {
    lassign $strap net x y to
    rect metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $to
    via via3 $x $y
    if {[dict exists $exits $net]} {
        dict set exit_x $net $x
    } else {
        via via3 $x $to
        dict lappend reach $net [list $x $to]
    }
}

# pins of the channel's nets reach their edge
dict for {net side} $pins {
    if {[dict exists $exits $net]} {
        continue
    }
    foreach y [dict get $track_y $net] {
        dict lappend reach $net [list [expr {$side eq "west" ? $west : $east}] $y]
    }
}

# tracks, each from its westmost to its eastmost joint
set extent [dict create]
dict for {net joints} $reach {
    foreach y [lsort -unique -real [lmap joint $joints {lindex $joint 1}]] {
        set places {}
        foreach joint $joints {
            if {[lindex $joint 1] == $y} {
                lappend places [lindex $joint 0]
            }
        }
        set half [expr {[dict get $track_width $net] / 2}]
        set x1 [tcl::mathfunc::min {*}$places]
        set x2 [tcl::mathfunc::max {*}$places]
        rect metal3 [expr {$x1 - 0.25}] [expr {$y - $half}] [expr {$x2 + 0.25}] [expr {$y + $half}]
        dict lappend extent $net [list $x1 $y]
    }
}

# a net on two tracks is joined at both ends of the channel
dict for {net places} $extent {
    if {[llength $places] > 1} {
        set low [tcl::mathfunc::min {*}[lmap place $places {lindex $place 1}]]
        set high [tcl::mathfunc::max {*}[lmap place $places {lindex $place 1}]]
        foreach x [list [expr {$west + 0.5}] [expr {$east - 0.5}]] {
            rect metal4 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
            via via3 $x $low
            via via3 $x $high
        }
    }
}

# inner nets labelled on their tracks, so that the extraction keeps their names
dict for {net places} $extent {
    if {![dict exists $pins $net]} {
        lassign [lindex $places 0] x y
        label_net $net metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    }
}

# labelled pins: the channel's on metal3 at the end of their track, the exits on metal4 at the edge
set port_names [dict keys $pins]
dict for {net side} $pins {
    if {[dict exists $exits $net]} {
        set x [dict get $exit_x $net]
        set y1 [expr {$side eq "north" ? $north - $pin_length : $south}]
        label_port $net metal4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] [expr {$y1 + $pin_length}] $port_names
    } else {
        set y [lindex [dict get $track_y $net] 0]
        set half [expr {[dict get $track_width $net] / 2}]
        set x1 [expr {$side eq "west" ? $west - 0.25 : $east + 0.25 - $pin_length}]
        label_port $net metal3 $x1 [expr {$y - $half}] [expr {$x1 + $pin_length}] [expr {$y + $half}] $port_names
    }
    port use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
}

# the macro's outline, for the lef, in the property's units of 10 nm
set bounds [list [expr {$west - 0.25}] $south [expr {$east + 0.25}] $north]
select top cell
property FIXED_BBOX [join [lmap value $bounds {expr {round($value * 100)}}]]

# only the macro's own cell is saved, so that the blocks' files stay as their scripts wrote them
save catcal_ota
gds write catcal_ota
lef write catcal_ota -hide

puts "macro: [format %.2f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] x [format %.2f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um"
drc_listing
quit -noprompt

# boxes, cuts and pins in microns, for the layout scripts that source this file

# box values sets in lambda but reads in internal units, so boxes are set in microns
proc at {x1 y1 x2 y2} {
    box {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum [expr {round($value * 200) / 200.0}]}]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# a cut centred at x y, with each metal painted larger than the cut to meet its enclosure rules.
# a lone pad is under the minimum metal area, so every cut must join a wire
proc via {type x y} {
    switch $type {
        licon {set layers {locali}; set cut 0.17; set pad 0.33}
        mcon {set layers {locali metal1}; set cut 0.17; set pad 0.29}
        via1 {set layers {metal1 metal2}; set cut 0.26; set pad 0.32}
        via2 {set layers {metal2 metal3}; set cut 0.28; set pad 0.40}
        via3 {set layers {metal3 metal4}; set cut 0.32; set pad 0.50}
        default {error "via: no cut $type"}
    }
    foreach layer $layers {
        rect $layer [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
    }
    rect $type [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
}

# a stack of cuts from one metal to a higher one, e.g. stack 1 3 x y for via1 and via2
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# a labelled net, and a port numbered by its place in the list of ports
proc label_net {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
}

proc label_port {name layer x1 y1 x2 y2 ports} {
    label_net $name $layer $x1 $y1 $x2 $y2
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "label_port: $name is not among the ports"
    }
    port make [expr {$index + 1}]
}

# tap ring of tap diffusion, contacts, local interconnect and metal1, width wide, around an inner
# rectangle. contacts stop short of the corners, where crossing strips would leave slivers
proc tap_ring {tap contact x1 y1 x2 y2 width} {
    set outer_x1 [expr {$x1 - $width}]
    set outer_y1 [expr {$y1 - $width}]
    set outer_x2 [expr {$x2 + $width}]
    set outer_y2 [expr {$y2 + $width}]
    foreach side [list \
        [list $outer_x1 $outer_y1 $outer_x2 $y1] \
        [list $outer_x1 $y2 $outer_x2 $outer_y2] \
        [list $outer_x1 $outer_y1 $x1 $outer_y2] \
        [list $x2 $outer_y1 $outer_x2 $outer_y2]] {
        lassign $side a b c d
        rect $tap $a $b $c $d
        rect locali [expr {$a + 0.085}] [expr {$b + 0.085}] [expr {$c - 0.085}] [expr {$d - 0.085}]
        rect metal1 [expr {$a + 0.085}] [expr {$b + 0.085}] [expr {$c - 0.085}] [expr {$d - 0.085}]
    }
    foreach y [list [expr {$y1 - $width / 2.0}] [expr {$y2 + $width / 2.0}]] {
        rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
        rect viali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    }
    foreach x [list [expr {$x1 - $width / 2.0}] [expr {$x2 + $width / 2.0}]] {
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
        rect viali [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    }
}

# Magic's full rules on the top cell, a line for each rule broken. it runs after the files are
# written, because a second cif pass in one session drops the rpm implant of the high-ohm resistors
proc drc_listing {} {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    foreach {rule places} [drc listall why] {
        puts "drc: [llength $places] x $rule"
    }
}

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

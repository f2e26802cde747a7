# the native thick-oxide unit that the DAC and its reference share, drawn flat so that the gate
# poly runs through a column of units, with its gate contact and its substrate tap

# unit of length l and width w, channel centred on x y, with a contacted pad at each end
proc native_unit {x y l w} {
    set half_l [expr {$l / 2}]
    set half_w [expr {$w / 2}]
    set diff_end [expr {$half_l + 0.29}]
    rect mvnnfet [expr {$x - $half_l}] [expr {$y - $half_w}] [expr {$x + $half_l}] [expr {$y + $half_w}]
    rect poly [expr {$x - $half_l}] [expr {$y + $half_w}] [expr {$x + $half_l}] [expr {$y + 0.34}]
    rect poly [expr {$x - $half_l}] [expr {$y - 0.34}] [expr {$x + $half_l}] [expr {$y - $half_w}]
    foreach side {-1 1} {
        set inner [expr {$x + $side * $half_l}]
        set outer [expr {$x + $side * $diff_end}]
        rect mvndiff [expr {min($inner, $outer)}] [expr {$y - $half_w}] [expr {max($inner, $outer)}] [expr {$y + $half_w}]
        set centre [expr {$x + $side * ($half_l + 0.145)}]
        rect mvndiffc [expr {$centre - 0.085}] [expr {$y - 0.15}] [expr {$centre + 0.085}] [expr {$y + 0.15}]
        rect locali [expr {$centre - 0.085}] [expr {$y - 0.23}] [expr {$centre + 0.085}] [expr {$y + 0.23}]
        rect viali [expr {$centre - 0.085}] [expr {$y - 0.15}] [expr {$centre + 0.085}] [expr {$y + 0.15}]
        rect metal1 [expr {$centre - 0.115}] [expr {$y - 0.21}] [expr {$centre + 0.115}] [expr {$y + 0.21}]
    }
}

# contacted poly strip across a column of length l, and its metal1
proc native_gate_contact {x y1 y2 l} {
    set half [expr {$l / 2 - 0.2}]
    rect poly [expr {$x - $l / 2}] [expr {$y1 - 0.08}] [expr {$x + $l / 2}] [expr {$y2 + 0.08}]
    rect polycont [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect locali [expr {$x - $half - 0.08}] $y1 [expr {$x + $half + 0.08}] $y2
    rect viali [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect metal1 [expr {$x - $half - 0.08}] [expr {$y1 - 0.05}] [expr {$x + $half + 0.08}] [expr {$y2 + 0.05}]
}

# vertical or horizontal thick-oxide substrate tap with its contact strip and metal1
proc native_tap {x1 y1 x2 y2} {
    rect mvpsd $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        set middle [expr {($x1 + $x2) / 2}]
        rect mvpsc [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$middle - 0.085}] [expr {$y1 + 0.12}] [expr {$middle + 0.085}] [expr {$y2 - 0.12}]
        rect viali [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
    } else {
        set middle [expr {($y1 + $y2) / 2}]
        rect mvpsc [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
        rect locali [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
        rect viali [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    }
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# ---------------------------------------------------------------------------
# magic_draw.tcl    drawing procedures shared by the layout scripts
# ---------------------------------------------------------------------------
# Sourced by rdrow_layout.tcl and tripref_layout.tcl before they draw.
# Coordinates are in um and snap to the kit's 5 nm grid.

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.24}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

# Via stack from metal $from to metal $to, with 0.29 um pads on each metal.
# A pad between two vias is stretched to 0.54 um towards $stretch (up or
# down), because a lone 0.29 um square is under the Metal2 and Metal3 area
# rule (0.144 um2).
proc via {x y from to {stretch up}} {
    for {set k $from} {$k <= $to} {incr k} {
        set y1 [expr {$y - 0.145}]
        set y2 [expr {$y + 0.145}]
        if {$k > $from && $k < $to} {
            if {$stretch eq "up"} {
                set y2 [expr {$y + 0.395}]
            } else {
                set y1 [expr {$y - 0.395}]
            }
        }
        rect m$k [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    }
    for {set k $from} {$k < $to} {incr k} {
        rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

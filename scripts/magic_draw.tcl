# ---------------------------------------------------------------------------
# magic_draw.tcl    drawing procedures shared by the layout scripts
# ---------------------------------------------------------------------------
# Sourced by every layout script before it draws.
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

# ---------------------------------------------------------------------------
# Kit transistors
# ---------------------------------------------------------------------------
# Each script lists its devices in ::device and, where a PCell needs other
# settings, in ::generator_extra.

# diffusion half width beside the contact columns, and the cell's margin
proc half_width {name} {
    lassign $::device($name) cell w l nf
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}
set cell_margin {sg13_lv_nmos 0.0 sg13_hv_nmos 0.0 sg13_lv_pmos 0.31 sg13_hv_pmos 0.62}

# Places one kit transistor with its diffusion starting at $bottom and its
# gate contacts on $side (top or bottom), and returns its terminal geometry.
proc mos {name x bottom side} {
    lassign $::device($name) cell w l nf
    set wf [expr {$w / $nf}]
    if {$side eq "top"} {
        set contacts {topc 1 botc 0}
        set origin [expr {$bottom + $wf / 2 + 0.095}]
        set bar [list [expr {$bottom + $wf + 0.14}] [expr {$bottom + $wf + 0.30}]]
    } else {
        set contacts {topc 0 botc 1}
        set origin [expr {$bottom + $wf / 2 - 0.095}]
        set bar [list [expr {$bottom - 0.30}] [expr {$bottom - 0.14}]]
    }
    set extra {}
    if {[dict exists $::generator_extra $name]} {
        set extra [dict get $::generator_extra $name]
    }
    set key "$cell $wf $l $nf $contacts $extra"
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sg13g2::$cell w $wf l $l nf $nf \
            {*}$contacts guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0 {*}$extra]
    }
    set use [getcell $::made($key) child 0 0 parent [grid $x]um [grid $origin]um]

    # Columns are taken from the drawn cell, because a finger under the
    # contact width gets a wider diffusion at its contacts.
    set step [expr {$l + 0.38}]
    select cell $use
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set margin [dict get $::cell_margin $cell]
    set left  [expr {$bx1 + $margin + 0.15}]
    set right [expr {$bx2 - $margin - 0.15}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$left + $k * ($right - $left) / $nf}]
    }
    if {$side eq "top"} {
        set low [expr {$bottom - max(0.18, $margin)}]
    } else {
        set low [expr {$bottom - max(0.37, $margin)}]
    }
    set expected [expr {$x - $nf * $step / 2.0}]
    if {abs([lindex $cols 0] - $expected) > 0.05 || abs($by1 - $low) > 0.05} {
        error "$name: cell corner at $bx1 $by1, expected columns from $expected"
    }
    return [dict create cols $cols y1 [expr {$bottom + 0.07}] \
        y2 [expr {$bottom + $wf - 0.07}] bar $bar \
        bottom $bottom top [expr {$bottom + $wf}] x $x]
}

# extends contact column $k of a device to $y on Metal1
proc stripe_to {dev k y} {
    set x [lindex [dict get $dev cols] $k]
    set y1 [expr {min($y, [dict get $dev y1])}]
    set y2 [expr {max($y, [dict get $dev y2])}]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc max_width {names} {
    set most 0.0
    foreach name $names {
        lassign $::device($name) cell w l nf
        set most [expr {max($most, $w / $nf)}]
    }
    return $most
}

# Vertical runs through a channel, kept so that two on one layer never come
# closer than their pitch. Each script starts ::runs and ::clashes empty.
proc run {layer x y1 y2 net} {
    foreach other $::runs {
        lassign $other layer2 x2 low high net2
        if {$layer2 ne $layer || $net2 eq $net} {
            continue
        }
        set pitch [expr {$layer eq "m1" ? 0.45 : 0.5}]
        if {abs($x - $x2) < $pitch && min($y1, $y2) < $high + 0.4 && max($y1, $y2) > $low - 0.4} {
            lappend ::clashes "$net at x $x meets $net2 at x $x2 on $layer"
        }
    }
    lappend ::runs [list $layer $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

# A drain or source column of a device row reaches its net's channel track
# on Metal3 from a pad beside the device. The script keeps ::y_track and
# its own reach procedure.
proc terminal_to_track {dev k x pad net stretch} {
    stripe_to $dev $k $pad
    via $x $pad 1 3 $stretch
    vwire m3 $x $pad $::y_track($net)
    run m3 $x $pad $::y_track($net) $net
    reach $net $x
}

# A gate bar reaches its net's channel track on Metal1.
proc gate_to_track {x bar net} {
    vwire m1 $x $bar $::y_track($net) 0.16
    run m1 $x $bar $::y_track($net) $net
    reach $net $x
}

# ---------------------------------------------------------------------------
# tripref_layout.tcl    trip reference layout, drawn in Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Threshold copy
# ---------------------------------------------------------------------------
# These four follow the column's sense inverter and are the sizes most
# likely to change. The rows, the channel and the rails move with them.

#   name    kind       w      l      nf   drain  gate   source
set threshold_table {
    MTEP    lv_pmos    4.0    0.13   1    VM     ENB    TCP
    MTIP    lv_pmos    0.3    0.13   1    TCP    VM     VDD
    MTIN    lv_nmos    4.0    0.13   1    TCN    VM     VSS
    MTEN    lv_nmos    4.0    0.13   1    VM     ENH    TCN
}

# ---------------------------------------------------------------------------
# Other devices
# ---------------------------------------------------------------------------
# Total width and length (um) and fingers, as in the schematic. The input
# pair and the mirror are split in two halves each, placed ABBA, and the
# dummies DN1, DN2, DP1 and DP2 close them at both ends. LVS joins the halves.

#   name    kind       w      l      nf   drain  gate   source
set device_table {
    MEBN    lv_nmos    0.5    0.13   1    ENB    EN     VSS
    MEHN    lv_nmos    0.5    0.13   1    ENH    ENB    VSS
    MDS     lv_nmos    0.3    0.13   1    RSO    ENB    VSS
    MDT     lv_nmos    0.3    0.13   1    VM     ENB    VSS
    DN1     lv_nmos    0.75   4.0    1    VSS    VSS    VSS
    MAIB1   lv_nmos    0.75   4.0    1    MIR    VM     VSS
    MAIA1   lv_nmos    0.75   4.0    1    VBIAS  RSO    VSS
    MAIA2   lv_nmos    0.75   4.0    1    VBIAS  RSO    VSS
    MAIB2   lv_nmos    0.75   4.0    1    MIR    VM     VSS
    DN2     lv_nmos    0.75   4.0    1    VSS    VSS    VSS
    MUDN    lv_nmos    0.15   4.0    1    UPB    RBL    VSS
    MAST    hv_nmos    8.0    0.6    1    VBIAS  RSO    VSS
    MDDN    lv_nmos    0.5    0.25   1    DN     RBL    VSS
    MDDR    lv_nmos    0.3    0.13   1    DN     ENB    VSS
    MADN    hv_nmos    4.0    0.6    1    VBIAS  DN     VSS
    MEBP    lv_pmos    1.0    0.13   1    ENB    EN     VDD
    MEHP    lv_pmos    1.0    0.13   1    ENH    ENB    VDD
    MDM     lv_pmos    0.3    0.13   1    MIR    ENH    VDD
    MDB     lv_pmos    1.0    0.13   1    VBIAS  ENH    VDD
    DP1     lv_pmos    0.5    1.0    1    VDD    VDD    VDD
    MAMD1   lv_pmos    0.5    1.0    1    MIR    MIR    VDD
    MAMO1   lv_pmos    0.5    1.0    1    VBIAS  MIR    VDD
    MAMO2   lv_pmos    0.5    1.0    1    VBIAS  MIR    VDD
    MAMD2   lv_pmos    0.5    1.0    1    MIR    MIR    VDD
    DP2     lv_pmos    0.5    1.0    1    VDD    VDD    VDD
    MUDP    lv_pmos    1.0    0.13   1    UPB    RBL    VDD
    MAUP    lv_pmos    0.3    2.0    1    VBIAS  UPB    VDD
    MAUR    hv_pmos    1.2    1.0    1    VBIAS  RSO    VDD
    MDDP    lv_pmos    0.15   2.0    1    DN     RBL    ENH
}

# The gate contacts of MUDN and MDDP cover a fifth of their gates, because
# a full-length contact bar of a 0.15 um finger lies 0.145 um from its
# drain and source metal (M1.b).
set generator_extra {MUDN {polycov 20 conn_gates 0} MDDP {polycov 20 conn_gates 0}}

foreach {name kind w l nf drain gate source} [concat $threshold_table $device_table] {
    set device($name) [list sg13_$kind $w $l $nf]
    set nets($name) [list $drain $gate $source]
}

# Rows, left to right, with the space (um) between diffusions before each
# device. Where an NMOS and a PMOS terminal share an x, the NMOS one must
# reach a lower track than the PMOS one, which the order below keeps.
set n_row {
    MEBN 0.0  MEHN 0.7  MDS 0.7  MDT 0.7  MTEN 0.7  MTIN 0.7
    DN1 1.0  MAIB1 0.6  MAIA1 0.6  MAIA2 0.6  MAIB2 0.6  DN2 0.6  MUDN 1.0  MAST 2.0
    MDDN 1.0  MDDR 0.7  MADN 2.0
}
set p_row {
    MEBP 0.0  MEHP 0.7  MTEP 0.7  MDB 0.7  MDM 0.7  MTIP 0.7
    DP1 0.6  MAMD1 0.6  MAMO1 0.6  MAMO2 0.6  MAMD2 0.6  DP2 0.6  MAUP 0.7  MAUR 2.0  MUDP 2.0
    MDDP 0.7
}
set row_start 3.4

# Reference resistor: four equal segments in series between RFN and VSS,
# with a dummy segment at each end. RSH and RAV set the sense gain.
set ref_w        2.0
set ref_l        30.5
set ref_segments 4
set ref_pitch    3.2
set rsh_l        16.85
set rav_l        6.66
set rhigh_w      0.5

# Metal2 channel between the rows, one track a net, from the NMOS side up.
# VBIAS stays out of the channel, where every track is crossed by the
# enable runs. It runs on Metal4 over the two rails, which shield it from
# the rows, and the two lines meet at the capacitor's landing.
set tracks {EN ENB ENH TCN TCP UPB RBL RSO VM MIR DN}
set track_pitch 0.5

# nets that reach the left edge as pins, and the spine x of resistor nets
set pin_nets {EN ENB ENH RBL RSO}
set spine {RBL 0.9 RSO 1.5 VM 2.1 VSS 2.7}

# ---------------------------------------------------------------------------
# Procedures
# ---------------------------------------------------------------------------

# shared drawing procedures and kit transistors
source [file join [file dirname [file normalize [info script]]] magic_draw.tcl]


# Vertical runs through the channel, kept so that two on one layer never
# come closer than their pitch.
set runs {}
set clashes {}

# Every terminal that is not on a rail is recorded here as an x on its
# net's track, so that the track spans exactly its terminals.
proc reach {net x} {
    lappend ::reaches($net) $x
}

# Writes a GDS library of one cell holding plain rectangles, for layers
# that Magic does not write itself.
proc gds_record {type kind {payload ""}} {
    return [binary format Scc [expr {4 + [string length $payload]}] $type $kind]$payload
}
proc gds_text {type value} {
    if {[string length $value] % 2} {
        append value "\0"
    }
    return [gds_record $type 6 $value]
}
proc write_marks {path name rects} {
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [gds_record 0x00 2 [binary format S 600]]
    append data [gds_record 0x01 2 $date] [gds_text 0x02 marks]
    # user unit 1e-3 um and database unit 1e-9 m, as Magic writes them
    append data [gds_record 0x03 5 [binary format H* 3e4189374bc6a7f03944b82fa09b5a54]]
    append data [gds_record 0x05 2 $date] [gds_text 0x06 $name]
    foreach item $rects {
        lassign $item layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [gds_record 0x08 0] [gds_record 0x0D 2 [binary format S $layer]]
        append data [gds_record 0x0E 2 [binary format S $datatype]]
        append data [gds_record 0x10 3 [binary format I* $points]] [gds_record 0x11 0]
    }
    append data [gds_record 0x07 0] [gds_record 0x04 0]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# ---------------------------------------------------------------------------
# Heights
# ---------------------------------------------------------------------------

set rail_height 0.5
set n_names {}
foreach {name gap} $n_row {
    lappend n_names $name
}
set p_names {}
foreach {name gap} $p_row {
    lappend p_names $name
}

set y_vss     0.3
set n_bottom  [expr {$y_vss + $rail_height + 0.6}]
set n_pad     [expr {$n_bottom - 0.25}]
set n_bars    [expr {$n_bottom + [max_width $n_names] + 0.30}]
set y_track0  [expr {$n_bars + 0.75}]
set index 0
foreach net $tracks {
    set y_track($net) [expr {$y_track0 + $index * $track_pitch}]
    incr index
}
set y_track_top [expr {$y_track0 + ($index - 1) * $track_pitch}]
set p_bottom  [expr {$y_track_top + 0.90}]
set p_top     [expr {$p_bottom + [max_width $p_names]}]
set y_vdd     [expr {$p_top + 0.70}]
set well_low  [expr {$p_bottom - 0.75}]
set well_high [expr {$y_vdd + $rail_height + 0.45}]

# resistor block above the well: VSS rail, four lines, then the bodies
set y_vss2    [expr {$well_high + 1.2}]
set y_lines   [expr {$y_vss2 + $rail_height + 0.6}]
set line_nets {RFN VM RBL RSO}
set index 0
foreach net $line_nets {
    set y_line($net) [expr {$y_lines + $index * 0.5}]
    incr index
}
set y_res     [expr {$y_lines + [llength $line_nets] * 0.5 + 0.6}]

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# The cells of the last run are removed first, or Magic would read them
# back in place of the cells drawn here. The read row's cells stay.

file mkdir build/layout
cd build/layout
if {[file exists tripref_cells.txt]} {
    set handle [open tripref_cells.txt]
    foreach old [read $handle] {
        file delete $old.mag
    }
    close $handle
}
file delete sorfuse_tripref.gds tripref_marks.gds

load sorfuse_tripref

# NMOS row: gates up into the channel, drains and sources reached below
set vbias_low {}
set x $row_start
set first 1
foreach {name gap} $n_row {
    set half [half_width $name]
    if {!$first} {
        set x [expr {$x + $gap + $half}]
    }
    set first 0
    lassign $nets($name) drain gate source
    if {$gate eq "VSS"} {
        set dev($name) [mos $name $x $n_bottom bottom]
        lassign [dict get $dev($name) cols] c0 c1
        rect m1 [expr {$c0 - 0.13}] [expr {$y_vss + 0.25}] [expr {$c1 + 0.13}] [dict get $dev($name) y2]
    } else {
        set dev($name) [mos $name $x $n_bottom top]
        set k 0
        foreach net [list $source $drain] {
            set cx [lindex [dict get $dev($name) cols] $k]
            if {$net eq "VSS"} {
                stripe_to $dev($name) $k [expr {$y_vss + 0.25}]
            } elseif {$net eq "VBIAS"} {
                stripe_to $dev($name) $k $n_pad
                via $cx $n_pad 1 3
                vwire m3 $cx [expr {$y_vss + 0.25}] $n_pad
                via $cx [expr {$y_vss + 0.25}] 3 4
                lappend vbias_low $cx
            } else {
                terminal_to_track $dev($name) $k $cx $n_pad $net up
            }
            incr k
        }
        lassign [dict get $dev($name) bar] b1 b2
        gate_to_track $x $b1 $gate
        set gate_at($name) $x
    }
    set x [expr {$x + $half}]
}
set n_end $x

# PMOS row: gates down into the channel, drains and sources reached above
set x $row_start
set first 1
foreach {name gap} $p_row {
    set half [expr {[half_width $name] + 0.0}]
    if {!$first} {
        set x [expr {$x + $gap + $half}]
    }
    set first 0
    lassign $nets($name) drain gate source
    lassign $device($name) cell w
    set top [expr {$p_bottom + $w}]
    set pad [expr {$top + 0.25}]
    if {$gate eq "VDD"} {
        set dev($name) [mos $name $x $p_bottom top]
        lassign [dict get $dev($name) cols] c0 c1
        rect m1 [expr {$c0 - 0.13}] [dict get $dev($name) y1] [expr {$c1 + 0.13}] [expr {$y_vdd + 0.25}]
    } else {
        set dev($name) [mos $name $x $p_bottom bottom]
        set k 0
        foreach net [list $source $drain] {
            set cx [lindex [dict get $dev($name) cols] $k]
            if {$net eq "VDD"} {
                stripe_to $dev($name) $k [expr {$y_vdd + 0.25}]
            } elseif {$net eq "VBIAS"} {
                stripe_to $dev($name) $k $pad
                via $cx $pad 1 3 down
                vwire m3 $cx $pad [expr {$y_vdd + 0.25}]
                via $cx [expr {$y_vdd + 0.25}] 3 4
            } else {
                terminal_to_track $dev($name) $k $cx $pad $net down
            }
            incr k
        }
        lassign [dict get $dev($name) bar] b1 b2
        gate_to_track $x $b2 $gate
        set gate_at($name) $x
    }
    set x [expr {$x + $half}]
}
set p_end $x
if {[llength $clashes]} {
    error "channel runs too close:\n[join $clashes \n]"
}
set rows_end [expr {max($n_end, $p_end) + 1.0}]

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------
# Every segment is drawn with 'bar 0' (CntB.h1). Magic writes the resistor
# layers without EXTBlock, and the rhigh bodies without nSD, which the
# kit's rules want, so both are kept in a cell of plain GDS below.

set rppd [magic::gencell_makecell sg13g2::rppd w $ref_w l $ref_l guard 0 bar 0 doports 0]
set rsh  [magic::gencell_makecell sg13g2::rhigh w $rhigh_w l $rsh_l guard 0 bar 0 doports 0]
set rav  [magic::gencell_makecell sg13g2::rhigh w $rhigh_w l $rav_l guard 0 bar 0 doports 0]

# head centres: the contact heads end 0.43 um beyond the body
proc head {length} {
    return [expr {$length / 2.0 + 0.215}]
}

set ref_heads [head $ref_l]
set ref_y     [expr {$y_res + $ref_heads + 0.215}]
set x_ref0    [expr {$row_start + 1.2}]
set marks {}
for {set k 0} {$k < $ref_segments + 2} {incr k} {
    set rx($k) [expr {$x_ref0 + $k * $ref_pitch}]
    getcell $rppd child 0 0 parent [grid $rx($k)]um [grid $ref_y]um
}
set ref_x1 [expr {$rx(0) - $ref_w / 2 - 0.18}]
set ref_x2 [expr {$rx([expr {$ref_segments + 1}]) + $ref_w / 2 + 0.18}]
set ref_lo [expr {$ref_y - $ref_heads - 0.215 - 0.18}]
set ref_hi [expr {$ref_y + $ref_heads + 0.215 + 0.18}]
lappend marks [list 111 0 $ref_x1 $ref_lo $ref_x2 $ref_hi]

# series chain: tops join 1-2 and 3-4, bottoms 2-3
set ref_top [expr {$ref_y + $ref_heads}]
set ref_bot [expr {$ref_y - $ref_heads}]
for {set k 1} {$k < $ref_segments} {incr k} {
    set y [expr {$k % 2 ? $ref_top : $ref_bot}]
    hwire m2 $y $rx($k) $rx([expr {$k + 1}]) 0.3
}

# RFN at the first segment's foot, VSS at the last one's
via $rx(1) $ref_bot 2 3
vwire m3 $rx(1) $ref_bot $y_line(RFN)
via $rx(1) $y_line(RFN) 2 3
hwire m2 $y_line(RFN) 0 $rx(1)
set last $rx($ref_segments)
rect m1 [expr {$last - 0.5}] [expr {$y_vss2 + 0.25}] [expr {$last + 0.5}] [expr {$ref_bot + 0.15}]

# dummies: both heads on VSS
foreach k [list 0 [expr {$ref_segments + 1}]] {
    via $rx($k) $ref_top 2 3
    via $rx($k) $ref_bot 2 3
    vwire m3 $rx($k) $ref_bot $ref_top
    rect m1 [expr {$rx($k) - 0.5}] [expr {$y_vss2 + 0.25}] [expr {$rx($k) + 0.5}] [expr {$ref_bot + 0.15}]
}

# RSH and RAV: VM at both feet, RBL and RSO at their tops
set x_rsh [expr {$ref_x2 + 2.0}]
set x_rav [expr {$x_rsh + 2.4}]
set rsh_y [expr {$y_res + [head $rsh_l] + 0.215}]
set rav_y [expr {$y_res + [head $rav_l] + 0.215}]
getcell $rsh child 0 0 parent [grid $x_rsh]um [grid $rsh_y]um
getcell $rav child 0 0 parent [grid $x_rav]um [grid $rav_y]um
foreach {rx_ ry_ length} [list $x_rsh $rsh_y $rsh_l $x_rav $rav_y $rav_l] {
    set x1 [expr {$rx_ - $rhigh_w / 2 - 0.18}]
    set x2 [expr {$rx_ + $rhigh_w / 2 + 0.18}]
    set y1 [expr {$ry_ - [head $length] - 0.215 - 0.18}]
    set y2 [expr {$ry_ + [head $length] + 0.215 + 0.18}]
    lappend marks [list 111 0 $x1 $y1 $x2 $y2] [list 7 0 $x1 $y1 $x2 $y2]
}
set rsh_bot [expr {$rsh_y - [head $rsh_l]}]
set rav_bot [expr {$rav_y - [head $rav_l]}]
foreach {rx_ y} [list $x_rsh $rsh_bot $x_rav $rav_bot] {
    rect m2 [expr {$rx_ - 0.25}] [expr {$y - 0.3}] [expr {$rx_ + 0.25}] [expr {$y + 0.17}]
}
via $x_rsh $rsh_bot 2 3
via $x_rav $rav_bot 2 3
vwire m3 $x_rsh $rsh_bot $y_line(VM)
vwire m3 $x_rav $rav_bot $y_line(VM)
via $x_rsh $y_line(VM) 2 3
via $x_rav $y_line(VM) 2 3
foreach {net rx_ ry_ length side} [list RBL $x_rsh $rsh_y $rsh_l -1 RSO $x_rav $rav_y $rav_l 1] {
    set top [expr {$ry_ + [head $length]}]
    set xs [expr {$rx_ + $side * 0.9}]
    hwire m2 $top $rx_ $xs 0.3
    via $xs $top 2 3
    vwire m3 $xs $top $y_line($net)
    via $xs $y_line($net) 2 3
    set line_end($net) $xs
}
set line_end(VM) $x_rav
hwire m2 $y_line(VM) [dict get $spine VM] $x_rav
hwire m2 $y_line(RBL) [dict get $spine RBL] $line_end(RBL)
hwire m2 $y_line(RSO) [dict get $spine RSO] $line_end(RSO)
set res_end [expr {$x_rav + 1.5}]
set res_top [expr {$rsh_y + [head $rsh_l] + 0.6}]

# spine: resistor lines down to their tracks, and VSS between the rails
foreach net {RBL RSO VM} {
    set sx [dict get $spine $net]
    via $sx $y_line($net) 2 3
    vwire m3 $sx $y_line($net) $y_track($net)
    via $sx $y_track($net) 2 3
    reach $net $sx
}
set sx [dict get $spine VSS]
via $sx [expr {$y_vss + 0.25}] 1 3
via $sx [expr {$y_vss2 + 0.25}] 1 3
vwire m3 $sx [expr {$y_vss + 0.25}] [expr {$y_vss2 + 0.25}]

# ---------------------------------------------------------------------------
# Bias capacitor
# ---------------------------------------------------------------------------
# The generator stops at 30 um a side, so its limits are lifted to the
# kit's area rule (MIM.g, 5625 um2). The top plate is VBIAS on TopMetal1.

set cap_side 63.2
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side wmax 75 lmax 75 doports 0]
set cap_half [expr {$cap_side / 2 + 0.6}]
set x_land   [expr {max($rows_end, $res_end) + 1.5}]
set x_cap    [expr {$x_land + 3.0 + $cap_half}]
set y_cap    [expr {max($y_vss + 1.5 + $cap_half, $res_top - $cap_half)}]

# Two units side by side (the area rule caps one unit at 6 pF), 2 um apart.
set cap_pitch [expr {2 * $cap_half + 2.0}]
set x_caps    [list $x_cap [expr {$x_cap + $cap_pitch}]]
foreach xc $x_caps {
    getcell $cap child 0 0 parent [grid $xc]um [grid $y_cap]um
}
set x_last   [lindex $x_caps end]
set width    [expr {$x_last + $cap_half + 0.5}]
set height   [expr {max($res_top, $y_cap + $cap_half + 0.5)}]

# VBIAS: Metal4 lines over both rails, joined at the landing, then Metal5,
# TopVia1 and TopMetal1 into the first top plate, and TopMetal1 on across
# the gap into the second
set y_land [expr {($y_track0 + $y_track_top) / 2}]
set y_low  [expr {$y_vss + 0.25}]
set y_high [expr {$y_vdd + 0.25}]
hwire m4 $y_low [expr {[tcl::mathfunc::min {*}$vbias_low] - 0.145}] [expr {$x_land + 0.15}] 0.3
hwire m4 $y_high 0 [expr {$x_land + 0.15}] 0.3
vwire m4 $x_land $y_low $y_high 0.3
via $x_land $y_land 4 5
rect m5 [expr {$x_land - 1.0}] [expr {$y_land - 1.0}] [expr {$x_land + 1.0}] [expr {$y_land + 1.0}]
rect via5 [expr {$x_land - 0.5}] [expr {$y_land - 0.5}] [expr {$x_land + 0.5}] [expr {$y_land + 0.5}]
rect m6 [expr {$x_land - 1.0}] [expr {$y_land - 1.0}] [expr {$x_cap - $cap_half + 3.0}] [expr {$y_land + 1.0}]
rect m6 [expr {$x_cap + $cap_half - 3.0}] [expr {$y_cap - 2.0}] [expr {$x_last - $cap_half + 3.0}] [expr {$y_cap + 2.0}]

# each bottom plate to the VSS rail through a Metal5 tab and via stacks
foreach xc $x_caps {
    set tab_x1 [expr {$xc - 10.0}]
    set tab_x2 [expr {$xc + 10.0}]
    rect m5 $tab_x1 $y_vss $tab_x2 [expr {$y_cap - $cap_half + 0.5}]
    for {set k 0} {$k < 10} {incr k} {
        via [expr {$tab_x1 + 1.0 + $k * 2.0}] [expr {$y_vss + 0.25}] 1 5
    }
}

# ---------------------------------------------------------------------------
# Channel, rails and wells
# ---------------------------------------------------------------------------

foreach net $tracks {
    set xs $reaches($net)
    if {$net in $pin_nets} {
        lappend xs 0
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    hwire m2 $y_track($net) [expr {max(0, $x1 - 0.145)}] [expr {$x2 + 0.145}]
}

# track ends: a gate meets its track through Via1, a drain or source
# through Via2
foreach name [array names gate_at] {
    lassign $nets($name) drain gate source
    via $gate_at($name) $y_track($gate) 1 2
    lappend pads($gate) [list $gate_at($name) m2]
}
foreach other $runs {
    lassign $other layer x low high net
    if {$layer eq "m3" && $net in $tracks} {
        via $x $y_track($net) 2 3
        lappend pads($net) [list $x m3]
    }
}

# Pads of one net closer than a pad and a space leave a notch, so the gap
# between them is filled.
foreach net [array names pads] {
    set y $y_track($net)
    set previous {}
    foreach pad [lsort -real -index 0 $pads($net)] {
        lassign $pad x layer
        if {[llength $previous]} {
            lassign $previous x0 layer0
            if {$x - $x0 < 0.6} {
                rect m2 $x0 [expr {$y - 0.145}] $x [expr {$y + 0.145}]
                if {$layer eq "m3" && $layer0 eq "m3"} {
                    rect m3 $x0 [expr {$y - 0.145}] $x [expr {$y + 0.145}]
                }
            }
        }
        set previous $pad
    }
}

# rails with their tie strips; the VSS rail runs under the capacitor too
set rows_width [expr {max($rows_end, $res_end)}]
foreach {y tie contact length} [list $y_vss psd psc $width $y_vdd nsd nsc $rows_width \
        $y_vss2 psd psc $rows_width] {
    rect $tie 0.4 [expr {$y + 0.1}] [expr {$length - 0.4}] [expr {$y + 0.4}]
    rect $contact 0.47 [expr {$y + 0.17}] [expr {$length - 0.47}] [expr {$y + 0.33}]
    rect m1 0 $y $length [expr {$y + $rail_height}]
}
rect nwell 0 $well_low $rows_width $well_high

# ---------------------------------------------------------------------------
# Implant marks
# ---------------------------------------------------------------------------

write_marks tripref_marks.gds tripref_marks $marks
gds readonly true
gds read tripref_marks.gds
load sorfuse_tripref
getcell tripref_marks child 0 0 parent 0um 0um

# ---------------------------------------------------------------------------
# Pins, in the order of the subcircuit
# ---------------------------------------------------------------------------

foreach {name y layer} [list EN $y_track(EN) m2 RBL $y_track(RBL) m2 RSO $y_track(RSO) m2 \
        RFN $y_line(RFN) m2 VBIAS $y_high m4 ENB $y_track(ENB) m2 ENH $y_track(ENH) m2] {
    pin $name $layer 0 [expr {$y - 0.12}] 0.4 [expr {$y + 0.12}]
}
pin VDD m1 0 $y_vdd 0.4 [expr {$y_vdd + $rail_height}]
pin VSS m1 0 $y_vss 0.4 [expr {$y_vss + $rail_height}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts [format "tripref: width %.2f um, height %.2f um" $width $height]
set written {sorfuse_tripref}
foreach key [array names made] {
    lappend written $made($key)
}
lappend written $rppd $rsh $rav $cap tripref_marks
set handle [open tripref_cells.txt w]
puts $handle $written
close $handle
writeall force {*}$written
gds write sorfuse_tripref.gds
quit -noprompt

# ---------------------------------------------------------------------------
# sorfuse_pgdrv_layout.tcl    program driver layout, drawn in Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Sizes as in the schematic. Column nets run left to right over the source
# and drain contact columns of each device.

#   name    kind       w      l      nf   gate    columns
set device_table {
    MLN1    hv_nmos    6.0    0.6    2    SEL     {VSS LSB VSS}
    MLN2    hv_nmos    6.0    0.6    2    SELB    {VSS LS VSS}
    MLP1    hv_pmos    0.3    2.0    1    LS      {FSOURCE LSB}
    MLP2    hv_pmos    0.3    2.0    1    LSB     {LS FSOURCE}
    MB1P    hv_pmos    1.0    0.5    1    LS      {FSOURCE PGB}
    MB2P    hv_pmos    1.0    0.5    1    PGB     {PG FSOURCE}
    MB1N    hv_nmos    1.0    0.6    1    LS      {VSS PGB}
    MB2N    hv_nmos    2.0    0.6    1    PGB     {VSS PG}
    MH      hv_nmos    2.0    0.6    1    SELB    {PG VSS}
    MIN     lv_nmos    0.15   0.13   1    SEL     {VSS SELB}
    MCN     hv_nmos    20.0   2.0    2    SEL     {VSS VSS VSS}
    MIP     lv_pmos    0.3    0.13   1    SEL     {SELB VDD}
    MCP     hv_pmos    20.0   2.0    2    SEL     {VDD VDD VDD}
}

# MIN's gate contact covers a fifth of its gate, because a full-length
# contact bar of a 0.15 um finger lies 0.145 um from its drain and source
# metal (M1.b).
set generator_extra {MIN {polycov 20 conn_gates 0}}

foreach {name kind w l nf gate columns} $device_table {
    set device($name) [list sg13_$kind $w $l $nf]
    set gate_net($name) $gate
    set column_nets($name) $columns
}

# Rows from the bottom up: the level shifter around channel A, the buffer
# around channel B, the select inverter and select load around channel C.
# Each row lists its devices with the space (um) between diffusions before
# each, the channel its gates face and the rail its columns reach.
#   row   devices                        gates   rail      channel
set rows {
    A     {MLN1 0.0 MLN2 0.7}            top     VSS       A
    PA    {MLP1 0.0 MLP2 0.6}            bottom  FSOURCE   A
    PB    {MB1P 0.0 MB2P 0.7}            top     FSOURCE   B
    B     {MB1N 0.0 MB2N 0.7 MH 0.7}     bottom  VSS       B
    C     {MIN 0.0 MCN 0.7}              top     VSS       C
    D     {MIP 0.0 MCP 0.7}              bottom  VDD       C
}

# Metal2 tracks of each channel, from the bottom up. SEL never runs beside
# SELB, and SELB never beside LSB or PGB: those edges would drive the thin
# oxide nodes past their rails (C's middle track stays empty).
set channel_tracks {
    A {SEL LSB LS SELB}
    B {LS PGB PG SELB}
    C {SEL none SELB}
}
set track_pitch 0.5

# Every row starts at this diffusion edge, right of the Metal3 jumpers that
# carry SEL, SELB, LS and PG between the channels. SEL and SELB lie at
# either end, and next to SELB only PG, which moves against it.
set row_left 2.36
set jumper_x {SEL 0.4 LS 0.905 PG 1.41 SELB 1.915}

# Cell width is the read row's column pitch, so every driver sits under its
# own column, and FN leaves the top edge where the row's FN pin enters.
set width    9.6
set fn_x     3.0

# Program NMOS, 20 fingers of 5 um turned on their side, so the fingers
# stack up the cell. mp_x is the centre of the diffusion across them.
set mp_w      5.0
set mp_l      0.6
set mp_nf     20
set mp_x      6.3

# FN spine on Metal2. FN carries program current only in its own bit's
# single program pulse, so the electromigration limits of the SG13G2
# Process Specification (section 2.15, 11 years at 105 C) do not bind it.
# The spine is 1 um wide, about 1 ohm in series with the 100 ohm fuse, and
# no wider, because every fF on FN adds unselected-cell current.
set fn_width  1.0

# ---------------------------------------------------------------------------
# Procedures
# ---------------------------------------------------------------------------

# shared drawing procedures and kit transistors
source [file join [file dirname [file normalize [info script]]] magic_draw.tcl]


# Vertical Metal1 and Metal3 runs, kept so that two of different nets on
# one layer never come closer than their pitch.
set runs {}
set clashes {}

# Every terminal of a track's net is recorded as an x on that channel's
# track, with the layer it arrives on, so that the track spans exactly its
# terminals.
proc reach {channel net x layer} {
    lappend ::reaches($channel,$net) [list $x $layer]
}

# ---------------------------------------------------------------------------
# Heights
# ---------------------------------------------------------------------------
# Each row sits 0.6 um from its rail, with the drain pads between, and
# 0.9 um (PMOS) or 0.75 um past its gate bars (NMOS) from its channel.

set rail_height 0.5
foreach {row names side rail channel} $rows {
    set row_names($row) {}
    foreach {name gap} $names {
        lappend row_names($row) $name
    }
}
proc tracks_of {channel} {
    return [dict get $::channel_tracks $channel]
}
proc place_tracks {channel y0} {
    set index 0
    foreach net [tracks_of $channel] {
        set ::y_track($channel,$net) [expr {$y0 + $index * $::track_pitch}]
        incr index
    }
    return [expr {$y0 + ($index - 1) * $::track_pitch}]
}

# level shifter: VSS rail, NMOS, channel A, PMOS, FSOURCE rail
set y_rail(R0) 0.0
set y_row(A)   [expr {$y_rail(R0) + $rail_height + 0.6}]
set top_a      [place_tracks A [expr {$y_row(A) + [max_width $row_names(A)] + 0.30 + 0.75}]]
set y_row(PA)  [expr {$top_a + 0.9}]
set y_rail(R1) [expr {$y_row(PA) + [max_width $row_names(PA)] + 0.7}]

# buffer and hold: PMOS above the FSOURCE rail, channel B, NMOS, VSS rail
set y_row(PB)  [expr {$y_rail(R1) + $rail_height + 0.6}]
set top_b      [place_tracks B [expr {$y_row(PB) + [max_width $row_names(PB)] + 0.30 + 0.75}]]
set y_row(B)   [expr {$top_b + 0.9}]
set y_rail(R2) [expr {$y_row(B) + [max_width $row_names(B)] + 0.7}]

# select inverter and load: NMOS, channel C, PMOS, VDD rail
set y_row(C)   [expr {$y_rail(R2) + $rail_height + 0.6}]
set top_c      [place_tracks C [expr {$y_row(C) + [max_width $row_names(C)] + 0.30 + 0.75}]]
set y_row(D)   [expr {$top_c + 0.9}]
set y_rail(R3) [expr {$y_row(D) + [max_width $row_names(D)] + 0.7}]

set fs_well_low  [expr {$y_row(PA) - 0.75}]
set fs_well_high [expr {$y_row(PB) + [max_width $row_names(PB)] + 0.75}]
set vdd_well_low  [expr {$y_row(D) - 0.75}]
set vdd_well_high [expr {$y_rail(R3) + $rail_height + 0.45}]

# program NMOS above the VDD well, its gate reached from below
set y_pg     [expr {$vdd_well_high + 0.6}]
set mp_pitch [expr {$mp_l + 0.38}]
set mp_half  [expr {$mp_nf * $mp_pitch / 2.0 + 0.15}]
set mp_y     [expr {$y_pg + 0.9 + $mp_half}]
set height   [expr {$mp_y + $mp_half + 1.0}]

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# The cells of the last run are removed first, or Magic would read them
# back in place of the cells drawn here.

file mkdir build/layout
cd build/layout
if {[file exists pgdrv_cells.txt]} {
    set handle [open pgdrv_cells.txt]
    foreach old [read $handle] {
        file delete $old.mag
    }
    close $handle
}
file delete sorfuse_pgdrv.gds

load sorfuse_pgdrv

foreach {row names side rail channel} $rows {
    set x $row_left
    set first 1
    set bottom $y_row($row)
    foreach {name gap} $names {
        set half [half_width $name]
        if {$first} {
            set x [expr {$x + $half}]
        } else {
            set x [expr {$x + $gap + $half}]
        }
        set first 0
        lassign $device($name) cell w l nf
        set wf [expr {$w / $nf}]
        set top [expr {$bottom + $wf}]
        set dev($name) [mos $name $x $bottom $side]

        # rail and pads lie on the far side of the diffusion from the gates
        if {$side eq "top"} {
            set rail_y [expr {$bottom - 0.6 - $rail_height / 2}]
            set pad [expr {$bottom - 0.25}]
            set stretch up
        } else {
            set rail_y [expr {$bottom + [max_width $row_names($row)] + 0.7 + $rail_height / 2}]
            set pad [expr {$top + 0.25}]
            set stretch down
        }
        set k 0
        foreach net $column_nets($name) {
            set cx [lindex [dict get $dev($name) cols] $k]
            if {$net eq $rail} {
                stripe_to $dev($name) $k $rail_y
            } else {
                set ty $y_track($channel,$net)
                stripe_to $dev($name) $k $pad
                via $cx $pad 1 3 $stretch
                vwire m3 $cx $pad $ty
                run m3 $cx $pad $ty $net
                reach $channel $net $cx m3
            }
            incr k
        }
        set gate $gate_net($name)
        set ty $y_track($channel,$gate)
        lassign [dict get $dev($name) bar] b1 b2
        if {$side eq "top"} {
            vwire m1 $x $b1 $ty 0.16
        } else {
            vwire m1 $x $b2 $ty 0.16
        }
        run m1 $x $b1 $ty $gate
        reach $channel $gate $x m2
        set x [expr {$x + $half}]
    }
    set row_end($row) $x
}

# ---------------------------------------------------------------------------
# Jumpers between channels
# ---------------------------------------------------------------------------

set jumper_channels {SEL {A C} SELB {A B C} LS {A B} PG {B}}
foreach {net x} $jumper_x {
    set ys {}
    foreach channel [dict get $jumper_channels $net] {
        lappend ys $y_track($channel,$net)
        reach $channel $net $x m3
    }
    if {$net eq "PG"} {
        lappend ys $y_pg
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    vwire m3 $x $y1 $y2
    run m3 $x $y1 $y2 $net
}
if {[llength $clashes]} {
    error "runs too close:\n[join $clashes \n]"
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------
# A gate meets its track through Via1, a drain, source or jumper through
# Via2. Pads of one net closer than a pad and a space leave a notch, so the
# gap between them is filled.

foreach key [array names reaches] {
    lassign [split $key ,] channel net
    set y $y_track($channel,$net)
    set xs {}
    foreach item $reaches($key) {
        lassign $item x layer
        lappend xs $x
        if {$layer eq "m2"} {
            via $x $y 1 2
        } else {
            via $x $y 2 3
        }
    }
    if {$channel eq "C" && $net eq "SEL"} {
        lappend xs 0
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    hwire m2 $y [expr {max(0, $x1 - 0.145)}] [expr {$x2 + 0.145}]
    set previous {}
    foreach item [lsort -real -index 0 $reaches($key)] {
        lassign $item x layer
        if {[llength $previous]} {
            lassign $previous x0 layer0
            if {$x - $x0 < 0.6} {
                rect m2 $x0 [expr {$y - 0.145}] $x [expr {$y + 0.145}]
                if {$layer eq "m3" && $layer0 eq "m3"} {
                    rect m3 $x0 [expr {$y - 0.145}] $x [expr {$y + 0.145}]
                }
                if {$layer eq "m2" && $layer0 eq "m2"} {
                    rect m1 $x0 [expr {$y - 0.145}] $x [expr {$y + 0.145}]
                }
            }
        }
        set previous $item
    }
}

# ---------------------------------------------------------------------------
# Rails and wells
# ---------------------------------------------------------------------------

foreach {rail tie contact} {R0 psd psc R1 nsd nsc R2 psd psc R3 nsd nsc} {
    set y $y_rail($rail)
    rect $tie 0.4 [expr {$y + 0.1}] [expr {$width - 0.4}] [expr {$y + 0.4}]
    rect $contact 0.47 [expr {$y + 0.17}] [expr {$width - 0.47}] [expr {$y + 0.33}]
    rect m1 0 $y $width [expr {$y + $rail_height}]
}
rect nwell 0 $fs_well_low $width $fs_well_high
rect nwell 0 $vdd_well_low $width $vdd_well_high

# ---------------------------------------------------------------------------
# Program NMOS
# ---------------------------------------------------------------------------
# Turned a quarter clockwise: the generator's gate contacts, on top, end up
# on the right, and contact column k lies at y = mp_y + 9.8 - 0.98 k. The
# even columns are sources on VSS, the odd ones drains on FN.

set mp_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w $mp_w l $mp_l nf $mp_nf \
    topc 1 botc 0 guard 0 viasrc 100 viadrn 100 viagate 0 conn_gates 1 doports 0]
set mp_use [getcell $mp_cell 90 child 0 0 parent [grid [expr {$mp_x + 0.095}]]um [grid $mp_y]um]
select cell $mp_use
lassign [box values] bx1 by1 bx2 by2
select clear
if {abs($by1 - ($mp_y - $mp_half)) > 0.3 || $bx2 < $mp_x + 2.7} {
    error "program NMOS turned the wrong way: $bx1 $by1 $bx2 $by2"
}

# stripe ends across the fingers, from the generator's Via1 and Metal2
set via_x1   [expr {$mp_x - 2.425}]
set via_x2   [expr {$mp_x + 2.425}]
set metal_x1 [expr {$mp_x - 2.47}]
set metal_x2 [expr {$mp_x + 2.47}]
set gate_x   [expr {$mp_x + 2.72}]
set mp_low   [expr {$mp_y - $mp_half}]
set mp_high  [expr {$mp_y + $mp_half}]

# Source stripes take Via2 to Via4 along their whole length, so that no
# metal up to Metal5 carries more than the current of a short piece of
# stripe. Each stripe holds twelve cuts a level, 4.8 mA against the 3 mA
# of two fingers at 30 mA (0.4 mA a cut in the SG13G2 Process
# Specification, section 2.15).
set fn_stripes {}
for {set k 0} {$k <= $mp_nf} {incr k} {
    set y [expr {$mp_y + ($mp_nf / 2) * $mp_pitch - $k * $mp_pitch}]
    if {$k % 2 == 0} {
        foreach level {2 3 4} {
            rect via$level $via_x1 [expr {$y - 0.1}] $via_x2 [expr {$y + 0.1}]
        }
        foreach level {3 4} {
            rect m$level $metal_x1 [expr {$y - 0.1}] $metal_x2 [expr {$y + 0.1}]
        }
    } else {
        rect m2 [expr {$fn_x + $fn_width / 2 - 0.05}] [expr {$y - 0.1}] [expr {$metal_x1 + 0.2}] [expr {$y + 0.1}]
        lappend fn_stripes $y
    }
}

# FN spine, narrowed at the top edge to the read row's FN pin
set fn_low  [expr {[tcl::mathfunc::min {*}$fn_stripes] - 0.1}]
set fn_neck [expr {$height - 0.6}]
rect m2 [expr {$fn_x - $fn_width / 2}] $fn_low [expr {$fn_x + $fn_width / 2}] $fn_neck
rect m2 [expr {$fn_x - 0.12}] [expr {$fn_neck - 0.1}] [expr {$fn_x + 0.12}] $height

# PG: the jumper turns along under the device and rises onto the gate row
set x_turn [dict get $jumper_x PG]
rect m3 [expr {$x_turn - 0.1}] [expr {$y_pg - 0.12}] $gate_x [expr {$y_pg + 0.12}]
rect m1 [expr {$gate_x - 0.08}] $y_pg [expr {$gate_x + 0.08}] [expr {$mp_low + 0.5}]
via $gate_x $y_pg 1 3

# substrate ties left of the spine, within 8 um of every finger
set tie_x1 0.5
set tie_x2 1.4
rect psd $tie_x1 $mp_low [expr {$tie_x2}] $mp_high
rect psc [expr {$tie_x1 + 0.07}] [expr {$mp_low + 0.07}] [expr {$tie_x2 - 0.07}] [expr {$mp_high - 0.07}]
rect m1 $tie_x1 $mp_low $tie_x2 $mp_high

# ---------------------------------------------------------------------------
# VSS and FSOURCE on TopMetal1
# ---------------------------------------------------------------------------
# The program current leaves through a Metal5 plate and a TopVia1 array
# into a TopMetal1 plate across the cell, which joins its neighbours into
# the VSS bus. At 15 mA/um and 1.4 mA a TopVia1 (SG13G2 Process
# Specification, section 2.15) 30 mA needs 2 um of TopMetal1 and 22 cuts;
# both are exceeded several times over.

set plate_low  [expr {$mp_low - 0.3}]
set plate_high [expr {$mp_high + 0.3}]
rect m5 0.4 $plate_low [expr {$width - 0.15}] $plate_high
rect m6 0 $plate_low $width $plate_high
rect via5 1.0 [expr {$plate_low + 0.6}] [expr {$width - 0.8}] [expr {$plate_high - 0.6}]
foreach y [list [expr {$mp_low + 1.0}] $mp_y [expr {$mp_high - 1.0}]] {
    via [expr {($tie_x1 + $tie_x2) / 2}] $y 1 5
}

# VSS strap on Metal4 at the right edge, from the bottom rail to the plate
set strap_x [expr {$width - 0.35}]
vwire m4 $strap_x [expr {$y_rail(R0) + 0.25}] [expr {$mp_low + 1.0}] 0.3
foreach rail {R0 R2} {
    via $strap_x [expr {$y_rail($rail) + 0.25}] 1 4
}
via $strap_x [expr {$mp_low + 1.0}] 4 5

# FSOURCE bus on TopMetal1 over the level shifter, 2.5 um high, and the
# stack down to the FSOURCE rail
set fs_x [expr {$width - 1.0}]
set fs_y [expr {$y_rail(R1) + 0.25}]
via $fs_x $fs_y 1 5
rect m5 [expr {$fs_x - 0.8}] [expr {$fs_y - 0.8}] [expr {$fs_x + 0.8}] [expr {$fs_y + 0.8}]
rect via5 [expr {$fs_x - 0.5}] [expr {$fs_y - 0.5}] [expr {$fs_x + 0.5}] [expr {$fs_y + 0.5}]
rect m6 0 [expr {$fs_y - 1.25}] $width [expr {$fs_y + 1.25}]

# ---------------------------------------------------------------------------
# Pins, in the order of the subcircuit
# ---------------------------------------------------------------------------

set y $y_track(C,SEL)
pin SEL m2 0 [expr {$y - 0.12}] 0.4 [expr {$y + 0.12}]
pin FN m2 [expr {$fn_x - 0.12}] [expr {$height - 0.3}] [expr {$fn_x + 0.12}] $height
pin FSOURCE m6 0 [expr {$fs_y - 1.25}] 1.64 [expr {$fs_y + 1.25}]
pin VDD m1 0 $y_rail(R3) 0.4 [expr {$y_rail(R3) + $rail_height}]
pin VSS m6 0 $plate_low 1.64 [expr {$plate_low + 2.0}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts [format "pgdrv: width %.2f um, height %.2f um" $width $height]
set written {sorfuse_pgdrv}
foreach key [array names made] {
    lappend written $made($key)
}
lappend written $mp_cell
set handle [open pgdrv_cells.txt w]
puts $handle $written
close $handle
writeall force {*}$written
gds write sorfuse_pgdrv.gds
quit -noprompt

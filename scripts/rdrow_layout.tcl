# ---------------------------------------------------------------------------
# rdrow_layout.tcl    read row layout, drawn in Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
# Total width and length (um) and fingers, as in the schematics. Every
# height in the row follows from these, so a width can change here alone.

#   name    kind       w      l      nf
set device_table {
    MR      hv_nmos   27.0   0.6    4
    MPC     lv_nmos    4.0   0.13   2
    MLN     lv_pmos   10.0   1.0    4
    MLM     lv_pmos   10.0   1.0    4
    MSN     lv_pmos    4.0   0.13   4
    MSM     lv_pmos    4.0   0.13   4
    MPI     lv_pmos    0.3   0.13   1
    MPE     lv_pmos    4.0   0.13   1
    MNI     lv_nmos    4.0   0.13   1
    MNE     lv_nmos    4.0   0.13   1
    MTN     lv_nmos    0.5   0.13   1
    MTP     lv_pmos    0.5   0.13   1
    MIP     lv_pmos    0.5   0.13   1
    MIN     lv_nmos    0.5   0.13   1
    MFP1    lv_pmos    0.3   0.13   1
    MFP2    lv_pmos    0.3   0.13   1
    MFN1    lv_nmos    0.3   0.13   1
    MFN2    lv_nmos    0.3   0.13   1
    MOP     lv_pmos    2.0   0.13   1
    MON     lv_nmos    1.0   0.13   1
    MSR     lv_nmos    1.0   0.13   1
    MCR     lv_nmos    0.3   0.13   1
    MCNP    lv_pmos    6.0   0.13   1
    MCNN    lv_nmos    2.0   0.13   1
    MCN     lv_pmos    2.5   1.0    1
    MCMP    lv_pmos    1.0   0.13   1
    MCMN    lv_nmos    0.5   0.13   1
    MCM     lv_pmos    8.0   1.0    2
    MRL     lv_pmos    2.5   1.0    1
    MRS     lv_pmos    1.0   0.13   1
    MRR     hv_nmos    6.75  0.6    1
    MSIP    lv_pmos    0.3   0.13   1
    MSEP    lv_pmos    4.0   0.13   1
    MSIN    lv_nmos    4.0   0.13   1
    MSEN    lv_nmos    4.0   0.13   1
    MEP     lv_pmos    2.0   0.13   1
    MEN     lv_nmos    1.0   0.13   1
}
foreach {name kind w l nf} $device_table {
    set device($name) [list sg13_$kind $w $l $nf]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Slots left to right at one pitch: dummy end, columns 0 to 3, replica,
# columns 4 to 7, row end, dummy end. Every load unit (normal, margin stack,
# replica finger, dummy) is drawn unflipped with its gate contacts on top.
# Dummy load units fill the load stack of both dummy ends, the row end and
# the replica, so that the outer columns and the two columns beside the
# replica see the same neighbours as the inner ones. VBIAS, RWL, PRE, SAEN,
# SAENB, LDNB and LDMB are Metal2 lines along the whole row, and every
# column taps them at the same places.

set pitch    9.6
set slots    {dummy col0 col1 col2 col3 replica col4 col5 col6 col7 end dummy}
set width    [expr {[llength $slots] * $pitch}]

# gate x of the sense row, nine places at the lv device pitch
set place_pitch 1.02
for {set k 0} {$k < 9} {incr k} {
    set gx($k) [expr {0.5 + $k * $place_pitch}]
}

# x of the read NMOS, the precharge and the load stack
set x_read     3.0
set x_pre      6.9
set x_load     3.36
set x_switch   1.8
set x_capn     4.6
set x_capm     7.3

# Metal3 spines and links in a column
set x_dout     [expr {$gx(0) - 0.255}]
set x_bl       $gx(2)
set x_so       [expr {$gx(2) + 0.51}]
set x_x        [expr {$gx(3) + 0.51}]
set x_xb       [expr {$gx(6) + 0.255}]
set x_ldn      [expr {$gx(7) + 0.255}]
set x_ldm      [expr {$gx(8) + 0.255}]
set x_xn       1.29
set x_vdd      6.6
set x_stack    7.1

# ---------------------------------------------------------------------------
# Procedures
# ---------------------------------------------------------------------------

# shared drawing procedures and kit transistors
source [file join [file dirname [file normalize [info script]]] magic_draw.tcl]


proc finger {name} {
    lassign $::device($name) cell w l nf
    return [expr {$w / $nf}]
}






# The row's own mos replaces the shared one: it places one kit transistor
# with its diffusion starting at $bottom and its gate contacts on $side (top
# or bottom), and returns its terminal geometry: contact columns, stripe
# span, gate bar and the edges of its diffusion.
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
    set key "$cell $wf $l $nf $contacts"
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sg13g2::$cell w $wf l $l nf $nf \
            {*}$contacts guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0]
    }
    set use [getcell $::made($key) child 0 0 parent [grid $x]um [grid $origin]um]

    # The generator's own offsets are checked against the drawn cell.
    set step [expr {$l + 0.38}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$x + ($k - $nf / 2.0) * $step}]
    }
    select cell $use
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set margin [expr {[string match *pmos $cell] ? 0.31 : 0.0}]
    set left [expr {[lindex $cols 0] - 0.15 - $margin}]
    if {$side eq "top"} {
        set low [expr {$bottom - max(0.18, $margin)}]
    } else {
        set low [expr {$bottom - 0.37}]
    }
    if {abs($bx1 - $left) > 0.003 || abs($by1 - $low) > 0.003} {
        error "$name: cell corner at $bx1 $by1, expected $left $low"
    }
    return [dict create cols $cols y1 [expr {$bottom + 0.07}] \
        y2 [expr {$bottom + $wf - 0.07}] bar $bar \
        bottom $bottom top [expr {$bottom + $wf}] x $x]
}


# joins the last column of $left to the first of $right over y1..y2
proc plate {left right y1 y2} {
    set xa [lindex [dict get $left cols] end]
    set xb [lindex [dict get $right cols] 0]
    rect m1 [expr {$xa - 0.13}] $y1 [expr {$xb + 0.13}] $y2
}

# gate bar pad facing away from the diffusion, with a via up to metal $to
proc gate_pad {dev x {to 2} {stretch up}} {
    lassign [dict get $dev bar] b1 b2
    if {$b1 > [dict get $dev top]} {
        rect m1 [expr {$x - 0.145}] $b1 [expr {$x + 0.145}] [expr {$b1 + 0.29}]
        via $x [expr {$b1 + 0.145}] 1 $to $stretch
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$b2 - 0.29}] [expr {$x + 0.145}] $b2
        via $x [expr {$b2 - 0.145}] 1 $to $stretch
    }
}

# Metal1 from the gate bar to a Metal2 line at $y, with its via
proc gate_stub {dev x y} {
    lassign [dict get $dev bar] b1 b2
    vwire m1 $x [expr {min($b1, $y)}] [expr {max($b2, $y)}] 0.16
    via $x $y 1 2
}

# Metal2 strap over the given columns at $y, stretched to reach $reach
proc strap {dev columns y {reach {}}} {
    set xs {}
    foreach k $columns {
        set x [lindex [dict get $dev cols] $k]
        lappend xs $x
        via $x $y 1 2
    }
    if {$reach ne ""} {
        lappend xs $reach
    }
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] 0.29
}


proc max_finger {names} {
    set most 0.0
    foreach name $names {
        set most [expr {max($most, [finger $name])}]
    }
    return $most
}

# ---------------------------------------------------------------------------
# Heights
# ---------------------------------------------------------------------------
# A rail is placed by its bottom edge. A line that serves a row of gate bars
# runs 0.285 um beyond their diffusion, where the gate pads put their vias.

set rail_height 0.5

# read NMOS and precharge
set y_vss0    0.30
set y_read    1.60
set read_top  [expr {$y_read + [finger MR]}]
set y_rwl     [expr {$read_top + 0.285}]
set pre_top   [expr {$read_top - 0.55}]
set y_pre     [expr {$pre_top + 0.285}]
set y_blstrap [expr {$pre_top - 0.6}]
set y_fn      [expr {$y_read + 0.4}]

# sense row: NMOS gates on top, PMOS gates below, lines between
set y_vss1    [expr {$read_top + 1.0}]
set sense_n   {MON MNI MNE MTN MFN2 MFN1 MIN MCNN MCMN MSIN MSEN MEN}
set sense_p   {MOP MPI MPE MTP MFP2 MFP1 MIP MCNP MCMP MSIP MSEP MEP}
set n_top     [expr {$y_vss1 + $rail_height + 0.4 + [max_finger $sense_n]}]
set y_shield1 [expr {$n_top + 0.76}]
set y_saen_lo [expr {$n_top + 1.26}]
set y_saenb   [expr {$n_top + 1.76}]
set y_saen_hi [expr {$n_top + 2.26}]
set y_shield2 [expr {$n_top + 2.76}]
set y_ldnb    [expr {$n_top + 3.26}]
set y_ldmb    [expr {$n_top + 3.76}]
set y_saed    [expr {$n_top + 2.01}]
set p_bottom  [expr {$n_top + 4.52}]
set y_npad    [expr {$n_top + 0.285}]
set y_ppad    [expr {$p_bottom - 0.285}]
set y_vdd1    [expr {$p_bottom + [max_finger $sense_p] + 0.45}]
set y_well    [expr {$n_top + 2.0}]

# cancel capacitors and normal switch
set y_cap     [expr {$y_vdd1 + $rail_height + 0.6}]
set cap_top   [expr {$y_cap + [max_finger {MCN MCM MSN}]}]
set y_ldnb2   [expr {$y_cap + [finger MSN] + 0.285}]
set y_vbias_c [expr {$cap_top + 0.285}]

# load stack and margin switch
set load_pitch [expr {[finger MLN] + 0.9}]
set y_load0   [expr {$cap_top + 0.8}]
for {set k 0} {$k < 4} {incr k} {
    set y_load($k)  [expr {$y_load0 + $k * $load_pitch}]
    set y_vbias($k) [expr {$y_load($k) + [finger MLN] + 0.285}]
}
set y_msm     [expr {$y_load0 + 4 * $load_pitch}]
set y_ldmb2   [expr {$y_msm + [finger MSM] + 0.285}]
set y_vdd2    [expr {$y_msm + [finger MSM] + 0.7}]
set height    [expr {$y_vdd2 + $rail_height + 0.3}]

# ---------------------------------------------------------------------------
# Shared pieces
# ---------------------------------------------------------------------------

# sense row pieces used by the columns, the replica and the row end
proc sense_n {name k} {
    return [mos $name $::gx($k) [expr {$::n_top - [finger $name]}] top]
}
proc sense_p {name k} {
    return [mos $name $::gx($k) $::p_bottom bottom]
}

# Metal1 link between the NMOS and PMOS gate bars of place k
proc gate_link {n p} {
    vwire m1 [dict get $n x] [lindex [dict get $n bar] 0] [lindex [dict get $p bar] 1] 0.16
}

# drain of a CN reset at place 3 up its contact column, then on Metal2 to
# the stripe of places 1 and 2 (CN in a column, SCN in the replica)
proc cn_reach {dev} {
    set x    [lindex [dict get $dev cols] 0]
    set low  [expr {[dict get $dev bottom] + 0.05}]
    set y    [expr {[dict get $dev bottom] + 0.45}]
    rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$y + 0.145}]
    via $x $y 1 2
    hwire m2 $y [expr {$::gx(1) + 0.51}] $x 0.26
    via [expr {$::gx(1) + 0.51}] $y 1 2
}

# Metal3 link between an NMOS and a PMOS stripe, landing at x
proc cross_link {x} {
    set y1 [expr {$::n_top - 0.25}]
    set y2 [expr {$::p_bottom + 0.25}]
    via $x $y1 1 3 down
    via $x $y2 1 3 up
    vwire m3 $x $y1 $y2
}

# Dummy load unit: gate, source, drain and well on VDD. Its columns are
# joined below the diffusion and its gate bar to the first column.
proc dummy_load {k} {
    set unit [mos MLM $::x_load $::y_load($k) top]
    set cols [dict get $unit cols]
    set bottom [dict get $unit bottom]
    foreach x $cols {
        rect m1 [expr {$x - 0.13}] [expr {$bottom - 0.26}] [expr {$x + 0.13}] [dict get $unit y1]
    }
    rect m1 [expr {[lindex $cols 0] - 0.13}] [expr {$bottom - 0.26}] \
        [expr {[lindex $cols end] + 0.13}] [expr {$bottom - 0.1}]
    rect m1 [expr {[lindex $cols 0] - 0.13}] [dict get $unit y2] \
        [expr {[lindex $cols 0] + 0.13}] [lindex [dict get $unit bar] 1]
    strap $unit {4} [expr {$bottom + 0.5}] $::x_vdd
    via $::x_vdd [expr {$bottom + 0.5}] 2 3
}

# VDD link from the middle rail up to y
proc vdd_link {y} {
    set rail [expr {$::y_vdd1 + $::rail_height / 2}]
    via $::x_vdd $rail 1 3
    vwire m3 $::x_vdd $rail $y
}

# ---------------------------------------------------------------------------
# Column
# ---------------------------------------------------------------------------

# Old cells are removed first, or Magic would read them back in place of
# the cells drawn here.
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.gds] {
    file delete $old
}

load rdrow_column

# read NMOS: FN on the even columns, BL on the odd ones
set mr [mos MR $x_read $y_read top]
strap $mr {0 2 4} $y_fn
vwire m2 $x_read 0 $y_fn 0.24
strap $mr {1 3} $y_blstrap $x_pre
foreach x [list [expr {$x_read - 1.47}] $x_read [expr {$x_read + 1.47}]] {
    gate_pad $mr $x
}

# precharge: BL in the middle, VSS on both sides down to the bottom rail
set mpc [mos MPC $x_pre [expr {$pre_top - [finger MPC]}] top]
strap $mpc {1} $y_blstrap
stripe_to $mpc 0 [expr {$y_vss0 + 0.25}]
stripe_to $mpc 2 [expr {$y_vss0 + 0.25}]
gate_pad $mpc $x_pre

# BL rises past the sense row at place 1, away from the SO stripes, and
# steps over to its spine above the row, since a BL edge on a floating SO
# is what kicked it below VSS.
set x_blin $gx(1)
set y_jog  [expr {$y_vdd1 + $rail_height + 0.3}]
hwire m2 $y_blstrap $x_blin [lindex [dict get $mr cols] 1] 0.29
via $x_blin $y_blstrap 2 3
vwire m3 $x_blin $y_blstrap $y_jog
via $x_blin $y_jog 2 3
hwire m2 $y_jog $x_blin $x_bl 0.29
via $x_bl $y_jog 2 3

# sense row, place by place
set n_names {MON MNI MNE MTN MFN2 MFN1 MIN MCNN MCMN}
set p_names {MOP MPI MPE MTP MFP2 MFP1 MIP MCNP MCMP}
for {set k 0} {$k < 9} {incr k} {
    set n($k) [sense_n [lindex $n_names $k] $k]
    set p($k) [sense_p [lindex $p_names $k] $k]
}

# shared stripes: VSS and VDD at places 0|1 and 5|6 reach the rails. The
# cancel inverters of places 7 and 8 each take their rails on the left, so
# that XB at place 6 faces a rail and not LDN, whose edge is fast.
set n_rail [expr {$y_vss1 + 0.25}]
set p_rail [expr {$y_vdd1 + 0.25}]
foreach k {7 8} {
    stripe_to $n($k) 0 $n_rail
    stripe_to $p($k) 0 $p_rail
}
foreach k {0 1 2 3 4 5} {
    set low  [expr {min([dict get $n($k) y1], [dict get $n([expr {$k + 1}]) y1])}]
    set high [expr {max([dict get $p($k) y2], [dict get $p([expr {$k + 1}]) y2])}]
    if {$k in {0 5}} {
        set low  $n_rail
        set high $p_rail
    }
    # The SO plate spans only MTN's height, so that the CN reset below it
    # can reach CN on Metal2 without crossing SO on Metal1. MNE's own
    # contact column carries SO down to the SO reset.
    if {$k == 2} {
        set low [dict get $n(3) y1]
    }
    plate $n($k) $n([expr {$k + 1}]) $low [expr {$n_top - 0.07}]
    plate $p($k) $p([expr {$k + 1}]) [expr {$p_bottom + 0.07}] $high
}

# Gates of one place on one net are linked straight across the lines. The
# enable gates reach their lines by stubs. An NMOS gate on SAEN uses the
# lower SAEN line and a PMOS gate on SAEN the upper one, so that the two
# stubs of place 4 do not meet.
foreach k {0 1 5 6 7 8} {
    gate_link $n($k) $p($k)
}
via $gx(7) $y_ldnb 1 2
via $gx(8) $y_ldmb 1 2
gate_stub $n(2) $gx(2) $y_saen_lo
gate_stub $n(3) $gx(3) $y_saen_lo
gate_stub $n(4) $gx(4) $y_saenb
gate_stub $p(2) $gx(2) $y_saenb
gate_stub $p(3) $gx(3) $y_saenb
gate_stub $p(4) $gx(4) $y_saen_hi

# SO reset at place 4, below the small devices, gate bar down: its drain
# runs left on Metal1 into the SO plate, its source right into the VSS
# plate of places 5 and 6, and SAENB comes down on Metal3 from its line.
set msr [mos MSR $gx(4) [expr {$y_vss1 + 1.2}] bottom]
set r_low  [expr {[dict get $msr bottom] + 0.05}]
set r_high [expr {[dict get $msr bottom] + 0.25}]
rect m1 [expr {$gx(2) + 0.125}] $r_low [expr {[lindex [dict get $msr cols] 0] + 0.13}] $r_high
rect m1 [expr {[lindex [dict get $msr cols] 1] - 0.13}] $r_low [expr {$gx(5) + 0.3}] $r_high
gate_pad $msr $gx(4) 3
lassign [dict get $msr bar] b1 b2
via $gx(4) $y_saenb 2 3
vwire m3 $gx(4) [expr {$b2 - 0.145}] $y_saenb

# CN reset at place 3 above the SO reset, gate bar down: its drain reaches
# the CN stripe of places 1 and 2 on Metal2, its source runs right into the
# VSS plate of places 5 and 6, and SAENB comes down on Metal3.
set mcr [mos MCR $gx(3) [expr {$y_vss1 + 2.9}] bottom]
set c_low  [expr {[dict get $mcr bottom] + 0.05}]
set c_high [expr {[dict get $mcr bottom] + 0.25}]
rect m1 [expr {[lindex [dict get $mcr cols] 1] - 0.13}] $c_low [expr {$gx(5) + 0.3}] $c_high
cn_reach $mcr
gate_pad $mcr $gx(3) 3 down
lassign [dict get $mcr bar] b1 b2
via $gx(3) $y_saenb 2 3
vwire m3 $gx(3) [expr {$b2 - 0.145}] $y_saenb

# X bus beside the NMOS gate bars, XB bus beside the PMOS ones
gate_pad $n(0) $gx(0)
gate_pad $n(6) $gx(6)
hwire m2 $y_npad $gx(0) $gx(6)
gate_pad $p(5) $gx(5)
hwire m2 $y_ppad $gx(5) $x_xb

gate_pad $p(1) $gx(1) 3

# stripes across the lines: DOUT, SO, X, XB, LDN, LDM
foreach x [list $x_dout $x_so $x_x $x_xb $x_ldn $x_ldm] {
    cross_link $x
}
via $x_x $y_npad 2 3
via $x_xb $y_ppad 2 3

# DOUT up to the top edge, LDN and LDM up to their capacitors
vwire m3 $x_dout [expr {$p_bottom + 0.25}] $height
vwire m3 $x_ldn [expr {$p_bottom + 0.25}] [expr {$y_cap + 0.22}]
vwire m3 $x_ldm [expr {$p_bottom + 0.25}] [expr {$y_cap + [finger MCM] - 0.3}]

# normal switch: BL on the even columns, XN on the odd ones
set msn [mos MSN $x_switch $y_cap top]
strap $msn {0 2 4} [expr {$y_cap + 0.22}] $x_bl
strap $msn {1 3} [expr {$y_cap + [finger MSN] - 0.22}] $x_xn
via $x_bl [expr {$y_cap + 0.22}] 2 3
via $x_xn [expr {$y_cap + [finger MSN] - 0.22}] 2 3
foreach k {1 3} {
    gate_pad $msn [lindex [dict get $msn cols] $k]
}
vwire m3 $x_bl $y_jog [expr {$y_msm + [finger MSM] - 0.22}]

# cancel capacitors on VBIAS: LDN and LDM on every column
set mcn [mos MCN $x_capn $y_cap top]
set mcm [mos MCM $x_capm $y_cap top]
strap $mcn {0 1} [expr {$y_cap + 0.22}] $x_ldn
via $x_ldn [expr {$y_cap + 0.22}] 2 3
strap $mcm {0 1 2} [expr {$y_cap + [finger MCM] - 0.3}] $x_ldm
via $x_ldm [expr {$y_cap + [finger MCM] - 0.3}] 2 3
gate_stub $mcn $x_capn $y_vbias_c
gate_pad $mcm $x_capm

# load stack: MLN, then the margin stack MLM1 to MLM3
set unit(0) [mos MLN $x_load $y_load(0) top]
for {set k 1} {$k < 4} {incr k} {
    set unit($k) [mos MLM $x_load $y_load($k) top]
}
for {set k 0} {$k < 4} {incr k} {
    foreach x {1.29 3.36 5.43} {
        gate_pad $unit($k) $x
    }
}
set low  [expr {$y_load(0) + 0.5}]
set high [expr {$y_load(0) + [finger MLN] - 0.5}]
strap $unit(0) {0 2 4} $low
strap $unit(0) {1 3} $high $x_vdd
via $x_xn $low 2 3
vwire m3 $x_xn [expr {$y_cap + [finger MSN] - 0.22}] $low
via $x_vdd $high 2 3
strap $unit(1) {1 3} [expr {$y_load(1) + 0.5}] $x_vdd
via $x_vdd [expr {$y_load(1) + 0.5}] 2 3
vdd_link [expr {$y_load(1) + 0.5}]
strap $unit(1) {0 2 4} [expr {$y_load(1) + [finger MLM] - 0.5}] $x_stack
strap $unit(2) {1 3} [expr {$y_load(2) + 0.5}] $x_stack
strap $unit(2) {0 2 4} [expr {$y_load(2) + [finger MLM] - 0.5}] $x_stack
strap $unit(3) {1 3} [expr {$y_load(3) + 0.5}] $x_stack
strap $unit(3) {0 2 4} [expr {$y_load(3) + [finger MLM] - 0.5}] $x_stack

# margin switch: XM on the odd columns, BL on the even ones
set msm [mos MSM $x_switch $y_msm top]
strap $msm {1 3} [expr {$y_msm + 0.22}] $x_stack
strap $msm {0 2 4} [expr {$y_msm + [finger MSM] - 0.22}] $x_bl
via $x_bl [expr {$y_msm + [finger MSM] - 0.22}] 2 3
foreach k {1 3} {
    gate_pad $msm [lindex [dict get $msm cols] $k]
}

# XM1, XM2 and XM links up the stack
foreach {from to} [list \
        [expr {$y_load(1) + [finger MLM] - 0.5}] [expr {$y_load(2) + 0.5}] \
        [expr {$y_load(2) + [finger MLM] - 0.5}] [expr {$y_load(3) + 0.5}] \
        [expr {$y_load(3) + [finger MLM] - 0.5}] [expr {$y_msm + 0.22}]] {
    via $x_stack $from 2 3
    via $x_stack $to 2 3
    vwire m3 $x_stack $from $to
}

# ---------------------------------------------------------------------------
# Replica
# ---------------------------------------------------------------------------
# One finger of each column device, at the places of the column's own.

load rdrow_replica

# read NMOS finger: RFN down to the bottom edge, ENH out under the lines
set mrr [mos MRR $x_read $y_read top]
set rfn_x [lindex [dict get $mrr cols] 0]
via $rfn_x $y_fn 1 2
vwire m2 $rfn_x 0 $y_fn 0.24
strap $mrr {1} $y_blstrap $x_bl
via $x_bl $y_blstrap 2 3
set x_enh 4.8
lassign [dict get $mrr bar] b1 b2
rect m1 [lindex [dict get $mrr cols] 1] $b1 [expr {$x_enh + 0.08}] $b2
vwire m1 $x_enh $y_blstrap $b2 0.16
via $x_enh $y_blstrap 1 3
vwire m3 $x_enh $y_blstrap $y_npad
via $x_enh $y_npad 2 3

# sense inverter at places 1 and 2, enables next to RSO as in the column
set rn(1) [sense_n MSIN 1]
set rn(2) [sense_n MSEN 2]
set rp(1) [sense_p MSIP 1]
set rp(2) [sense_p MSEP 2]
stripe_to $rn(1) 0 [expr {$y_vss1 + 0.25}]
stripe_to $rp(1) 0 [expr {$y_vdd1 + 0.25}]
plate $rn(1) $rn(2) [expr {min([dict get $rn(1) y1], [dict get $rn(2) y1])}] [expr {$n_top - 0.07}]
plate $rp(1) $rp(2) [expr {$p_bottom + 0.07}] [expr {max([dict get $rp(1) y2], [dict get $rp(2) y2])}]
gate_link $rn(1) $rp(1)
gate_pad $rn(1) $gx(1) 3 down
hwire m3 $y_npad $gx(1) $gx(2)
vwire m3 $x_bl $y_blstrap [expr {$y_cap + 0.22}]

# off copy of the column's SO reset, gate and source on VSS
set rsr [mos MSR $gx(4) [expr {$y_vss1 + 1.2}] bottom]
rect m1 [expr {$gx(2) + 0.125}] [expr {[dict get $rsr bottom] + 0.05}] \
    [expr {[lindex [dict get $rsr cols] 0] + 0.13}] [expr {[dict get $rsr bottom] + 0.25}]
stripe_to $rsr 1 [expr {$y_vss1 + 0.25}]
lassign [dict get $rsr bar] b1 b2
rect m1 [expr {$gx(4) - 0.145}] [expr {$y_vss1 + 0.25}] [expr {$gx(4) + 0.145}] $b2

# off copy of the column's CN reset on SCN, gate and source on VSS
set rcr [mos MCR $gx(3) [expr {$y_vss1 + 2.9}] bottom]
set c_low  [expr {[dict get $rcr bottom] + 0.05}]
set c_high [expr {[dict get $rcr bottom] + 0.25}]
lassign [dict get $rcr bar] b1 b2
rect m1 [expr {[lindex [dict get $rcr cols] 1] - 0.13}] $c_low [expr {$gx(5) + 0.13}] $c_high
rect m1 [expr {$gx(3) - 0.145}] [expr {$b2 - 0.29}] [expr {$gx(5) + 0.13}] $b2
rect m1 [expr {$gx(5) - 0.13}] [expr {$y_vss1 + 0.25}] [expr {$gx(5) + 0.13}] $c_high
cn_reach $rcr

# RSO: the last stripes, led right to the column's SO place
rect m1 [expr {$gx(2) + 0.125}] [expr {$n_top - 0.395}] [expr {$x_so + 0.145}] [expr {$n_top - 0.105}]
rect m1 [expr {$gx(2) + 0.125}] [expr {$p_bottom + 0.105}] [expr {$x_so + 0.145}] [expr {$p_bottom + 0.395}]
cross_link $x_so

# ENH to the NMOS enable gate, ENB from the PMOS enable gate
gate_pad $rn(2) $gx(2)
hwire m2 $y_npad $gx(2) $x_enh
gate_pad $rp(2) $gx(2)
hwire m2 $y_ppad $x_dout $gx(2)
via $x_dout $y_ppad 2 3
set y_enb [expr {$y_cap + 0.5}]
vwire m3 $x_dout $y_ppad $y_enb

# switch finger: RBL left, RXN right, gate ENB led out to the left
set mrs [mos MRS $x_switch $y_cap top]
strap $mrs {0} [expr {$y_cap + 0.22}] $x_bl
via $x_bl [expr {$y_cap + 0.22}] 2 3
strap $mrs {1} [expr {$y_cap + [finger MRS] - 0.22}] $x_xn
via $x_xn [expr {$y_cap + [finger MRS] - 0.22}] 2 3
lassign [dict get $mrs bar] b1 b2
rect m1 [expr {$x_dout - 0.08}] $b1 [lindex [dict get $mrs cols] 0] $b2
vwire m1 $x_dout $y_enb $b2 0.16
via $x_dout $y_enb 1 3

# load finger: RXN left, VDD right, gate VFB led out to the left
set mrl [mos MRL $x_load $y_load(0) top]
set low  [expr {$y_load(0) + 0.5}]
set high [expr {$y_load(0) + [finger MRL] - 0.5}]
strap $mrl {0} $low $x_xn
via $x_xn $low 2 3
vwire m3 $x_xn [expr {$y_cap + [finger MRS] - 0.22}] $low
strap $mrl {1} $high $x_vdd
via $x_vdd $high 2 3
set x_vfb 0.9
set y_vfb [expr {$y_load(0) + 1.3}]
lassign [dict get $mrl bar] b1 b2
rect m1 [expr {$x_vfb - 0.08}] $b1 [lindex [dict get $mrl cols] 0] $b2
vwire m1 $x_vfb $y_vfb $b2 0.16
via $x_vfb $y_vfb 1 3

for {set k 1} {$k < 4} {incr k} {
    dummy_load $k
}
vdd_link [expr {$y_load(3) + 0.5}]

# ---------------------------------------------------------------------------
# Row end and dummy end
# ---------------------------------------------------------------------------

load rdrow_end

# SAEN return inverter at place 1, SAED across the lines
set en [sense_n MEN 1]
set ep [sense_p MEP 1]
stripe_to $en 1 [expr {$y_vss1 + 0.25}]
stripe_to $ep 1 [expr {$y_vdd1 + 0.25}]
gate_stub $en $gx(1) $y_saen_lo
gate_stub $ep $gx(1) $y_saen_hi
set x_saed [lindex [dict get $en cols] 0]
cross_link $x_saed
via $x_saed $y_saed 3 4

for {set k 0} {$k < 4} {incr k} {
    dummy_load $k
}
vdd_link [expr {$y_load(3) + 0.5}]

load rdrow_dummy
for {set k 0} {$k < 4} {incr k} {
    dummy_load $k
}
vdd_link [expr {$y_load(3) + 0.5}]

# ---------------------------------------------------------------------------
# Row
# ---------------------------------------------------------------------------

load sorfuse_rdrow

set cells {dummy rdrow_dummy end rdrow_end replica rdrow_replica}
set index 0
foreach slot $slots {
    set x0 [expr {$index * $pitch}]
    set slot_x($slot) $x0
    if {[string match col* $slot]} {
        getcell rdrow_column child 0 0 parent [grid $x0]um 0um
    } else {
        getcell [dict get $cells $slot] child 0 0 parent [grid $x0]um 0um
    }
    incr index
}

# N-well from the sense row up, tie strips and rails along the row
rect nwell 0 $y_well $width $height
foreach {y tie contact} [list $y_vss0 psd psc $y_vss1 psd psc \
        $y_vdd1 nsd nsc $y_vdd2 nsd nsc] {
    rect $tie 0.4 [expr {$y + 0.1}] [expr {$width - 0.4}] [expr {$y + 0.4}]
    rect $contact 0.47 [expr {$y + 0.17}] [expr {$width - 0.47}] [expr {$y + 0.33}]
    rect m1 0 $y $width [expr {$y + $rail_height}]
}

# shared lines along the row: two SAEN lines, two of LDNB and LDMB, five of VBIAS
set vbias_lines [list $y_vbias_c $y_vbias(0) $y_vbias(1) $y_vbias(2) $y_vbias(3)]
foreach y [list $y_rwl $y_pre $y_saen_lo $y_saenb $y_saen_hi $y_ldnb $y_ldmb \
        $y_ldnb2 $y_ldmb2 {*}$vbias_lines] {
    hwire m2 $y 0 $width
}

# VSS shields keep the SAEN edges off the X bus below and the load switch
# lines above. Without them SAEN coupled 1.5 fF into each X and 21 fF into
# LDNB, which passed VSS by 60 mV when SAEN fell.
foreach y [list $y_shield1 $y_shield2] {
    hwire m2 $y 0 $width
}

# Rail and line joins at both ends. The SAEN, LDNB, LDMB and VBIAS lines
# are joined at the left end only, where their pins are.
foreach x0 [list 0 [expr {$width - $pitch}]] {
    set x [expr {$x0 + 0.5}]
    via $x [expr {$y_vss0 + 0.25}] 1 3
    via $x [expr {$y_vss1 + 0.25}] 1 3
    via $x $y_shield1 2 3
    via $x $y_shield2 2 3
    vwire m3 $x [expr {$y_vss0 + 0.25}] $y_shield2
    set x [expr {$x0 + 1.0}]
    via $x [expr {$y_vdd1 + 0.25}] 1 3
    via $x [expr {$y_vdd2 + 0.25}] 1 3
    vwire m3 $x [expr {$y_vdd1 + 0.25}] [expr {$y_vdd2 + 0.25}]
}
foreach {x ys} [list 1.5 [list $y_saen_lo $y_saen_hi] 2.0 [list $y_ldnb $y_ldnb2] \
        2.5 [list $y_ldmb $y_ldmb2] 3.0 $vbias_lines] {
    foreach y $ys {
        via $x $y 2 3
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# SAED on Metal4 to the right edge
set saed_x [expr {$slot_x(end) + $x_saed}]
hwire m4 $y_saed $saed_x $width

# ---------------------------------------------------------------------------
# Pins, in the order of the subcircuit
# ---------------------------------------------------------------------------

set columns {col0 col1 col2 col3 col4 col5 col6 col7}
foreach slot $columns {
    set x [expr {$slot_x($slot) + $x_read}]
    pin FN[string index $slot end] m2 [expr {$x - 0.12}] 0 [expr {$x + 0.12}] 0.3
}
foreach {name y} [list RWL $y_rwl PRE $y_pre LDNB $y_ldnb LDMB $y_ldmb \
        SAEN $y_saen_lo SAENB $y_saenb VBIAS $y_vbias_c] {
    pin $name m2 0 [expr {$y - 0.12}] 0.4 [expr {$y + 0.12}]
}
set x0 $slot_x(replica)
pin VFB m3 [expr {$x0 + $x_vfb - 0.145}] [expr {$y_vfb - 0.145}] \
    [expr {$x0 + $x_vfb + 0.145}] [expr {$y_vfb + 0.395}]
pin ENB m3 [expr {$x0 + $x_dout - 0.1}] [expr {$y_enb - 0.6}] \
    [expr {$x0 + $x_dout + 0.1}] [expr {$y_enb - 0.3}]
pin ENH m3 [expr {$x0 + $x_enh - 0.1}] [expr {$y_vss1 + 1.0}] \
    [expr {$x0 + $x_enh + 0.1}] [expr {$y_vss1 + 1.3}]
pin RFN m2 [expr {$x0 + $rfn_x - 0.12}] 0 [expr {$x0 + $rfn_x + 0.12}] 0.3
pin RBL m3 [expr {$x0 + $x_bl - 0.1}] [expr {$y_vss1 + 1.0}] \
    [expr {$x0 + $x_bl + 0.1}] [expr {$y_vss1 + 1.3}]
pin RSO m3 [expr {$x0 + $x_so - 0.1}] [expr {$y_saenb - 0.15}] \
    [expr {$x0 + $x_so + 0.1}] [expr {$y_saenb + 0.15}]
pin SAED m4 [expr {$width - 0.4}] [expr {$y_saed - 0.12}] $width [expr {$y_saed + 0.12}]
foreach slot $columns {
    set x [expr {$slot_x($slot) + $x_dout}]
    pin DOUT[string index $slot end] m3 [expr {$x - 0.1}] [expr {$height - 0.3}] \
        [expr {$x + 0.1}] $height
}
pin VDD m1 0 $y_vdd1 0.4 [expr {$y_vdd1 + $rail_height}]
pin VSS m1 0 $y_vss0 0.4 [expr {$y_vss0 + $rail_height}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts [format "rdrow: pitch %.2f um, width %.2f um, height %.2f um" $pitch $width $height]
set written {rdrow_column rdrow_replica rdrow_end rdrow_dummy sorfuse_rdrow}
foreach key [array names made] {
    lappend written $made($key)
}
writeall force {*}$written
gds write sorfuse_rdrow.gds
quit -noprompt

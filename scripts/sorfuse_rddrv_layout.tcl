# ---------------------------------------------------------------------------
# sorfuse_rddrv_layout.tcl    read driver layout, drawn in Magic
# ---------------------------------------------------------------------------

# The GDS of the last run goes first, so that a script error leaves none
# for the Makefile's check.
file delete build/layout/sorfuse_rddrv.gds

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Total width and length (um) and fingers, as in the schematic. Each line
# is one column of the cell: an NMOS below the channel and a PMOS above it,
# placed on one x, and a dash leaves the NMOS side empty. Contact columns
# alternate source, drain, source from the left. MSTP is listed with drain
# and source exchanged, so that both pass gate devices put SAE2 on the left
# column and SAE on the right, and MHBN so that HD, on a high track, stays
# clear of MHBP's RWLH column.

#   nmos   w     l     nf  drain   gate    source   pmos   w     l     nf  drain   gate    source
set column_table {
    MVBN   2.0   0.13  1   DVM     SAED    VSS      MVBP   1.0   0.13  1   DVN     SAED    VDD
    MVAN   2.0   0.13  1   DVN     DONE    DVM      MVAP   1.0   0.13  1   DVN     DONE    VDD
    MVON   1.0   0.13  1   DVALID  DVN     VSS      MVOP   2.0   0.13  1   DVALID  DVN     VDD
    MPIN   1.5   0.13  1   PRENB   PREN    VSS      MPIP   2.0   0.13  1   PRENB   PREN    VDD
    MPAN   3.0   0.13  1   PRE1    PRENB   PN       MPAP   2.0   0.13  1   PRE1    PRENB   VDD
    MPBN   3.0   0.13  1   PN      RWL     PN2      MPBP   2.0   0.13  1   PRE1    RWL     VDD
    MPCN   3.0   0.13  1   PN2     HOLD    VSS      MPCP   2.0   0.13  1   PRE1    HOLD    VDD
    MP1N   1.5   0.13  1   PRE2    PRE1    VSS      MP1P   2.0   0.13  1   PRE2    PRE1    VDD
    MP2N   2.0   0.13  1   PRE     PRE2    VSS      MP2P   4.0   0.13  2   PRE     PRE2    VDD
    MMIN   0.5   0.13  1   MRGB    MRG     VSS      MMIP   1.0   0.13  1   MRGB    MRG     VDD
    MNCN   6.0   0.13  2   LN2     HOLD    VSS      MNCP   3.0   0.13  1   LDNB    HOLD    VDD
    MNBN   6.0   0.13  2   LN      MRGB    LN2      MNBP   3.0   0.13  1   LDNB    MRGB    VDD
    MMCN   6.0   0.13  2   LM2     HOLD    VSS      MMCP   3.0   0.13  1   LDMB    HOLD    VDD
    MMBN   6.0   0.13  2   LM      MRG     LM2      MMBP   3.0   0.13  1   LDMB    MRG     VDD
    MRBN   2.0   0.13  1   RN      SAENB   VSS      MRBP   2.0   0.13  1   HOLD    SAENB   VDD
    MRAN   2.0   0.13  1   HOLD    RWLENB  RN       MRAP   2.0   0.13  1   HOLD    RWLENB  VDD
    MRIN   1.5   0.13  1   RWLENB  RWLEN   VSS      MRIP   2.0   0.13  1   RWLENB  RWLEN   VDD
    MRCN   4.5   0.13  2   RWLON   RWLENB  RC1      MRCP   2.0   0.13  1   RWLON   RWLENB  RVP
    MREN   4.5   0.13  2   RC1     PRE     VSS      MREP   2.0   0.13  1   RWLON   PRE     RVP
    MRFN   1.0   0.13  1   RWLON   FSHI    VSS      MRFP   6.0   0.13  2   RVP     FSHI    VDD
    MNAN   6.0   0.13  2   LDNB    RWLON   LN       MNAP   3.0   0.13  1   LDNB    RWLON   VDD
    MMAN   6.0   0.13  2   LDMB    RWLON   LM       MMAP   3.0   0.13  1   LDMB    RWLON   VDD
    MRNN   1.0   0.13  1   RWLN    RWLON   VSS      MRNP   0.35  0.13  1   RWLN    RWLON   VDD
    MRPN   0.15  0.3   1   RWLP    RWLON   VSS      MRPP   1.0   0.13  1   RWLP    RWLON   VDD
    MR2N   3.5   0.13  1   RWL     RWLN    VSS      MR2P   8.0   0.13  2   RWL     RWLP    VDD
    -      -     -     -   -       -       -        MRHP   48.0  0.13  12  RWL     RWLH    VDD
    MHAN   0.5   0.5   1   RWLH    RWLON   HD       MHAP   2.0   0.13  1   RWLH    RWLON   VDD
    MHBN   0.5   0.5   1   VSS     RWLD    HD       MHBP   2.0   0.13  1   RWLH    RWLD    VDD
    MDIN   0.15  0.5   1   RWLDB   RWL     VSS      MDIP   1.0   0.13  1   RWLDB   RWL     VDD
    MDON   0.3   0.13  1   RWLD    RWLDB   VSS      MDOP   0.5   0.13  1   RWLD    RWLDB   VDD
    MSTN   1.0   0.13  1   SAE     VDD     SAE2     MSTP   2.0   0.13  1   SAE     VSS     SAE2
    MS1N   1.0   0.13  1   SAE1    SAE     VSS      MS1P   4.0   0.13  1   SAE1    SAE     VDD
    MSBN   4.0   0.13  2   SAENB   SAE2    VSS      MSBP   10.0  0.13  2   SAENB   SAE2    VDD
    MSAN   4.0   0.13  2   SAEN    SAE1    VSS      MSAP   10.0  0.13  2   SAEN    SAE1    VDD
}
set n_names {}
set p_names {}
foreach {n nw nl nnf nd ng ns p pw pl pnf pd pg ps} $column_table {
    if {$n ne "-"} {
        set device($n) [list sg13_lv_nmos $nw $nl $nnf]
        set nets($n) [list $nd $ng $ns]
    }
    set device($p) [list sg13_lv_pmos $pw $pl $pnf]
    set nets($p) [list $pd $pg $ps]
    lappend n_names $n
    lappend p_names $p
}
set n_drawn [lsearch -all -inline -not -exact $n_names -]

# The gate contacts of MRPN and MDIN cover a fifth of their gates, because
# a full-length contact bar of a 0.15 um finger lies too close to its drain
# and source metal (M1.b).
set generator_extra {MRPN {polycov 20 conn_gates 0} MDIN {polycov 20 conn_gates 0}}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Left to right: DVALID gate, PRE logic and buffer, MRG inverter, the
# lower devices of the load switch NAND3s, then the RWL path closely
# packed (HOLD NAND, RWLEN inverter, RWLON gate and its loads, RWLN and
# RWLP pre-drivers, RWL output stage, RWL hold and its gate logic), and
# the SAE stages at the right
# edge, where the read row's pins are. RWLENB, RWLON and RWLP span as few
# columns as their devices allow, because their wire delays RWL, and MRPN
# pulls RWLP down slowly on purpose. SAENB and
# SAEN sit side by side in the same orientation, as do their first stages
# (MSTN, MSTP against MS1N, MS1P).

set column_gap 0.7
set row_start  2.0

# Metal2 channel between the rows, one track a net, from the NMOS side up.
# Where an NMOS and a PMOS terminal of two nets share an x, the NMOS one
# reaches the lower track. The output tracks run on to the right edge at
# the heights of the read row's pins, so these six are pinned.
set tracks {
    RN PN2 LN2 LM2 PRE RWL
    LN LM PN RC1 RWLH DVM HOLD RWLENB PRENB MRGB SAE2 SAE1 SAEN SAENB
    PRE1 PRE2 LDNB LDMB
    RWLON RWLN DVN DVALID VDD VSS RWLEN PREN SAE MRG DONE SAED FSHI RWLP RVP RWLD RWLDB HD
}
set track_pitch 0.5
set pinned {PRE 8.085 RWL 8.635 SAEN 15.51 SAENB 16.01 LDNB 17.51 LDMB 18.01}
set inputs  {RWLEN PREN MRG DONE SAED FSHI DVALID}
set outputs {RWL PRE SAEN SAENB LDNB LDMB}

# Rails are 3.5 um of Metal1. The driver draws at most 3.4 mA from VDD at
# an edge, when the RWL hold supplies the programmed columns' gate charge
# (extracted, ff_hot), and wide Metal1 is rated for 1 mA per um. The VSS
# rail's top and the RWL and PRE heights match the read row, so the rail
# reaches below the cell's origin.
set rail_height 3.5
set y_vss       [expr {0.8 - $rail_height}]

# ---------------------------------------------------------------------------
# Procedures
# ---------------------------------------------------------------------------

# shared drawing procedures and kit transistors
source [file join [file dirname [file normalize [info script]]] magic_draw.tcl]


# Vertical runs through the channel, kept so that two on one layer never
# come closer than their pitch.
set runs {}
set clashes {}

# every terminal off the rails, as an x on its net's track
proc reach {net x} {
    lappend ::reaches($net) $x
}

# Each drain and source column of a placed device goes to its rail or, from
# a pad on the channel side, to its net's track; the gate bar goes to the
# gate's track. An NMOS takes its bar's lower end, a PMOS its upper end.
proc wire_device {name x rail y_rail pad stretch} {
    lassign $::nets($name) drain gate source
    set dev $::dev($name)
    set k 0
    foreach col [dict get $dev cols] {
        set net [expr {$k % 2 ? $drain : $source}]
        if {$net eq $rail} {
            stripe_to $dev $k $y_rail
        } else {
            terminal_to_track $dev $k $col $pad $net $stretch
        }
        incr k
    }
    lassign [dict get $dev bar] b1 b2
    gate_to_track $x [expr {$stretch eq "up" ? $b1 : $b2}] $gate
    set ::gate_at($name) $x
}

# ---------------------------------------------------------------------------
# Heights
# ---------------------------------------------------------------------------

set n_bottom  [expr {$y_vss + $rail_height + 0.65}]
set n_pad     [expr {$n_bottom - 0.25}]
set n_bars    [expr {$n_bottom + [max_width $n_drawn] + 0.30}]
set y_track0  [expr {$n_bars + 0.75}]
set y [expr {$y_track0 - $track_pitch}]
foreach net $tracks {
    set y [expr {$y + $track_pitch}]
    if {[dict exists $pinned $net]} {
        set want [dict get $pinned $net]
        if {$want < $y - 0.001} {
            error "track $net wanted at $want, next free at $y"
        }
        set y $want
    }
    set y_track($net) $y
}
set y_track_top $y
set p_bottom  [expr {$y_track_top + 0.90}]
set p_top     [expr {$p_bottom + [max_width $p_names]}]
set y_vdd     [expr {$p_top + 0.75}]
set well_low  [expr {$p_bottom - 0.75}]
set well_high [expr {$y_vdd + $rail_height + 0.45}]
set height    $well_high

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# The cells of the last run are removed first, or Magic would read them
# back in place of the cells drawn here. The other layouts' cells stay.

file mkdir build/layout
cd build/layout
if {[file exists rddrv_cells.txt]} {
    set handle [open rddrv_cells.txt]
    foreach old [read $handle] {
        file delete $old.mag
    }
    close $handle
}

load sorfuse_rddrv

# NMOS below with gates up into the channel, PMOS above with gates down
set x $row_start
set first 1
foreach name $n_names pname $p_names {
    set half [half_width $pname]
    if {$name ne "-"} {
        set half [expr {max([half_width $name], $half)}]
    }
    if {!$first} {
        set x [expr {$x + $column_gap + $half}]
    }
    set first 0

    # a column may hold a PMOS alone
    if {$name ne "-"} {
        set dev($name) [mos $name $x $n_bottom top]
        wire_device $name $x VSS [expr {$y_vss + $rail_height / 2}] $n_pad up
    }
    lassign $device($pname) cell w l nf
    set dev($pname) [mos $pname $x $p_bottom bottom]
    wire_device $pname $x VDD [expr {$y_vdd + $rail_height / 2}] \
        [expr {$p_bottom + $w / $nf + 0.25}] down

    set x [expr {$x + $half}]
}
# SAE enters from the top edge on MSTP's SAE column, which saves the
# sense enable a track across the whole cell.
set x_sae [lindex [dict get $dev(MSTP) cols] 1]
set y_sae [expr {[dict get $dev(MSTP) top] + 0.25}]
vwire m3 $x_sae $y_sae $height
run m3 $x_sae $y_sae $height SAE

if {[llength $clashes]} {
    error "channel runs too close:\n[join $clashes \n]"
}
set width [expr {$x + 1.5}]

# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------
# The gate ties of MSTN and MSTP use a VDD and a VSS track, joined to their
# rails on Metal3 at the left edge.

set x_vss_tie 0.7
set x_vdd_tie 1.2
reach VSS $x_vss_tie
reach VDD $x_vdd_tie
via $x_vss_tie [expr {$y_vss + 1.0}] 1 3
vwire m3 $x_vss_tie [expr {$y_vss + 1.0}] $y_track(VSS)
via $x_vss_tie $y_track(VSS) 2 3
via $x_vdd_tie [expr {$y_vdd + 1.5}] 1 3
vwire m3 $x_vdd_tie $y_track(VDD) [expr {$y_vdd + 1.5}]
via $x_vdd_tie $y_track(VDD) 2 3

foreach net $tracks {
    set xs $reaches($net)
    if {$net in $inputs} {
        lappend xs 0
    }
    if {$net in $outputs} {
        lappend xs $width
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    hwire m2 $y_track($net) [expr {max(0, $x1 - 0.145)}] [expr {min($width, $x2 + 0.145)}]
}

# track ends: a gate meets its track through Via1, a drain or source
# through Via2
foreach name [array names gate_at] {
    lassign $nets($name) drain gate source
    via $gate_at($name) $y_track($gate) 1 2
    lappend pads($gate) [list $gate_at($name) m2]
}
# Two Via2 of one net closer than their space become one, and the Metal3
# fill below joins the pads.
foreach other [lsort -real -index 1 $runs] {
    lassign $other layer x low high net
    if {$layer eq "m3"} {
        if {![info exists last_via($net)] || $x - $last_via($net) > 0.45} {
            via $x $y_track($net) 2 3
            set last_via($net) $x
        } else {
            rect m3 [expr {$x - 0.145}] [expr {$y_track($net) - 0.145}] \
                [expr {$x + 0.145}] [expr {$y_track($net) + 0.145}]
        }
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

# ---------------------------------------------------------------------------
# Rails and wells
# ---------------------------------------------------------------------------
# Each rail carries its tie strip on the edge facing the devices.

foreach {y tie contact} [list [expr {$y_vss + $rail_height - 0.5}] psd psc $y_vdd nsd nsc] {
    rect $tie 0.4 [expr {$y + 0.1}] [expr {$width - 0.4}] [expr {$y + 0.4}]
    rect $contact 0.47 [expr {$y + 0.17}] [expr {$width - 0.47}] [expr {$y + 0.33}]
}
rect m1 0 $y_vss $width [expr {$y_vss + $rail_height}]
rect m1 0 $y_vdd $width [expr {$y_vdd + $rail_height}]
rect nwell 0 $well_low $width $well_high

# ---------------------------------------------------------------------------
# Pins, in the order of the subcircuit
# ---------------------------------------------------------------------------

foreach name {RWLEN PREN SAE MRG DONE SAED FSHI} {
    if {$name eq "SAE"} {
        pin SAE m3 [expr {$x_sae - 0.1}] [expr {$height - 0.3}] [expr {$x_sae + 0.1}] $height
        continue
    }
    set y $y_track($name)
    pin $name m2 0 [expr {$y - 0.12}] 0.4 [expr {$y + 0.12}]
}
foreach name {RWL PRE SAEN SAENB LDNB LDMB} {
    set y $y_track($name)
    pin $name m2 [expr {$width - 0.4}] [expr {$y - 0.12}] $width [expr {$y + 0.12}]
}
set y $y_track(DVALID)
pin DVALID m2 0 [expr {$y - 0.12}] 0.4 [expr {$y + 0.12}]
pin VDD m1 0 $y_vdd 0.4 [expr {$y_vdd + $rail_height}]
pin VSS m1 0 $y_vss 0.4 [expr {$y_vss + $rail_height}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts [format "rddrv: width %.2f um, height %.2f um" $width [expr {$height - $y_vss}]]
set written {sorfuse_rddrv}
foreach key [array names made] {
    lappend written $made($key)
}
set handle [open rddrv_cells.txt w]
puts $handle $written
close $handle
writeall force {*}$written
gds write sorfuse_rddrv.gds
quit -noprompt

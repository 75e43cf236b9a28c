# ---------------------------------------------------------------------------
# sorfuse_fsdet_layout.tcl    FSOURCE detector layout, drawn in Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Origins (um) are the generator's cell origins, and side is where the gate
# contact sits. The inverter's gate contacts face each other between the
# rows. MFN's faces the VSS rail, away from the thin-oxide nets above it.

#   name   kind      w     l     side    x     y
set device_table {
    MFN    hv_nmos   0.5   0.6   bottom  4.63  1.45
    MFIN   lv_nmos   0.3   0.13  top     7.2   1.55
    MFP    lv_pmos   0.15  4.0   bottom  2.9   3.0
    MFIP   lv_pmos   0.5   0.13  bottom  7.2   3.15
}

# MFP's gate contact covers a fifth of its gate, because a full-length bar
# on a 0.15 um finger comes within M1.b of its drain and source metal.
set generator_extra {MFP {polycov 20 conn_gates 0}}

# Cell outline and rails
set width      8.4
set y_vss      0.0
set y_vdd      4.2
set rail       0.5
set well_low   2.6
set well_high  [expr {$y_vdd + $rail + 0.45}]

# FSD strap (Metal1) and FSHI output (Metal2) between the rows
set y_fsd      2.3
set y_fshi     2.3

# ---------------------------------------------------------------------------
# Procedures
# ---------------------------------------------------------------------------

# shared drawing procedures and kit transistors
source [file join [file dirname [file normalize [info script]]] magic_draw.tcl]

# cell margin between the generator's bounding box and its diffusion
set cell_margin {sg13_lv_nmos 0.0 sg13_hv_nmos 0.0 sg13_lv_pmos 0.31 sg13_hv_pmos 0.62}

# Places one kit transistor and returns its contact columns (x), the
# Metal1 span of its diffusion contacts and the height of its gate bar.
proc mos {name kind w l side x y} {
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set extra {}
    if {[dict exists $::generator_extra $name]} {
        set extra [dict get $::generator_extra $name]
    }
    set cell [magic::gencell_makecell sg13g2::sg13_$kind w $w l $l nf 1 \
        {*}$contacts guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 {*}$extra]
    lappend ::made $cell
    set use [getcell $cell child 0 0 parent [grid $x]um [grid $y]um]

    # Columns are taken from the drawn cell, because a finger under the
    # contact width gets a wider diffusion at its contacts.
    select cell $use
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set margin [dict get $::cell_margin sg13_$kind]
    set left  [expr {$bx1 + $margin + 0.15}]
    set right [expr {$bx2 - $margin - 0.15}]

    set sign   [expr {$side eq "top" ? -1 : 1}]
    set centre [expr {$y + $sign * 0.095}]
    set reach  [expr {max($w / 2 - 0.07, 0.08)}]
    set bar    [expr {$centre - $sign * ($w / 2 + 0.22)}]
    return [dict create left $left right $right x $x \
        c1 [expr {$centre - $reach}] c2 [expr {$centre + $reach}] \
        bottom [expr {$centre - $w / 2}] top [expr {$centre + $w / 2}] bar $bar]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# The cells of the last run are removed first, or Magic would read them
# back in place of the cells drawn here. The other blocks' cells stay.

file mkdir build/layout
cd build/layout
if {[file exists fsdet_cells.txt]} {
    set handle [open fsdet_cells.txt]
    foreach old [read $handle] {
        file delete $old.mag
    }
    close $handle
}
file delete sorfuse_fsdet.gds

load sorfuse_fsdet
set made {}
foreach {name kind w l side x y} $device_table {
    set dev($name) [mos $name $kind $w $l $side $x $y]
}

proc at {name key} {
    return [dict get $::dev($name) $key]
}
set rail_vss [expr {$y_vss + $rail / 2}]
set rail_vdd [expr {$y_vdd + $rail / 2}]

# ---------------------------------------------------------------------------
# Sensing branch
# ---------------------------------------------------------------------------
# FSOURCE runs on Metal3, which no other net uses, from the left edge to
# MFN's gate, below the FSD and FSHI wiring. The gate contact sits between
# MFN's source and the rail, so the source reaches VSS over Metal2.

set y_gate [at MFN bar]
via [at MFN x] $y_gate 1 3 down
hwire m3 $y_gate 0 [expr {[at MFN x] + 0.145}] 0.3

set x_source [at MFN left]
set y_contact [expr {([at MFN c1] + [at MFN c2]) / 2}]
via $x_source $y_contact 1 2
vwire m2 $x_source $rail_vss $y_contact
via $x_source $rail_vss 1 2

# FSD: MFN's drain straight up into MFP's drain, which share one x
if {abs([at MFN right] - [at MFP right]) > 0.01} {
    error "MFN drain at [at MFN right], MFP drain at [at MFP right]"
}
vwire m1 [at MFN right] [at MFN c1] [at MFP c2] 0.26

# MFP: source to VDD, gate to VSS
vwire m1 [at MFP left] [at MFP c1] $rail_vdd 0.26
vwire m1 [at MFP x] $rail_vss [expr {[at MFP bar] + 0.05}] 0.26

# ---------------------------------------------------------------------------
# Output inverter
# ---------------------------------------------------------------------------
# MFIN sits 1.5 um clear of MFN's diffusion, outside the thick oxide
# (TGO.b) and its merge distance (TGO.e).

vwire m1 [at MFIN x] [at MFIN bar] [at MFIP bar]
hwire m1 $y_fsd [expr {[at MFN right] - 0.13}] [expr {[at MFIN x] + 0.1}]

vwire m1 [at MFIN left] $rail_vss [at MFIN c2] 0.26
vwire m1 [at MFIP left] [at MFIP c1] $rail_vdd 0.26

# FSHI: drain to drain on Metal2. The MFIN via is kept under its contact
# because the gate bar sits 0.21 um above it, and its Metal1 pad grows
# down to the area rule (M1.d).
set y_low  [expr {[at MFIN c2] - 0.145}]
set y_high [expr {([at MFIP c1] + [at MFIP c2]) / 2}]
via [at MFIN right] $y_low 1 2
rect m1 [expr {[at MFIN right] - 0.145}] [expr {$y_low - 0.21}] [expr {[at MFIN right] + 0.145}] $y_low
via [at MFIP right] $y_high 1 2
vwire m2 [at MFIN right] $y_low $y_high
hwire m2 $y_fshi [at MFIN right] $width

# ---------------------------------------------------------------------------
# Rails, ties and well
# ---------------------------------------------------------------------------

foreach {y tie contact} [list $y_vss psd psc $y_vdd nsd nsc] {
    rect $tie 0.4 [expr {$y + 0.1}] [expr {$width - 0.4}] [expr {$y + 0.4}]
    rect $contact 0.47 [expr {$y + 0.17}] [expr {$width - 0.47}] [expr {$y + 0.33}]
    rect m1 0 $y $width [expr {$y + $rail}]
}
rect nwell 0 $well_low $width $well_high

# ---------------------------------------------------------------------------
# Pins, in the order of the subcircuit
# ---------------------------------------------------------------------------

pin FSOURCE m3 0 [expr {$y_gate - 0.15}] 0.4 [expr {$y_gate + 0.15}]
pin FSHI m2 [expr {$width - 0.4}] [expr {$y_fshi - 0.12}] $width [expr {$y_fshi + 0.12}]
pin VDD m1 0 $y_vdd 0.4 [expr {$y_vdd + $rail}]
pin VSS m1 0 $y_vss 0.4 [expr {$y_vss + $rail}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts [format "fsdet: width %.2f um, height %.2f um" $width $well_high]
set written [concat sorfuse_fsdet $made]
set handle [open fsdet_cells.txt w]
puts $handle $written
close $handle
writeall force {*}$written
gds write sorfuse_fsdet.gds
quit -noprompt

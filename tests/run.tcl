# ---------------------------------------------------------------------------
# run.tcl    tests of the project's own scripts
# ---------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases]
set work    [file join $root build tests]
set passed  0
set failed  0

file delete -force $work
file mkdir $work

proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# runs a Tcl script on a copy of a case; returns exit status and the copy
proc run_on_copy {script case} {
    global root cases work
    set copy [file join $work [file tail $case]]
    if {[file exists [file join $cases $case]]} {
        file copy -force [file join $cases $case] $copy
    }
    set status [catch {exec tclsh [file join $root scripts $script] $copy 2>@1} output]
    return [list $status $copy $output]
}

# ---------------------------------------------------------------------------
# netlist_top.tcl
# ---------------------------------------------------------------------------

lassign [run_on_copy netlist_top.tcl netlist_top_leaf.spice] status copy output
set text [slurp $copy]
check "netlist_top restores .subckt and its continuation" \
    [expr {$status == 0 && [regexp {(?n)^\.subckt leaf IN OUT\n\+ VDD VSS$} $text]}] $output
check "netlist_top restores .ends" [regexp {(?n)^\.ends$} $text]
check "netlist_top drops .end" [expr {![regexp {(?n)^\.end$} $text]}]
check "netlist_top keeps port comments" [regexp {(?n)^\*\.ipin IN$} $text]

lassign [run_on_copy netlist_top.tcl netlist_top_none.spice] status copy output
check "netlist_top fails without a top .subckt" [expr {$status != 0}]

lassign [run_on_copy netlist_top.tcl netlist_top_two.spice] status copy output
check "netlist_top fails with two top .subckt" [expr {$status != 0}]

lassign [run_on_copy netlist_top.tcl netlist_top_missing.spice] status copy output
check "netlist_top fails on a missing netlist" [expr {$status != 0}]

# ---------------------------------------------------------------------------
# Synthesised sequencer
# ---------------------------------------------------------------------------

set seq [file join $root build rtl sorfuse_seq.spice]
if {[file exists $seq]} {
    set text [slurp $seq]
    set ports "CLK RST_N RD TM_EN PGM A0 A1 A2 RWLEN PREN SAE MRG SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 DONE VDD VSS"
    check "sequencer netlist has the macro's port order" \
        [regexp "(?n)^\\.subckt sorfuse_seq $ports\$" $text]
    check "sequencer netlist uses kit cells only" \
        [expr {![regexp {(?n)^X\S+ .* (?!sg13g2_)\S+$} $text]}]
    check "sequencer has no net named 0" [expr {![regexp {(?n)^X.* 0 } $text]}]

    # The program bench sets these flops by instance name.
    set flops [list Xpgm_reg pgm_reg]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend flops Xsel_reg_${bit}_ sel_reg_${bit}_
    }
    set named 1
    foreach {instance net} $flops {
        if {![regexp "(?n)^$instance $net CLK \\S+ RST_N VDD VSS sg13g2_dfrbpq_1\$" $text]} {
            set named 0
        }
    }
    check "select flops keep the instance names the program bench sets" $named
} else {
    check "sequencer netlist exists" 0 "$seq missing"
}

# ---------------------------------------------------------------------------
# layout_rules.tcl
# ---------------------------------------------------------------------------

# Exit status of layout_rules: 0 pass, 1 violation, 2 error.
proc measure_gds {gds {top top}} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root scripts layout_rules.tcl] $gds $top 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "crash"}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# writes a text case as GDS under build/tests and measures it
proc measure {case {top top}} {
    global root cases work
    set gds [file join $work [file rootname $case].gds]
    if {[catch {exec tclsh [file join $root tests gds_write.tcl] [file join $cases $case] $gds 2>@1} output]} {
        return [list unwritten $output]
    }
    return [measure_gds $gds $top]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

proc violations {output} {
    return [regexp -all -inline -line {^violation .*$} $output]
}

proc last_line {output} {
    return [lindex [split [string trim $output] "\n"] end]
}

# LU.b figure is at most 0.01 um below the true distance
proc distance_is {output value} {
    set measured [figure $output lu_b_max_distance_um]
    return [expr {[string is double -strict $measured] && $measured <= $value && $measured >= $value - 0.01}]
}

proc passes {result} {
    lassign $result status output
    return [expr {$status == 0 && [last_line $output] eq "layout_rules PASS"}]
}

proc fails {result} {
    lassign $result status output
    return [expr {$status == 1 && [last_line $output] eq "layout_rules FAIL"}]
}

proc errors {result} {
    lassign $result status output
    return [expr {$status == 2 && [last_line $output] eq "layout_rules FAIL"}]
}

# LU.b
set result [measure rules_lu_near.txt]
set output [lindex $result 1]
check "LU.b passes N+ 15 um from a tie on a diagonal" \
    [expr {[passes $result] && [distance_is $output 15.0]}] $output

set result [measure rules_lu_axis_x.txt]
set output [lindex $result 1]
check "LU.b passes N+ 18 um from a tie along x" \
    [expr {[passes $result] && [distance_is $output 18.0]}] $output

set result [measure rules_lu_axis_y.txt]
set output [lindex $result 1]
check "LU.b passes N+ 18 um from a tie along y" \
    [expr {[passes $result] && [distance_is $output 18.0]}] $output

set result [measure rules_lu_far.txt]
set output [lindex $result 1]
check "LU.b fails N+ 25 um from a tie" \
    [expr {[fails $result] && [distance_is $output 25.0] && [figure $output lu_b_violations] == 1}] $output

set result [measure rules_lu_split.txt]
set output [lindex $result 1]
check "LU.b splits one Activ into tie and N+ by pSD" \
    [expr {[fails $result] && [distance_is $output 29.0] && [figure $output lu_b_violations] == 1}] $output

set result [measure rules_lu_well.txt]
set output [lindex $result 1]
check "LU.b leaves out Activ inside NWell" \
    [expr {[passes $result] && [distance_is $output 4.0]}] $output

set result [measure rules_lu_notie.txt]
set output [lindex $result 1]
check "LU.b fails N+ with no tie" \
    [expr {[fails $result] && [figure $output lu_b_max_distance_um] eq "inf" \
        && [figure $output lu_b_violations] == 1}] $output

set result [measure rules_lu_none.txt]
set output [lindex $result 1]
check "LU.b notes a layout with no N+ area" \
    [expr {[passes $result] && [figure $output lu_b_max_distance_um] == 0 \
        && [regexp -line {^note: no N\+ area} $output]}] $output

# wide-metal spacing: case, outcome, expected violation lines
set wide_cases {
    rules_m1_020.txt        fails  {{violation M1.e Metal1 at 0.350 0.000 0.550 2.000 space 0.200 required 0.220}}
    rules_m1_022.txt        passes {}
    rules_m1_narrow.txt     passes {}
    rules_m1_one_wide.txt   fails  {{violation M1.e Metal1 at 0.350 0.000 0.550 2.000 space 0.200 required 0.220}}
    rules_m1_short.txt      passes {}
    rules_m1_020_y.txt      fails  {{violation M1.e Metal1 at 0.000 0.350 2.000 0.550 space 0.200 required 0.220}}
    rules_m2_023.txt        fails  {{violation M2.e Metal2 at 0.400 0.000 0.630 2.000 space 0.230 required 0.240}}
    rules_m2_024.txt        passes {}
    rules_m1_plate_050.txt  fails  {{violation M1.f Metal1 at 11.000 0.000 11.500 11.000 space 0.500 required 0.600}}
    rules_m1_plate_060.txt  passes {}
    rules_tm2.txt           fails  {{violation TM2.bR TopMetal2 at 6.000 0.000 10.000 60.000 space 4.000 required 5.000}}
    rules_flat_sref.txt     fails  {{violation M1.e Metal1 at 11.350 0.000 11.550 2.000 space 0.200 required 0.220}}
    rules_flat_aref.txt     fails  {{violation M1.e Metal1 at 0.000 0.000 0.200 2.000 space 0.200 required 0.220}}
    rules_path.txt          fails  {{violation M1.e Metal1 at 0.350 0.000 0.550 2.000 space 0.200 required 0.220}
                                    {violation M1.e Metal1 at 10.350 0.000 10.550 2.000 space 0.200 required 0.220}}
    rules_poly.txt          fails  {{violation M1.e Metal1 at 0.350 0.550 0.550 2.000 space 0.200 required 0.220}}
    rules_box.txt           fails  {{violation M1.e Metal1 at 0.350 0.000 0.550 2.000 space 0.200 required 0.220}}
}
foreach {case outcome expected} $wide_cases {
    set result [measure $case]
    set output [lindex $result 1]
    check "wide spacing $outcome [file rootname $case]" \
        [expr {[$outcome $result] && [violations $output] eq [list {*}$expected] \
            && [figure $output wide_space_violations] == [llength $expected]}] $output
}

# worst first, whatever the order in the file
set first [lindex [measure rules_order_ab.txt] 1]
set second [lindex [measure rules_order_ba.txt] 1]
check "wide spacing reports the worst first in either file order" \
    [expr {[llength [violations $first]] == 2 && [violations $first] eq [violations $second] \
        && [string match "* space 0.200 *" [lindex [violations $first] 0]]}] "$first\n$second"

# bad input
check "layout_rules fails on a missing file" \
    [errors [measure_gds [file join $work rules_missing.gds]]]
check "layout_rules fails on an unknown top cell" [errors [measure rules_m1_022.txt missing_top]]
foreach case {rules_bad_angle.txt rules_bad_mag.txt rules_bad_slant.txt rules_bad_round.txt} {
    set result [measure $case]
    check "layout_rules fails on [file rootname $case]" [errors $result] [lindex $result 1]
}

# cut a clean stream in the middle of a record, and just before ENDLIB
set handle [open [file join $work rules_m1_022.gds] rb]
set stream [read $handle]
close $handle
foreach {name length} [list middle [expr {[string length $stream] / 2 + 1}] end [expr {[string length $stream] - 4}]] {
    set cut [file join $work rules_cut_$name.gds]
    set handle [open $cut wb]
    puts -nonewline $handle [string range $stream 0 $length-1]
    close $handle
    check "layout_rules fails on a stream cut at the $name" [errors [measure_gds $cut]]
}

# ---------------------------------------------------------------------------
# Trip bench reference copy
# ---------------------------------------------------------------------------
# The trip bench splits the trip spread into the reference resistor's share
# and the loop's own error with a copy of the reference resistor.

set tripref [file join $root build xschem sorfuse_tripref.spice]
if {[file exists $tripref]} {
    regexp -line {^XRREF \S+ \S+ \S+ rppd (w=\S+ l=\S+)} [slurp $tripref] -> schematic
    regexp -line {^Xrefcopy \S+ \S+ \S+ rppd (w=\S+ l=\S+)} [slurp [file join $root bench trip.spice]] -> copy
    check "trip bench copies the reference resistor's geometry" \
        [expr {[info exists schematic] && [info exists copy] && $schematic eq $copy}]
} else {
    check "trip reference netlist exists" 0 "$tripref missing"
}

# ---------------------------------------------------------------------------
# mc_stats.tcl
# ---------------------------------------------------------------------------
# Two samples of eight columns at 4 and 5 kOhm (margin 15 and 17 kOhm): mean
# 4.5 kOhm, sample sigma 0.516 kOhm, 6.8 sigma to 8 kOhm, 8.3 sigma to
# 200 ohm, gap 6.5 sigma.

set mc [file join $root scripts mc_stats.tcl]
set status [catch {exec tclsh $mc [file join $cases mc_good] 2>@1} output]
check "mc_stats gives the known mean, sigma and margins" \
    [expr {$status == 0 && [string match "*| ss_cold | 16 | 4.500 kOhm | 0.516 kOhm | 6.8 | 8.3 | 16.00 kOhm | 1.033 kOhm | 6.5 |*" $output]}] $output
foreach {case name} {mc_missing "a missing column" mc_garbled "a garbled value" mc_none "an empty folder"} {
    set status [catch {exec tclsh $mc [file join $cases $case] 2>@1} output]
    check "mc_stats fails on $name" [expr {$status != 0}] $output
}

# ---------------------------------------------------------------------------
# merge_fingers.tcl
# ---------------------------------------------------------------------------
# X1 is X0's second finger turned round: its source area 0.4p joins X0's
# drain side (0.5p), its drain area 0.2p X0's source side (0.3p).

set merger [file join $root scripts merge_fingers.tcl]
set merged [file join $work merge_fingers_row.spice]
set status [catch {exec tclsh $merger [file join $cases merge_fingers_row.spice] $merged 2>@1} output]
set text [expr {[file exists $merged] ? [slurp $merged] : ""}]
check "merge_fingers joins a turned finger" [expr {$status == 0 && \
    [regexp -line {^X0 A G B VDD sg13_lv_pmos ad=0.9p pd=5.5u as=0.5p ps=3u w=4u l=1u pre_layout=0 ng=2$} $text]}] $output
check "merge_fingers keeps a single device" \
    [regexp -line {^X2 A G VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0$} $text]
check "merge_fingers keeps the capacitors" [regexp -line {^C0 A VSS 1.5f$} $text]
set status [catch {exec tclsh $merger [file join $cases merge_fingers_bad.spice] [file join $work merge_bad.spice] 2>@1} output]
check "merge_fingers fails on an unreadable width" [expr {$status != 0}] $output
set status [catch {exec tclsh $merger [file join $cases merge_fingers_missing.spice] [file join $work merge_missing.spice] 2>@1} output]
check "merge_fingers fails on a missing netlist" [expr {$status != 0}] $output

# ---------------------------------------------------------------------------
# seq_bench.tcl and seq_reset.tcl
# ---------------------------------------------------------------------------
# Both runners take their sources from the project's root.

set here [pwd]
cd $root

set runner [file join $root scripts seq_bench.tcl]
foreach {case name message} {
    seq_model_none.sv    "a model without a sequencer instance" "*found 0*"
    seq_model_two.sv     "a model with two sequencer instances" "*found 2*"
    seq_model_absent.sv  "a missing model"                      "*missing*"
} {
    set status [catch {exec env SEQ_BENCH_MODEL=[file join $cases $case] \
        SIGNOFF_DIR=[file join $work seq_bench] tclsh $runner 2>@1} output]
    check "seq_bench fails on $name" [expr {$status != 0 && [string match $message $output]}] $output
}

# a gate netlist older than the RTL
set stale [file join $work seq_reset_stale]
foreach path {bench/seq_reset.sv rtl/sorfuse_seq.sv scripts/synth_seq.tcl build/rtl/sorfuse_seq.v} {
    file mkdir [file join $stale [file dirname $path]]
    file copy -force [file join $root $path] [file join $stale $path]
}
file mtime [file join $stale build/rtl/sorfuse_seq.v] \
    [expr {[file mtime [file join $stale rtl/sorfuse_seq.sv]] - 60}]
cd $stale
set status [catch {exec env SIGNOFF_DIR=[file join $stale run] \
    tclsh [file join $root scripts seq_reset.tcl] 2>@1} output]
check "seq_reset fails on a stale gate netlist" \
    [expr {$status != 0 && [string match "*older than*" $output]}] $output
cd $here

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

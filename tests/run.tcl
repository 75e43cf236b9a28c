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
    set ports "CLK RST_N RD TM_EN PGM A0 A1 A2 RWLEN PREN SAE MRG SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 DVALID VDD VSS"
    check "sequencer netlist has the macro's port order" \
        [regexp "(?n)^\\.subckt sorfuse_seq $ports\$" $text]
    check "sequencer netlist uses kit cells only" \
        [expr {![regexp {(?n)^X\S+ .* (?!sg13g2_)\S+$} $text]}]
    check "sequencer has no net named 0" [expr {![regexp {(?n)^X.* 0 } $text]}]

    # The program bench sets these flops by instance name.
    set flops [list X63 pgm_reg]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend flops X[expr {64 + $bit}] sel_reg_${bit}_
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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

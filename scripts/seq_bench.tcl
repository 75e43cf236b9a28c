# ============================================================================
# seq_bench.tcl : sequencer testbench around the macro model
# ============================================================================
# SEQ_BENCH_MODEL names another model file to run the bench against.

set bench     bench/seq_bench.sv
set sequencer rtl/sorfuse_seq.sv
set model     rtl/sorfuse_model.sv
if {[info exists ::env(SEQ_BENCH_MODEL)]} {
  set model $::env(SEQ_BENCH_MODEL)
}
if {[info exists ::env(SIGNOFF_DIR)]} {
  set work $::env(SIGNOFF_DIR)
} else {
  set work build/seq_bench
}

proc stop {message} {
  puts "seq_bench: $message"
  exit 1
}

proc slurp {path} {
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

foreach path [list $bench $sequencer $model] {
  if {![file isfile $path]} {
    stop "missing $path"
  }
}
file mkdir $work
puts "model: $model"

# ============================================================================
# Sequencer instance inside the model
# ============================================================================

set text [slurp $model]
regsub -all {/\*.*?\*/} $text { } text
regsub -all {//[^\n]*} $text { } text
set pattern {\msorfuse_seq\s+(?:#\s*\([^;]*?\)\s*)?([A-Za-z_][A-Za-z0-9_$]*)\s*\(}
set instances {}
foreach {match name} [regexp -all -inline $pattern $text] {
  lappend instances $name
}
if {[llength $instances] != 1} {
  stop "expected one sorfuse_seq instance in $model, found [llength $instances]: $instances"
}
set instance [lindex $instances 0]
puts "sequencer instance: $instance"

# ============================================================================
# Compile and run
# ============================================================================

set image [file join $work seq_bench.vvp]
set log   [file join $work seq_bench.log]
file delete -force $image $log

if {[catch {exec iverilog -g2012 -DSEQ_INSTANCE=$instance -s seq_bench -o $image \
               $bench $model $sequencer 2>@1} output]} {
  puts $output
  stop "compilation failed"
}
if {$output ne ""} {
  puts $output
}

set status [catch {exec vvp -n $image 2>@1} output]
set handle [open $log w]
puts $handle $output
close $handle
puts $output
if {$status} {
  stop "simulation failed, see $log"
}

# ============================================================================
# Figures
# ============================================================================
# The bench prints its figures once, at its end. A run cut short lacks them.

foreach figure {failures checks reads} {
  set values [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
  if {[llength $values] != 2} {
    stop "expected one '$figure = N' line, found [expr {[llength $values] / 2}]"
  }
  set count($figure) [lindex $values 1]
}
if {$count(checks) == 0 || $count(reads) == 0} {
  stop "no checks made"
}

# ============================================================================
# seq_reset.tcl : sequencer reset test on RTL and gates
# ============================================================================

set bench     bench/seq_reset.sv
set sequencer rtl/sorfuse_seq.sv
set netlist   build/rtl/sorfuse_seq.v
set cells     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
if {[info exists ::env(SIGNOFF_DIR)]} {
  set work $::env(SIGNOFF_DIR)
} else {
  set work build/seq_reset
}

proc stop {message} {
  puts "seq_reset: $message"
  exit 1
}

set sources [dict create \
  rtl   [list $sequencer] \
  gates [list $netlist $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]]

foreach path [list $bench {*}[dict get $sources rtl] {*}[dict get $sources gates]] {
  if {![file isfile $path]} {
    stop "missing $path"
  }
}

# A netlist older than its sources tests old logic.
foreach source [list $sequencer scripts/synth_seq.tcl] {
  if {[file mtime $source] > [file mtime $netlist]} {
    stop "$netlist is older than $source, run make rtl"
  }
}
file mkdir $work

# ============================================================================
# Runs
# ============================================================================
# Icarus prints a "sorry" line for each conditional edge path in the kit's
# specify blocks, which it ignores, so compiler output goes to a log.

set total_unknown 0
set total_checks  0

dict for {view files} $sources {
  set image   [file join $work seq_reset_$view.vvp]
  set compile [file join $work seq_reset_${view}_compile.log]
  set log     [file join $work seq_reset_$view.log]
  file delete -force $image $log

  set status [catch {exec iverilog -g2012 -s seq_reset -o $image $bench {*}$files 2>@1} output]
  set handle [open $compile w]
  puts $handle $output
  close $handle
  if {$status} {
    puts $output
    stop "compilation of the $view view failed"
  }

  set status [catch {exec vvp -n $image 2>@1} output]
  set handle [open $log w]
  puts $handle $output
  close $handle
  if {$status} {
    puts $output
    stop "simulation of the $view view failed, see $log"
  }

  puts "$view view:"
  foreach line [split $output "\n"] {
    if {![regexp {^\w+ = } $line]} {
      puts "  $line"
    }
  }

  foreach figure {unknown_outputs reset_checks} {
    set values [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
    if {[llength $values] != 2} {
      stop "$view view: expected one '$figure = N' line, found [expr {[llength $values] / 2}]"
    }
    set count($figure) [lindex $values 1]
  }
  if {$count(reset_checks) == 0} {
    stop "$view view: no checks made"
  }
  puts "  $count(unknown_outputs) unknown output bits in $count(reset_checks) checked"
  incr total_unknown $count(unknown_outputs)
  incr total_checks  $count(reset_checks)
}

puts "unknown_outputs = $total_unknown"
puts "reset_checks = $total_checks"

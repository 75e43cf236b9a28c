# ============================================================================
# seq_flow.tcl : sorfuse_seq through the stock OpenROAD flow
# ============================================================================

proc fail {message {log ""}} {
  if {$log ne "" && [file exists $log]} {
    set handle [open $log r]
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle
    puts stderr [join [lrange $lines end-29 end] "\n"]
  }
  puts stderr "seq_flow: $message"
  exit 1
}

proc write_file {path text} {
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
}

proc read_file {path} {
  if {![file exists $path]} {
    fail "missing $path"
  }
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

# Work folder
if {$argc == 1} {
  set work [lindex $argv 0]
} elseif {$argc == 0 && [info exists ::env(SIGNOFF_DIR)]} {
  set work $::env(SIGNOFF_DIR)
} else {
  fail "usage: tclsh scripts/seq_flow.tcl \[WORK_FOLDER\] (or set SIGNOFF_DIR)"
}
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
}

set root      [pwd]
set work      [file normalize $work]
set design    sorfuse_seq
set rtl       [file join $root rtl $design.sv]
set sdc       [file join $root scripts seq_flow.sdc]
set libraries $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set slow_lib  $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
set fast_lib  $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
set corners   [dict create slow $slow_lib fast $fast_lib]
set results   $work/results/ihp-sg13g2/$design/base

foreach folder {logs objects reports results timing} {
  file delete -force [file join $work $folder]
}
file mkdir $work $work/timing

# ============================================================================
# Flow configuration
# ============================================================================

# Tracks on the cells' grid of 0.48 um sites and 0.42 um steps
set tracks ""
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  append tracks "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n"
}
append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
write_file $work/tracks.tcl $tracks

write_file $work/fastroute.tcl [join {
  {set_global_routing_layer_adjustment Metal2-Metal5 0.3}
  {set_routing_layers -signal Metal2-Metal5}
} "\n"]\n

# The port budgets move to the built tree before the flow repairs timing.
write_file $work/post_cts.tcl [join [list \
  {set ::clock_tree_built 1} \
  [list read_sdc $sdc] \
  {set_propagated_clock [all_clocks]} \
  {estimate_parasitics -placement} \
  repair_timing_helper \
  detailed_placement] "\n"]\n

# The kit's power ring needs a core of about 100 um, far more than the
# sequencer's cells, so the floorplan is fixed rather than sized by
# utilisation. Die and core corners lie on multiples of both track pitches,
# and the core starts on a row boundary (3.78 um).
write_file $work/config.mk [subst -nocommands {export DESIGN_NAME            = $design
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $rtl
export SDC_FILE               = $sdc
export SYNTH_HDL_FRONTEND     = slang

export TYP_LIB_FILES          = $libraries/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES         = $slow_lib
export FAST_LIB_FILES         = $fast_lib
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

export DIE_AREA               = 0 0 141.12 141.12
export CORE_AREA              = 20.16 22.68 120.96 120.96
export MAKE_TRACKS            = $work/tracks.tcl
export FASTROUTE_TCL          = $work/fastroute.tcl

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $work/post_cts.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
}]

# ============================================================================
# Flow
# ============================================================================

set ::env(TMPDIR) /tmp
set start [clock milliseconds]
if {[catch {
  exec make -C $work -f $::env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$work/config.mk WORK_HOME=$work NUM_CORES=2 >& $work/flow.log
}]} {
  fail "stock flow failed, see $work/flow.log" $work/flow.log
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "flow: %s through routing and finish in %.0f s" $design $seconds]

foreach file {6_final.odb 6_final.spef} {
  if {![file exists $results/$file]} {
    fail "the flow left no $file"
  }
}

# ============================================================================
# Routing check
# ============================================================================

set report $work/timing/route_drc.rpt
write_file $work/timing/route_drc.tcl [subst -nocommands {read_db $results/6_final.odb
drt::check_drc -output_file $report
puts "check_drc done"
}]
set log $work/timing/route_drc.log
if {[catch {exec openroad -no_init -exit $work/timing/route_drc.tcl >& $log}]
    || ![regexp {check_drc done} [read_file $log]]} {
  fail "check_drc did not finish" $log
}
set violations [regexp -all -line {^\s*violation type:} [read_file $report]]
set figures [dict create route_violations $violations]

# ============================================================================
# Timing, one corner at a time
# ============================================================================

# Run in openroad after a header that sets liberty, odb, spef, sdc and folder
set sta_body {
read_liberty $liberty
read_db $odb
set ::clock_tree_built 1
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Parasitics on every net
# The tree's dummy loads have open outputs, which have no net to annotate.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found \d+ unannotated drivers} $annotation]} {
  error "no parasitic annotation report"
}
set block [ord::get_db_block]
set missing 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> pin]} {
    continue
  }
  if {[regexp {^(.+)/([^/]+)$} $pin -> instance terminal]
      && [set cell [$block findInst $instance]] ne "NULL"
      && [[$cell findITerm $terminal] getNet] eq "NULL"} {
    continue
  }
  incr missing
}
if {$missing > 0} {
  error "$missing drivers without parasitics"
}

# Every endpoint constrained
if {![check_setup -verbose]} {
  error "incomplete constraints"
}

report_checks -path_delay max -group_path_count 10 -fields {slew cap} > $folder/setup.rpt
report_checks -path_delay min -group_path_count 10 -fields {slew cap} > $folder/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $folder/electrical.rpt
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
}

dict for {corner liberty} $corners {
  set folder $work/timing/$corner
  file mkdir $folder
  set header ""
  foreach {name value} [list liberty $liberty odb $results/6_final.odb \
      spef $results/6_final.spef sdc $sdc folder $folder] {
    append header [list set $name $value] "\n"
  }
  write_file $folder/sta.tcl $header$sta_body

  set log $folder/sta.log
  if {[catch {exec openroad -no_init -exit $folder/sta.tcl >& $log}]} {
    fail "timing at the $corner corner failed" $log
  }
  set text [read_file $log]
  foreach check {setup hold} {
    if {![regexp -line "^${check}_slack = (\\S+)$" $text -> slack]
        || ![string is double -strict $slack] || abs($slack) > 1e3} {
      fail "no $check slack at the $corner corner" $log
    }
    dict set figures ${check}_slack_$corner [format %.4f $slack]
  }
}

# ============================================================================
# Figures
# ============================================================================

dict for {name value} $figures {
  puts "$name = $value"
}

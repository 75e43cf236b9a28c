# ---------------------------------------------------------------------------
# mc_stats.tcl    trip statistics of a mismatch sweep
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/mc_stats.tcl FOLDER
# FOLDER holds one CORNER_sample_N/run.log per sample of the trip_mc bench.

set limit_one  8.0
set limit_zero 0.2

proc fail {message} {
    puts stderr "mc_stats: $message"
    exit 1
}

proc stats {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    set sigma [expr {$count > 1 ? sqrt($square / ($count - 1)) : 0.0}]
    return [list $count $mean $sigma]
}

if {[llength $argv] != 1} {
    fail "usage: mc_stats.tcl FOLDER"
}
set folder [lindex $argv 0]
set logs [lsort -dictionary [glob -nocomplain -directory $folder */run.log]]
if {![llength $logs]} {
    fail "no sample logs under $folder"
}

# ---------------------------------------------------------------------------
# Collect
# ---------------------------------------------------------------------------

set corners {}
foreach log $logs {
    set sample [file tail [file dirname $log]]
    if {![regexp {^(.+)_sample_\d+$} $sample -> corner]} {
        fail "$sample is not a sample folder"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach mode {normal margin} {
        for {set column 0} {$column < 8} {incr column} {
            set found [regexp -all -inline -line "^r_${mode}_col$column = (\\S+)\$" $text]
            if {![llength $found]} {
                fail "$log has no r_${mode}_col$column"
            }
            set value [lindex $found end]
            if {![string is double -strict $value]} {
                fail "$log: r_${mode}_col$column is not a number: $value"
            }
            lappend trips($corner,$mode) $value
        }
    }
    if {$corner ni $corners} {
        lappend corners $corner
    }
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
# Margins are in sigma of the column trips: the normal trip to the 8 kOhm
# that must read 1 and to the 200 ohm that must read 0, and the margin trip
# to the normal trip plus 4 kOhm.

puts "| Corner | Columns | Normal mean | Normal sigma | To 8 kOhm | To 200 ohm | Margin mean | Margin sigma | Gap to 4 kOhm |"
puts "|--------|---------|-------------|--------------|-----------|------------|-------------|--------------|---------------|"
foreach corner $corners {
    lassign [stats $trips($corner,normal)] count mean sigma
    lassign [stats $trips($corner,margin)] - mean_margin sigma_margin
    if {$sigma <= 0.0 || $sigma_margin <= 0.0} {
        fail "$corner: no spread in the trips, so no margin in sigma"
    }
    set to_one  [expr {($limit_one - $mean) / $sigma}]
    set to_zero [expr {($mean - $limit_zero) / $sigma}]
    set gap [expr {($mean_margin - $mean - 4.0) / hypot($sigma, $sigma_margin)}]
    puts [format "| %s | %d | %.3f kOhm | %.3f kOhm | %.1f | %.1f | %.2f kOhm | %.3f kOhm | %.1f |" \
        $corner $count $mean $sigma $to_one $to_zero $mean_margin $sigma_margin $gap]
}

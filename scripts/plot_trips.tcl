# ============================================================================
# plot_trips.tcl : trip resistances over the corners, for the datasheet
# ============================================================================
# Usage: tclsh scripts/plot_trips.tcl TRIP_RUN_FOLDER OUTPUT_PNG
# TRIP_RUN_FOLDER holds one folder per corner, each with the run.log of the
# trip bench (build/signoff/sorfuse/spec/trip after `make test`).

proc fail {message} {
    puts stderr "plot_trips: $message"
    exit 1
}

proc figure {log name} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set pattern "\n$name = (\[-+0-9.eE\]+)"
    if {![regexp $pattern "\n$text" -> value] || ![string is double -strict $value]} {
        fail "$log has no $name"
    }
    return $value
}

if {$argc != 2} {
    fail "usage: tclsh scripts/plot_trips.tcl TRIP_RUN_FOLDER OUTPUT_PNG"
}
lassign $argv folder output
set corners {tt ss_cold ff_hot sf_cold fs_hot}

# Data
set data [file rootname $output].dat
set handle [open $data w]
set index 0
foreach corner $corners {
    set log [file join $folder $corner run.log]
    if {![file exists $log]} {
        fail "missing $log"
    }
    set values {}
    foreach name {r_normal r_ref r_margin} {
        lappend values [figure $log $name]
    }
    puts $handle "$index $corner [join $values { }]"
    incr index
}
close $handle

# Plot
set script [file rootname $output].gp
set handle [open $script w]
puts $handle "set terminal png size 720,420 noenhanced
set output '$output'
set grid ytics
set ylabel 'kOhm'
set yrange \[0:25\]
set xrange \[-0.5:4.5\]
set key top left
set title 'Trip resistances over the corners (trip bench, extracted row)'
plot '$data' using 1:3:xtic(2) with linespoints pt 7 title 'normal trip', \\
     '' using 1:4 with linespoints pt 6 title 'quarter of the reference resistor', \\
     '' using 1:5 with linespoints pt 5 title 'margin trip', \\
     8 with lines dt 2 title '8 kOhm, must read 1'"
close $handle
if {[catch {exec gnuplot $script} message]} {
    fail "gnuplot: $message"
}
file delete $script $data
if {![file exists $output] || [file size $output] == 0} {
    fail "gnuplot wrote no $output"
}

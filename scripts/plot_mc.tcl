# ============================================================================
# plot_mc.tcl : histogram of the mismatch trips, for the datasheet
# ============================================================================
# Usage: tclsh scripts/plot_mc.tcl MC_RUN_FOLDER OUTPUT_PNG
# MC_RUN_FOLDER holds the sample folders of the trip_mc bench
# (build/mc/spec/trip_mc after `make mc`).

proc fail {message} {
    puts stderr "plot_mc: $message"
    exit 1
}

if {$argc != 2} {
    fail "usage: tclsh scripts/plot_mc.tcl MC_RUN_FOLDER OUTPUT_PNG"
}
lassign $argv folder output

# Normal trips of every column, by corner
set trips [dict create]
set samples [lsort [glob -nocomplain -directory $folder -type d *_sample_*]]
if {[llength $samples] == 0} {
    fail "no sample folders in $folder"
}
foreach sample $samples {
    if {![regexp {^(.+)_sample_\d+$} [file tail $sample] -> corner]} {
        fail "unexpected folder $sample"
    }
    set handle [open [file join $sample run.log] r]
    set text [read $handle]
    close $handle
    for {set column 0} {$column < 8} {incr column} {
        if {![regexp "\nr_normal_col$column = (\[-+0-9.eE\]+)" "\n$text" -> value]
                || ![string is double -strict $value]} {
            fail "$sample has no r_normal_col$column"
        }
        dict lappend trips $corner $value
    }
}

# Histogram in 50 ohm bins
set bin 0.05
set data [file rootname $output].dat
set handle [open $data w]
set plots {}
set block 0
foreach corner [lsort [dict keys $trips]] {
    set counts [dict create]
    foreach value [dict get $trips $corner] {
        dict incr counts [expr {int(floor($value / $bin))}]
    }
    foreach key [lsort -integer [dict keys $counts]] {
        puts $handle "[expr {($key + 0.5) * $bin}] [dict get $counts $key]"
    }
    puts $handle "\n"
    set count [llength [dict get $trips $corner]]
    lappend plots "'$data' index $block using 1:2 with boxes fill solid 0.5 title '$corner, $count column trips'"
    incr block
}
close $handle

set script [file rootname $output].gp
set handle [open $script w]
puts $handle "set terminal png size 720,460 noenhanced
set output '$output'
set grid ytics
set xlabel 'normal trip (kOhm)'
set ylabel 'columns in a 50 ohm bin'
set xrange \[0:9\]
set key outside bottom center horizontal
set boxwidth $bin
set title 'Normal trip under mismatch (trip_mc, extracted row)'
set arrow from 8,graph 0 to 8,graph 1 nohead dt 2 lw 2
set arrow from 0.2,graph 0 to 0.2,graph 1 nohead dt 2 lw 2
set label '8 kOhm reads 1' at 7.9,graph 0.5 right
set label '200 ohm reads 0' at 0.3,graph 0.4
plot [join $plots {, }]"
close $handle
if {[catch {exec gnuplot $script} message]} {
    fail "gnuplot: $message"
}
file delete $script $data
if {![file exists $output] || [file size $output] == 0} {
    fail "gnuplot wrote no $output"
}

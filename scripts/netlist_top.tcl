# ---------------------------------------------------------------------------
# netlist_top.tcl    restore a leaf netlist's top .subckt for ngspice
# ---------------------------------------------------------------------------
# xschem comments out the top cell's .subckt and .ends lines and closes the
# file with .end, which would end any deck that includes it.

set path [lindex $argv 0]
if {![file exists $path]} {
    puts stderr "netlist_top: $path was not written"
    exit 1
}
set handle [open $path]
set lines [split [read $handle] "\n"]
close $handle

set kept {}
set found 0
set header 0
foreach line $lines {
    if {[regexp {^\*\*\.subckt } $line]} {
        set line [string range $line 2 end]
        incr found
        set header 1
    } elseif {$header && [regexp {^\*\+} $line]} {
        set line [string range $line 1 end]
    } elseif {[regexp {^\*\*\.ends} $line]} {
        set line [string range $line 2 end]
        set header 0
    } elseif {[string trim $line] eq ".end"} {
        continue
    } else {
        set header 0
    }
    lappend kept $line
}
if {$found != 1} {
    puts stderr "netlist_top: $path has no single top .subckt"
    exit 1
}
set handle [open $path w]
puts -nonewline $handle [join $kept "\n"]
close $handle

# ---------------------------------------------------------------------------
# gds_write.tcl    write a text layout case as GDSII
# ---------------------------------------------------------------------------
# A case holds one shape or placement a line, with lengths in um on a 1 nm
# grid. Lines before the first "cell" line belong to cell "top", and lines
# starting with # are comments. The line forms are listed below.
#
#   LAYER DATATYPE X1 Y1 X2 Y2                      rectangle
#   box LAYER BOXTYPE X1 Y1 X2 Y2                   BOX element
#   poly LAYER DATATYPE X Y X Y ...                 polygon, closed here
#   path LAYER DATATYPE WIDTH TYPE X Y X Y ...      path
#   cell NAME                                       start of cell NAME
#   sref NAME X Y ANGLE MIRROR [MAG]                placement
#   aref NAME X Y COLUMNS ROWS DX DY ANGLE MIRROR   array, pitches in the parent

proc record {type kind {payload ""}} {
    return [binary format Scc [expr {4 + [string length $payload]}] $type $kind]$payload
}

proc text {type value} {
    if {[string length $value] % 2} {
        append value "\0"
    }
    return [record $type 6 $value]
}

proc real8 {value} {
    set sign 0
    if {$value < 0} {
        set sign 1
        set value [expr {-$value}]
    }
    set exponent 64
    if {$value == 0} {
        set exponent 0
    }
    while {$value >= 1} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value > 0 && $value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {min(round($value * 2 ** 56), 2 ** 56 - 1)}]
    return [binary format W [expr {($sign << 63) | ($exponent << 56) | $mantissa}]]
}

proc nm {value} {
    return [expr {round($value * 1000)}]
}

proc xy {coordinates} {
    set values {}
    foreach value $coordinates {
        lappend values [nm $value]
    }
    return [record 0x10 3 [binary format I* $values]]
}

proc placement {angle mirror mag} {
    set out ""
    if {$mirror || $angle != 0 || $mag != 1} {
        append out [record 0x1A 1 [binary format S [expr {$mirror ? 0x8000 : 0}]]]
    }
    if {$mag != 1} {
        append out [record 0x1B 5 [real8 $mag]]
    }
    if {$angle != 0} {
        append out [record 0x1C 5 [real8 $angle]]
    }
    return $out
}

lassign $argv source target
set handle [open $source]
set lines [split [read $handle] "\n"]
close $handle

# elements of each cell, in file order
set order {top}
set body(top) ""
set cell top
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set rest [lrange $words 1 end]
    switch -- [lindex $words 0] {
        cell {
            set cell [lindex $words 1]
            if {$cell ni $order} {
                lappend order $cell
                set body($cell) ""
            }
        }
        box {
            lassign $rest layer boxtype x1 y1 x2 y2
            append body($cell) [record 0x2D 0] [record 0x0D 2 [binary format S $layer]] \
                [record 0x2E 2 [binary format S $boxtype]] \
                [xy [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] [record 0x11 0]
        }
        poly {
            set points [lrange $rest 2 end]
            lappend points {*}[lrange $points 0 1]
            append body($cell) [record 0x08 0] [record 0x0D 2 [binary format S [lindex $rest 0]]] \
                [record 0x0E 2 [binary format S [lindex $rest 1]]] [xy $points] [record 0x11 0]
        }
        path {
            lassign $rest layer datatype width type
            append body($cell) [record 0x09 0] [record 0x0D 2 [binary format S $layer]] \
                [record 0x0E 2 [binary format S $datatype]] [record 0x21 2 [binary format S $type]] \
                [record 0x0F 3 [binary format I [nm $width]]] [xy [lrange $rest 4 end]] [record 0x11 0]
        }
        sref {
            lassign $rest name x y angle mirror mag
            if {$mag eq ""} {
                set mag 1
            }
            append body($cell) [record 0x0A 0] [text 0x12 $name] [placement $angle $mirror $mag] \
                [xy [list $x $y]] [record 0x11 0]
        }
        aref {
            lassign $rest name x y columns rows dx dy angle mirror
            set corners [list $x $y [expr {$x + $columns * $dx}] $y $x [expr {$y + $rows * $dy}]]
            append body($cell) [record 0x0B 0] [text 0x12 $name] [placement $angle $mirror 1] \
                [record 0x13 2 [binary format SS $columns $rows]] [xy $corners] [record 0x11 0]
        }
        default {
            lassign $words layer datatype x1 y1 x2 y2
            append body($cell) [record 0x08 0] [record 0x0D 2 [binary format S $layer]] \
                [record 0x0E 2 [binary format S $datatype]] \
                [xy [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] [record 0x11 0]
        }
    }
}

# library
set dates [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
set stream [record 0x00 2 [binary format S 600]][record 0x01 2 $dates][text 0x02 cases]
append stream [record 0x03 5 [real8 1e-3][real8 1e-9]]
foreach cell $order {
    append stream [record 0x05 2 $dates] [text 0x06 $cell] $body($cell) [record 0x07 0]
}
append stream [record 0x04 0]

file mkdir [file dirname $target]
set handle [open $target wb]
puts -nonewline $handle $stream
close $handle

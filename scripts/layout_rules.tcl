# ---------------------------------------------------------------------------
# layout_rules.tcl    latch-up tie distance and wide-metal spacing
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Kit layers and rules
# ---------------------------------------------------------------------------

# GDS layer and datatype, drawing purpose (klayout/tech/sg13g2.lyp)
set layer_numbers {
    Activ        1  0
    pSD         14  0
    NWell       31  0
    Metal1       8  0
    Metal2      10  0
    Metal3      30  0
    Metal4      50  0
    Metal5      67  0
    TopMetal2  134  0
}

# rule, layer, width above, run above, space at least (um)
set wide_rules {
    M1.e    Metal1      0.30   1.0   0.22
    M1.f    Metal1     10.0   10.0   0.60
    M2.e    Metal2      0.39   1.0   0.24
    M2.f    Metal2     10.0   10.0   0.60
    M3.e    Metal3      0.39   1.0   0.24
    M3.f    Metal3     10.0   10.0   0.60
    M4.e    Metal4      0.39   1.0   0.24
    M4.f    Metal4     10.0   10.0   0.60
    M5.e    Metal5      0.39   1.0   0.24
    M5.f    Metal5     10.0   10.0   0.60
    TM2.bR  TopMetal2   5.0   50.0   5.00
}

# LU.b distance limit and search resolution (um)
set lu_b_limit       20.0
set lu_b_resolution   0.01

# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "layout_rules: $message"
    puts "layout_rules FAIL"
    exit 2
}

# ---------------------------------------------------------------------------
# GDSII stream
# ---------------------------------------------------------------------------

proc real8 {bytes} {
    binary scan $bytes Wu word
    set exponent [expr {(($word >> 56) & 0x7f) - 64}]
    set value [expr {($word & 0xffffffffffffff) / double(1 << 56) * 16.0 ** $exponent}]
    return [expr {$word >> 63 ? -$value : $value}]
}

# record types and the element fields they carry
set record_names {
    0x00 HEADER     0x01 BGNLIB     0x02 LIBNAME    0x03 UNITS
    0x04 ENDLIB     0x05 BGNSTR     0x06 STRNAME    0x07 ENDSTR
    0x08 BOUNDARY   0x09 PATH       0x0A SREF       0x0B AREF
    0x0C TEXT       0x0D LAYER      0x0E DATATYPE   0x0F WIDTH
    0x10 XY         0x11 ENDEL      0x12 SNAME      0x13 COLROW
    0x15 NODE       0x16 TEXTTYPE   0x17 PRESENTATION
    0x19 STRING     0x1A STRANS     0x1B MAG        0x1C ANGLE
    0x1F REFLIBS    0x20 FONTS      0x21 PATHTYPE   0x22 GENERATIONS
    0x23 ATTRTABLE  0x26 ELFLAGS    0x2A NODETYPE   0x2B PROPATTR
    0x2C PROPVALUE  0x2D BOX        0x2E BOXTYPE    0x2F PLEX
    0x30 BGNEXTN    0x31 ENDEXTN    0x34 STRCLASS   0x36 FORMAT
    0x37 MASK       0x38 ENDMASKS   0x39 LIBDIRSIZE 0x3A SRFNAME
    0x3B LIBSECUR
}
set integer_fields {
    LAYER layer  DATATYPE datatype  BOXTYPE datatype  WIDTH width
    PATHTYPE pathtype  BGNEXTN bgnextn  ENDEXTN endextn  STRANS strans
}

# Reads every cell into cells(NAME), a list of element dicts.
proc read_gds {path} {
    global cells unit record_names integer_fields
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set names [dict create]
    dict for {code name} $record_names {
        dict set names [expr {$code}] $name
    }
    set size [string length $data]
    set position 0
    set cell ""
    set element ""
    set record ""
    while {$record ne "ENDLIB"} {
        if {$position + 4 > $size} {
            fail "$path is truncated at byte $position"
        }
        binary scan $data @${position}Sucucu length type kind
        if {$length < 4 || $length % 2 || $position + $length > $size} {
            fail "$path is truncated or corrupt at byte $position"
        }
        if {![dict exists $names $type]} {
            fail "unsupported record type [format 0x%02X $type] at byte $position"
        }
        set record [dict get $names $type]
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set at $position
        incr position $length

        switch -- $record {
            UNITS {
                set unit [expr {[real8 [string range $body 8 15]] * 1e6}]
            }
            BGNSTR - ENDSTR {
                set cell ""
            }
            STRNAME {
                set cell [string trimright $body "\0"]
                if {[info exists cells($cell)]} {
                    fail "cell $cell is defined twice"
                }
                set cells($cell) {}
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$cell eq "" || $element ne ""} {
                    fail "$record outside a cell at byte $at"
                }
                set element [dict create kind $record xy {} strans 0 mag 1.0 angle 0.0 \
                    width 0 pathtype 0 bgnextn 0 endextn 0 columns 1 rows 1 datatype 0]
            }
            LAYER - DATATYPE - BOXTYPE - WIDTH - PATHTYPE - BGNEXTN - ENDEXTN - STRANS {
                if {$element eq ""} {
                    fail "$record outside an element at byte $at"
                }
                binary scan $body [dict get {1 Su 2 S 3 I} $kind] value
                dict set element [dict get $integer_fields $record] $value
            }
            XY {
                binary scan $body I* xy
                dict set element xy $xy
            }
            SNAME {
                dict set element name [string trimright $body "\0"]
            }
            COLROW {
                binary scan $body SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            MAG - ANGLE {
                dict set element [string tolower $record] [real8 $body]
            }
            ENDEL {
                if {$element eq ""} {
                    fail "ENDEL without an element at byte $at"
                }
                if {[dict get $element kind] ni {TEXT NODE}} {
                    lappend cells($cell) $element
                }
                set element ""
            }
        }
    }
    if {![info exists unit]} {
        fail "$path has no UNITS record"
    }
}

# ---------------------------------------------------------------------------
# Shapes to rectangles
# ---------------------------------------------------------------------------

proc polygon_rects {xy where} {
    set points [llength $xy]
    if {$points < 8 || [lrange $xy 0 1] ne [lrange $xy end-1 end]} {
        fail "open or degenerate polygon in $where"
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $points - 2} {incr i 2} {
        lassign [lrange $xy $i $i+3] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            fail "non-Manhattan polygon edge at ($x1 $y1) in $where"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }

    # even-odd fill between the vertical edges of each slab
    set ys [lsort -integer -unique $ys]
    set rects {}
    foreach ylo [lrange $ys 0 end-1] yhi [lrange $ys 1 end] {
        set crossings {}
        foreach edge $edges {
            lassign $edge x elo ehi
            if {$elo <= $ylo && $ehi >= $yhi} {
                lappend crossings $x
            }
        }
        if {[llength $crossings] % 2} {
            fail "self-intersecting polygon in $where"
        }
        foreach {xlo xhi} [lsort -integer $crossings] {
            if {$xlo < $xhi} {
                lappend rects [list $xlo $ylo $xhi $yhi]
            }
        }
    }
    return $rects
}

# Flush (0), half-width (2) and custom (4) ends; 90 degree corners are square.
proc path_rects {element where} {
    dict with element {}
    if {$pathtype ni {0 2 4}} {
        fail "path type $pathtype (round ends) in $where"
    }
    set half [expr {abs($width) / 2.0}]
    set begin [dict get [dict create 0 0 2 $half 4 $bgnextn] $pathtype]
    set finish [dict get [dict create 0 0 2 $half 4 $endextn] $pathtype]

    set points {}
    foreach {x y} $xy {
        if {[lrange $points end-1 end] ne [list $x $y]} {
            lappend points $x $y
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        fail "path with fewer than two points in $where"
    }
    set rects {}
    set previous ""
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        set dx [expr {$x2 > $x1 ? 1 : ($x2 < $x1 ? -1 : 0)}]
        set dy [expr {$y2 > $y1 ? 1 : ($y2 < $y1 ? -1 : 0)}]
        if {$dx != 0 && $dy != 0} {
            fail "non-Manhattan path segment at ($x1 $y1) in $where"
        }
        if {$previous eq [list [expr {-$dx}] [expr {-$dy}]]} {
            fail "path turns back on itself at ($x1 $y1) in $where"
        }
        set previous [list $dx $dy]
        set start [expr {$i == 0 ? $begin : $half}]
        set end [expr {$i == $count - 2 ? $finish : $half}]
        set xa [expr {$x1 - $dx * $start}]
        set ya [expr {$y1 - $dy * $start}]
        set xb [expr {$x2 + $dx * $end}]
        set yb [expr {$y2 + $dy * $end}]
        lappend rects [list \
            [expr {min($xa, $xb) - abs($dy) * $half}] [expr {min($ya, $yb) - abs($dx) * $half}] \
            [expr {max($xa, $xb) + abs($dy) * $half}] [expr {max($ya, $yb) + abs($dx) * $half}]]
    }
    return $rects
}

# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------

proc transform_rects {rects a b c d tx ty} {
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $tx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $ty}]
        set u2 [expr {$a * $x2 + $b * $y2 + $tx}]
        set v2 [expr {$c * $x2 + $d * $y2 + $ty}]
        lappend result [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
            [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    return $result
}

# Returns a dict from "layer datatype" to rectangles in the cell's own frame.
proc flatten {cell} {
    global cells flat visiting wanted
    if {[info exists flat($cell)]} {
        return $flat($cell)
    }
    if {[info exists visiting($cell)]} {
        fail "cell $cell contains itself"
    }
    set visiting($cell) 1
    set shapes [dict create]

    foreach element $cells($cell) {
        set kind [dict get $element kind]
        set where "cell $cell"
        if {$kind in {BOUNDARY BOX PATH}} {
            set key "[dict get $element layer] [dict get $element datatype]"
            if {$kind eq "PATH"} {
                set rects [path_rects $element $where]
            } else {
                set rects [polygon_rects [dict get $element xy] $where]
            }
            if {$key in $wanted} {
                dict lappend shapes $key {*}$rects
            }
            continue
        }

        # references
        set child [dict get $element name]
        if {![info exists cells($child)]} {
            fail "cell $child, placed in $cell, is not in the file"
        }
        set strans [dict get $element strans]
        set mag [dict get $element mag]
        set angle [dict get $element angle]
        if {$strans & 0x0006} {
            fail "absolute magnification or angle on $child in $cell"
        }
        if {abs($mag - 1.0) > 1e-9} {
            fail "magnification $mag on $child in $cell"
        }
        set quarter [expr {round($angle / 90.0)}]
        if {abs($angle - 90.0 * $quarter) > 1e-9} {
            fail "angle $angle on $child in $cell"
        }
        set cosine [lindex {1 0 -1 0} [expr {$quarter % 4}]]
        set sine [lindex {0 1 0 -1} [expr {$quarter % 4}]]
        set mirror [expr {$strans & 0x8000 ? -1 : 1}]
        set a $cosine
        set b [expr {-$sine * $mirror}]
        set c $sine
        set d [expr {$cosine * $mirror}]

        set xy [dict get $element xy]
        set columns [dict get $element columns]
        set rows [dict get $element rows]
        lassign $xy x0 y0 xc yc xr yr
        if {$kind eq "AREF"} {
            if {$columns < 1 || $rows < 1 || [llength $xy] != 6} {
                fail "bad array of $child in $cell"
            }
            set column_step [list [expr {($xc - $x0) / double($columns)}] [expr {($yc - $y0) / double($columns)}]]
            set row_step [list [expr {($xr - $x0) / double($rows)}] [expr {($yr - $y0) / double($rows)}]]
        } else {
            set column_step {0 0}
            set row_step {0 0}
        }
        set inner [flatten $child]
        for {set column 0} {$column < $columns} {incr column} {
            for {set row 0} {$row < $rows} {incr row} {
                set tx [expr {$x0 + $column * [lindex $column_step 0] + $row * [lindex $row_step 0]}]
                set ty [expr {$y0 + $column * [lindex $column_step 1] + $row * [lindex $row_step 1]}]
                dict for {key rects} $inner {
                    dict lappend shapes $key {*}[transform_rects $rects $a $b $c $d $tx $ty]
                }
            }
        }
    }

    unset visiting($cell)
    set flat($cell) $shapes
    return $shapes
}

# ---------------------------------------------------------------------------
# Slabs and intervals
# ---------------------------------------------------------------------------
# An interval list is a flat sorted list {a b a b ...} of disjoint x ranges.

# Cuts the plane at every y edge; each slab is {ylo yhi intervals...}, one
# merged interval list for every rectangle list given.
proc sweep {layers} {
    set events {}
    set index 0
    foreach rects $layers {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x1 < $x2 && $y1 < $y2} {
                lappend events [list $y1 $index "$x1 $x2" 1] [list $y2 $index "$x1 $x2" -1]
            }
        }
        incr index
    }
    set events [lsort -real -index 0 $events]

    set active [lrepeat $index {}]
    set merged [lrepeat $index {}]
    set slabs {}
    set count [llength $events]
    set i 0
    while {$i < $count} {
        set y [lindex $events $i 0]
        set changed {}
        while {$i < $count && [lindex $events $i 0] == $y} {
            lassign [lindex $events $i] y layer span step
            set counts [lindex $active $layer]
            dict incr counts $span $step
            if {[dict get $counts $span] == 0} {
                dict unset counts $span
            }
            lset active $layer $counts
            lappend changed $layer
            incr i
        }
        foreach layer [lsort -unique $changed] {
            lset merged $layer [merge [dict keys [lindex $active $layer]]]
        }
        if {$i < $count} {
            lappend slabs [list $y [lindex $events $i 0] {*}$merged]
        }
    }
    return $slabs
}

proc merge {spans} {
    set result {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {[llength $result] && $a <= [lindex $result end]} {
            if {$b > [lindex $result end]} {
                lset result end $b
            }
        } else {
            lappend result $a $b
        }
    }
    return $result
}

proc intersect {p q} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $p] && $j < [llength $q]} {
        lassign [lrange $p $i $i+1] a b
        lassign [lrange $q $j $j+1] c d
        set low [expr {max($a, $c)}]
        set high [expr {min($b, $d)}]
        if {$low < $high} {
            lappend result $low $high
        }
        if {$b < $d} {
            incr i 2
        } else {
            incr j 2
        }
    }
    return $result
}

proc complement {intervals} {
    set result {}
    set start -1e300
    foreach {a b} $intervals {
        lappend result $start $a
        set start $b
    }
    lappend result $start 1e300
    return $result
}

# Stacks equal intervals of adjacent slabs into rectangles and labels each
# rectangle with its connected area (edge contact, not corner contact).
proc pieces {slabs} {
    global parent
    array unset parent
    set rects {}
    set below {}
    set top ""
    foreach slab $slabs {
        lassign $slab ylo yhi intervals
        if {$ylo != $top} {
            set below {}
        }
        set open [dict create]
        foreach {a b k} $below {
            dict set open "$a $b" $k
        }
        set here {}
        set j 0
        foreach {a b} $intervals {
            if {[dict exists $open "$a $b"]} {
                set k [dict get $open "$a $b"]
                lset rects $k 3 $yhi
            } else {
                set k [llength $rects]
                lappend rects [list $a $ylo $b $yhi]
                set parent($k) $k
            }
            while {$j < [llength $below] && [lindex $below $j+1] <= $a} {
                incr j 3
            }
            for {set m $j} {$m < [llength $below] && [lindex $below $m] < $b} {incr m 3} {
                set parent([find [lindex $below $m+2]]) [find $k]
            }
            lappend here $a $b $k
        }
        set below $here
        set top $yhi
    }
    set labels {}
    for {set k 0} {$k < [llength $rects]} {incr k} {
        lappend labels [find $k]
    }
    return [list $rects $labels]
}

proc find {k} {
    global parent
    while {$parent($k) != $k} {
        set parent($k) [set k $parent($parent($k))]
    }
    return $k
}

# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

proc tie_distance {x y} {
    global ties
    set best Inf
    foreach {x1 y1 x2 y2} $ties {
        set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
        set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
        set square [expr {$dx * $dx + $dy * $dy}]
        if {$square < $best} {
            set best $square
        }
    }
    return [expr {sqrt($best)}]
}

# Farthest point of a box from the ties, by halving the box. A half is
# dropped once its centre distance plus half its diagonal cannot beat the
# floor by more than the resolution, so the answer is at most one resolution
# below the true farthest distance.
proc farthest {x1 y1 x2 y2 floor} {
    global resolution
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set best [list [tie_distance $x $y] $x $y]
    set reach [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
    if {[lindex $best 0] + $reach <= max($floor, [lindex $best 0]) + $resolution} {
        return $best
    }
    if {$x2 - $x1 >= $y2 - $y1} {
        set halves [list $x1 $y1 $x $y2 $x $y1 $x2 $y2]
    } else {
        set halves [list $x1 $y1 $x2 $y $x1 $y $x2 $y2]
    }
    foreach {u1 v1 u2 v2} $halves {
        set found [farthest $u1 $v1 $u2 $v2 [expr {max($floor, [lindex $best 0])}]]
        if {[lindex $found 0] > [lindex $best 0]} {
            set best $found
        }
    }
    return $best
}

# Returns violation lines and the largest distance (um).
proc lu_b {activ psd nwell} {
    global ties unit resolution lu_b_limit lu_b_resolution notes
    set resolution [expr {$lu_b_resolution / $unit}]
    set limit [expr {$lu_b_limit / $unit}]

    # N+ area and ties outside NWell
    set nplus {}
    set tie {}
    foreach slab [sweep [list $activ $psd $nwell]] {
        lassign $slab ylo yhi active implant well
        set outside [complement $well]
        lappend nplus [list $ylo $yhi [intersect $active [intersect [complement $implant] $outside]]]
        lappend tie [list $ylo $yhi [intersect [intersect $active $implant] $outside]]
    }
    lassign [pieces $nplus] areas labels
    set ties [concat {*}[lindex [pieces $tie] 0]]

    if {![llength $areas]} {
        lappend notes "no N+ area outside NWell, LU.b has nothing to measure"
        return [list {} 0.0]
    }

    # farthest point of every connected N+ area
    set worst [dict create]
    set overall 0.0
    foreach rect $areas label $labels {
        if {![llength $ties]} {
            dict set worst $label [list Inf {*}[lrange $rect 0 1]]
            continue
        }
        set previous [expr {[dict exists $worst $label] ? [lindex [dict get $worst $label] 0] : 0.0}]
        set floor [expr {max($previous, min($overall, $limit))}]

        # corners first, where the farthest point usually is
        lassign $rect x1 y1 x2 y2
        set found {-1 0 0}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            set distance [tie_distance $x $y]
            if {$distance > [lindex $found 0]} {
                set found [list $distance $x $y]
            }
        }
        set inner [farthest {*}$rect [expr {max($floor, [lindex $found 0])}]]
        if {[lindex $inner 0] > [lindex $found 0]} {
            set found $inner
        }
        if {[lindex $found 0] > $previous} {
            dict set worst $label $found
        }
        set overall [expr {max($overall, [lindex $found 0])}]
    }

    set violations {}
    set overall 0.0
    dict for {label found} $worst {
        lassign $found distance x y
        set overall [expr {max($overall, $distance)}]
        if {$distance > $limit} {
            set shown none
            if {$distance != Inf} {
                set shown [format %.3f [expr {$distance * $unit}]]
            }
            lappend violations [list $distance [format "violation LU.b Activ at %.3f %.3f distance %s required %.3f" \
                [expr {$x * $unit}] [expr {$y * $unit}] $shown $lu_b_limit]]
        }
    }
    set lines {}
    foreach entry [lsort -real -decreasing -index 0 [lsort -index 1 $violations]] {
        lappend lines [lindex $entry 1]
    }
    return [list $lines [expr {$overall * $unit}]]
}

# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

# Width and run are taken on the merged layer, cut into slabs at every shape
# edge. In a slab, the width of a line is the extent of its metal across the
# space (along x for a space measured in x). The parallel run is the length
# over which the two facing edges keep their position and face each other
# with no metal between, while the same one of the two lines stays wider
# than the rule's width. Spaces are measured in x and in y, and a notch
# counts as a space.

# Runs of close facing edges in x; each is {rule xa xb ylo yhi space required}.
proc close_runs {rects rules} {
    set found {}
    set open [lrepeat [llength $rules] {}]
    set top ""
    foreach slab [concat [sweep [list $rects]] {{Inf Inf {}}}] {
        lassign $slab ylo yhi intervals
        set contiguous [expr {$ylo == $top}]
        set index 0
        foreach rule $rules {
            lassign $rule name width run space
            set before [lindex $open $index]
            set here [dict create]
            for {set i 1} {$i < [llength $intervals] - 2} {incr i 2} {
                lassign [lrange $intervals [expr {$i - 1}] [expr {$i + 2}]] a b c d
                if {$c - $b >= $space} {
                    continue
                }
                foreach side {left right} extent [list [expr {$b - $a}] [expr {$d - $c}]] {
                    if {$extent > $width} {
                        set key "$b $c $side"
                        set start $ylo
                        if {$contiguous && [dict exists $before $key]} {
                            set start [dict get $before $key]
                        }
                        dict set here $key $start
                    }
                }
            }
            dict for {key start} $before {
                if {!($contiguous && [dict exists $here $key]) && $top - $start > $run} {
                    lassign $key xa xb
                    lappend found [list $name $xa $xb $start $top [expr {$xb - $xa}] $space]
                }
            }
            lset open $index $here
            incr index
        }
        set top $yhi
    }

    # one entry for a gap whose two sides both qualify
    set merged {}
    set last [dict create]
    foreach entry [lsort -real -index 3 $found] {
        lassign $entry name xa xb start top
        set gap [list $name $xa $xb]
        if {[dict exists $last $gap] && $start <= [lindex $merged [dict get $last $gap] 4]} {
            set index [dict get $last $gap]
            lset merged $index 4 [expr {max($top, [lindex $merged $index 4])}]
        } else {
            dict set last $gap [llength $merged]
            lappend merged $entry
        }
    }
    return $merged
}

proc wide_spacing {layer rects rules} {
    global unit
    set transposed {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend transposed [list $y1 $x1 $y2 $x2]
    }
    set violations {}
    foreach entry [close_runs $rects $rules] {
        lassign $entry name xa xb ylo yhi space required
        lappend violations [list $name $xa $ylo $xb $yhi $space $required]
    }
    foreach entry [close_runs $transposed $rules] {
        lassign $entry name ya yb xlo xhi space required
        lappend violations [list $name $xlo $ya $xhi $yb $space $required]
    }

    set lines {}
    foreach entry $violations {
        lassign $entry name x1 y1 x2 y2 space required
        lappend lines [list [expr {double($space) / $required}] \
            [format "violation %s %s at %.3f %.3f %.3f %.3f space %.3f required %.3f" $name $layer \
                [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}] \
                [expr {$space * $unit}] [expr {$required * $unit}]]]
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# thresholds in database units, rounded to drop float noise
proc units {value} {
    global unit
    return [expr {round($value / $unit * 1e6) / 1e6}]
}

proc main {path top} {
    global cells layer_numbers wide_rules lu_b_resolution wanted notes
    read_gds $path
    if {![info exists cells($top)]} {
        fail "top cell $top is not in $path"
    }

    set wanted {}
    foreach {name layer datatype} $layer_numbers {
        lappend wanted "$layer $datatype"
    }
    set shapes [flatten $top]

    # Whole numbers are written alike, so that equal edges make equal keys.
    foreach {name layer datatype} $layer_numbers {
        set rects($name) {}
        if {[dict exists $shapes "$layer $datatype"]} {
            foreach rect [dict get $shapes "$layer $datatype"] {
                set corners {}
                foreach value $rect {
                    lappend corners [expr {$value == round($value) ? round($value) : $value}]
                }
                lappend rects($name) $corners
            }
        }
    }

    set notes {}
    lassign [lu_b $rects(Activ) $rects(pSD) $rects(NWell)] lu_b_lines lu_b_distance

    set wide_lines {}
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2} {
        set rules {}
        foreach {name rule_layer width run space} $wide_rules {
            if {$rule_layer eq $layer} {
                lappend rules [list $name [units $width] [units $run] [units $space]]
            }
        }
        lappend wide_lines {*}[wide_spacing $layer $rects($layer) $rules]
    }

    # report, worst first
    foreach line $lu_b_lines {
        puts $line
    }
    foreach entry [lsort -real -index 0 [lsort -index 1 $wide_lines]] {
        puts [lindex $entry 1]
    }
    foreach note $notes {
        puts "note: $note"
    }
    set measured {}
    foreach {name layer datatype} $layer_numbers {
        lappend measured "$name $layer/$datatype"
    }
    puts "note: measured layers [join $measured {, }]"
    puts "note: not checked are other layers and datatypes (pins, labels, fill),\
        nSD:block 7/21 and PWell:block 46/21, which the kit also uses for N+ and ties,\
        and TEXT and NODE elements"
    puts "note: LU.b distances are at most $lu_b_resolution um below the true value"
    if {$lu_b_distance == Inf} {
        puts "lu_b_max_distance_um = inf"
    } else {
        puts [format "lu_b_max_distance_um = %.3f" $lu_b_distance]
    }
    puts "lu_b_violations = [llength $lu_b_lines]"
    puts "wide_space_violations = [llength $wide_lines]"
    if {[llength $lu_b_lines] || [llength $wide_lines]} {
        puts "layout_rules FAIL"
        exit 1
    }
    puts "layout_rules PASS"
}

if {$argc != 2} {
    fail "usage: tclsh layout_rules.tcl LAYOUT.gds TOPCELL"
}
if {[catch {main {*}$argv} message]} {
    fail "internal error: $::errorInfo"
}

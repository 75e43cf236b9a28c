# ---------------------------------------------------------------------------
# model_bench.tcl    macro model against the extracted transistors
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
}
set work    $::env(SIGNOFF_DIR)
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set vdd     $::env(SIGNOFF_VDD)
set stdcell [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ===========================================================================
# Deck assembly
# ===========================================================================

# subcircuits that a SPICE text defines, lower case
proc subckts {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# A bench deck with its includes expanded. The corner's header brings the
# models, so .lib lines go. A file that defines any cell of the signoff
# netlist is left out, so that the extracted row and the listed leaves
# stand in for the project's own copies.
proc expand {path provided} {
    global stdcell
    set out {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend out $line
            continue
        }
        if {$name eq "sg13g2_stdcell.spice"} {
            lappend out ".include $stdcell"
            continue
        }
        set file [file normalize [file join [file dirname $path] $name]]
        if {![file exists $file]} {
            fail "$path includes $name, which does not exist"
        }
        set clash 0
        foreach cell [subckts [slurp $file]] {
            if {$cell in $provided} {
                set clash 1
            }
        }
        if {!$clash} {
            lappend out "* from $name" [expand $file $provided]
        }
    }
    return [join $out \n]
}

# run deck, title first, then the corner and the cells
proc assemble {deck run} {
    global header netlist
    set provided [subckts [slurp $netlist]]
    set body [split [expand $deck $provided] \n]
    set text [join [list [lindex $body 0] ".include $header" ".include $netlist" \
        {*}[lrange $body 1 end]] \n]
    spit $run $text
}

# ===========================================================================
# Simulation
# ===========================================================================

# Runs one deck in ngspice and returns its printed figures as a dict. Any
# ngspice error, a failed measure included, stops the bench.
proc simulate {name deck} {
    global work
    set run [file join $work $name.sp]
    set log [file join $work $name.log]
    assemble $deck $run
    set status [catch {exec ngspice -b $run >& $log} message]
    set text [slurp $log]
    if {$status} {
        fail "ngspice $name failed ($message), see $log"
    }
    # An .ic on a missing node or a missing vector is only a warning in
    # ngspice, and would leave a latch or a measure unset.
    foreach pattern {{\merror\M} {aborted} {timestep too small} {singular matrix}
            {non-existent node} {is not available}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
            fail "ngspice $name: [string trim $line], see $log"
        }
    }
    set figures [dict create]
    foreach {match key value} [regexp -all -inline -line \
            {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $text] {
        dict set figures [string tolower $key] $value
    }
    return $figures
}

# SPICE number with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        fail "cannot read the SPICE number $text"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# value of .param NAME in a deck
proc deck_param {deck name} {
    if {![regexp -nocase -line "^\\.param\\s.*\\m$name=(\\S+)" [slurp $deck] -> value]} {
        fail "$deck sets no $name"
    }
    return [spice_number $value]
}

# ===========================================================================
# Read NMOS
# ===========================================================================
# The same charge-based NMOS as rtl/sorfuse_model.sv: current from BL to FN
# is gain * (F(vp - vfn) - F(vp - vbl)) * (1 + length * |vbl - vfn|).

proc softplus {z} {
    if {$z > 30.0} {
        return $z
    }
    return [expr {log(1.0 + exp($z))}]
}

proc charge_f {x slope} {
    set s [expr {$slope * [softplus [expr {$x / (2.0 * $slope)}]]}]
    return [expr {2.0 * $s * $s}]
}

proc charge_df {x slope} {
    set z [expr {$x / (2.0 * $slope)}]
    return [expr {2.0 * $slope * [softplus $z] / (1.0 + exp(-$z))}]
}

proc read_current {nmos vfn vbl} {
    dict with nmos {
        return [expr {$gain * ([charge_f [expr {$pinch - $vfn}] $slope]
            - [charge_f [expr {$pinch - $vbl}] $slope]) * (1.0 + $length * abs($vbl - $vfn))}]
    }
}

# FN of a column whose fuse goes to VSS, by bisection
proc fuse_node {nmos vbl resistance} {
    set low 0.0
    set high $vbl
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set vfn [expr {0.5 * ($low + $high)}]
        if {[read_current $nmos $vfn $vbl] > $vfn / $resistance} {
            set low $vfn
        } else {
            set high $vfn
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Fit of pinch-off, slope and length term on the static points, each a
# list {vfn vbl current}, by relative error. The gain follows in closed
# form for each trial; the grid is refined twice around its best point.
proc fit_nmos {points} {
    set best {}
    set centre {0.55 0.045 1.0}
    set span   {0.45 0.035 1.0}
    set counts {45 14 10}
    for {set round 0} {$round < 3} {incr round} {
        lassign $centre pinch0 slope0 length0
        lassign $span dpinch dslope dlength
        lassign $counts npinch nslope nlength
        for {set i 0} {$i <= $npinch} {incr i} {
            set pinch [expr {$pinch0 - $dpinch + 2.0 * $dpinch * $i / $npinch}]
            for {set j 0} {$j <= $nslope} {incr j} {
                set slope [expr {$slope0 - $dslope + 2.0 * $dslope * $j / $nslope}]
                if {$slope < 0.005} {
                    continue
                }
                for {set k 0} {$k <= $nlength} {incr k} {
                    set length [expr {$length0 - $dlength + 2.0 * $dlength * $k / $nlength}]
                    if {$length < 0.0} {
                        continue
                    }
                    set sum 0.0
                    set square 0.0
                    set ratios {}
                    foreach point $points {
                        lassign $point vfn vbl current
                        set ratio [expr {([charge_f [expr {$pinch - $vfn}] $slope]
                            - [charge_f [expr {$pinch - $vbl}] $slope])
                            * (1.0 + $length * abs($vbl - $vfn)) / $current}]
                        lappend ratios $ratio
                        set sum [expr {$sum + $ratio}]
                        set square [expr {$square + $ratio * $ratio}]
                    }
                    if {$square <= 0.0} {
                        continue
                    }
                    set gain [expr {$sum / $square}]
                    set error 0.0
                    foreach ratio $ratios {
                        set error [expr {$error + ($gain * $ratio - 1.0) ** 2}]
                    }
                    if {$best eq "" || $error < [lindex $best 0]} {
                        set best [list $error $pinch $slope $length $gain]
                    }
                }
            }
        }
        lassign $best error pinch slope length gain
        set centre [list $pinch $slope $length]
        set span [list [expr {4.0 * $dpinch / $npinch}] [expr {4.0 * $dslope / $nslope}] \
            [expr {4.0 * $dlength / $nlength}]]
        set counts {20 20 20}
    }
    lassign $best error pinch slope length gain
    set nmos [dict create pinch $pinch slope $slope length $length gain $gain]
    set worst 0.0
    foreach point $points {
        lassign $point vfn vbl current
        set deviation [expr {abs([read_current $nmos $vfn $vbl] / $current - 1.0)}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    dict set nmos worst $worst
    return $nmos
}

# ===========================================================================
# Linear algebra
# ===========================================================================

# least squares of rows {a1 .. an y}: the n coefficients
proc least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows {
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set m($i,$n) [expr {$m($i,$n) + [lindex $row $i] * [lindex $row end]}]
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            if {abs($m($r,$i)) > abs($m($pivot,$i))} {
                set pivot $r
            }
        }
        for {set j 0} {$j <= $n} {incr j} {
            set swap $m($i,$j)
            set m($i,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        if {abs($m($i,$i)) < 1e-300} {
            fail "singular fit"
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $i} {
                continue
            }
            set factor [expr {$m($r,$i) / $m($i,$i)}]
            for {set j $i} {$j <= $n} {incr j} {
                set m($r,$j) [expr {$m($r,$j) - $factor * $m($i,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {$m($i,$n) / $m($i,$i)}]
    }
    return $result
}

# ===========================================================================
# Block simulations
# ===========================================================================

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------
# Each output edge is timed from the clock edge before it of the polarity
# that launches it.

set logic [simulate model_logic [file join $root bench model_logic.spice]]
set delays [dict create]

proc logic_delay {name key edge} {
    global logic delays
    foreach item [list $key logic_clk_$edge logic_clk_period] {
        if {![dict exists $logic $item] || [dict get $logic $item] <= 0.0} {
            fail "model_logic: $item is missing or its measure found nothing"
        }
    }
    set period [dict get $logic logic_clk_period]
    set offset [expr {[dict get $logic $key] - [dict get $logic logic_clk_$edge]}]
    set value [expr {$offset - $period * floor($offset / $period)}]
    if {$value <= 0.0 || $value >= 0.5 * $period} {
        fail "model_logic: $key lies $value ns after a clock $edge"
    }
    dict set delays $name $value
}

logic_delay T_RWLEN_RISE logic_rwlen_rise rise
logic_delay T_RWLEN_FALL logic_rwlen_fall fall
logic_delay T_PREN_FALL  logic_pren_fall  fall
logic_delay T_PREN_RISE  logic_pren_rise  rise
logic_delay T_SAE_RISE   logic_sae_rise   rise
logic_delay T_SAE_FALL   logic_sae_fall   fall
logic_delay T_DONE_RISE  logic_done_rise  fall
logic_delay T_DONE_FALL  logic_done_fall  rise
logic_delay T_MRG        logic_mrg_rise   rise

# ---------------------------------------------------------------------------
# Read row
# ---------------------------------------------------------------------------

set row_deck [file join $root bench model_row.spice]
set row [simulate model_row $row_deck]

proc figure {key} {
    global row
    if {![dict exists $row $key]} {
        fail "model_row printed no $key"
    }
    return [dict get $row $key]
}

# a time in ns after tready, which a failed measure leaves negative
proc event {key} {
    set value [figure $key]
    if {$value <= 0.0} {
        fail "model_row: $key = $value, its measure found nothing"
    }
    return $value
}

set fuses {}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend fuses [deck_param $row_deck rf$bit]
}
set vsense [figure row_vth]

# ---------------------------------------------------------------------------
# Loads
# ---------------------------------------------------------------------------
# Points below the threshold give the saturated current, points above it
# the knee towards VDD.

proc fit_load {mode} {
    global fuses vsense vdd
    set low {}
    set high {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set vbl [figure row_${mode}_vbl_$bit]
        set current [expr {[figure row_${mode}_vfn_$bit] / [lindex $fuses $bit]}]
        if {$vbl < $vsense} {
            lappend low $current
        } else {
            lappend high [list $vbl $current]
        }
    }
    if {[llength $low] < 2} {
        fail "load $mode: [llength $low] static points below the threshold, 2 needed"
    }
    set saturated [expr {[tcl::mathop::+ {*}$low] / [llength $low]}]
    set sum_xx 0.0
    set sum_xy 0.0
    foreach point $high {
        lassign $point vbl current
        set ratio [expr {$current / $saturated}]
        if {$ratio >= 0.98 || $ratio <= 0.0} {
            continue
        }
        set x [expr {$vdd - $vbl}]
        set y [expr {0.5 * log((1.0 + $ratio) / (1.0 - $ratio))}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    if {$sum_xy <= 0.0} {
        fail "load $mode: no static point on its knee"
    }
    return [list $saturated [expr {$sum_xx / $sum_xy}]]
}

lassign [fit_load n] i_normal knee_normal
lassign [fit_load m] i_margin knee_margin

proc load_current {vbl saturated knee} {
    global vdd
    return [expr {$saturated * tanh(($vdd - $vbl) / $knee)}]
}

# ---------------------------------------------------------------------------
# Read NMOS
# ---------------------------------------------------------------------------

set points {}
foreach mode {n m} {
    for {set bit 0} {$bit < 8} {incr bit} {
        set vfn [figure row_${mode}_vfn_$bit]
        set vbl [figure row_${mode}_vbl_$bit]
        lappend points [list $vfn $vbl [expr {$vfn / [lindex $fuses $bit]}]]
    }
}
set nmos [fit_nmos $points]
set r_read [expr {1.0 / ([dict get $nmos gain] * [charge_df [dict get $nmos pinch] [dict get $nmos slope]])}]

# ---------------------------------------------------------------------------
# Bitline and fuse node capacitance
# ---------------------------------------------------------------------------
# Column 7 rises with the sense open from the PRE release. For each level L
# its time is t0 + C_BL A(L) + C_FN B(L), with A the integral of dV over
# the net current and B that of the FN share. Below pinch-off FN follows
# the bitline, above it FN stays, which separates the two capacitances.

set resistance [lindex $fuses 7]
set levels {}
set times {}
foreach level {100 200 300 500 600 700} {
    lappend levels [figure row_a_level_$level]
    lappend times [event row_a_rise7_$level]
}
set grid 0.002
set area 0.0
set share 0.0
set voltage 0.0
set previous_vfn 0.0
set integrals {}
set pending $levels
while {[llength $pending] > 0} {
    set next [expr {$voltage + $grid}]
    set vfn [fuse_node $nmos $next $resistance]
    set net [expr {[load_current $next $i_normal $knee_normal] - $vfn / $resistance}]
    if {$net <= 0.0} {
        fail "column 7 of model_row cannot reach [lindex $pending 0] V on the fitted load"
    }
    set follow [expr {($vfn - $previous_vfn) / $grid}]
    set area [expr {$area + $grid / $net}]
    set share [expr {$share + $follow * $grid / $net}]
    set voltage $next
    set previous_vfn $vfn
    if {$voltage >= [lindex $pending 0]} {
        lappend integrals [list $area $share]
        set pending [lrange $pending 1 end]
    }
}
set rows {}
foreach time $times integral $integrals {
    lassign $integral a b
    lappend rows [list 1.0 [expr {$a * 1e9}] [expr {$b * 1e9}] $time]
}
lassign [least_squares $rows] release c_bitline c_fuse_node
if {$c_bitline <= 0.0 || $c_fuse_node < 0.0} {
    fail "bitline fit gives C_BL = $c_bitline F and C_FN = $c_fuse_node F"
}

# ---------------------------------------------------------------------------
# Delays
# ---------------------------------------------------------------------------

proc delay {name from to} {
    global delays
    set value [expr {[event $to] - [event $from]}]
    if {$value <= 0.0} {
        fail "delay $name from $from to $to is $value ns"
    }
    dict set delays $name $value
}

delay T_RWL_RISE       row_b_rwlen_rise row_b_rwl_rise
delay T_RWL_FALL       row_b_pre_rise   row_b_rwl_fall
delay T_LOAD_ON        row_b_rwlen_rise row_b_ldnb_fall
delay T_MARGIN_ON      row_m_rwlen      row_m_ldmb
delay T_LOAD_OFF       row_b_sae_fall   row_b_ldnb_rise
delay T_PRE_RISE       row_b_sae_fall   row_b_pre_rise
delay T_SAEN_RISE      row_b_sae_rise   row_b_saen_rise
delay T_SAEN_FALL      row_b_sae_fall   row_b_saen_fall
delay T_SAED_RISE      row_b_saen_fall  row_b_saed_rise
delay T_SAED_FALL      row_b_saen_rise  row_b_saed_fall
delay T_DVALID_RISE    row_b_saed_rise  row_b_dvalid_rise
delay T_DVALID_FALL    row_b_done_fall  row_b_dvalid_fall
delay T_SENSE_ONE      row_b_saen_rise  row_b_dout7_rise
delay T_SENSE_ZERO     row_a_saen       row_a_dout_0
delay T_CROSS          row_a_cross_5    row_a_dout_5
set pre_fall [expr {$release - [event row_a_pren]}]
if {$pre_fall <= 0.0} {
    fail "the fitted bitline release comes before PREN falls ($pre_fall ns)"
}
dict set delays T_PRE_FALL $pre_fall

# ===========================================================================
# Model
# ===========================================================================

set parameters [dict create \
    VDD           $vdd \
    I_NORMAL      $i_normal \
    V_KNEE_NORMAL $knee_normal \
    I_MARGIN      $i_margin \
    V_KNEE_MARGIN $knee_margin \
    R_READ        $r_read \
    V_PINCH       [dict get $nmos pinch] \
    V_SLOPE       [dict get $nmos slope] \
    K_LENGTH      [dict get $nmos length] \
    C_BITLINE     $c_bitline \
    C_FUSE_NODE   $c_fuse_node \
    V_SENSE       $vsense]
set parameters [dict merge $parameters $delays]

set overrides {}
dict for {name value} $parameters {
    lappend overrides [format ".%s(%.6g)," $name $value]
}
spit [file join $work model_corner.svh] "`define MODEL_CORNER [join $overrides { }]\n"

# The parameter file goes first, so its define reaches the testbench.
set image [file join $work model_read.vvp]
set log [file join $work model_read.log]
if {[catch {exec iverilog -g2012 -o $image \
        [file join $work model_corner.svh] \
        [file join $root bench model_read_tb.sv] \
        [file join $root rtl sorfuse_model.sv] \
        [file join $root rtl sorfuse_seq.sv] >& $log} message]} {
    fail "iverilog failed ($message), see $log"
}
if {[catch {exec vvp -n $image >>& $log} message]} {
    fail "vvp failed ($message), see $log"
}
set model [dict create]
foreach {match key value} [regexp -all -inline -line \
        {^(model_[a-z]+_[0-9]+k) = ([-+0-9.eE]+)$} [slurp $log]] {
    dict set model $key $value
}

# ===========================================================================
# Transistors
# ===========================================================================

set macro [simulate model_read [file join $root bench model_read.spice]]

# ===========================================================================
# Comparison
# ===========================================================================

set values {}
foreach key [dict keys $macro] {
    if {[regexp {^read_last_([0-9]+k)$} $key -> value]} {
        lappend values $value
    }
}
if {[llength $values] < 3} {
    fail "model_read gave [llength $values] fuse values, 3 needed"
}

set worst -1.0
set report {}
foreach value $values {
    foreach key [list read_rwl_$value read_last_$value] {
        if {![dict exists $macro $key] || [dict get $macro $key] <= 0.0} {
            fail "model_read: $key is missing or its measure found nothing"
        }
    }
    set transistors [expr {[dict get $macro read_last_$value] - [dict get $macro read_rwl_$value]}]
    if {![dict exists $model model_delay_$value]} {
        fail "the model printed no delay for $value"
    }
    set estimate [dict get $model model_delay_$value]
    if {$estimate <= 0.0 || $transistors <= 0.0} {
        fail "sense delay for $value: model $estimate ns, transistors $transistors ns"
    }
    set error [expr {abs($estimate - $transistors) / $transistors * 100.0}]
    if {$error > $worst} {
        set worst $error
    }
    lappend report [list $value $estimate $transistors $error]
}

# ===========================================================================
# Figures
# ===========================================================================
# Units: uA, V, kOhm, fF, ns, %.

puts [format "i_normal = %.4g" [expr {$i_normal * 1e6}]]
puts [format "i_margin = %.4g" [expr {$i_margin * 1e6}]]
puts [format "v_knee_normal = %.4g" $knee_normal]
puts [format "v_knee_margin = %.4g" $knee_margin]
puts [format "r_read = %.4g" [expr {$r_read * 1e-3}]]
puts [format "v_pinch = %.4g" [dict get $nmos pinch]]
puts [format "v_slope = %.4g" [dict get $nmos slope]]
puts [format "k_length = %.4g" [dict get $nmos length]]
puts [format "nmos_fit_error = %.3g" [expr {[dict get $nmos worst] * 100.0}]]
puts [format "c_bitline = %.4g" [expr {$c_bitline * 1e15}]]
puts [format "c_fuse_node = %.4g" [expr {$c_fuse_node * 1e15}]]
puts [format "v_sense = %.4g" $vsense]
dict for {name value} $delays {
    puts [format "%s = %.4g" [string tolower $name] $value]
}
foreach entry $report {
    lassign $entry value estimate transistors error
    puts [format "delay_model_%s = %.4g" $value $estimate]
    puts [format "delay_macro_%s = %.4g" $value $transistors]
    puts [format "error_%s = %.3g" $value $error]
}
puts [format "sense_error = %.3g" $worst]

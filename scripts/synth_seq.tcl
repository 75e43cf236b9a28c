# ============================================================================
# synth_seq.tcl : synthesise sorfuse_seq to sg13g2 standard cells
# ============================================================================

yosys -import

set stdcell  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty  $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cellnet  $stdcell/spice/sg13g2_stdcell.spice
set out      $::env(SEQ_OUT)
set top      sorfuse_seq

# Cells kept out of the logic
set dont_use {
  sg13g2_antennanp sg13g2_decap_* sg13g2_fill_* sg13g2_sighold
  sg13g2_dlygate* sg13g2_lgcp_* sg13g2_slgcp_* sg13g2_sdf*
  sg13g2_dl* sg13g2_ebufn_* sg13g2_einvn_*
}
set dont_use_args {}
foreach pattern $dont_use {
  lappend dont_use_args -dont_use $pattern
}

file mkdir $out

# ============================================================================
# Synthesis and mapping
# ============================================================================

read_slang rtl/sorfuse_seq.sv
read_liberty -lib $liberty
hierarchy -check -top $top
synth -top $top -flatten
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -mapped
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/$top.v

# ============================================================================
# SPICE netlist
# ============================================================================

# The cell modules are redeclared with the pin order of the kit SPICE
# subcircuits (power pins excluded), since write_spice connects by position.
set outputs {X Y Q Q_N Z GCLK L_HI L_LO SH}
set power   {VDD VSS}
set cells   [dict create]
set handle  [open $cellnet r]
while {[gets $handle line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
    dict set cells $name [lsearch -all -inline -not -regexp $pins {^(VDD|VSS)$}]
  }
}
close $handle

set stubs [file join $out ${top}_cells.v]
set handle [open $stubs w]
dict for {name pins} $cells {
  puts $handle "(* blackbox *)"
  puts $handle "module $name ([join $pins {, }]);"
  foreach pin $pins {
    set direction [expr {[lsearch -exact $outputs $pin] >= 0 ? "output" : "input"}]
    puts $handle "  $direction $pin;"
  }
  puts $handle "endmodule"
}
close $handle
read_verilog -overwrite -lib $stubs
file delete $stubs

# Scalar port names A0, SEL0 and so on
splitnets -ports
yosys cd $top
foreach {bus width} {A 3 SEL 8} {
  for {set bit 0} {$bit < $width} {incr bit} {
    yosys rename "$bus\[$bit\]" $bus$bit
  }
}
yosys cd ..

set raw [file join $out ${top}_raw.spice]
setattr -mod -unset top $top
write_spice $raw

# ============================================================================
# Port order and power pins
# ============================================================================

set ports {
  CLK RST_N RD TM_EN PGM A0 A1 A2 RWLEN PREN SAE MRG
  SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 DONE
}
set ports [concat $ports $power]

proc same_set {first second} {
  expr {[lsort $first] eq [lsort $second]}
}

# Ports in the order of the block's symbol in both netlists
set handle [open $out/$top.v r]
set text [read $handle]
close $handle
set pattern "module $top\\((\[^)\]*)\\);"
if {![regexp $pattern $text -> written]} {
  error "no module header in $top.v"
}
set verilog_ports {CLK RST_N RD TM_EN PGM A RWLEN PREN SAE MRG SEL DONE}
if {![same_set [regexp -all -inline {\w+} $written] $verilog_ports]} {
  error "unexpected ports in $top.v: $written"
}
set text [regsub $pattern $text "module $top\([join $verilog_ports {, }]\);"]
set handle [open $out/$top.v w]
puts -nonewline $handle $text
close $handle

# Every cell gets VDD and VSS after its logic pins, as in the kit subcircuits.
# Numbered nets get a letter, so none can be read as ground.
set handle [open $raw r]
set text [read $handle]
close $handle
file delete $raw

set lines {}
set subckts 0
foreach line [split $text "\n"] {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
    if {$name ne $top || ![same_set [concat $pins $power] $ports]} {
      error "unexpected subcircuit: $line"
    }
    set line ".subckt $top [join $ports]"
    incr subckts
  } elseif {[regexp -nocase {^\.ends} $line]} {
    set line ".ends $top"
  } elseif {[regexp {^(X\S*)\s+(.*)\s+(\S+)$} $line -> instance nets cell]} {
    if {![dict exists $cells $cell]} {
      error "unknown cell $cell in $instance"
    }
    set nets [lmap net $nets {expr {[string is digit $net] ? "n$net" : $net}}]

    # Registers are named after their output, so benches can set them.
    if {[string match sg13g2_df* $cell] && [regexp {^[a-z_]+_reg(_\d+_)?$} [lindex $nets 0]]} {
      set instance X[lindex $nets 0]
    }
    set line "$instance [join $nets] [join $power] $cell"
  } elseif {[regexp {^[^*\s]} $line]} {
    error "unexpected line in SPICE netlist: $line"
  }
  lappend lines $line
}
if {$subckts != 1} {
  error "expected one subcircuit, found $subckts"
}

set handle [open $out/$top.spice w]
puts -nonewline $handle [join $lines "\n"]
close $handle

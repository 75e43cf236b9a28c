# ============================================================================
# seq_flow.sdc : sorfuse_seq constraints at 500 MHz
# ============================================================================

# The flow takes ABC's clock period from the line below, so keep its name.
set clk_period 2.0

create_clock -name clk -period $clk_period [get_ports CLK]

# The flow repairs against the same 5 % derate that sign-off times with.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port budgets count from the mean clock arrival at the sequencer's
# registers once the tree is built (::clock_tree_built), so the tree's own
# latency is not charged to the ports.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Radio side
# RD, TM_EN, PGM, A and RST_N come from the radio's registers on the same
# CLK edge. The maximum covers a register's clock-to-output at the slow
# corner and its route to the macro, the minimum a register at the fast
# corner next to the pins.
set_input_delay {*}$outside -max 0.6 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# Read and program drivers
# The read sequence moves in half-cycle steps, so every output is held to
# both clock edges. Each output keeps 0.25 ns of its half period for the
# input stage of the driver behind it. The load is the 40 um wire to the
# drivers (5 fF) and their input gates.
set_output_delay {*}$outside -max 0.25 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -clock_fall -max 0.25 -add_delay $outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $outputs

# RST_N clears the selects through their AND gates without a clock, and its
# release cannot move them, since the select registers are still clear. The
# path keeps a bound of one period in place of a clock edge.
set_max_delay $clk_period -ignore_clock_latency \
  -from [get_ports RST_N] -to [get_ports SEL*]
set_false_path -hold -from [get_ports RST_N] -to [get_ports SEL*]

# RST_N also raises PREN through its output gate without a clock, and its
# release lets PREN follow the registers, which are still clear. The same
# bound of one period applies.
set_max_delay $clk_period -ignore_clock_latency \
  -from [get_ports RST_N] -to [get_ports PREN]
set_false_path -hold -from [get_ports RST_N] -to [get_ports PREN]

# At the first falling edge after RST_N rises, the falling-edge registers
# load their reset value again, because every register feeding them is
# still clear. Their recovery is checked one period later.
set fall_registers [all_registers -fall_clock clk -cells]
set_multicycle_path -setup 2 -from [get_ports RST_N] -to $fall_registers
set_multicycle_path -hold 1 -from [get_ports RST_N] -to $fall_registers

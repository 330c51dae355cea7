current_design edequa_selftest

set clk_period 2.0
set ref_period 50.0
set ref_io_pct 0.2

# CLOCKS
create_clock -name st_clk -period $clk_period [get_ports st_clk]
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# Gated ring clock on the AND gate behind the start latch. Without a clock of its own
# here, OpenSTA traces the divided clock's late latency through the latch.
set ring_gate [get_pins -of_objects [get_nets ring_clock] -filter "direction == output"]
create_generated_clock -name ring_clock -combinational -source [get_ports st_clk] $ring_gate

# Clock gating check at the AND gate. The generated clock on its output hides the gate
# from OpenSTA's own gating check, so the check is stated as a data check: the latch
# output must settle before st_clk rises (setup, one cycle after the latch opens) and
# must not move before st_clk has fallen (hold, on the edge that opens the latch).
set enable_pin [get_pins -of_objects [get_nets enable_latched] -filter "direction == input"]
if { [llength $enable_pin] != 1 } {
  error "enable_latched must drive the ring clock gate alone"
}
set gate_clock_pin {}
foreach pin [get_pins -of_objects [get_cells -of_objects $ring_gate] -filter "direction == input"] {
  if { [get_full_name $pin] != [get_full_name $enable_pin] } {
    lappend gate_clock_pin $pin
  }
}
set_data_check -rise_from $gate_clock_pin -to $enable_pin -setup 0.0
set_data_check -fall_from $gate_clock_pin -to $enable_pin -hold 0.0
set_multicycle_path 1 -setup -through $enable_pin
set_multicycle_path -1 -hold -through $enable_pin

# Divided count clock (prescale[1]) on the buffer that flow/count_clock.tcl places after
# the prescaler register. The synthesised netlist has no buffer yet, so the clock is
# created once the buffer exists.
set ring_clocks [list st_clk ring_clock]
set count_root [get_pins -quiet count_clock_root/X]
if { [llength $count_root] } {
  create_generated_clock -name count_clock -source $ring_gate -master_clock ring_clock \
    -divide_by 4 $count_root
  lappend ring_clocks count_clock
}

# The ring and the reference meet only through two-flop synchronisers (settled,
# gate and gate_sync[1]) and through the count bus, which the reference domain reads
# a full reference period after the returned gate has fallen.
set_clock_groups -name ring_reference -asynchronous \
  -group [get_clocks $ring_clocks] -group [get_clocks clk_ref]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports st_clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_ref st_start st_rst_n st_guard}]
set_load 0.01 [all_outputs]

# INPUTS
# st_start, st_rst_n and st_guard come from the tester with no relation to either
# clock, and they change only while the logic is held in reset or idle. Each is bounded
# by one ring period to its first register or latch, and its hold check is cut.
set async_inputs [get_ports {st_start st_rst_n st_guard}]
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# st_done and st_pass change on clk_ref, and the tester reads them against it.
set_output_delay [expr $ref_period * $ref_io_pct] -max -clock clk_ref [get_ports {st_done st_pass}]
set_output_delay 0.0 -min -clock clk_ref [get_ports {st_done st_pass}]

# st_count is launched by the count clock and has been static for a reference period
# when st_done rises. It is bounded like the clk_ref outputs, and its hold check is cut.
set_max_delay [expr $ref_period * (1 - $ref_io_pct)] -to [get_ports {st_count[*]}]
set_false_path -hold -to [get_ports {st_count[*]}]

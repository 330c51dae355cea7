# A generated clock on the prescaler's own output stops the clock tree builder. The
# clock pins of its loads therefore get a buffer of their own, and the SDC creates the
# divided clock on that buffer's output.
set divider_net [get_nets {prescale[1]}]
set clock_loads [get_pins -of_objects $divider_net -filter "is_register_clock == 1"]
if { [llength $clock_loads] != 14 } {
  error "expected 14 register clock pins on prescale\[1\], found [llength $clock_loads]"
}

# insert_buffer crashes without -buffer_name, and it numbers the names it is given,
# so the buffer and its net are renamed afterwards.
set buffer [insert_buffer -buffer_cell sg13g2_buf_2 -net $divider_net -load_pins $clock_loads \
  -buffer_name count_clock_root -net_name count_clock]
set buffer [sta::sta_to_db_inst $buffer]
$buffer rename count_clock_root
[[$buffer findITerm X] getNet] rename count_clock

# The tree builder skips a net whose driver the resizer made, and the buffer would then
# drive all 14 clock pins against the kit's fanout limit of 8.
$buffer setSourceType NETLIST

read_sdc $::env(SELFTEST_SDC)

# Slew and load limits on one flip-flop

# read the design, with liberty, netlist, transition and load set by the caller
read_liberty $liberty
read_verilog $netlist
link_design top

# propagate the clock, because STA leaves the pins of an ideal clock out of the slew check
create_clock -name clk -period 20 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition $transition [all_inputs]
set_load $load [get_ports Q]

# report the violators, then every pin with its limit
puts "itwin: violators"
report_check_types -max_slew -max_capacitance -violators -digits 5 -no_line_splits
puts "itwin: every pin"
report_check_types -max_slew -max_capacitance -max_count 100 -digits 5 -no_line_splits
puts "itwin: end"

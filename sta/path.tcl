# Least period and hold slack of one register-to-register path

# read the design, with liberty, netlist, transition, load, period, clock, data, output and digits
# set by the caller
read_liberty $liberty
read_verilog $netlist
link_design path

# one ideal clock at both registers with the clock transition of the path, and the capture load
create_clock -name clk -period $period [get_ports $clock]
set_clock_transition $transition [all_clocks]
set_load $load [get_ports $output]

# each edge of the launched value, the setup check and then the hold check
foreach direction {rise fall} {
    puts "itwin: setup $direction"
    report_checks -path_delay max -${direction}_to [get_pins capture/$data] -fields {slew} -digits $digits -no_line_splits
    puts "itwin: hold $direction"
    report_checks -path_delay min -${direction}_to [get_pins capture/$data] -fields {slew} -digits $digits -no_line_splits
}
puts "itwin: end"

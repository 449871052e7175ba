set sta_folder [file dirname [file normalize [info script]]]

# library and netlist
read_liberty $::env(LIBERTY)
read_verilog [file join $sta_folder two_register.v]
link_design two_register
set_cmd_units -time ns -capacitance pF

# clock
create_clock -name clk -period $::env(PERIOD) [get_ports clk]
# The clock net has no cells, so a propagated clock carries the port's
# transition unchanged to both CLK pins.
set_propagated_clock [all_clocks]
set_input_transition $::env(CLOCK_SLEW) [get_ports clk]

# wire between the registers
set_load $::env(WIRE_LOAD) [get_nets stage]

# setup checks at reg2
foreach {edge to_option} {rise -rise_to fall -fall_to} {
  puts "launched $edge"
  report_checks -path_delay max -from [get_pins reg1/CLK] $to_option [get_pins reg2/D] \
    -format full_clock_expanded -fields {cap slew} -digits 6
}

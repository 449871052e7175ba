# library and netlist, as bistable.sta.check_values writes it
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design two_register
set_cmd_units -time ns

# clock
create_clock -name clk -period 10 [get_ports clk]
# Propagate the clock so the checks use the slew assigned at reg2/CLK; an ideal
# clock would take its slew from set_clock_transition instead.
set_propagated_clock [all_clocks]

# slews at reg2, whose constrained input is D or the pin named in PIN
set constrained [get_pins reg2/[expr {[info exists ::env(PIN)] ? $::env(PIN) : "D"}]]
set_assigned_transition -rise -fall $::env(CLOCK_SLEW) [get_pins reg2/CLK]
set_assigned_transition -rise -fall $::env(DATA_SLEW) $constrained

# checks
foreach {check path_delay} {setup max hold min} {
  foreach {edge to_option} {rise -rise_to fall -fall_to} {
    puts "check $check $edge"
    report_checks -path_delay $path_delay $to_option $constrained \
      -format full_clock_expanded -fields {slew} -digits 6
  }
}

# ------------------------------------------------------------------------------
# design.tcl  adder4 with its corner, parasitics and clock
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# design
# ------------------------------------------------------------------------------
# The scene takes katrace's corner name where one is given.
if {$::env(KATRACE_CORNER) ne ""} {
  define_corners $::env(KATRACE_CORNER)
}
read_liberty $::env(KATRACE_LIB)
read_verilog $::env(KATRACE_NETLIST)
link_design adder4
set_cmd_units -time ns -capacitance pF

# The unit tests of the path run without parasitics and leave KATRACE_SPEF empty.
if {$::env(KATRACE_SPEF) ne ""} {
  read_spef $::env(KATRACE_SPEF)
}

# ------------------------------------------------------------------------------
# constraints
# ------------------------------------------------------------------------------
create_clock -name clk -period $::env(KATRACE_PERIOD) [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $::env(KATRACE_SLEW) [all_inputs]

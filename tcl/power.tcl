# ------------------------------------------------------------------------------
# power.tcl  adder4 power under the activity of a VCD
# ------------------------------------------------------------------------------
set out $::env(KATRACE_OUT)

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
read_spef $::env(KATRACE_SPEF)

# ------------------------------------------------------------------------------
# constraints
# ------------------------------------------------------------------------------
create_clock -name clk -period $::env(KATRACE_PERIOD) [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $::env(KATRACE_SLEW) [all_inputs]

# ------------------------------------------------------------------------------
# activity
# ------------------------------------------------------------------------------
# read_vcd prints the count of annotated pins to the log, where the runner reads it.
read_vcd -scope $::env(KATRACE_SCOPE) $::env(KATRACE_VCD)

sta::redirect_file_begin [file join $out annotation.txt]
report_activity_annotation -report_annotated -report_unannotated
sta::redirect_file_end

# Each row holds the activity that report_power uses, which on the clock network is the
# clock's definition whatever the VCD holds. Internal pins of the flops are left out.
set stream [open [file join $out activity.txt] w]
foreach pin [get_pins */*] {
  set direction [get_property $pin direction]
  if {$direction eq "internal"} {
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  set name [expr {$net eq "" ? "-" : [get_full_name $net]}]
  puts $stream "[get_full_name $pin] $name $direction [get_property $pin activity]"
}

# A port sits on the net of its own name.
foreach port [get_ports *] {
  set name [get_full_name $port]
  puts $stream "$name $name [get_property $port direction] [get_property $port activity]"
}
close $stream

# ------------------------------------------------------------------------------
# power
# ------------------------------------------------------------------------------
report_power -digits 8 > [file join $out power.txt]
report_power -instances [get_cells *] -digits 8 > [file join $out instances.txt]

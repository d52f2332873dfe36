# ------------------------------------------------------------------------------
# power.tcl  adder4 power under the activity of a VCD
# ------------------------------------------------------------------------------
set out $::env(KATRACE_OUT)

source [file join [file dirname [info script]] design.tcl]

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

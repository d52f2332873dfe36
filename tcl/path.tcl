# ------------------------------------------------------------------------------
# path.tcl  worst register-to-register path of adder4 and its SDF
# ------------------------------------------------------------------------------
set out $::env(KATRACE_OUT)

source [file join [file dirname [info script]] design.tcl]

# ------------------------------------------------------------------------------
# worst path
# ------------------------------------------------------------------------------
set launch  [all_registers -clock_pins]
set capture [all_registers -data_pins]

report_checks -path_delay max -from $launch -to $capture -format json > [file join $out path.json]
report_checks -path_delay max -from $launch -to $capture -fields {capacitance slew input_pin net} \
  -digits 5 > [file join $out path.txt]

# ------------------------------------------------------------------------------
# cell stages
# ------------------------------------------------------------------------------
proc instance_of {pin} {
  set name [get_full_name $pin]
  return [string range $name 0 [expr {[string last / $name] - 1}]]
}

# The data points begin at the launching Q pin, so the CLK pin of that flop is put in front.
set ends [find_timing_paths -path_delay max -from $launch -to $capture]
if {[llength $ends] != 1} {
  error "find_timing_paths gave [llength $ends] paths, not one"
}
set start [get_property $ends startpoint]
set pins  [get_pins -of_objects [get_cells -of_objects $start] -filter "is_register_clock==1"]
foreach point [get_property $ends points] {
  lappend pins [get_property $point pin]
}

# Each stage holds report_edges, which names the when of every timing group, then report_dcalc.
sta::redirect_file_begin [file join $out stages.txt]
for {set i 1} {$i < [llength $pins]} {incr i} {
  set from [lindex $pins [expr {$i - 1}]]
  set to   [lindex $pins $i]
  if {[get_property $to direction] eq "output" && [instance_of $from] eq [instance_of $to]} {
    sta::report_line "stage [get_full_name $from] [get_full_name $to]"
    report_edges -from $from -to $to -digits 5
    report_dcalc -from $from -to $to -max -digits 5
  }
}
sta::redirect_file_end

# ------------------------------------------------------------------------------
# SDF
# ------------------------------------------------------------------------------
write_sdf -divider / -digits 5 -no_timestamp -no_version [file join $out adder4.sdf]

# ------------------------------------------------------------------------------
# read_sdf.tcl  SDF of adder4 read back and its annotation counted
# ------------------------------------------------------------------------------
set out $::env(KATRACE_OUT)

if {$::env(KATRACE_CORNER) ne ""} {
  define_corners $::env(KATRACE_CORNER)
}
read_liberty $::env(KATRACE_LIB)
read_verilog $::env(KATRACE_NETLIST)
link_design adder4
read_sdf [file join $out adder4.sdf]

sta::redirect_file_begin [file join $out annotated.txt]
report_annotated_delay
sta::redirect_file_end

# ------------------------------------------------------------------------------
# read_spef.tcl  OpenSTA read of a netlist and its SPEF
# ------------------------------------------------------------------------------
read_liberty $::env(KATRACE_LIBERTY)
read_verilog $::env(KATRACE_NETLIST)
link_design  $::env(KATRACE_DESIGN)
read_spef    $::env(KATRACE_SPEF)

report_parasitic_annotation -report_unannotated

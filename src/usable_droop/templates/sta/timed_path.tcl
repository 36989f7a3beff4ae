# usable-droop timed path: OpenSTA times the chain with the written Liberty, once from each input edge.
# Rendered by usable_droop.checks.timed_path from templates/sta/timed_path.tcl; run as
# sta -no_init -no_splash -exit <this script>.
read_liberty {${liberty}}
read_verilog {${verilog}}
link_design ${top}
read_sdc {${sdc}}
puts "${marker} begin rise"
report_checks -path_delay max -rise_from [get_ports ${in_port}] -to [get_ports ${out_port}] -format full -digits 6
puts "${marker} end rise"
puts "${marker} begin fall"
report_checks -path_delay max -fall_from [get_ports ${in_port}] -to [get_ports ${out_port}] -format full -digits 6
puts "${marker} end fall"
puts "${marker} done"

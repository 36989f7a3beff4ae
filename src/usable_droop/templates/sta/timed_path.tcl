# usable-droop timed path: OpenSTA times a chain with the written Liberty (one file per cell of the
# chain), once from each input edge. Rendered from templates/sta/timed_path.tcl by
# usable_droop.checks.timed_path (the timed-path gate) and usable_droop.study.sta_check (the study's
# quiet chains); run as
# sta -no_init -no_splash -exit <this script>.
${read_liberty}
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

# usable-droop test script: OpenSTA's table lookup of one arc at given points.
# string.Template placeholders: ${liberty} ${verilog} ${top} ${from_pin} ${to_pin} ${in_port} ${out_port}
# ${points} (a Tcl list of {input_transition load} pairs, library units). Tcl's own dollars are written $$.
read_liberty {${liberty}}
read_verilog {${verilog}}
link_design ${top}
foreach point {${points}} {
  lassign $$point slew load
  set_input_transition $$slew [get_ports ${in_port}]
  set_load $$load [get_ports ${out_port}]
  puts "usable-droop dcalc begin $$slew $$load"
  report_dcalc -from [get_pins ${from_pin}] -to [get_pins ${to_pin}] -digits 6
  puts "usable-droop dcalc end"
}
puts "usable-droop dcalc done"

# usable-droop: OpenSTA at a written library's own limits. One cell between a primary input and a
# primary output (templates/sta/one_cell.v): the input driven with its pin's max_transition, the output
# loaded with its pin's max_capacitance, then the worst max-slew and max-capacitance check, each a
# "Slack ... (MET|VIOLATED)" line, and the sentinel "usable-droop: limits done".
# string.Template placeholders: ${liberty} ${verilog} ${top} ${in_port} ${out_port} ${slew} ${load}
read_liberty {${liberty}}
read_verilog {${verilog}}
link_design ${top}
set_input_transition ${slew} [get_ports ${in_port}]
set_load ${load} [get_ports ${out_port}]
report_check_types -max_slew -max_capacitance -verbose -digits 6
puts "usable-droop: limits done"

# usable-droop timed path constraints, rendered by usable_droop.checks.timed_path from
# templates/sta/chain.sdc with the values of project.toml [timed_path].
# set_units states the units of the values below; OpenSTA warns (and the strict check fails) when
# they are not the library's.
set_units -time ns -capacitance pF
create_clock -name ${clock} -period ${clock_period_ns}
set_input_delay ${input_delay_ns} -clock ${clock} [get_ports ${in_port}]
set_output_delay ${output_delay_ns} -clock ${clock} [get_ports ${out_port}]
set_input_transition ${input_transition_ns} [get_ports ${in_port}]
set_load ${output_load_pf} [get_ports ${out_port}]

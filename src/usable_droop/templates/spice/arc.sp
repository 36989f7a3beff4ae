* usable-droop arc deck: ${cell} (${kind} netlist), arc ${related_pin} -> ${pin}, corner ${corner}
* swept rail ${rail} at ${supply} V; other rails at their kit voltages; wells follow their rails.
* Rendered by usable_droop.decks from templates/spice/arc.sp. Two transients per table point below,
* one per input edge, each starting from the DC operating point with the input at its starting value
* (a settled state): each changes the input ramp and the load with alter (ngspice does not parse the
* deck again) and takes its own largest time step. ngspice's rusage line at the end gives the
* transient solve's time.
* The model library's section ${corner}, its includes made absolute (usable_droop.kit.model_section):
${models}
.include "${netlist}"
.temp ${temperature}
.param vsup=${supply}
${rails}
VIN in 0 PWL(${pwl0})
CL out vgnd ${load0}
XDUT ${ports} ${subckt}
.control
set filetype=binary
set appendwrite
set num_threads=1
${points}
rusage trantime tranpoints traniter
.endc
.end

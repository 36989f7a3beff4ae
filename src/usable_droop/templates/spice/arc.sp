* usable-droop arc deck: ${cell} (${kind} netlist), arc ${related_pin} -> ${pin}, corner ${corner}
* swept rail ${rail} at ${supply} V; other rails at their kit voltages; wells follow their rails.
* Rendered by usable_droop.decks from templates/spice/arc.sp; one transient per table point below.
.lib "${model_lib}" ${corner}
.include "${netlist}"
.temp ${temperature}
.param vsup=${supply} vin=${vin} t0=${t0} tr=${tr0} th=${th0} cl=${load0}
${rails}
VIN in 0 PWL(0 0 {t0} 0 {t0+tr} {vin} {t0+th} {vin} {t0+th+tr} 0)
CL out vgnd {cl}
XDUT ${ports} ${subckt}
.control
set filetype=binary
set appendwrite
set num_threads=1
${points}
.endc
.end

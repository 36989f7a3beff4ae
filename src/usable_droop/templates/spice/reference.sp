* usable-droop reference deck: ${cell} (${kind} netlist), arc ${related_pin} -> ${pin}, corner ${corner}
* Independent runs for the checks: a finer time step than the table runs, and ngspice's own measure
* statements (not the project's measurement code). Swept rail ${rail} at ${supply} V.
* The model library's section ${corner}, its includes made absolute (usable_droop.kit.model_section):
${models}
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

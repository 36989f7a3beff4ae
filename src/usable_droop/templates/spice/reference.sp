* usable-droop reference deck: ${cell} (${kind} netlist), arc ${related_pin} -> ${pin}, corner ${corner}
* Independent runs for the checks: ngspice's own measure statements (not the project's measurement
* code), a window and step of their own, and each input edge its own transient from the DC operating
* point with the input at its starting value (parameters va, vb and reset, not the table runs' alter).
* Swept rail ${rail} at ${supply} V.
* The model library's section ${corner}, its includes made absolute (usable_droop.kit.model_section):
${models}
.include "${netlist}"
.temp ${temperature}
.param vsup=${supply} vin=${vin} t0=${t0} tr=${tr0} va=0 vb=${vin} cl=${load0}
${rails}
VIN in 0 PWL(0 {va} {t0} {va} {t0+tr} {vb})
CL out vgnd {cl}
XDUT ${ports} ${subckt}
.control
set filetype=binary
set appendwrite
set num_threads=1
${points}
.endc
.end

* usable-droop playback deck: ${cell} (${kind} netlist), arc ${related_pin} -> ${pin}, corner ${corner}
* Swept rail ${rail} at ${supply} V; other rails at their kit voltages; wells follow their rails.
* Run 1 (direct): the cell, driven by the sweep's input ramp, drives node out, loaded by a receiver
* (one instance of the same cell, its input rin1 fed from out through the 0 V source VRX1, whose current
* is the receiver's input current; its output rout1 loaded by crl) and by cx.
* Run 2 (playback): a PWL source through the stored crossing times drives node pout, loaded by an
* identical receiver (input rin2 through the 0 V source VRX2, output rout2, load crl) and by cx.
* Both runs share each transient; the rails are ideal sources, so the two do not interact.
* Rendered by usable_droop.checks.playback from templates/spice/playback.sp; one transient per point below.
.lib "${model_lib}" ${corner}
.include "${netlist}"
.temp ${temperature}
.param vsup=${supply} vin=${vin} t0=${t0} tr=${tr0} th=${th0} cx=${cx0} crl=${crl}
${pwl_params}
${rails}
VIN in 0 PWL(0 0 {t0} 0 {t0+tr} {vin} {t0+th} {vin} {t0+th+tr} 0)
XDUT ${dut_ports} ${subckt}
CX1 out vgnd {cx}
VRX1 out rin1 0
XR1 ${rx1_ports} ${subckt}
CR1 rout1 vgnd {crl}
VPLAY pout 0 PWL(${pwl})
CX2 pout vgnd {cx}
VRX2 pout rin2 0
XR2 ${rx2_ports} ${subckt}
CR2 rout2 vgnd {crl}
.control
set filetype=binary
set appendwrite
set num_threads=1
${points}
.endc
.end

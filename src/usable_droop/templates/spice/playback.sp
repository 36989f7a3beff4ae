* usable-droop playback deck: ${cell} (${kind} netlist), arc ${related_pin} -> ${pin}, corner ${corner}
* Swept rail ${rail} at ${supply} V; other rails at their kit voltages; wells follow their rails.
* Run 1 (direct): the cell, driven by the sweep's input ramp (from va to vb at t0, the judged edge from
* the DC operating point; each transient ends at t0 + th, the end of its half window, and the input holds
* vb until one ramp after it, so that no knot of the source falls at the transient's last time point:
* a knot that rounding put a hair before it stopped ngspice with "Timestep too small" on
* lpflow_clkbufkapwr_8, extracted, tt, 2026-12-18), drives node out, loaded by a receiver
* (one instance of the same cell, its input rin1 fed from out through the 0 V source VRX1, whose current
* is the receiver's input current; its output rout1 loaded by crl) and by the added capacitor CX1
* (through the 0 V source VCX1, whose current is its current).
* Run 2 (playback): a PWL source through the stored crossing times drives node pout, loaded by an
* identical receiver (input rin2 through the 0 V source VRX2, output rout2, load crl) and by CX2.
* Each added capacitor is a linear part cx and a part that adds csh while its node is above vth and csl
* while it is below (BX1, BX2: the time derivative of that charge, which has no step at vth): vth is the
* receiver's delay threshold, and cx + csh, cx + csl the table load less the receiver's input
* capacitance on each side of it.
* Both runs share each transient; the rails are ideal sources, so the two do not interact.
* Rendered by usable_droop.checks.playback from templates/spice/playback.sp; one transient per point below.
* The model library's section ${corner}, its includes made absolute (usable_droop.kit.model_section):
${models}
.include "${netlist}"
.temp ${temperature}
.param vsup=${supply} vin=${vin} va=${va} vb=${vb} t0=${t0} tr=${tr0} th=${th0} cx=${cx0} csh=${csh0} csl=${csl0} vth=${vth0} crl=${crl}
${pwl_params}
${rails}
VIN in 0 PWL(0 {va} {t0} {va} {t0+tr} {vb} {t0+th+tr} {vb} {t0+th+2*tr} {va})
XDUT ${dut_ports} ${subckt}
VCX1 out cx1 0
CX1 cx1 vgnd {cx}
BX1 cx1 vgnd I=ddt({csh}*max(v(cx1,vgnd)-{vth},0)+{csl}*min(v(cx1,vgnd)-{vth},0))
VRX1 out rin1 0
XR1 ${rx1_ports} ${subckt}
CR1 rout1 vgnd {crl}
VPLAY pout 0 PWL(${pwl})
CX2 pout vgnd {cx}
BX2 pout vgnd I=ddt({csh}*max(v(pout,vgnd)-{vth},0)+{csl}*min(v(pout,vgnd)-{vth},0))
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

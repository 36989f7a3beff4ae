* usable-droop monitor: the charge-sampling supply-noise monitor of "Power Supply Noise Monitor for
* Signal Integrity Faults" (section 2, Figure 1), built from sky130_fd_sc_hd cells (${kind} netlists)
* and sky130_fd_pr 01v8 devices, corner ${corner} (${temperature} C, nominal rail ${vnom} V).
* Rendered by usable_droop.study.monitor from templates/spice/monitor.sp; the README draws the circuit
* and gives each connection with the sentence of section 2 that it rests on.
*
* Nodes: kapwr = the local supply (it carries the dips), vgnd = the local ground (it carries the bumps),
* vpwr = the quiet nominal rail (the delay-line cells' VPWR pin only; no transistor of the KAPWR cells
* touches it), 0 = the quiet reference. ck = the clock, ctrl = CTRL (held at 0 V above vgnd), g = the
* NOR's output (the inverted clock), d1 .. = the delay line's stage outputs, ${line_out} = its last
* output (MP2's gate), y = VY (top of CY), m = between MP2 and MP3, x = VX (top of CX).
* MP2's gate: ${mp2_gate} (d-line output in operation; vgnd in the charging-rate run, MP2 always on).
* The model library's section ${corner}, its includes made absolute (usable_droop.kit.model_section):
${models}
${includes}
.temp ${temperature}
* ---- sources: clock and rails (PWL knots from usable_droop.study.stimulus) ----
VCK ck 0 PWL(${ck_pwl})
VKAPWR kapwr 0 PWL(${kapwr_pwl})
VGND vgnd 0 PWL(${vgnd_pwl})
VPWR vpwr 0 ${vnom}
VCTRL ctrl vgnd 0
* ---- control gate: g = NOR(CK, CTRL), on the local rails ----
${nor_line}
* ---- the delay line: KAPWR and VPB on kapwr, VGND and VNB on vgnd, VPWR on the quiet nominal rail ----
${line_lines}
* ---- MP1: the local supply onto CY; on while CK is low, off while CK is high (the sampling period) ----
* device sizes in um: the model library sets ngspice's scale to 1e-6 (as the cell netlists assume)
XMP1 y ck kapwr y sky130_fd_pr__pfet_01v8 w=${wp1} l=${lp1}
CY y vgnd ${cy}
* ---- MP2 (gate: the delay line's output) and MP3 (gate: g), in series from VY to CX ----
XMP2 m ${mp2_gate} y y sky130_fd_pr__pfet_01v8 w=${wp2} l=${lp2}
XMP3 x g m y sky130_fd_pr__pfet_01v8 w=${wp3} l=${lp3}
CX x vgnd ${cx}
* ---- MN1: discharges CX while CK is low (gate: g) ----
XMN1 x g vgnd vgnd sky130_fd_pr__nfet_01v8 w=${wn1} l=${ln1}
.control
set filetype=binary
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
rusage trantime tranpoints traniter
write ${raw} ${saved}
.endc
.end

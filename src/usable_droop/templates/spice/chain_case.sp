* usable-droop chain case ${case_id}: method (c), the direct transient, corner ${corner}
* (${temperature} C, nominal rail ${vnom} V), ${kind} netlists.
* Rendered by usable_droop.study.predictors.transient from templates/spice/chain_case.sp.
* Conventions (README, "The study"): the input is an ideal linear ramp from 0 to the nominal rail (or
* back) on the global ground 0, its 0-100% time the slew divided by the kit's slew-threshold span; the
* KAPWR dip and the VGND bump are trapezoids timed from the input's 50% crossing (at ${t50} s); wells
* follow their rails (VPB on KAPWR, or on VPWR in a cell without KAPWR; VNB on VGND); VPWR stays at the
* nominal rail and the side inputs on VPWR or the global ground; the load capacitor goes to the global
* ground. H0's DC check (predictors.transient.dc_bench) holds the swept rails at one supply instead, the
* input swinging to it, and no dip or bump.
* The model library's section ${corner}, its includes made absolute (usable_droop.kit.model_section):
${models}
${includes}
.temp ${temperature}
VIN n0 0 PWL(${in_pwl})
VKAPWR kapwr 0 PWL(${kapwr_pwl})
VGND vgnd 0 PWL(${vgnd_pwl})
VPWR vpwr 0 PWL(${vpwr_pwl})
${stage_lines}
CL ${out_node} 0 ${cl}
.control
set filetype=binary
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
rusage trantime tranpoints traniter
write ${raw} ${saved}
.endc
.end

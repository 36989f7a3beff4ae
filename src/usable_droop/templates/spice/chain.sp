* usable-droop timed path: three instances of ${cell} (${kind} netlist) in a chain, corner ${corner}.
* Rendered by usable_droop.checks.timed_path from templates/spice/chain.sp.
* Rails as usable_droop.decks.hookup sets them: ${rail} at ${supply} V (the model's supply), the other
* rails at their kit voltages, wells on their rails.
* Input: a linear ramp, 0-100% in ${ramp} s (the kit's slew thresholds and derate applied to the
* input transition), rising at ${t0} s and falling at ${th} s; the last stage loads a capacitor.
* Delays are measured by ngspice's own meas lines, from the input crossing the kit's input threshold
* to the output crossing the kit's output threshold.
* The model library's section ${corner}, its includes made absolute (usable_droop.kit.model_section):
${models}
.include "${netlist}"
.temp ${temperature}
${rails}
VIN in 0 PWL(0 ${vlow} ${t0} ${vlow} ${t0r} ${vhigh} ${th} ${vhigh} ${thr} ${vlow})
X1 ${ports1} ${subckt}
X2 ${ports2} ${subckt}
X3 ${ports3} ${subckt}
CL out ${load_node} ${cl}
.control
set filetype=binary
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
meas tran d_rise trig v(in) val=${vin_rise} td=${t0} rise=1 targ v(out) val=${vout_th} td=${t0} cross=1
meas tran d_fall trig v(in) val=${vin_fall} td=${th} fall=1 targ v(out) val=${vout_th} td=${th} cross=1
meas tran pre_rise find v(out) at=${t0}
meas tran post_rise find v(out) at=${th}
meas tran pre_fall find v(out) at=${th}
meas tran post_fall find v(out) at=${tend}
write ${raw} v(in) v(n1) v(n2) v(out)
.endc
.end

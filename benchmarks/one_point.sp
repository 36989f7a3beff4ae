* One process per table point, the straightforward deck: ${cell} (${kind} netlist), arc ${related_pin} -> ${pin},
* corner ${corner}, swept rail ${rail} at ${supply} V, point slew ${slew} load ${load} (library units).
* Rendered by benchmarks/sweep_cost.py from benchmarks/one_point.sp. The models are loaded through the
* model library's own .lib line; two transients at a fixed step, one per input edge, each from the DC
* operating point (as the sweep's deck); ngspice's rusage line gives their time.
.lib "${model_lib}" ${corner}
.include "${netlist}"
.temp ${temperature}
.param vsup=${supply}
${rails}
VIN in 0 PWL(${pwl_rise})
CL out vgnd ${cl}
XDUT ${ports} ${subckt}
.control
set filetype=binary
set appendwrite
set num_threads=1
tran ${step} ${tstop} 0 ${step}
write ${raw} v(in) v(out) i(vin)
destroy all
alter @vin[pwl] = [ ${pwl_fall} ]
tran ${step} ${tstop} 0 ${step}
write ${raw} v(in) v(out) i(vin)
rusage trantime tranpoints traniter
.endc
.end

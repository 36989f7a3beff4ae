* reference point ${index}, input ${in_edge}: slew ${slew} load ${load}
alterparam tr=${tr}
alterparam va=${va}
alterparam vb=${vb}
alterparam cl=${cl}
reset
tran ${tmax} ${tstop} 0 ${tmax}
meas tran ${p}_v find v(out) at=${t_end}
meas tran ${p}_q integ i(vin) from=${t_start} to=${t_end}
${measures}
write ${raw} v(out)
destroy all

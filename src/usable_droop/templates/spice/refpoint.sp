* reference point ${index}: slew ${slew} load ${load}
alterparam tr=${tr}
alterparam th=${th}
alterparam cl=${cl}
reset
tran ${tmax} ${tstop} 0 ${tmax}
meas tran ${p}_v1 find v(out) at=${t_end1}
meas tran ${p}_v2 find v(out) at=${t_end2}
meas tran ${p}_q1 integ i(vin) from=${t_start1} to=${t_end1}
meas tran ${p}_q2 integ i(vin) from=${t_end1} to=${t_end2}
${measures}
write ${raw} v(out)
destroy all

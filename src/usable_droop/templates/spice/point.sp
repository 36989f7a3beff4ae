* point ${index}: slew ${slew} load ${load}
alterparam tr=${tr}
alterparam th=${th}
alterparam cl=${cl}
reset
tran ${tstep} ${tstop} 0 ${tmax}
write ${raw} v(in) v(out) i(vin)
destroy all

* point ${index}, input ${edge}: slew ${slew} load ${load} (library units), window ${th} s, largest step ${tmax} s
alter @vin[pwl] = [ ${pwl} ]
alter @cl[capacitance] = ${cl}
tran ${tmax} ${tstop} 0 ${tmax}
write ${raw} v(in) v(out) i(vin)
destroy all

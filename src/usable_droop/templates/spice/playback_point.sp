* playback point ${index}, judged output edge ${edge}: slew ${slew} load ${load} (receiver input ${c_in}, added ${c_extra})
alterparam tr=${tr}
alterparam th=${th}
alterparam cx=${cx}
${alters}
reset
tran ${tstep} ${tstop} 0 ${tmax}
write ${raw} v(in) v(out) v(rout1) v(pout) v(rout2) i(vrx1)
destroy all

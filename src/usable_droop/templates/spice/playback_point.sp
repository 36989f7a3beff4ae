* playback point ${index}, judged output edge ${edge}: slew ${slew} load ${load} (receiver input ${c_in} then ${c_in_after}, added ${c_extra} then ${c_extra_after})
alterparam tr=${tr}
alterparam th=${th}
alterparam cx=${cx}
alterparam csh=${csh}
alterparam csl=${csl}
alterparam vth=${vth}
${alters}
reset
tran ${tstep} ${tstop} 0 ${tmax}
write ${raw} v(in) v(out) v(rout1) v(pout) v(rout2) i(vrx1) i(vcx1)
destroy all

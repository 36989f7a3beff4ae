* usable-droop test deck: an RC low-pass driven by a linear ramp, two transients in one binary raw file.
* Placeholders (string.Template): ${r1} ${r2} ohm, ${c} F, ${tr} s ramp, ${tstop1} ${tstop2} s, ${tmax} s,
* ${raw} binary raw file name, ${ascii_raw} ASCII raw file name.
.param r=${r1}
V1 in 0 PWL(0 0 ${tr} 1 1 1)
R1 in out {r}
C1 out 0 ${c}
.control
set filetype=binary
set appendwrite
set num_threads=1
tran ${tmax} ${tstop1} 0 ${tmax}
write ${raw} v(in) v(out)
alterparam r=${r2}
reset
tran ${tmax} ${tstop2} 0 ${tmax}
write ${raw} v(out) i(v1)
set filetype=ascii
write ${ascii_raw} v(out)
.endc
.end

meas tran ${name} trig v(in) val=${vtrig} td=${td} ${in_edge}=1 targ v(out) val=${vtarg} td=${td} cross=1

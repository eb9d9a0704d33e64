* Behavioural phase buffers (same ports as circuits/phase_buf.sp), for fast studies only.
.subckt phase_buf vdd vss i0 i1 i2 i3 i4 i5 i6 i7 o0 o1 o2 o3 o4 o5 o6 o7
bo0 o0 vss V = v(vdd)*0.5*(1+tanh(30*(v(i0)-0.5*v(vdd))))
bo1 o1 vss V = v(vdd)*0.5*(1+tanh(30*(v(i1)-0.5*v(vdd))))
bo2 o2 vss V = v(vdd)*0.5*(1+tanh(30*(v(i2)-0.5*v(vdd))))
bo3 o3 vss V = v(vdd)*0.5*(1+tanh(30*(v(i3)-0.5*v(vdd))))
bo4 o4 vss V = v(vdd)*0.5*(1+tanh(30*(v(i4)-0.5*v(vdd))))
bo5 o5 vss V = v(vdd)*0.5*(1+tanh(30*(v(i5)-0.5*v(vdd))))
bo6 o6 vss V = v(vdd)*0.5*(1+tanh(30*(v(i6)-0.5*v(vdd))))
bo7 o7 vss V = v(vdd)*0.5*(1+tanh(30*(v(i7)-0.5*v(vdd))))
.ends phase_buf

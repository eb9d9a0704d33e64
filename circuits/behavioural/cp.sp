* Behavioural charge pump (same ports as circuits/cp.sp), for fast studies only.
* icp into vctrl on up, out of it on dn; en = 0 stops both; hold pulls vctrl to 0.35 V.
.subckt cp vdd vss up upb dn dnb en hold ib vctrl icp=40e-6
rib ib vss 30k
bcp vss vctrl I = {icp}*0.25*(1+tanh(40*(v(en)-0.35)))*(tanh(40*(v(up)-0.35))-tanh(40*(v(dn)-0.35)))
+ + 1e-4*0.5*(1+tanh(40*(v(hold)-0.35)))*(0.35-v(vctrl))
.ends cp

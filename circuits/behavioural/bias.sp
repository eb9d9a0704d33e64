* Behavioural bias (same ports as circuits/bias.sp), for fast studies only: 10 uA out of each
* output while en is high.
.subckt bias vdd vss en ib_cp ib_dtc ib_vco
bcp vdd ib_cp I = 10e-6*0.5*(1+tanh(40*(v(en)-0.35)))
bdt vdd ib_dtc I = 10e-6*0.5*(1+tanh(40*(v(en)-0.35)))
bvc vdd ib_vco I = 10e-6*0.5*(1+tanh(40*(v(en)-0.35)))
.ends bias

* ss_hot
.param vdd=0.7
.param cwire=3e-16
* wire loads x2 (RUDI_WIRES, benches/spice.py): cwire 1.5e-16 -> 3e-16

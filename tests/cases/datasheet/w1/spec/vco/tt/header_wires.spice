* tt
.param vdd=0.7
.param cwire=1.5e-16
* wire loads x1 (RUDI_WIRES, benches/spice.py): cwire 1.5e-16 -> 1.5e-16

# phase_buf: ck0 late by its extra clock load

- What broke: the vco bench's lock-point run at tt (no mismatch) gave ck0 2.7 degrees late against
  ck1..ck7 (spacing_nominal_deg = 2.69; steps 42.3 and 47.7 degrees around ck0, the others
  45.0 +- 0.01): over half of the 5-degree phase-spacing row before any mismatch.
- Cause: o0 drives clk_in_load (the divider's and the DTC's clock inputs, 13 fins and 2 fF of wire)
  as well as its lane; the eight chains were equal.
- Fix: chain 0 is scaled (6 and 26 fins against 4 and 16). Lock-point decks at tt, ss_hot and
  ff_cold then gave a worst step error of 0.14, 0.25 and 0.31 degrees. A stronger output stage alone
  (4 and 24 fins) made it worse (4.7 degrees at tt): its larger gate slowed the first stage.

# dtc bench: notes from building benches/dtc.py

- Operating point: with the supply at vdd from t = 0 the .tran operating point failed ("Timestep too
  small", gmin and source stepping failed) on the DTC's latch; the bench now ramps vdd from 0 in
  0.5 ns, so the operating point is all-zero and the bias cell runs its start-up.
- Precision: `.meas WHEN` times near 100 ns print with 6 digits, 0.1 ps steps, which alone showed up
  as a DNL of 1 LSB; each delay is now one TRIG/TARG measure (a sub-ns number, 6 digits = 1 fs).
- Time step: max step 1 ps against 0.5 ps (tt, 14 codes, development run of this script) moved the
  delays by 0.015 to 0.030 ps, nearly all common to every code (full scale by 0.002 ps).

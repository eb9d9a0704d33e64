# dtc bench: notes from building benches/dtc.py

- Operating point (previous circuit): with the supply at vdd from t = 0 the .tran operating point
  failed ("Timestep too small", gmin and source stepping failed) on the DTC's latch; that bench
  ramped vdd from 0 in 0.5 ns, so the operating point was all-zero and the bias cell ran its
  start-up.
- Operating point (mirror filter): the ramp mirror's gate filter has a 0.5 us time constant, so a
  run that powers up from zero leaves it far from its level for microseconds, and even an .ic at
  its dc level is pulled off by the supply ramp (the bias cell's output is near zero for the first
  nanoseconds): an error of about 1 mV, which moves every delay by several picoseconds while it
  relaxes over a run. The bench now starts with the supply at vdd from the dc operating point: the
  latch's state is a .nodeset (its only dc state is the reset one) and the flop's dynamic node qb,
  which floats while clk is low, is set by .ic for the operating point only.
- Precision: `.meas WHEN` times near 100 ns print with 6 digits, 0.1 ps steps, which alone showed up
  as a DNL of 1 LSB; each delay is one TRIG/TARG measure (a sub-ns number, 6 digits = 1 fs).
- Time step: at tt, codes 0, 1, 2, 127, 128, 129, 254, 255 at 4.0 GHz (development runs of this
  deck), against a maximum step of 1 ps: 2 ps moved the delays by 0.43 ps in common and by 0.034 ps
  at most after the end-point line; 3 ps by 0.69 ps and 0.065 ps; 4 ps by 0.89 ps and 0.20 ps; 5 ps
  by 0.66 ps and 0.26 ps (a development version of the circuit). The bench uses 3 ps. Maximum
  steps of 10, 20 and 50 ps (that version) and of 6 and 8 ps (this circuit) stopped with
  "Timestep too small" (trouble with node clkd or clk, away from any edge), with or without a
  larger source capacitance, gear, xmu or rshunt: this kit needs small steps.
- CPU: a reference period is 4 ns at every clock frequency, so each code costs about 1300 time
  points at 3 ps; nearly all of the time is device evaluation (the log's "Transient load time" is
  about 90 % of the analysis time; BSIM-CMG through OSDI, about 6 us a device a Newton iteration
  on this machine), so it scales with time points times devices: 63 in the DTC, 11 in the bias
  cell, 36 in the nine logic drivers (lg_drv) on en and the code, and 8 in the clock, div and PFD
  loads. The previous bench (1 ps, 256 codes at one clock frequency) took 926 CPU-seconds at tt.
  This one runs all 256 codes at 4.0 GHz and 65 at 3.0 GHz (the rows print the worse of the two).

# dtc bench: notes from building benches/dtc.py

- Operating point (previous circuit): with the supply at vdd from t = 0 the .tran operating point
  failed ("Timestep too small", gmin and source stepping failed) on the DTC's latch; that bench
  ramped vdd from 0 in 0.5 ns, so the operating point was all-zero and the bias cell ran its
  start-up.
- Operating point (mirror filter): the ramp mirror's gate filter has a 0.5 us time constant, so a
  run that powers up from zero leaves the mirror nearly off for microseconds. An .ic at the
  filter's dc level (filter_level() in benches/dtc.py) with the supply ramped from zero still
  leaves it 0.13 mV low after the bias cell's start-up (tt, development run: 0.43966 V against
  0.43979 V), about 0.1 % of the ramp current, which relaxes over microseconds: a few tenths of a
  picosecond of drift in a run, common to all codes only if they came at once. The bench starts
  with the supply at vdd from the dc operating point instead: the latch's state is a .nodeset
  (its only dc state is the reset one) and the flop's dynamic node qb, which floats while clk is
  low, is set by .ic for the operating point only.
- Precision: `.meas WHEN` times near 100 ns print with 6 digits, 0.1 ps steps, which alone showed up
  as a DNL of 1 LSB; each delay is one TRIG/TARG measure (a sub-ns number, 6 digits = 1 fs).
- Time step: at tt, codes 0, 1, 2, 127, 128, 129, 254, 255 at 4.0 GHz (development runs of this
  deck), against a maximum step of 1 ps: 2 ps moved the delays by 0.43 ps in common and by 0.034 ps
  at most after the end-point line; 3 ps by 0.69 ps and 0.065 ps; 4 ps by 0.89 ps and 0.20 ps; 5 ps
  by 0.66 ps and 0.26 ps (a development version of the circuit). The bench uses 3 ps. Maximum
  steps of 10, 20 and 50 ps (that version) and of 6 and 8 ps (this circuit) stopped with
  "Timestep too small" (trouble with node clkd or clk, away from any edge), with or without a
  larger source capacitance, gear, xmu or rshunt: this kit needs small steps. A sine clock
  source (no breakpoints) squared by two inverters ran with 13 % fewer time points at 3 ps and
  the same accuracy (0.08 ps after the end-point line), but still failed at 10 and 20 ps, then at
  the first inverter's output: the bench keeps the pulse source.
- CPU: a reference period is 4 ns at every clock frequency, so each code costs about 1500 time
  points at 3 ps (the step limit sets nearly all of them) and 2.7 Newton iterations a point;
  about 90 % of ngspice's time is device evaluation ("Transient load time"; BSIM-CMG through
  OSDI, about 4 to 6 us a device an iteration on this machine), so the cost is time points times
  devices: 63 in the DTC, 11 in the bias cell, 36 in the nine logic drivers (lg_drv) on en and the
  code, and 8 in the clock, div, PFD and ib loads; about 2 CPU-seconds a code. The previous bench
  (1 ps, 256 codes at one clock frequency) took 926 CPU-seconds at tt. This one, 256 codes at
  4.0 GHz and 65 at 3.0 GHz and the integer-mode runs, took 552, 526 and 505 CPU-seconds (user +
  sys) at tt, ss_hot and ff_cold (`signoff sim ... dtc`, the three corners at once): 74 % of it
  the 256 codes, 22 % the 65 codes, 4 % integer mode. That is over the 2.5 CPU-minutes a corner
  aimed at: with every code measured at one frequency the floor at 3 ps is about 6 CPU-minutes
  even without the code drivers.

# mmd bench: CPU time

- What broke: once the divider check got a row of its own (signoff/rudi.toml blk_mmd_ratio_errors)
  it runs at every corner in CI, and it took 935 CPU-seconds of ngspice at tt (937 s user and
  4 s sys for `signoff sim signoff/rudi.toml mmd --corner tt`, 8 min 18 s of wall time at 2 runs
  at once, machine loaded by other runs): 336 334 time points in 12 runs.
- Cause: the runs hold their maximum step all the way (1.5 ps at 4.4 GHz, 2 ps at 3.0 GHz: at
  least 150 steps a clock cycle, kept), so CPU follows the simulated time, and much of that time
  repeated what another cycle had already shown:
  - run B held each N for 4 output cycles. At tt the third and fourth cycle of each N gave the
    same div delay and high time as the second to within 0.001 ps (the cycle in which n changes
    to within 0.03 ps), at both 4.4 and 3.0 GHz;
  - run A (the power-up start, 102 clock cycles) went on for 8 output cycles of N = 12, but every
    cycle after its START_EDGE is checked again in run B, whose deck is the same up to its first
    change of n;
  - each of the 8 start-state runs (C) lasted 6 x 17 = 102 clock cycles, where the last of them
    settles at its third div edge (4.4 ns in) and each later cycle is 3.9 ns.
- Fix (benches/mmd.py), each checked at tt against the run before:

  | change | time points | check |
  |---|---|---|
  | CYCLES_PER_N 4 -> 2 (the first cycle loaded with the new N, the second loaded with it again and carrying the next change of n) | run B 80 756 -> 52 568 (4.4 GHz), 88 555 -> 57 583 (3.0 GHz) | the same counts at every cycle, div delay 49.4 .. 50.6 ps, high time >= 3.97 clock cycles, clock edge 12.2 ps as before |
  | run A: START_A_CYCLES = START_EDGE + 3 output cycles after the first edge, plus 12 clock cycles for that edge (72 clock cycles) | 16 539 -> 11 679 (4.4 GHz), 18 172 -> 12 832 (3.0 GHz) | the same counts; settle 0 at both frequencies as before |
  | runs C: IC_PERIODS = 4.5 x 17 clock cycles, and each run must now end with IC_RIGHT_AFTER = 3 right counts after it settles (before: any 3 counts in all) | 16 539 -> 12 404 each | settle 2, 2, 1, 2, 2, 1, 2, 0 cycles, as before; each with 3 or 4 right counts after it |

  All 12 runs: 233 894 time points against 336 334 (-30 %); 557 CPU-seconds of ngspice against
  935 (the machine's load also changed between the two runs: 2.38 against 2.78 ms a point).
  At the other corners, after the change: ss_hot 231 896 points, 663 CPU-seconds of ngspice;
  ff_cold 233 902 points, 639 s; every count right (mmd_ratio_errors 0 of 40 cycles) at all three.
  Coverage kept: N = 12..17 at 4.4 and 3.0 GHz, every change of n 0.3, 0.8 or 0.5 ns after div,
  the eight mid-cycle changes, the power-up start and all eight start states; the time step and
  every check as before (the start-state check is stricter).
- Tried and not taken: KLU for the transients. The tt start-state deck (ic4, 12 404 points), run
  alternately with the default solver and with `.option klu` through spice.run, two of each on
  the loaded machine: 36.1 and 29.1 CPU-seconds against 34.2 and 32.0, the same div edges to
  0.001 fs: no gain beyond the load's own spread.
- Wall time: at one ngspice run at a time (MMD_JOBS=1) and with the machine's ngspice slots held
  by other runs, ss_hot reached the bench's 15 minutes before its last run (507 CPU-seconds done);
  at the default 2 runs at once it took 5 min 45 s. The limit stays 15 minutes.

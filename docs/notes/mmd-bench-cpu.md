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

## 2026-12-19: about 55 000 time points a corner (benches/mmd.py after commit 30e8ecc)

- Target: at most 2 CPU-minutes a corner (the last CI took 6.4, 6.3 and 6.1 CPU-minutes at tt,
  ss_hot and ff_cold), with every N of 12..17 counted at 4.4 and 3.0 GHz, the mid-cycle change of
  n and both start-ups kept.
- Before (the bench of commit 30e8ecc, `signoff sim signoff/rudi.toml mmd --corner C` on this
  machine, 8 cores at a load of 10 to 16 from other runs; CPU = ngspice user + sys from each log,
  user + sys of the whole command from /usr/bin/time):

  | corner | time points | ngspice CPU-s | command user + sys | wall | runs at once |
  |---|---|---|---|---|---|
  | tt | 233 894 | 514.4 | 517.7 s | 5 min 39 s | 2 |
  | ff_cold | 233 902 | 452.0 | 455.1 s | 8 min 33 s | 1 |
  | ss_hot | stopped by the bench's 15 minutes at 1 run at once: 175 352 points in 10 runs, 523.2 s; its 3.0 GHz sweep deck run alone after it: 56 544 points, 150.6 s | | | | 1 |

- Where the time went (tt, before): start runs (A) 24 511 points, 61.4 s (12 %); sweeps (B)
  110 151 points, 212.2 s (41 %); start-state runs (C) 99 232 points, 240.8 s (47 %). Every run
  held its maximum step (1.5 ps at 4.4 GHz, 2 ps at 3.0 GHz: 162 points a 4.4 GHz clock cycle, 11
  of them after the clock source's four corners a cycle), so CPU follows simulated time over the
  step; no run needs an operating point (all start from uic). One point cost 1.9 to 3.5 ms of CPU
  in these runs, by the machine's load (the same deck's cost moves with it; compare points, or
  CPU within one run).
- Step study (run A's deck, N = 12, 4.4 GHz, 72 clock cycles, the steady div delay against the
  1.5 ps run; schematic, runs of this day):

  | max step | tt div delay | ff_cold div delay | points |
  |---|---|---|---|
  | 1.5 ps | 49.378 ps | 38.836 ps | 11 679 |
  | 2.5 ps | | 39.247 (+0.41) | 7 360 |
  | 3 ps | 49.789 (+0.41) | 39.303 (+0.47) | 6 353 |
  | 4 ps | 50.227 (+0.85) | | 4 913 |
  | 5 ps | | 39.992 (+1.16) | 4 194 |
  | 6 ps | | timestep too small | |

  Counting does not need the delay to a fraction of a picosecond, so the runs that give counts only
  (A and C) were tried coarser. At 4 ps three of ten ff_cold count runs stopped with "timestep too
  small; trouble with node ckr" (the clock's resistor node); with `.option xmu=0.4` (a damped
  trapezoidal rule) those three ran and three others stopped (both runs A and one start state);
  `.option itl4=100`, alone or with xmu 0.4, did not change which runs stopped. At
  3.5 ps all 30 count runs (A at both frequencies and the eight start states, at tt, ss_hot and
  ff_cold) ran through and gave the same clock counts as the 1.5 ps runs of the old bench, cycle by
  cycle as far as they went, e.g. ss_hot [10, 12] from power-up and [5, 11, 17] from
  (1, 0, 1, 0, 0, 1).
- Changes (benches/mmd.py):
  - two steps: TIMING_STEP = 2.5 ps for runs B, which give every timing figure, and COUNT_STEP =
    3.5 ps for runs A and C, which give counts only; a count run that stops with "timestep too
    small" is run again at 2.5 ps and judged on that run (none did in the runs below);
  - run B: one output cycle for each N, in the order 12, 14, 17, 15, 16, 13, whose five changes make
    each of n0, n1 and n4 rise once and fall once (the old sweep never lowered n4 after div). At
    4.4 GHz n changes 0.3, 0.8 or 0.5 ns after div, at 3.0 GHz in mid-cycle. At tt, ff_cold and
    ss_hot the old bench's div delay was set by the N loaded at the edge (the N of the cycle it starts:
    12 the least, 17 the most), the same to 0.01 ps for both cycles of a N and for after-div and
    mid-cycle changes, so one cycle of each N at each frequency gives the same extremes;
  - run B is planned from the first div edge after power-up that run A shows settled (ss_hot counts
    10 first, then 12), and its power-up cycles give the power-up settle figure; run A is 32 clock
    cycles (needs one right count), 72 when it has too few edges;
  - runs C: 38 clock cycles, ending at the first right count after the start-up (IC_RIGHT_AFTER =
    1). In every start-state run of the old bench at tt, ff_cold and ss_hot (24 runs) each count
    after the first right one was right, and the edges that closed them had the same div delay to
    0.001 ps: from that count on the divider is periodic. The slowest state reached the end of its
    first right count 8.27 ns in (ss_hot; 38 cycles are 8.64 ns). A state that has not settled in
    38 cycles is run again for 76.5 and judged on that run;
  - runs B and C share one pool of MMD_JOBS runs; each run's points and CPU are printed.
- After (this bench, `signoff sim signoff/rudi.toml mmd --corner C` at the default 2 runs at once,
  one corner at a time, the machine at a load of about 13 to 14 from other runs):

  | corner | time points | ngspice CPU-s | command user + sys | wall |
  |---|---|---|---|---|
  | ss_hot | 54 998 | 145.1 | 147.4 s | 2 min 19 s |
  | ff_cold | 53 467 | 118.2 | 120.4 s | 1 min 46 s |
  | tt | 53 480 | 121.7 | 123.6 s | 1 min 54 s |

  23 % of the old bench's points (tt 53 480 against 233 894). On this machine a point cost 2.2
  (ff_cold, tt) to 2.6 (ss_hot) ms of CPU in these runs, so the commands took 2.01 (ff_cold), 2.06
  (tt) and 2.46 (ss_hot) CPU-minutes: the target is not met here. The old ss_hot 3.0 GHz sweep deck,
  run alone at the same load just before, cost 2.66 ms a point; the last CI ran the old bench at
  1.64 ms a point (6.4 CPU-minutes for 233 894 points at tt), where 55 000 points would be 1.5
  CPU-minutes (an estimate from the point count, not a run).
- Figures, old bench (1.5 / 2 ps) against this one, schematic (div delay of the checked cycles,
  4.4 GHz and 3.0 GHz, ps; the old ss_hot figures from its run's 4.4 GHz sweep and the 3.0 GHz
  sweep deck run alone, read with this bench's analyse()):

  | corner | old 4.4 | new 4.4 | old 3.0 | new 3.0 | high min (clk) old / new | clk edge (ps) old / new |
  |---|---|---|---|---|---|---|
  | tt | 49.38 .. 50.38 | 49.57 .. 50.58 | 49.55 .. 50.60 | 49.65 .. 50.65 | 3.97 / 3.97 | 12.2 / 12.3 |
  | ff_cold | 38.83 .. 39.75 | 39.25 .. 40.05 | 39.09 .. 39.91 | 39.29 .. 40.09 | 3.98 / 3.98 | 9.7 / 9.8 |
  | ss_hot | 65.74 .. 66.98 | 65.87 .. 67.14 | 65.93 .. 67.16 | 65.97 .. 67.27 | 3.95 / 3.95 | 16.8 / 16.9 |

  Every div delay within 0.42 ps of the old one (the largest: ff_cold 4.4 GHz, N = 12). Counts:
  every checked cycle right at all three corners (mmd_ratio_errors 0 of 12 cycles, against 0 of 40
  before), power-up settle 0 (tt, ff_cold) and 1 (ss_hot, as before), start states settle within 2
  cycles (mmd_settle_cycles 2, as before).
- Failures met on the way: (1) count runs at 4 ps stopped with "timestep too small" at ff_cold
  (above; fixed by the 3.5 ps count step, with the rerun at 2.5 ps kept as the fallback); (2) run
  A at 22 clock cycles had one count only at ss_hot ([10]: the power-up's first count there is 10),
  so both runs A were run again at 72 cycles (11 699 extra points): run A is now 32 cycles, and
  ss_hot's run A ends [10, 12]; (3) the old bench at ss_hot with one run at once passed its
  15 minutes before its last run, as before.
- Not done: the per-point cost itself (104 BSIM-CMG devices, about 3 Newton iterations a point)
  was not changed; the bench's five n drivers and its clock inverters are 16 of the devices.

## 2026-12-20: drivers and Newton tolerances

- Drivers: the deck's five n lines already pass one kit inverter each (1 fin a side, fed by a PWL
  source with the inverted bit through {1000*rscale}), the one-stage form of the loop bench's logic
  lines: there is no second stage to take out. The other devices outside the divider are the
  clock's two inverters (the bench's real-edge clock source, kept as it is) and the div load (the
  DTC's retiming-flop input, kept): 16 of the deck's 104 BSIM-CMG devices, none taken out.
- Newton's absolute tolerances (as the dtc bench took them, the note "dtc bench: where its CPU
  goes"): `.option abstol=1e-9 vntol=1e-5` and `abstol=1e-9 vntol=1e-4` against ngspice's defaults
  (1 pA, 1 uV), the rest of the bench unchanged. The bench now prints each run's Newton iterations
  (ngspice's `rusage all` after the run; `.option acct` prints nothing in a deck that ends with
  `quit`).
- What was run: `signoff sim --out build/signoff/X signoff/rudi.toml mmd --corner C` under
  /usr/bin/time. tt: the bench with the defaults, then 1e-5, then 1e-4, one at a time at the
  default two runs at once; ss_hot and ff_cold: the defaults and 1e-4 at the same time, each with
  MMD_JOBS=1 (so both saw the same load). Schematic, transistors; the machine at a load of 4 to 7.
  Div delays: every checked cycle's, read from the runs' waveforms with this bench's analyse().

  | corner | vntol | time points | iterations | ngspice CPU-s | command user + sys | wall | worst div delay vs defaults |
  |---|---|---|---|---|---|---|---|
  | tt | 1 uV (defaults) | 53 480 | 159 453 | 194.3 | 197.6 s | 2:11 | 0 |
  | tt | 10 uV | 53 480 | 150 074 (-5.9 %) | 184.0 | 187.1 s | 1:56 | 0.004 ps |
  | tt | 100 uV | 53 480 | 147 201 (-7.7 %) | 165.0 | 167.6 s | 1:29 | 0.008 ps |
  | tt | 100 uV, the bench as committed, run again | 53 480 | 147 201 | 143.4 | 145.9 s | 1:18 | 0.008 ps (the same waveforms) |
  | ss_hot | 1 uV (defaults) | 54 998 | 165 083 | 175.8 | 178.2 s | 2:58 (1 run at once) | 0 |
  | ss_hot | 100 uV | 54 970 | 149 728 (-9.3 %) | 158.6 | 161.4 s | 2:41 (1 run at once) | 0.004 ps |
  | ff_cold | 1 uV (defaults) | 53 467 | 156 235 | 157.0 | 159.6 s | 2:39 (1 run at once) | 0 |
  | ff_cold | 100 uV | 53 467 | 145 650 (-6.8 %) | 146.0 | 148.6 s | 2:28 (1 run at once) | 0.004 ps |

- Figures with 100 uV (the same as with the defaults at each corner): mmd_ratio_errors 0 of 12
  cycles; every start-up count the same, run by run (power-up at N = 12: settle 0 at tt and
  ff_cold, 1 at ss_hot, whose first count is 10; the eight start states at N = 17, e.g. tt
  [4, 11, 17] from (0, 0, 0, 1, 0, 0)); mmd_settle_cycles 2; div delay 49.57 .. 50.65 ps (tt),
  65.87 .. 67.27 ps (ss_hot), 39.25 .. 40.09 ps (ff_cold); high time >= 3.97 / 3.95 / 3.98 clock
  cycles; clk edge 12.3 / 16.9 / 9.8 ps; swing 100 %.
- Taken: abstol 1 nA, vntol 100 uV (TOLERANCES in the bench). 7 to 9 % fewer iterations; the
  CPU a corner stays above the aim of 2 CPU-minutes on this machine (2.4 to 2.8 CPU-minutes at
  tt, 2.7 at ss_hot, 2.5 at ff_cold, at 0.97 to 1.12 ms an iteration; the defaults' runs 1.0 to
  1.2 ms). Not done: fewer devices in the divider's own 88, which the
  bench does not change.

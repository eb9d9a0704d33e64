# dtc bench: where its CPU goes, and what was tried to cut it

The dtc bench (delay against code of the constant-slope DTC, schematic, fed by the bias cell) cost
552 / 526 / 505 CPU-seconds at tt / ss_hot / ff_cold (DTC bench notes, section CPU), about 2
CPU-seconds a code, and the model bench measures all 256 codes again at every corner through
code_delays. This note records what was measured to lower that, at tt, on development runs of the
bench's own deck (benches/dtc.py deck(), unchanged except for the one setting named in each row).

Code set of the comparisons (set S, 19 codes, visited in the bench's scrambled order, one warm-up
trigger, clk 4.0 GHz): 0, 1, 2, 31, 32, 63, 64, 95, 96, 127, 128, 159, 160, 191, 192, 223, 224, 254,
255: both ends, the major carries 63/64, 127/128, 191/192, the other multiples of 32 with their
lower neighbours, and code 95, where the INL of the 256-code run peaks. INL is the end-point INL
over the run's own codes; "vs 3 ps" and "vs 1 ps" are the largest difference of a code's INL from
that of the same code in the 3 ps run (the bench as it was) and in the 1 ps run.

## Where the time goes (bench as it was: trap, 3 ps maximum step, pulse clock)

- ngspice's accounting (.option acct), 256-code runs at 4.0 GHz: 98210 time points and 268000
  iterations for 65 triggers (64 codes and the warm-up), 1511 points and 4120 iterations a 4 ns
  reference period; 91 % of the analysis time is device load (BSIM-CMG through OSDI, about 3.7 us a
  device an iteration here), factor and solve 5 %.
- The points are spread evenly over the period: in a run that wrote every time point (codes 0, 255,
  128), each 125 ps of the period (between two clk edges at 4 GHz) held 47 points, 51 to 53 in the
  windows with the ramp's start or its trip: 42 from the 3 ps limit and about 5 from the clk pulse
  source's breakpoints (after each corner ngspice cuts the step to a tenth and lets it double back).
  The idle part of the period costs as much a picosecond as the ramp.
- A run's own cost (operating point, warm-up trigger, 2 ns tail) is one to one and a half triggers:
  the 3.0 GHz run of one code took 3.4 CPU-s, two triggers' worth. Fewer, longer runs would save
  that much a run (about 1 % of the bench for each run saved); more, shorter ones cost as much more
  each.

## Time step, tolerances and the clock source (set S, tt, 4.0 GHz)

Device evaluations = iterations x devices (117; 119 with the two-inverter clock), the CPU measure
that does not move with the machine's load.

| run | max step | clk source | options | points a trigger | iterations a point | device evals (M) | full scale (ps) | INL (ps) | vs 3 ps | vs 1 ps | code-0 delay vs 3 ps (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| the bench | 3p | pulse | - | 1495 | 2.72 | 9.53 | 543.674 | 0.3365 | 0 | 0.108 | 0 |
| reference | 1p | pulse | - | 4142 | 2.40 | 23.31 | 543.676 | 0.2636 | 0.108 | 0 | -0.46 |
| | 4p | pulse | - | 1177 | 2.82 | 7.76 | 543.798 | 0.3643 | 0.262 | 0.247 | +0.21 |
| | 5p | pulse | - | 988 | 3.00 | 6.93 | 543.298 | 0.4697 | 0.328 | 0.369 | +0.46 |
| | 3p | sine, one inverter | - | 1333 | 2.84 | 8.87 | 543.610 | 0.2715 | 0.129 | 0.070 | +2.43 |
| | 3p | sine, two inverters | - | 1333 | 2.91 | 9.22 | 543.745 | 0.2604 | 0.115 | 0.077 | -0.09 |
| | 3p | pulse | reltol=2e-3 | 1495 | 2.70 | 9.45 | 543.666 | 0.3360 | 0.013 | 0.103 | +0.01 |
| | 3p | pulse | abstol=1e-10 | 1495 | 2.63 | 9.20 | 543.670 | 0.3479 | 0.015 | 0.106 | +0.00 |
| | 3p | pulse | abstol=1e-9 vntol=1e-5 | 1495 | 2.52 | 8.80 | 543.671 | 0.3247 | 0.041 | 0.085 | +0.03 |
| | 3p | pulse | abstol=1e-9 vntol=1e-4 | 1495 | 2.44 | 8.54 | 543.659 | 0.2732 | 0.079 | 0.067 | +0.08 |
| | 3p | pulse | abstol=1e-8 vntol=1e-4 | 1495 | 2.43 | 8.51 | 543.659 | 0.2732 | 0.079 | 0.067 | +0.08 |
| | 5p | pulse | chgtol=1e-17 | 1589 | 2.96 | 11.01 | 543.636 | 0.2286 | 0.208 | 0.186 | -0.32 |
| | 6p | pulse | chgtol=1e-17 | 1532 | 3.01 | 10.80 | 543.718 | 0.2156 | 0.243 | 0.270 | -0.38 |
| | 6p | pulse | chgtol=3e-18 | 1722 | 2.91 | 11.72 | 543.817 | 0.3117 | 0.224 | 0.245 | -0.55 |
| | 6p | pulse | chgtol=1e-18 | 2112 | 2.89 | 14.28 | 543.668 | 0.1935 | 0.160 | 0.181 | -0.44 |

The 3 ps run on set S reproduced the 256-code run of the bench (its codes' INL within 0.009 ps, full
scale within 0.010 ps), so a subset run stands for the whole one.

- A larger maximum step saves points but not accuracy: 4 and 5 ps move single codes' INL by 0.25 and
  0.37 ps against 1 ps (3 ps: 0.11 ps). The error is not a common shift; it changes from code to
  code with where the time grid falls on the trip and the output edge.
- Tighter charge tolerance (chgtol; ngspice's default 1e-14 C is far above the charges of these
  nodes, so the local truncation error limits nothing at 3 ps) hands the step to the truncation
  error: at 1e-17 it already takes as many points as the 3 ps limit, at 1e-18 40 % more, and in no
  setting it came closer to the 1 ps delays than the 3 ps limit. The circuit is never idle: every
  clk edge (32 a period at 4 GHz) switches the clock driver and the retiming flop's nodes, and the
  error control resolves each of them.
- A sine clock source has no breakpoints: 1333 points a period at 3 ps (11 % fewer), but 2.8 to 2.9
  iterations a point against 2.72, so 3 to 7 % fewer device evaluations. With one inverter the clk
  pin's edge is slower and every delay moves by 2.4 ps; squared by two inverters (two more devices)
  the code-0 delay is within 0.1 ps of the pulse's. Not taken: the saving is a few per cent and
  moves every code's INL by up to 0.12 ps against the bench as it was (by 0.08 ps against 1 ps,
  where the pulse clock's run is 0.11 ps off).
- reltol 2e-3 against 1e-3: the same points and 1 % fewer iterations.
- Newton's absolute tolerances (abstol, vntol; ngspice's defaults 1 pA and 1 uV, far under what the
  relative 1e-3 gives on 50 uA and 0.7 V) set the iterations a point at the same time points: 1 nA
  and 10 uV take 7.6 % fewer iterations and move a code's INL by 0.041 ps at most (full scale by
  0.003 ps); 10 uV to 100 uV takes 10.5 % fewer, but moves the INL by 0.079 ps (although nearer to
  the 1 ps run's).

## "Timestep too small" above 3 to 5 ps

Runs that stopped, and where (time in the run; trigger k's retiming clk edge is at 1 + 4k ns, the
ramp starts about 50 ps after it, the trip of code 0 is 346 ps after it):

| max step | clk source | options | stopped at | there |
|---|---|---|---|---|
| 6p | pulse | - (also itl4=100, the same run point for point) | 5.359 ns | reset after code 0's trip |
| 6p | pulse | xmu=0.45 | 1.055 ns | ramp start |
| 8p | pulse | chgtol=1e-17 | 9.836 ns | reset after a late trip |
| 8p | pulse | xmu=0.45 | 1.528 ns | after the first trip |
| 10p | pulse | - (also itl4=100) | 1.062 ns | ramp start |
| 10p | pulse | chgtol=1e-18 | 13.357 ns | reset after an early trip |
| 10p | pulse | xmu=0.4 | 1.052 ns | ramp start |
| 20p | pulse | chgtol=1e-19 | 25.363 ns | reset after an early trip |
| 50p | pulse | - | 0.832 ns | before the first clk edge |
| 6p | sine | - | 37.71 ns | |
| 10p | sine | chgtol=1e-18 | 0.519 ns | before the first clk edge |

Every one named node clkd (the clock source's node in front of the driver), which is not where the
trouble is: the same clock network without the DTC (source, 1 kOhm, 2 fF, src_inv, a pfd_in_load)
ran at a 10 ps step (the pulse source also at 50 ps, where the sine source stopped), and with the
1 kOhm resistor replaced by a short the same stop named node clk. The node voltages written up to
the stop of the 10 ps run show the ramp starting in the failing step (s from 0.25 to 0.61 V, t and
the plates stepping) and the trapezoidal rule's undamped alternation on the stiff nodes of the retiming
flop and the clock (fx, fb and clk by 3 to 5 mV from step to step) from the clk edge on. So the
stops come with the DTC's own fast events, the ramp start and the reset after the trip, taken in
steps several times their length; once a step fails there, the step falls to about 1e-23 s without
converging (a larger iteration limit changed nothing: not an iteration-count failure). The source's
breakpoints do not cause it: the sine source, which has none, stopped too (at 10 ps already before
the first clk edge), and the pulse's breakpoints are the only thing that keeps the steps small right
after each clk edge.

A step-control node (a behavioural source with a 20 GHz sine under a window over the ramp of every
trigger, on a capacitor of its own, connected to nothing of the circuit: its truncation error was to
hold the step near 3 ps in the windows and let it grow to 6 to 10 ps between them) did not hold the
step (the 6 ps runs stopped where the plain 6 ps run did); at 8 ps it stopped at the first window's
start, at 10 ps at the ramp start: not taken.

Gear integration was not tried (the project integrates with trap).

## Choice

- The deck, its 3 ps step and its pulse clock stay as they were: no step, clock source or
  truncation-error setting had fewer device evaluations with the delays within 0.05 ps of the
  bench's, and none came nearer to the 1 ps delays by more than 0.04 ps.
- Newton's absolute tolerances: abstol 1 nA, vntol 10 uV (TOLERANCES in the bench): 7.7 % fewer
  iterations at the same time points.
- 3.0 GHz: the 19 codes of set S in place of 65 codes. They give full scale (both ends), the INL at
  that end of the clock range on the carries and near the bow's peak, and 19 triggers of the
  one-shot check. On the previous 256-code runs at 4.0 GHz these 19 codes held 0.34 / 0.67 / 0.18 ps
  of the 0.34 / 0.70 / 0.22 ps INL over all codes (tt / ss_hot / ff_cold). A subset's INL is a lower
  bound of that frequency's INL over every code; at ff_cold the 3.0 GHz INL is above the 4.0 GHz one
  (0.29 ps at code 123 over the old 65 codes, 0.32 ps at code 95 over these 19 with the old
  tolerances), and the 19 codes still set that corner's row.
- Left as they were: the warm-up trigger and slices of 64 codes (a run's own cost is one to one and
  a half triggers), the integer-mode runs (4 triggers and a warm-up at each frequency), the 2 ns
  tail.

## Runs of the bench with the choice

`signoff sim signoff/rudi.toml dtc --corner C` for tt, ss_hot and ff_cold, the three at once while
other benches ran on the machine. Iterations: the sum of ngspice's "Transient iterations" over the
bench's runs (the same devices in every run, so they count device evaluations); CPU: user + sys of
the whole command. "Before": the bench as it was, run the same way earlier the same day (its CPU on
a less loaded machine: an iteration took 0.49 to 0.53 ms of CPU in these runs against 0.37 to 0.43
ms then).

| corner | iterations before | iterations now | CPU before (s) | CPU now (s) | wall now | 256 codes: iterations, ngspice CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1368431 | 1095838 (-19.9 %) | 590 | 537 | 6:55 | 989522, 480 |
| ss_hot | 1390873 | 1104997 (-20.6 %) | 526 | 583 | 6:12 | 998110, 522 |
| ff_cold | 1350476 | 1089001 (-19.4 %) | 505 | 557 | 5:54 | 982920, 495 |

Figures (schematic; rows are the worse of the two clock frequencies), now against before:

| corner | full_scale_ps | inl_ps | 4.0 GHz INL | 4.0 GHz DNL (LSB) | offset_ps | int_mode_delay_ps | 3.0 GHz INL (19 codes) |
|---|---|---|---|---|---|---|---|
| tt | 543.527 / 543.432 | 0.3422 / 0.3395 | 0.3422 / 0.3395 | 0.0613 / 0.0601 | 345.74 / 345.71 | 345.76 / 345.73 | 0.3024 / 0.3257 (65) |
| ss_hot | 644.342 / 644.332 | 0.6758 / 0.6956 | 0.6758 / 0.6956 | 0.0433 / 0.0424 | 395.87 / 395.85 | 395.89 / 395.88 | 0.6743 / 0.6211 (65) |
| ff_cold | 408.694 / 408.743 | 0.3041 / 0.2936 | 0.2425 / 0.2151 | 0.1632 / 0.163 | 272.45 / 272.40 | 272.45 / 272.40 | 0.3041 / 0.2936 (65) |

Every 4.0 GHz code against the bench as it was (both 256 codes, each against its own end-point
line): full scale by -0.003 / +0.020 / -0.050 ps, a code's INL by 0.070 / 0.037 / 0.070 ps at most
(tt / ss_hot / ff_cold; on set S 0.041 / 0.037 / 0.065 ps), the steps at the carries 63/64, 127/128,
191/192 by 0.011 ps at most. With the 3.0 GHz subset alone and the old tolerances (ss_hot and
ff_cold, same command) the 4.0 GHz delays were the old ones to the last digit, and the 3.0 GHz codes
moved by up to 0.04 ps from the old runs' (a different code before them in the order).

The bench's part did not halve: 20 % fewer device evaluations a corner, 7.7 % of it in the 256 codes
that code_delays measures for the model bench. At 3 ps and 117 devices a 4 ns reference period is
about 1500 points and 3800 iterations (a code about 1.7 CPU-seconds in the earlier runs); halving it
needs a time step that this kit does not take at the DTC's ramp start and reset, or fewer codes at
4.0 GHz than the DNL figure needs.

## One 256-code run a signoff run, for the dtc and model benches together

The model bench measured the 256 codes again at every corner (at 3.6 GHz, in code order), the
run that cost most of its CPU: on the machine of the later runs 1024 of its 1712 CPU-seconds at tt
(`signoff sim signoff/rudi.toml model --corner tt` under /usr/bin/time, with three loop benches
running beside it; its four 64-code runs took 250 to 261 s each). Both benches now take the same
run: dtc.all_code_delays, every code at 4.0 GHz in the scrambled order, made through
spice.once_a_run once a signoff run. The first of the two benches to get there at a corner takes an
flock on the result's file in build/signoff/NAME/shared (signoff empties build/signoff/NAME at the
start of every run, so it lives for one run and its faults' copies), runs the codes in its own
folder and writes the delays; the other waits on the lock and reads them. The file is keyed by a
hash of what the run depends on (the corner's header, the dtc and bias cells as that bench's
netlist gives them, the drivers, benches/dtc.py and benches/spice.py, the clock), so a fault's
copy with another DTC or bias cell, or another corner, measures its own. A garbled file fails the
bench; a run that failed writes nothing. In `signoff sim` each bench has its own build folder and
measures alone. The model's parameter file now holds the 4.0 GHz delays of the dtc bench's rows,
not a 3.6 GHz set of its own. tests/test_dtc_shared.py holds the cases (one run for two benches,
a changed cell or clock runs again, garbled and unreadable files fail, a failed run writes
nothing, a fault's copy shares the run's folder).

The VCO's tuning curves are shared the same way (vco.all_tuning_curves, keyed by the vco,
phase_buf and bias cells, the lanes' loads and the drivers): the vco bench now sweeps the model
bench's six levels (0.25 to 0.50 V by 0.05 V, four before), and the model bench takes them. At tt
the vco bench's rows moved by 0.002 GHz (f_max 6.2754 against 6.2732, the 0.50 V level now fifth
in its staircase) and 0.1 % (overlap 36.92 against 36.82); its CPU rose from 4.0 to 6.3 minutes
on this machine (`signoff sim signoff/rudi.toml vco --corner tt`), and the model bench no longer
runs its 16 staircases of 8.2 ns.

## 2026-12-19: triggers closer together, and no run shared between benches

What was run: the bench of commit 30e8ecc once at tt (`signoff sim signoff/rudi.toml dtc --corner
tt`, with its number of runs at once set to 2 for that run only; the decks are the same), as the
reference; then development runs of this bench's deck at tt, 4.0 GHz, all 256 codes in the
bench's scrambled order, each setting changed alone, every code compared with the same code of the
reference (schematic, transistors). The machine was loaded (load average 13 to 14 on 8 cores), so
CPU seconds of different runs do not compare; iterations do (the same 117 devices in every run).

Reference (commit 30e8ecc, tt): 1 016.7 ngspice CPU-seconds in all (user + sys of the command
1 019.9 s, 17.0 CPU-minutes; 11:01 wall), its four 64-code runs at 4.0 GHz 98 210 time points and
247 368 to 247 387 iterations each, 200 to 262 CPU-seconds each; full scale 543.661 ps, INL 0.3422 ps.

| run | trigger period | codes a run | warm-up | time points | iterations | worst code vs reference (ps) | mean (ps) | full scale (ps) | INL (ps) |
|---|---|---|---|---|---|---|---|---|---|
| reference | 4 ns (one a reference period) | 64 | 1 | 392 840 | 989 522 | 0 | 0 | 543.661 | 0.3422 |
| A | 1.5 ns (6 clk periods) | 64 | 1 | 151 160 | 400 640 | +17.249 (code 83) | +5.076 | 536.348 | 19.98 |
| B | 2.0 ns (8 clk periods) | 64 | 1 | 199 288 | 517 978 | -0.061 (code 245) | -0.017 | 543.665 | 0.3921 |
| C | 2.0 ns | 128 | 0 | 196 160 | 510 218 | +57.12 (code 0, the first after the operating point) | | | |
| D | timed to each code, 1.63 ns on average | 64 | 1 | 164 250 | 427 807 | -0.247 (code 176) | -0.096 | 543.709 | 0.4149 |

The code change was 1.3 ns after the div edge in A, B and C (the reference's 2.3 ns less four clk
periods: the same phase of the clk), so the time from the code change to the next retiming clk edge
was 0.325 ns in A, 0.825 ns in B and C (2.075 ns in the reference).

- A: the reset had not settled. A least-squares fit of each code's difference on the bits of the
  code and of the code before it gave -13.2 ps for the new code's bit 7 (-3.65 and -3.0 ps for bits
  6 and 5) and +7.3 ps for the previous code's bit 7: the plates and the ramp node had not reached
  their reset levels when the next ramp started. In B the same fit gave -0.049 ps (new bit 7) and
  -0.012 ps (previous bit 7): a decay of about 90 ps a factor e between 0.325 and 0.825 ns.
- B: every code within 0.061 ps of the reference; the INL rose by 0.050 ps (a code's INL by
  0.085 ps at most), full scale moved by 0.004 ps. The CPU measure: 0.524 of the reference's
  iterations for the 256 codes.
- C: without the warm-up trigger the first code of each run, the first ramp after the dc operating
  point, came 57.1 ps late (code 0) and 5.6 ps early (code 128): the warm-up stays. Without those two
  codes, 128 codes a run gave every code within 0.061 ps of the reference and within 0.042 ps of B
  (codes 64 and 192 now follow another code instead of a warm-up with their own).
- D (the code changed 40 ps plus 2 % after each code's expected `out`, from a first run of codes 0
  and 255; the next retiming edge the first clk edge 0.825 ns after the change, at least four clk
  periods; plus the first run, 5 911 iterations): 17 % fewer iterations than B, but every code
  moved, by -0.096 ps on average and by -0.034 to -0.247 ps, and the more the shorter the trigger
  before it (a fit on the first 128 codes: -0.146 ps + 0.00043 ps x previous code). So a code
  change soon after `out` (while the ramp node is still being reset), or a trigger shortly after
  another, moves the next delay by a few tenths of a picosecond; at tt with 2 ns triggers and the
  code change 1.3 ns after div neither shows. Not taken.
- Not tried again: a larger maximum step (the earlier sections of this note: 4 and 5 ps moved a
  code's INL by 0.25 and 0.37 ps, 6 ps and more stopped), looser tolerances (vntol = 1e-4 moved a
  code's INL by 0.079 ps for 3 % fewer iterations). ngspice's maximum step is one figure for the
  whole transient; a step limit for the quiet parts only was not found in it (the step-control
  node of the section above did not hold the step).

ss_hot, the bench with triggers 2.0 ns apart (`signoff sim signoff/rudi.toml dtc --corner ss_hot`):
INL 5.79 ps (3.0 GHz; 5.35 ps at 4.0 GHz), DNL 1.60 LSB, against 0.68 ps and 0.04 LSB in the
runs of the section "Runs of the bench with the choice". A fit of each code's end-point INL on
the bits of the code and of the code before it gave -3.39 ps for the new code's bit 7 and +0.71 ps
for the previous code's: the same unsettled reset as in A, slower at the slow corner (rscale and
cscale 1.2, 0.665 V, 105 C). Then, at ss_hot, the first 64 codes of the order in one run each
(development runs of this deck):

| run | trigger period | code change to the next retiming edge | time points | iterations | worst code vs E (ps) | mean (ps) |
|---|---|---|---|---|---|---|
| E (reference) | 4 ns, code change 2.3 ns after div (commit 30e8ecc's timing) | 2.075 ns | 98 326 | 249 818 | 0 | 0 |
| F | 2.75 ns (11 clk periods) | 1.575 ns | 67 870 | 175 172 | +0.047 (code 13) | +0.010 |
| the bench at 2.0 ns | 2.0 ns | 0.825 ns | | | +4.571 (code 12) | |

With the same decay as at tt this is a time constant near 160 ps at ss_hot (about 90 ps at tt);
2.5 ns (1.325 ns to the next edge) was not run.

The bench now: triggers 2.75 ns apart (11 clk periods at 4.0 GHz; 9 at 3.0 GHz, 3.0 ns), the code
change 1.3 ns after the div edge, one warm-up trigger, 128 codes a run (two runs at once), each run
ending at its last code change (the reference ran 2 ns past its last trigger); the 3.0 GHz codes
and both integer-mode runs go two at a time after the 256 codes. The model bench's
all_code_delays is the same two runs. The 2.0 ns figures above (B, C and the tt bench run) are
kept as measured (the tt run of the bench at 2.0 ns: every 4.0 GHz code within 0.061 ps of the
reference, every 3.0 GHz code within 0.089 ps of commit 30e8ecc's tt run, 572 017 iterations
against 1 095 838, 670 ngspice CPU-seconds); the runs of the bench at 2.75 ns follow.

Runs of the bench at 2.75 ns (`signoff sim signoff/rudi.toml dtc --corner C` under /usr/bin/time,
one corner at a time, the machine loaded by other runs; schematic, transistors). CPU: the bench's
own ngspice_cpu_s (user + sys of every ngspice run); iterations: ngspice_iterations.

| corner | full_scale_ps | inl_ps | 4.0 GHz INL | 4.0 GHz DNL (LSB) | lsb_ps | offset_ps | iterations | ngspice CPU (s) | wall |
|---|---|---|---|---|---|---|---|---|---|
| tt | 543.531 | 0.3450 | 0.3450 | 0.0598 | 2.1320 | 345.725 | 770 545 | 853.7 | 9:40 |
| ss_hot | 644.344 | 0.6948 | 0.6948 | 0.0451 | 2.5269 | 395.867 | 777 730 | 698.9 | 8:31 |
| ff_cold | 408.686 | 0.3040 | 0.2494 | 0.1590 | 1.6027 | 272.437 | 767 841 | 914.9 | 11:20 |
| tt, commit 30e8ecc | 543.527 | 0.3422 | 0.3422 | 0.0613 | 2.1320 | 345.74 | 1 095 838 | 1 016.7 | 11:01 |

- tt against commit 30e8ecc's run: every 4.0 GHz code within 0.033 ps (code 159; mean -0.019 ps),
  a code's end-point INL within 0.016 ps; every 3.0 GHz code within 0.015 ps (code 1).
- ss_hot: the first 64 codes within 0.047 ps of run E (4 ns timing); the rows against the runs of
  the section "Runs of the bench with the choice" (644.342 ps, 0.6758 ps, DNL 0.0433): 644.344 ps,
  0.6948 ps, 0.0451. ff_cold against them (408.694 ps, 0.3041 ps): 408.686 ps, 0.3040 ps.
- The latest `out` (code 255, ss_hot) came 1040.2 ps (4.0 GHz) and 1040.6 ps (3.0 GHz) after its
  retiming edge, about 1.18 and 1.22 ns after the div edge: 0.12 and 0.08 ns before the code change.
- CPU: 0.70 of the reference's iterations at tt (0.70 to 0.71 at ss_hot and ff_cold against the
  same reference). The CPU seconds an iteration moved with the machine's load, 0.93 ms in the reference
  run and 0.90 to 1.19 ms in these, so the bench's CPU was 11.6 to 15.2 minutes a corner here. At
  the reference's 0.93 ms an iteration 770 545 iterations are 11.9 CPU-minutes; the aim of 5
  CPU-minutes a corner is not met. What holds it: at ss_hot a code change needs more than
  0.825 ns (not settled: 4.6 ps) and at most 1.575 ns (settled: 0.047 ps) before the next
  retiming edge, and it can come only after the latest `out`, 1.18 ns after its div edge; so
  evenly spaced triggers last about 2.75 ns (2.5 ns, 1.325 ns of settling, was not run), and the
  maximum step stays 3 ps.

All_code_delays no longer goes through spice.once_a_run (removed from benches/spice.py with
shared_key and run_folder_top): the section "One 256-code run a signoff run" above is no longer
the bench. Each bench run makes its 256 codes in its own folder (the dtc bench and the model bench
each run them at every corner), and nothing is written to or read from build/signoff/NAME/shared.
tests/test_dtc_codes.py holds the cases: two bench runs each run their own, a file planted in the
shared folder is neither read nor changed, the runner has no sharing functions left, garbled or
missing delays and a failed run fail; the deck's trigger period and code change; the log checks
(a delay or edge not measured, a garbled value, `out` after the code change, the retiming edge
out of its clk period, a second `out` edge before the next div edge); the figures (known INL and
DNL, both signs of the worst code, the ends needed, swapped ends).

## 2026-12-20: one-stage logic drivers

What was changed: the deck's eight code lines and en pass one inverter of kit transistors
(lg_drv1 of benches/drivers.sp, 4 fins a side, l = 20 nm, rvt), fed by their PWL sources with the
inverted level, as the loop bench drives its non-band logic lines, in place of the two-stage lg_drv
(1 fin then 4 fins a side). The line the DTC sees still comes from a kit inverter's output, of the
same size as before; the clk (src_inv) and div (2-fin inverter) drivers, the loads and the timing
are as they were. 99 BSIM-CMG devices in the deck against 117.

What was run: `signoff sim --out build/signoff/X signoff/rudi.toml dtc --corner C` under
/usr/bin/time, one at a time (two ngspice runs at once, the bench's WORKERS), the machine at a load
of 3 to 7: the bench of commit 9603a17 (lg_drv) at tt, ss_hot and ff_cold from a copy of that
commit, and the bench with lg_drv1 at tt, ss_hot (twice) and ff_cold. Schematic, transistors.
Iterations: the bench's ngspice_iterations; device evaluations: iterations x devices; CPU: the
bench's ngspice_cpu_s (user + sys of every ngspice run).

| run | corner | time points | iterations | device evaluations (M) | ngspice CPU (s) | command user + sys (s) | wall |
|---|---|---|---|---|---|---|---|
| lg_drv (commit 9603a17) | tt | 302 724 | 770 545 | 90.2 | 931.6 | 934.6 | 8:12 |
| lg_drv1 | tt | 302 724 | 771 200 | 76.3 (-15.3 %) | 790.1 (-15.2 %) | 792.7 | 7:00 |
| lg_drv (commit 9603a17) | ss_hot | 302 724 | 777 729 | 91.0 | 917.5 | 920.9 | 8:08 |
| lg_drv1 | ss_hot | 302 724 | 777 282 | 77.0 (-15.4 %) | 897.9 | 901.5 | 8:21 |
| lg_drv1, again | ss_hot | 302 724 | 777 282 | 77.0 | 717.0 | 719.8 | 6:16 |
| lg_drv (commit 9603a17) | ff_cold | 302 724 | 767 841 | 89.8 | 870.7 | 873.6 | 7:40 |
| lg_drv1 | ff_cold | 302 724 | 768 174 | 76.1 (-15.3 %) | 814.4 | 817.8 | 7:28 |

- tt, every code against the same code of the lg_drv run (dtc_delay.csv, four decimals in ps):
  all 256 codes at 4.0 GHz within 0.0001 ps (mean 0.0000 ps), the 19 codes at 3.0 GHz within
  0.0001 ps; a code's end-point INL within 0.0001 ps. The same time points in every run (the
  3 ps step holds throughout) and 0.08 % more iterations.
- Figures (the bench's prints), lg_drv1 against lg_drv at tt: full_scale_ps 543.531 / 543.531,
  inl_ps 0.345 / 0.345 (4.0 GHz; 3.0 GHz 0.2993 / 0.2993), DNL 0.0598 / 0.0598 LSB, offset 345.73 /
  345.73 ps, int_mode_delay 345.74 / 345.74 ps, int_mode_spread 0.088 / 0.088 ps (4.0 GHz), 0.086 /
  0.085 ps (3.0 GHz).
- ss_hot, every code of the lg_drv1 run against the same code of the lg_drv run: 4.0 GHz within
  0.0067 ps (code 10; mean -0.0020 ps), 3.0 GHz within 0.0034 ps (code 1), full scale the same to
  0.0001 ps (644.344 ps), inl_ps 0.6914 against 0.6948 (code 10's end-point INL moved by
  0.0067 ps), 4.0 GHz DNL 0.0447 against 0.0451 LSB, 3.0 GHz INL 0.6732 against 0.6735, offset
  395.87 ps both. The second lg_drv1 run gave the first's delays to the last digit at 20 % less CPU
  (the machine's load).
- ff_cold, the same: 4.0 GHz every code within 0.0001 ps (code 150), 3.0 GHz within 0.0001 ps;
  full scale 408.686 ps both, inl_ps 0.3039 against 0.3040 (the 3.0 GHz one), 4.0 GHz INL 0.2494
  both, DNL 0.159 both, offset 272.44 ps both.
- CPU: 13.2 CPU-minutes at tt against 15.5 for the lg_drv run, 15.0 and 12.0 at ss_hot (15.3 for
  lg_drv) and 13.6 at ff_cold (14.5 for lg_drv); an iteration took 1.13 to 1.21 ms of CPU in the
  lg_drv runs and 0.92 to 1.16 ms in the lg_drv1 runs, a device evaluation 10.3 us in both tt runs.
  The 256 codes at 4.0 GHz, which the model bench runs too through all_code_delays, are 690 675 of
  the 771 200 iterations at tt.

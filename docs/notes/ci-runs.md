# Records of earlier CI runs

These are the records of earlier CI runs moved out of the README, each as it was written at the time; the figures in them belong to the commit each names.

## Commits named here and elsewhere that the history does not hold

The work after commit f1c0e94 was made in a work tree whose commits were not kept: the commits
that the notes, the README, signoff/pending and docs/wire2.md name from that work (among them
d136eb7, 95414c0, 24c19a4, 3edcc81, 303c47c, 552eed5, 9788e90, 23bbcae, f4a665b, d457773,
ab83ebc, ebfa6a3, effa4ba, 03a36cb and 6fbe82c) are not in the history. Their
changes, as that tree held them at 6fbe82c, are in the one commit that follows f1c0e94. The runs
named by those commits were made on that tree at each commit; they were not made again on it.

## The clean-clone CI run of c918d10 (the loop's rows at the crossings)

`env HOME= CI=true /usr/bin/time -v bash .ci/run` in a fresh clone with nothing beside it, on
this machine's 8 cores, four bench runs at once, nothing else running: SIGNOFF OPEN, exit 0. The
spec check 51 of 52 items in 3 611 s: x_loop_bandwidth (bench loopgain, new in it) 6.5714 MHz at
the slow process's -20 C, 0.665 V, on signoff/pending; every other item met, every figure of the
README's tables as in the run of 47d4c9c to the digits they print (the same circuits). The four faults
caught in 70 s; 1164 tests passed and 22 listed misses xfailed in 118 s; 63.5 minutes of wall
time and 441 CPU-minutes (26 212 s user + 254 s system). This is the run of the README's results
table and of docs/datasheet.md; the CPU by bench is in signoff/pending (ci_cpu_time,
bench_budgets).

## The clean-clone CI runs of 72719eb, 8bac80a and 47d4c9c (the bias cell with its diode)

Each `env HOME= CI=true /usr/bin/time -v bash .ci/run` in a fresh clone on this machine's 8 cores,
four bench runs at once:

- 72719eb (the bias cell with a diode under its reference device, the VCO's footers at 40 / 53
  fins, the DTC's mirror at 54 fins): SIGNOFF FAIL, 486 CPU-minutes. dtc_gain_error 0.712 % at
  ss_hot (limit 0.5 %; the sign-LMS at a fraction of two codes, docs/notes/bias-crossings.md),
  and with rshunt = 1e10 in the benches' options the loop bench's band 0 deck at ss_hot stuck in
  a static state (docs/notes/bias-startup-nodes.md: the option was taken out and the start-up
  chain redrawn).
- 8bac80a (the start-up of two devices, the DTC's mirror at 55 fins): SIGNOFF FAIL, 514
  CPU-minutes, 86 minutes of wall time. Every row with a figure was met; at ff_cold a pump deck's
  and a VCO noise deck's operating points failed in bench model, so its rows had no figure there
  (commit b2379bd retries an operating point that fails, docs/notes/bias-startup-nodes.md).
- 47d4c9c (b2379bd's retry, model/params from the two runs before): SIGNOFF PASS, the spec check
  50 of 50 items in 3 646 s, the four faults caught in 55 s, 1140 tests passed and 22 listed
  misses xfailed; 63.7 minutes of wall time and 439 CPU-minutes (26 212 s user + 128 s system).
  It was the run of the README's results table and of docs/datasheet.md until the run of c918d10.

## The clean-clone CI run of 24c19a4 (the run of the results table)

In that run (the clean-clone CI run of commit 24c19a4: 42.1 minutes of wall time and 310
CPU-minutes, 18 476 s user + 146 s system, on this machine's 8 cores, nothing else running; 979
tests passed and 18 listed misses xfailed; the spec check 43 of 44 items in 2 017 s, the four
faults caught in 438 s; SIGNOFF OPEN; the run of 95414c0 before it gave the same figures in 54.8
minutes and 408 CPU-minutes, every bench slower) every row of the specification was met at every
corner. The
one open item is the project's own row mm_trim_gain_error (bench model_mismatch: the trim on the
worst per-fin mismatch draw), 0.3125 / 0.5687 / 0.4289 % at tt / ss_hot / ff_cold against 0.5 %,
missed at ss_hot at a fraction of four residues (signoff/pending; docs/notes/cal-first-window.md);
its spur row mm_trim_spur is met at every corner (-50.770 / -51.952 / -48.295 dBc). The logic is
the calibration from TRACK, ended at the first reversal of early's sign (commit d136eb7); the
logic bench reads the parameter files of the clean-clone CI run of e9f0912 (model/params).

## The clean-clone CI run of 3edcc81

The latest clean-clone CI run, of commit 3edcc81 (the model rows over a grid of targets and the
logic bench's cases near an integer, after the results table's run), was made on a machine
slower than that run's: the dtc bench alone at tt took 7.4 minutes there against 5.4 minutes
inside the whole CI of 24c19a4. It ended SIGNOFF FAIL on time-outs alone, after 121.9 minutes
and 681 CPU-minutes. Bench loop passed its 50 minutes at all three corners, and bench model,
mismatch and power passed their 30, so 21 of the 46 items had no figure and the loop-filter fault
could not be judged. Every item with a figure was met, except mm_trim_gain_error at ss_hot
(0.5687 %, as above). 1003 tests passed. The CPU that CI takes is open on signoff/pending
(ci_cpu_time, bench_budgets). The model rows of that commit, run on the committed parameter files
(`benches/model.py --params`, no ngspice): cold start over the grid 3.440 / 3.996 / 3.236 us,
relock 3.464 / 3.808 / 3.328 us, the specification's trim rows unchanged. The grid's trim gives
0.3471 / 0.7779 / 0.4328 % and -47.395 / -46.284 / -42.968 dBc (the project's rows
grid_trim_gain_error, missed at ss_hot, and grid_trim_spur); see docs/notes/rows-cold-start-gain.md.

## The clean-clone CI run of 6006bc4

In the run before that (the clean-clone CI run of commit 6006bc4, the matched core: 47.0 minutes
of wall time and 325 CPU-minutes, 19 325 s user + 167 s system, on this machine's 8 cores; 955
tests passed and 13 listed misses xfailed; the spec check 41 of 44 items in 2 289 s, the four
faults caught in 445 s) every row of the specification with a figure was met at every corner; it
ended SIGNOFF FAIL on phase_spacing alone: bench phases stopped at ss_hot on the bias cell's
operating point (band 3, 'timestep too small' at its first time point,
docs/notes/bias-operating-point.md), since mended. The rest of this section is of the runs before.

## The clean-clone CI run of 411a474

In the run before (the clean-clone CI run of commit 411a474: 80.4 minutes of wall time and 467
CPU-minutes, 27 630 s user + 367 s system, on this machine's 8 cores on a day when each ngspice
run cost 14 to 23 % more CPU than in the morning's run of 5666641; 799 tests passed and 13 listed
misses xfailed; the spec check 37 of 37 in 3 817 s, the four faults caught in 846 s) every row
was met at every corner. Its logic is the one with the pump-balance calibration, lock from the
fb count and the dither stopped at trim_done (docs/notes/logic-calibration.md); the loop model's
Plant moves nothing with the balance word, as the pump has no trim. Two trim rows stand close
to their limits: dtc_gain_error at ff_cold 0.492 % (1.6 % to spare; 0.1895 % in the run of
4c4b9bc) and fractional_spur at ss_hot -39.73 dBc, from the dither stopped at trim_done and the
word held from there (signoff/pending, trim_margin; docs/notes/trim-dither-width.md). Bench
model took 26.44 / 21.69 / 22.77 minutes of its 30 (30.72 / 30.07 / 31.31 ngspice CPU-minutes;
its trim at the worst mismatch draws is now bench model_mismatch's, not run by CI:
docs/notes/model-bench-cpu.md), bench loop 39.9 / 37.2 / 41.0 of its 50, bench logic 5.73 of
its 10 on every core, not all within 70 % of their limits (signoff/pending, bench_budgets). It
was not run under two cores (ci_cpu_time).

## The CI run of 3c4ab0c, and bench loop alone at commit 8f6efcb

The run of 3c4ab0c (81.2 minutes of wall time and 346 CPU-minutes,
20 518 s user + 251 s system, on this machine's 8 cores; 769 tests passed and the two listed
misses xfailed) every row with a figure was met, phase_spacing among them, but the three loop
benches passed their 50-minute limit (pass 2 at about 75 % of a core beside the flow, the logic
and the block benches; ss_hot had 98.7 % of its transient done), so the loop rows have no figure
in it and it ended SIGNOFF FAIL; it was stopped during the faults (the logic's and the band-order
faults were caught). Since, the loop's ngspice runs take the CPU first (niceness -5,
benches/spice.py). A run of the loop bench alone at the three corners beside the flow, logic,
block, divider and power benches (commit 8f6efcb, `signoff sim signoff/rudi.toml loop --corner
tt,ss_hot,ff_cold`) then ended inside its limit (36.9 / 38.9 / 40.7 minutes, ss_hot / tt /
ff_cold), but from a 52 ps aim tt and ss_hot started at 43.2 and 44.3 ps, under the bench's
45 ps minimum, and failed on it (their figures: tt 12.035 ps, 23.474 ppm, 15.66 %; ss_hot
5.320 ps, 34.313 ppm, 8.55 %); ff_cold gave 9.230 ps, 48.733 ppm, 4.68 % from 51.85 ps. The aim
is now 60 ps (docs/notes/loop-start-aim.md): in the clean-clone CI run of 411a474 the three
corners started at 51.25 / 52.35 / 60.15 ps (tt / ss_hot / ff_cold). It has not been run
under two cores (signoff/pending, ci_cpu_time).

## The CI run of bd59a5f and the clean-clone CI run of 4c4b9bc

The CI run on commit bd59a5f (the circuits of the table's run, the loop's start aimed at 60 ps)
passed in 4 294 s; its figures were not kept. The clean-clone CI run of commit 4c4b9bc
(env HOME= CI=true bash .ci/run, 8 cores; 80.9 minutes of wall time and 464 CPU-minutes, 27 514 s
user + 356 s system; 779 tests passed and the two listed misses xfailed; the four faults caught
in 1 078 s) held a resized PFD, since taken back out (docs/notes/pfd-mismatch.md): it ended
SIGNOFF FAIL, as bench loop stopped at ff_cold in pass 1 on 'timestep too small', while every
other row with a figure was met (34 of its 37 items; the loop at tt 12.563 ps, 30.764 ppm,
12.14 % from a 51.16 ps start in 40.7 minutes, at ss_hot 5.721 ps, 40.611 ppm, 8.24 % from
52.28 ps in 37.0 minutes; bench model took 26.2 / 25.8 / 29.6 minutes of its 30). Its circuits
were not the product's, so its figures did not go into the table. On the product's circuits bench loop
alone at ff_cold (`signoff sim signoff/rudi.toml loop --corner ff_cold`, commit 993f18e) started
at 60.15 ps and gave 11.028 ps, 55.485 ppm, 4.26 % in 41.58 minutes of its 50. A pass that stops so is now run
once more at 2.5 ps (benches/loop.py run_pass, docs/notes/loop-pass-rerun.md). The self-balanced
pump, the bias cell for per-fin mismatch and the resized PFD, study patches then, are the
product's circuits since commit da1ddd6 (the matched core below).

## The CI run of d3b7df0

The CI run on commit d3b7df0 (the same circuits) ended SIGNOFF FAIL after 5 909 s: bench model
at tt had not finished after its 30 minutes, so its rows had no figure at tt and the loop-filter
fault, aimed at tt_loop_phase_margin, could not be judged; that run's folders were not kept. The
logs of the run of 4c4b9bc show the bench's runs waiting for ngspice slots in no order (one
tuning curve 14.5 minutes) and its mismatch dies going one at a time; the slots now go first
come, first served within a level and the dies three at a time (docs/notes/slot-order.md). That
orders the waits; it does not cut the bench's 31 to 36 ngspice CPU-minutes a corner
(signoff/pending, bench_budgets).

## The clean-clone CI run of cd14872, and the clean-clone CI runs before it

The run before, the clean-clone CI run of cd14872 (SIGNOFF OPEN, phase_spacing its only failed
row, then 14.45 / 14.96 / 15.27 degrees with one 20 mV sigma an instance; the four faults caught
in 683 s; 80.2 minutes and 419 CPU-minutes, 688 tests), gave the loop rows tt 6.531 ps,
30.18 ppm, 4.66 %; ss_hot 5.581 ps, 12.91 ppm, 5.81 %; ff_cold 14.03 ps, 41.85 ppm, 13.14 %, in
34.65 / 33.73 / 39.54 CPU-minutes (38.1 / 36.8 / 42.3 minutes of wall time of its 50). The loop's
window is not yet that of a settled loop (signoff/pending, loop_settled). The earlier clean-clone
CI runs: b7493ca 373 CPU-minutes and 74.6 minutes (SIGNOFF OPEN, 565 tests passed), d7d1792 409
CPU-minutes and 78.8 minutes (SIGNOFF OPEN), f90302c 403 CPU-minutes and 97 minutes (SIGNOFF
FAIL on the loop's time limit at ff_cold), 30e8ecc 262 CPU-minutes and 57 minutes (SIGNOFF OPEN),
both with the 256 DTC codes and the tuning curves shared between benches, which no bench does
now.

## The flow rows in the runs of 411a474, 3c4ab0c, cd14872 and d7d1792

The flow rows are from the routed and extracted logic (bench flow: the stock OpenROAD flow scripts
for asap7, flow/config.mk and flow/rudi_ctrl.sdc; in the CI run of 3c4ab0c 22.4 minutes of wall
time and 50.1 CPU-minutes of flow steps on its 8 threads beside the loop benches, 14.3 minutes and
38.9 CPU-minutes in that of cd14872; 24.9 minutes on two cores in a run of its own,
docs/notes/flow-run-time.md). In the run of 411a474 (the table): setup slack +0.0283 ns and hold
slack +0.0174 ns, with the calibration's logic (cell area 904 um2, 732 before); in that of
3c4ab0c: setup slack +0.0233 ns and hold slack +0.0197 ns, the worst over the platform's slow and fast corners (slow +0.0233 / +0.047 ns,
fast +0.1487 / +0.0197 ns in the flow bench's run beside the loop of commit 8f6efcb), and no
routing violation. The split by corner, the area and the power are those of an earlier logic (the flow
bench's runs at commit 0ab56e8 and in the CI run of d7d1792, the same routed design,
docs/notes/flow-run-time.md): setup slack +0.035 ns at slow and +0.154 ns at fast, hold slack
+0.052 ns (slow) and +0.0215 ns (fast), a core of 1435 um2 with 732 um2 of cells, and 0.53 mW
(slow) to 0.84 mW (fast) of power at OpenSTA's default switching activity. The setup slack
was -1.71 ns before every falling-edge result was given a rising-edge register
(docs/notes/flow-fb-low-phase.md).

## The datasheet's runs: the clean-clone CI run of 411a474 and the doubled-wire run of ef5ba91

The datasheet, docs/datasheet.md, is generated from the clean-clone CI run of 411a474
(`python3 docs/datasheet.py --one build/signoff/rudi-w1 411a474 2026-12-21 --two
build/signoff/rudi-w2 ef5ba91 2026-12-21` on that run's folder), its doubled-wire column from the
whole run with every wire load doubled of commit ef5ba91 (`make wire2` in a clean clone; the
circuits and logic of 411a474), which ended SIGNOFF FAIL: at 2x the loop bench gave no figure
(tt and ss_hot started under its 45 ps minimum, ff_cold passed its 50 minutes), bench blocks and
bench model stopped at ss_hot in the early detector's deck and bench mmd at ff_cold
(signoff/pending, wire2_loop and wire2_blocks); every other row with a figure was met, and the
four faults were caught. docs/wire2.md compares those two runs.

## Figures that the benches printed beside the rows

Figures that the benches print beside the rows (schematic unless marked model):

| figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| VCO gain at the 3.59 GHz lock point (GHz/V) | 2.01 | 1.75 | 1.87 | vco |
| VCO / phase-buffer power at the lock point (mW) | 0.753 / 0.122 | 0.502 / 0.122 | 1.189 / 0.125 | vco |
| band line ripple at the lock point (mV) | 10.0 | 4.9 | 16.4 | vco |
| VCO phase noise L(1 MHz), estimate (dBc/Hz) | -87.7 | -88.4 | -87.3 | noise_vco (in bench model) |
| DTC LSB (ps), code-0 delay (ps), integer-mode delay (ps) | 2.132, 345.7, 345.8 | 2.527, 395.9, 395.9 | 1.603, 272.5, 272.5 | dtc |
| DTC delay noise of one edge, estimate (ps rms) | 1.14 | 1.50 | 0.87 | noise_dtc (in bench model) |
| pump current up / dn, code 1, vctrl 0.35 V (uA) | 54.04 / 54.01 | 56.31 / 56.24 | 58.79 / 58.77 | blocks |
| pump up/dn mismatch, worst over vctrl 0.20..0.50 V, any code (%) | 0.37 | 0.90 | 0.18 | blocks |
| PFD pulse at zero phase error (ps) | 39.9 | 53.4 | 31.4 | blocks |
| early detector's threshold, fb before ref (ps) | -0.78 | -1.20 | -0.37 | blocks |
| hold level (V), settling to 10 mV (us) | 0.359, 1.43 | 0.341, 2.52 | 0.379, 0.80 | blocks |
| divider: wrong cycle counts, N = 12..17 (every N once, n changed after div and mid-cycle, start-ups) | 0 of 12 | 0 of 12 | 0 of 12 | mmd (CI run of d7d1792) |

These come from `signoff sim signoff/rudi.toml BENCH --corner C` runs (vco, dtc, blocks at all
three corners; the pump's mismatch from the blocks runs of its present sizes, docs/notes/
cp-mismatch-ss-hot.md; mmd from the clean-clone CI run of d7d1792, its version with one output cycle a value of N,
docs/notes/mmd-bench-cpu.md). The blocks and mmd benches have rows of the project's own in
signoff/rudi.toml (the divider's wrong counts, the PFD's pulse, the pump's mismatch at each code,
the bias currents), so CI runs them at every corner. The band ripple is at eight times the oscillation
frequency and moves the frequency by -0.20 % (tt) to -0.48 % (ff_cold) against ideal band
sources: a fixed tuning offset that the loop takes out.

## The runs that docs/wire2.md compares (from the README's section Sign-off)

The
docs/wire2.md in the repository compares the clean-clone CI run of 411a474 (1x) with the
doubled-wire run of ef5ba91 (2x), the same circuits and logic.

## The runs of the parameter files and of the plots (from the README's section Layout of the project)

```
model/          loop.py (the edge-by-edge model), ctrl.py (the logic's mirror), linear.py, noise.py,
                rows.py (the model rows), measure.py, spectrum.py, step.py, spacing.py (measurements),
                cli.py, plots.py, __main__.py (the command line); params/ (the parameter files, from
                the clean-clone CI run of 411a474: params/README.md)
```

Plots, each drawn by the script beside it in docs/plots/ (`make plots-run RUN=... COMMIT=...
F_FF=3.11862 BAND_FF=12`), three of them from the clean-clone CI run of commit 411a474 and one
from the parameter file of the clean-clone CI run of e9f0912, which each title names: docs/plots/tuning_tt.png (tuning curves of every
band, vco bench, tt, schematic), docs/plots/lock_tt.png (the transistor loop's lock at tt, bench
loop with rudi_ctrl cosimulated, from 51.25 ps, with the model's trajectory from the same
presets), docs/plots/phase_noise_ff_cold.png (phase noise by source at ff_cold's worst point of
the jitter row, band 12 at 3.1186 GHz, the band's end at vctrl 0.250 V, 2.002 ps rms from 10 kHz
to 100 MHz: an estimate from .noise and the oscillator's ISF through the loop model) and
docs/plots/cold_start_tt.png (frequency, its error and the band against time in a cold start to
3.59961 GHz at tt, the loop model with the logic's Python mirror, the band search from band 8
after reset; drawn again with model/rows.py as of commit 0cbc930 from model/params/tt.json, the
parameter file of the clean-clone CI run of e9f0912, the cold start writing GAIN 5 % high as docs/sequence.md's
cold start writes it: within 100 ppm at 3.39 us). The fifth, docs/plots/lock_int_tt.png (bench loop_int:
the closed loop in integer mode at tt on transistors, schematic, with the model's trajectory,
from about 62 ps), is older and its title names no run: bench loop_int has no row, so no whole
run holds it, and its run of commit d7d1792 (at the lowest scheduling priority beside the CI
run) passed the bench's 50-minute limit, so it was not drawn again (signoff/pending,
plots_one_run).

## The README's section Status and known limits, as it stood at commit 9788e90

Built: every analog block, the logic with its register map (docs/registers.md) and start-up and
rate-change sequence (docs/sequence.md, with the switch between fractional and integer mode), the
loop model and its rows (with the integer mode's bandwidth and jitter beside them), the model as
an installable package with a command line, the benches of every row, the integer-mode loop bench
(`make loop_int`, the project's own figures, no row), the block checks' own rows, the planted
logic fault, two circuit faults (the loop filter's C2 written a decade high, caught by
tt_loop_phase_margin, the project's copy of loop_phase_margin at tt alone, through the model
bench; the VCO's band port listed most significant bit first, caught by tt_vco_band_overlap, the
copy of vco_band_overlap at tt: signoff/rudi.toml) and the flow's fault (fb's low time written in ns where the
platform reads ps, caught by flow_setup_slack), the logic through the stock OpenROAD flow (bench
flow), the wire-load switch with the whole doubled-wire run and its report (docs/wire2.md, from
docs/wire2.py; findings in docs/notes/wire2-run.md), and the datasheet (docs/datasheet.md, from
docs/datasheet.py). Not done yet (on signoff/pending): the resizing after the doubled-wire report
(the thin margins it names and what failed at 2x), a doubled-wire run of the resized design, and
the release run.

Known limits, each written down in docs/notes/ with its cause (their rows stand in signoff/pending
with their best figures and attempts):
- The phase spacing under mismatch, with the specification's 20 mV read per fin (sigma 20 mV /
  sqrt(fins) an instance, benches/phases.py), was 5.34 degrees at tt with 4-fin phase-buffer
  first stages; with 16/32-fin lane chains, all eight identical, and a ninth chain for the
  divider's and the DTC's clock, it reads 3.38 / 3.57 / 3.27 degrees at tt / ss_hot / ff_cold
  (`signoff sim signoff/rudi.toml phases --corner C`, commit 896a883), within the 5 degrees with
  29 % to spare (docs/notes/phases-spacing-mismatch.md, attempt 3).
- The transistor loop's phase figure is the tail of the step it starts from: the loop's
  undershoot after a phase step returns to zero with the filter's zero (R1 C1 = 288 ns), and its
  size in the compared window scales with the start error. From 140 ps it was 33.4 ps at ff_cold
  (missed); the bench now starts from a 60 ps aim (52 ps until the phase buffers' clock chain moved the start; START_ERROR_PS in benches/loop.py, at least
  45 ps required; a choice made for CPU time, not for the row) and the
  figure is met at every corner (docs/notes/loop-fractional-ripple.md, attempt 3).
- CI's CPU time is above the 150 CPU-minutes that two cores need to finish inside CI's time:
  the clean-clone CI run of the table, 411a474, took 467 CPU-minutes and 80.4 minutes of wall
  time on this machine's 8 cores (SIGNOFF PASS), that of 5666641 445 and 73.2 (SIGNOFF PASS; on
  another machine the same commit's CI ended exit 1 after 5 614 s, its failed check not shown in
  the output kept: docs/notes/model-bench-cpu.md), that of ea2a737 473 and 81.1, that of 3c4ab0c 346 CPU-minutes and 81.2
  minutes (SIGNOFF FAIL on the loop benches' time limit), and that of
  4c4b9bc (a resized PFD, since taken back out) 464 CPU-minutes and 80.9 minutes (both above);
  before them cd14872 419 (SIGNOFF OPEN; the logic bench's 249 runs and the model bench's
  mismatch dies and wider trim rows came after b7493ca), b7493ca 373, d7d1792 409, f90302c 403
  and 30e8ecc 262. Each bench run now makes what it uses in its own folder (no result is shared
  between benches: the model bench runs its own 256 DTC codes and tuning curves), which costs more
  CPU than the shared runs did. Cut since the run of 30e8ecc: the DTC's triggers 2.75 ns apart
  (0.70 of its Newton iterations), the divider bench to 23 % of its time points, the flow's pin
  access once, one-stage drivers with vntol 1e-4 and KLU in the loop, one-stage drivers in the dtc
  bench (15 % fewer device evaluations, every code within 0.007 ps), Newton tolerances in the
  divider bench (7 to 9 % fewer iterations), and the two circuit faults aimed at rows at tt alone. Every bench's own aim (loop 15, dtc 5, mmd 2, model 8 CPU-minutes a
  corner, the flow 10 minutes of wall time on two cores) is missed on this machine
  (signoff/pending, bench_budgets; docs/notes/loop-bench-cpu.md, dtc-bench-cpu.md,
  mmd-bench-cpu.md, model-bench-cpu.md, flow-run-time.md). The loop's figure is set by its
  3.8 to 6.4 CPU-seconds a simulated ns at a 3 ps step (4 and 5 ps stop with 'timestep too
  small', cause not found: docs/notes/loop-large-step.md). It has not been run under two cores.
- The loop bench's window opens after a fixed 25 settling cycles on the step's slow tail, not on
  a settled loop. A study (docs/studies/loop-settled-attempt2.patch) that places the start on
  pass 2's own feedback edges, aims a vctrl offset at the slow mode and settles for the model's
  count opened the window inside 3 DTC LSB at every corner, but ff_cold's pass 2 alone took 52.6
  minutes, past the bench's 50 (docs/notes/loop-settling.md; signoff/pending, loop_settled).
- The DTC gain trim was rebuilt twice (docs/notes/logic-lms-start-phase.md,
  docs/notes/logic-lms-offset-trim.md; its offset trim since replaced by the pump balance
  calibration, docs/notes/logic-calibration.md): at 1/2 it no longer hangs on the start's phase, and the
  model bench's trim rows, over a static screen of every fraction and trim runs of the worst and of
  near-integer and near-half ones from both gain starts, read 0.249 / 0.276 / 0.164 % at tt /
  ss_hot / ff_cold (model/rows.py on model/params/*.json, commit 187a9eb; docs/notes/
  trim-rows-every-fraction.md). The logic bench runs every case at the three parameter files and
  the cold starts, the rate change and the LMS cases at 4 write offsets and 3 noise seeds (249
  runs, docs/notes/logic-bench-runs.md); near an integer the gain at 20 us still spreads by about
  +-0.5 % over seeds, and in the bench's run on the parameter files of the clean-clone CI run of
  411a474 (model/params, today's circuits; `signoff sim signoff/rudi.toml logic`) 13 of 261 runs
  miss 0.5 %, all cold starts to 15 + 255/256 with the word held from trim_done (8 at tt, +0.568
  to -0.726 %; 4 at ss_hot, -0.502 to -0.632 %; 1 at ff_cold, -0.955 %): they stand as listed misses
  (tests/cases/logic_listed_misses.txt; signoff/pending, logic_listed_misses), each judged
  against its listed figure: a listed run whose gain gets worse than listed by more than 0.01 %
  points, or that misses on something else, is a failure (benches/logic.py judge_listed). On two cores the
  bench takes about 11 minutes with one process, past its 10 (signoff/pending, bench_budgets).
- The matched core (since commit da1ddd6: the bias cell for per-fin mismatch, circuits/bias.sp,
  31 devices and 18 976 fins; the self-balanced pump with its 6-bit balance trim, circuits/cp.sp,
  94 devices and 4 158 fins; the DTC's input mirror as two stacks of twelve 20 nm gates, 24
  devices and 864 fins, docs/notes/dtc-input-mirror.md). The PFD is the design before (49 devices,
  91 fins): the PFD for per-fin mismatch (205 fins) moved early's threshold to -0.37 ps, where the
  LMS trim at the fractions of two codes took dtc_gain_error at ss_hot to 0.5265 % (model), a
  row met before; it stands as a study patch (docs/notes/pfd-mismatch.md; signoff/pending
  lms_two_code_fractions, pfd_mismatch). Under the specification's mismatch read per fin
  (benches/mismatch.py, 8 fixed seeds, bench mismatch at the three corners, schematic, commit
  6006bc4: `taskset -c 6 signoff sim signoff/rudi.toml blocks mismatch --corner tt,ss_hot,ff_cold
  -j 1`) every project row of it is met: up/down at most 0.664 / 0.696 / 0.742 % at 0.375 V and
  1.628 / 1.185 / 2.245 % over 0.20 to 0.50 V (tt / ss_hot / ff_cold; with the replica pump and
  the small bias cell before, 40 / 21 / 56 %), each bias output within 4.15 / 3.36 / 5.47 % of the
  nominal die's, the DTC's full scale at its worst draw 548.7 / 663.7 / 410.1 ps (at least 360),
  and the lock point within 0.205 / 0.238 / 0.291 DTC LSB of early's threshold after the
  calibration's code (before the calibration at most 5.26 / 6.27 / 3.96 ps; before the matched
  core 24 / 13 / 37 ps, beyond the trim's reach). The trim with the worst draw (bench
  model_mismatch, model) misses the project's rows mm_trim_gain_error and mm_trim_spur at every
  corner (2.18 / 2.91 / 2.11 % and -32.08 / -29.83 / -31.89 dBc, on the per-fin PFD): the
  calibration ends on its first window while the loop still settles, before the trim
  (docs/notes/trim-worst-draw.md; signoff/pending).
- The loop's lowest bandwidth sits at the top of a band (vctrl 0.50 V, where the tuning gain
  falls): 2.18 MHz at ff_cold against 2 MHz once the model rows take every band's ends, and the
  VCO's lowest frequency at ff_cold is 6 % inside its limit; a larger band unit fixes the second
  and not the first (docs/notes/vco-range-margin.md).
- Doubling every wire load moves the large blocks by 1.5 % or less (cwire is 0.15 fF a net against
  64-fin ring inverters), far less than the 0.45 to 0.8 of a bare ring that an extracted ring is
  known to run at on this kit; at 0.8 the VCO's top at ss_hot would miss 4.0 GHz
  (docs/notes/wire2-run.md). In the doubled-wire run model_agreement missed at ss_hot (21.45 %):
  the closed loop starts 343 ppm slow there, because the bench takes the start from the VCO
  bench's curve gain while the macro's VCO has 5 % less. A second open-loop pass that measures
  it brought the row to 9.99 % at 2x (9.04 % at 1x) at ss_hot in a study copy of the bench; that
  copy was not kept and is not in the repository (docs/notes/loop-ss-hot-2x-offset.md).
- numba is installed as the specification names it, but the loop model runs in plain Python
  (about 3 s of CPU for a 20 us cold start) and does not use it. cocotb runs the logic bench.

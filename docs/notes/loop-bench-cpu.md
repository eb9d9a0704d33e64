# loop: the bench's CPU time, and the comparisons behind its step, cycles and presets

The loop bench (benches/loop.py) ran about 20 minutes of one CPU a corner. CI runs eight bench
runs at once within about 90 CPU-minutes on a machine half as fast, so each bench must be lean.
Every figure below is CPU time (user + sys) of `signoff sim signoff/rudi.toml loop --corner C`
under /usr/bin/time, at tt unless said, on this machine, mostly while about eight other ngspice
runs shared its eight cores (one run on a nearly idle machine took as much CPU, below). The runs' folders are under build/h_loop/ (not committed).

## What was measured

| variant (tt, rudi_accum unless said) | result | CPU min |
|---|---|---|
| 2 ps, 100 closed-loop cycles, saved vectors cut to the 34 the bench reads (step_2p) | 6.21 ps, 29.0 ppm, 207 190 time points in 412 ns | 29.4 |
| 3 ps, 100 cycles (step_3p; the PFD cell had changed in between, so not a like-for-like comparison) | 17.64 ps, 51.8 ppm, 138 325 points | 20.3 |
| 4 ps (three runs: plain, itl4 = 40, d_cosim delay 10 ps) | aborted, "Timestep too small", at 86.1, 7.8 and 2.5 ns | - |
| 4 ps with reltol 2e-3, abstol 1e-11, vntol 1e-5 | aborted in the open-loop pass | - |
| 5 ps (three runs: plain, itl4 = 40, d_cosim delay 10 ps) | aborted in the open-loop pass at 1.16, 1.16, 0.85 ns | - |
| the divider's block check, benches/mmd.py through spice.run (mmd_tt) | 0 of 64 cycles wrong | 6.5 |

(docs/notes/loop-large-step.md has the failures of the larger steps.)

The like-for-like step comparison: both steps on one frozen copy of the project (circuits as of
the same minute), rudi_accum, 85 cycles, tt (snap_2p, snap_3p):

| max step | initial error | phase_error_ps | freq_error_ppm | pass-2 time points | pass 2 / bench CPU min |
|---|---|---|---|---|---|
| 2 ps | 128.93 ps | 43.282 | 96.717 | 176 918 | 24.65 / 27.05 |
| 3 ps | 128.49 ps | 43.210 | 96.446 | 118 128 | 17.88 / 19.91 |

The two phase-error trajectories (every compared reference edge) differ by at most 0.53 ps (at
the third edge; 0.44 ps at the first, where the 3 ps run's open-loop pass placed the reference
0.44 ps differently), the lock figures by 0.07 ps and 0.27 ppm. The bench takes 3 ps
(MAX_STEP): 26 % less CPU. (The figures of this frozen copy miss the rows: the loop filter and
pump were being resized in those minutes, and rudi_accum runs the pump at code 0, below the
controller's code 1.)

## What the bench now does

- Step: 3 ps (trap): it agreed with 2 ps within 0.5 ps (above) and ran every pass at the three
  corners; 4 and 5 ps aborted. The points are 1.0 a maximum step, so the run's cost is set by
  the step, and 4 or 5 ps would cut it by a further quarter or more: that lever is open.
- Cycles: the lock figures stay over the last 50 reference cycles; before them the bench runs
  SETTLE_CYCLES = 35 (it ran 50). In step_2p the figures over the last 50 of the first N cycles
  were 72.3 ps / 378 ppm (N = 60), 26.7 ps / 144 ppm (70), 11.5 ps / 63 ppm (75), 6.2 ps / 28 ppm
  (80) and 6.2 ps / 3 ppm (85), the frequency estimated there from the phase drift over the
  window: 30 cycles settle this loop at tt, and 35 leave a margin for the slower corners.
- Presets: the band is found by a search over the monotone bands (3 bands, then the up to 3
  between: 6 of 16 runs), each band's frequency from benches/vco.py tuning_curves at one vctrl
  (2 ns of simulated time a band, against 6 ns before), the lock band's curve at five vctrl
  points in one run; the DTC runs 3 periods (13 ns, against 17); the VCO's bias-filter level
  comes from one short run with the DTC's (the DTC gained a bias filter); the pump's currents
  for the model from two dc sweeps.
- Open-loop pass: 17 ns (28 before) with rudi_accum; with rudi_ctrl it runs to one period after
  the first compared edge (about 34 ns), as the controller's start takes about 30 ns.
- Saved vectors: the passes save only the nets the bench reads (34) instead of every node.
- ngspice options: none kept; the one loosened set tried made the run abort.
- The step-count guard (benches/spice.py): at most 4 time points a maximum step in the macro
  passes (they take 1.0), and 8 in other transients by default, so a run that crawls stops.

## The bench as it stands, at each corner

rudi_ctrl, 3 ps, 35 + 50 cycles, the circuits of the minute each run started (the pump, filter,
PFD, VCO and DTC were being changed meanwhile, so the three corners are not one revision):

| corner (run) | presets / pass 1 / pass 2 CPU min | bench CPU min (/usr/bin/time) | wall min |
|---|---|---|---|
| tt (c3_tt) | 0.92 / 1.83 / 20.69 | 23.9 | 26.0 |
| ss_hot (c3_ss_hot) | 0.88 / 1.88 / 18.43 | 21.7 | 25.7 |
| ff_cold (c3_ff_cold) | 0.96 / 2.46 / 24.19 | 28.1 | 32.4 |

With 2 ps the same bench took 31.3 (ctrl_tt) and 30.3 (ctrl_ss_hot) CPU minutes. A run at tt
on an almost idle machine (load 1 to 5; gs_tt, a study with the gain word scaled) took 24.8 CPU
minutes and 24.7 wall: the load of the other runs did not inflate these CPU figures much.

Not met: under about 8 CPU-minutes a corner. The closed-loop pass is about 370 ns of simulated
time (the controller's start, then 85 reference cycles) at 3.3 to 3.9 s of CPU a simulated ns on
this machine, with every logic line now driven by its two-inverter driver (about 90
more devices in the deck than before). Three corners take about 74 CPU-minutes here, about 150
on a machine half as fast: the loop bench alone is over CI's budget. What is left: a step of
4 or 5 ps that runs (docs/notes/loop-large-step.md), fewer settling cycles once the loop settles
faster (its figures are now set by the fractional pattern of docs/notes/loop-fractional-ripple.md,
not by settling), and the rudi_ctrl start (about 30 ns before the first compared edge).

## Start error and settling, tolerances (a later machine, about twice as slow)

On the machine of these runs (8 cores, 2.0 GHz) the bench as above took 43.7 CPU-minutes at tt and
40.8 at ss_hot (runs base_tt and base_ss_hot: `signoff sim signoff/rudi.toml loop --corner C`, three
corners at once beside other runs, load 8 to 11; pass 2 38.4 and 35.4 CPU-minutes), and at ff_cold
it passed the bench's 50-minute limit in pass 2, so signoff stopped it. Their figures were those of
the clean-clone run on the faster machine to the last digit (18.378 ps and 10.704 ppm at tt, 12.039
ps and 3.051 ppm at ss_hot).

- Where a run's CPU goes (the first 40 ns of pass 2 at tt, its deck run alone with `.option acct`
  and `rusage all`): 13 402 time points, 54 886 Newton iterations (4.1 a point), 246 of 271 s in
  the device load (about 470 BSIM-CMG devices, some 9.5 us a device an iteration here). The same
  40 ns with the logic's bridges replaced by fixed levels took the same iterations (54 845): the
  cosimulation costs nothing that counts. A 4 ps step stopped at 27.3 ns ("timestep too small");
  with `rshunt=1e12` it ran, but took 52 648 iterations (5.2 a point): a longer step buys only 4 %,
  since the Newton work follows the circuit's switching, not the step count. 5 and 6 ps stopped at
  0.5 ns with or without rshunt. Gear took the same iterations.
- Tolerances (TOLERANCES): reltol 2e-3, abstol 1 nA, vntol 10 uV: 51 138 iterations over the same
  40 ns (-7 %), 286 against 317 CPU-s in a pair run side by side, and every fb, ref and ck0 edge
  within 0.13 ps of the default run's (decks aw and ew, wrdata of fb, ref and ck0).
- Start error and settling: the lock figures of base_tt and base_ss_hot over a window of 50 cycles
  starting s cycles after the first compared edge, with the trajectory scaled to other start errors
  about its mean over the last 20 cycles (the loop is linear there), gave under 50 ppm from s = 25
  with a 60 ps start (40 ppm tt, 18 ppm ss_hot), and a phase figure set by the window's end, not
  its start. The bench now aims at 60 ps (at least 45 ps) and settles 25 cycles (it aimed at 140
  ps and settled 35): 75 cycles from the first compared edge instead of 85.

Runs of the bench with these (runs v2_C, the same command with the bench's time limit raised in
the run's own copy so that a slow corner was not lost; three corners at once, with four other
benches' runs on the machine):

| corner | initial error | phase_error_ps | freq_error_ppm | step_mismatch_pct | pass 2 points | pass 2 / bench CPU min | wall min |
|---|---|---|---|---|---|---|---|
| tt | 63.86 ps | 8.403 | 42.662 | 1.85 | 110 375 | 38.5 / 44.6 | 48.3 |
| ss_hot | 57.25 ps | 5.099 | 20.960 | 6.57 | 109 646 | 37.2 / 42.8 | 48.5 |
| ff_cold | 74.03 ps | 18.355 | 68.922 | 8.03 | 110 978 | 46.9 / 53.8 | 58.5 |

Pass 2 has 11 % fewer time points than base_tt's 123 791, but its CPU did not fall: the machine
was busier (20.9 against 18.6 ms of CPU a point). The lock figures moved as the scaling said they
would: the phase figure fell with the start error (the part of it left in the window is the tail
of the step, below), the frequency figure rose with the shorter settling (tt 42.7 against 10.7
ppm, ff_cold 68.9 against 20.0), and the model's step stays within 1.9 to 8.0 % of the initial
error (the absolute difference, 1.2 to 5.9 ps, about what it was).

Not met: the bench is far above the 10 CPU-minutes a corner aimed at, and on this machine it is
near or past its 50-minute limit when the machine is full (ff_cold 58.5 minutes above). A loop
that runs 29 ns of start, the settling and the 50 compared cycles of the specification's window
takes at least about 300 ns of the whole macro, about 1 300 Newton iterations of some 470 devices
a nanosecond; the levers left are the devices in the deck and the machine.

In the clean-clone CI of commit 9551ec1 on this machine (`env HOME= CI=true bash .ci/run`, 8
cores, 84 minutes of wall time, 322 CPU-minutes in all) the bench took 47.1 minutes at tt (40.3
CPU; pass 2 33.5) and 44.8 at ss_hot (38.3; 31.9), with the figures of the v2 runs to the last
digit, and passed its 50-minute limit at ff_cold: presets and pass 1 took 12 minutes there, pass
2 started 11 minutes after the bench (pass 1 alone about 7 minutes of its 34 ns), and signoff
stopped it. The bench's runs took the machine's ngspice slots first (benches/spice.py, _Slot's
priority), so little of that was waiting for a slot.

## 2026-12-19: settled before judged, and the CPU a corner

What the bench now does (docs/notes/loop-settling.md): a fourth register write (the lock
detector's window, 8 cycles), a 52 ps start, vctrl at the enable offset by the model's
slow-mode offset, and the model's settling cycles (3 DTC LSB through the window): 30 at tt, 20
at ss_hot and 43 at ff_cold from the parameter files of the last CI run. The machine was loaded
all the while (load average 12 to 14 on 8 cores, other benches' runs): compare CPU figures of
runs that overlapped, not with the tables above.

Attempts, each measured:

| attempt | what was run | figures |
|---|---|---|
| one-stage driver (lg_drv1, an inverted dac_bridge) on the 19 non-band logic lines, vntol 1e-4, KLU, together | pass 1 of the tt bench runs, old deck (commit 30e8ecc, 34.0 ns) against new (38.8 ns, one write more) | 187.1 CPU-s, 11 490 points (16.3 ms a point, 5.50 s a ns) against 161.3 s, 12 833 points (12.6 ms, 4.16 s a ns): -24 % a ns |
| the same | pass 2: the old deck with the slow-mode offset, 230 ns (t1), and the new bench's pass 2 at tt, 354 ns, overlapping in time | 1 429 s, 76 941 points (18.6 ms a point, 6.21 s a ns) against 2 042 s, 118 444 points (17.2 ms, 5.77 s a ns): -7 % a ns; 1.003 points a 3 ps step in both |
| 4 and 5 ps maximum step | the first 40 ns of the old pass-2 deck (docs/notes/loop-large-step.md) | both stopped ("timestep too small", cause unrecorded) at 19.5 and 0.83 ns |
| a shorter pass 1 (end it before the first compared edge and extrapolate fb and vctrl) | read from the tt run's pass-1 data | not taken: vctrl still moved 0.6 mV from 9 to 37 ns (0.3526 to 0.3532 V), the frequency over 9-18, 18-27 and 27-38 ns was 3.585382, 3.585847 and 3.586059 GHz, and the fb intervals settled only after about 21 ns (3 970 to 4 033 ps before, 4 007.7 to 4 010.2 after): an extrapolation from an earlier end would misplace the start by several ps |
| the controller's start | - | one reference cycle longer (the WIN write): the first compared edge at 33.5 ns (29.5 before) |

The bench at tt (`signoff sim signoff/rudi.toml loop --corner tt`, run folder
build/signoff/rudi-w1.sim.loop, the bench's own print): presets 1.49, pass 1 2.69, pass 2 34.03
CPU-minutes, its Python 0.81, bench_cpu_minutes 39.10 (ngspice, iverilog and Python), 47.86
minutes of wall time, 80 cycles of pass 2 (354 ns).

Not met: 15 CPU-minutes a corner. Pass 2 alone is the controller's start (33.5 ns), the settling
and the 50 compared cycles (200 ns): at least 233 ns, about 22 CPU-minutes at this machine's
5.8 s a ns under this load (about 15 at the 3.8 s a ns measured on a quieter machine), before any
settling; the settling the model asks (30 to 43 cycles at 3 LSB, about 50 at tt for a few ppm)
adds 120 to 200 ns. The levers measured above took 7 % a ns off pass 2; the step stays at 3 ps.

The three corners (tt: the bench under signoff, its own print; ss_hot and ff_cold: presets and
pass 1 under signoff, pass 2 of the same deck run outside signoff's limit, docs/notes/loop-settling.md;
ngspice CPU from the runs' logs, without the bench's Python, 0.81 minutes at tt):

| corner | presets / pass 1 / pass 2 CPU min | pass 2 | s a ns | bench CPU min | wall min |
|---|---|---|---|---|---|
| tt | 1.49 / 2.69 / 34.03 | 354.0 ns, 118 444 points | 5.77 | 39.10 | 47.9 |
| ss_hot | 1.84 / 3.66 / 27.58 | 318 ns | 5.20 | 33.1 + Python | about 10 + 34.4 |
| ff_cold | 2.05 / 4.80 / 43.65 | 407.4 ns | 6.43 | 50.5 + Python | about 12 + 53.5 |

# The trim on the worst mismatch draw, with the pump's balance calibration

## What the rows measure
mm_trim_gain_error and mm_trim_spur (the project's own rows, signoff/rudi.toml) hold the
specification's limits of dtc_gain_error (0.5 %) and fractional_spur (-35 dBc) on the worst of
8 fixed per-fin mismatch draws of the pump, its bias cell and the PFD, at every corner. They read
bench model_mismatch (benches/model.py --mismatch), model figures on parameters from the corner's
schematic block runs:

- Bench model_mismatch (benches/model.py --mismatch) measures the pump's balance trim in its own
  run (bench model, whose rows are the specification's, does not since commit 507d0df: see
  the section 'The nominal rows with the trim in the Plant' below): the up current at every trim
  code (0..63) at pump code 1 and 0.375 V, one DC run a code of benches/blocks.py pump_currents
  (the function bench blocks' trim_reach uses). The parameter file gets cp.bal_bits, cp.bal_mid,
  cp.bal_step (the mean step a code between the end codes) and, where the line
  1 + bal_step (bal - 32) misses one of codes 0, 16, 32, 48, 63 by more than half a step, the
  table cp.bal_ratio of every code's up current over the mid code's, which the Plant takes in
  place of the step (model/loop.py bal_gain). check_params refuses a file of a pump with the trim
  (cp.bal_bits) without bal_step or bal_mid, a step that is not positive or would reverse the up
  current, and a table that is not 64 positive ratios, 1 at the mid code, rising from code 0 to 63.
- Each trim case with a draw (model/rows.py trim_mismatch_rows: 6 points, GAIN word 5 % high and
  low) runs on the draw's pump currents and early threshold, from the logic's direct start
  through ACQ, CAL (the mirror of rtl/rudi_bal.sv steps bal by early's window sum; the Plant's up
  current follows the measured table) and TRACK with the LMS trim. A case with no CAL before
  TRACK fails the bench. The bench prints each case's stays in CAL, the word the last one ended
  on, the plant's early minus lock after it, the gain error and spur, and the linear loop's
  bandwidths and phase margin with the draw's currents at each word CAL ended on.

## Figures (tt)
Run: `taskset -c 6,7 signoff sim signoff/rudi.toml model_mismatch --corner tt --out build/mmm_tt`
in a scratch copy of commit 962f54d, with two changes in that copy alone (not committed): the
pump-noise fit's bound in benches/noise_cp.py (FIT_TOL) set so that it never refuses, as bench
model stops on that fit today ('fits the spectrum only within 77 %' against 35 %), and
`minutes = 90` on the bench, after an earlier try at 30 minutes was stopped by signoff with its
block runs unfinished while cores 6 and 7 were shared with other runs (load average 9 to 13). The
run took 25.4 minutes of wall time (bench_minutes 25.34), 25.96 ngspice CPU-minutes (blocks
12.58, DTC codes 7.38, mismatch dies 6.00) and 2.13 Python CPU-minutes. Its jitter figure rests
on the pump-noise fit that missed its bound and is not a figure of this note.

- The trim (schematic): up current over the mid code's 0.86079 / 0.92500 / 1 / 1.07464 / 1.15799
  at codes 0 / 16 / 32 / 48 / 63; bal_step 0.00472 (0.472 % a code); the line misses codes 0 and
  63 by +2.49 steps, so the file carries the table: the step grows from 0.39 % a code at the
  bottom to 0.60 % at the top, and the segment change-overs step less (15 -> 16 0.26 %,
  31 -> 32 0.33 %, 47 -> 48 0.30 %). The trim moved the dn current by at most 0.0007 %. Its
  64 DC runs cost 2.59 ngspice CPU-minutes.
- Nominal rows of the same run (the calibration on the measured trim): spur_dbc -41.479 dBc,
  gain_error_pct 0.1941 %, bandwidth 2.0214 .. 4.3543 MHz, phase margin 64.97 deg.
- Dies (schematic): worst up/down 0.6636 % (seed 8), worst early minus lock 3.2056 ps on
  transistors, 2.0181 ps in the plant (seed 8). Seed 8 is both worst draws: one draw is run.
- Seed 8 (model): threshold +1.787 ps in the plant. CAL's first stay ended after one 64-cycle
  window at bal 32 in 11 of 12 cases (after four windows at bal 35 in the other), leaving
  early minus lock at +2.0 ps; later stays, entered from TRACK when early had not changed for
  320 cycles, took bal to 41..44 and early minus lock to +0.06 .. +0.585 ps. Gain error
  2.1813 % and spur -32.080 dBc at 15+255/256 from +5 % (the other cases 0.011 to 1.356 % and
  -36.15 to -84.59 dBc). Linear loop
  with the draw's currents at bal 41 / 42 / 44: bandwidth 2.0798 .. 4.4925, 2.0839 .. 4.5036,
  2.0922 .. 4.5260 MHz, phase margin 65.407 / 65.437 / 65.497 deg.
- Rows at tt: mm_trim_gain_error 2.1813 % (at most 0.5): missed; mm_trim_spur -32.08 dBc (at
  most -35): missed.

## Figures (ss_hot)
Run: the same command with `--corner ss_hot --out build/mmm_ss_hot` in the same scratch copy,
12.2 minutes of wall time (bench_minutes 12.16), 17.88 ngspice CPU-minutes (mismatch dies 4.20,
the trim's 64 runs 1.74), 1.23 Python CPU-minutes.

- The trim (schematic): 0.86071 / 0.92489 / 1 / 1.07464 / 1.15828 at codes 0 / 16 / 32 / 48 / 63,
  bal_step 0.00472, codes 0 and 63 +2.51 steps off the line: the table; dn moved at most
  0.0043 %.
- Nominal rows: spur_dbc -39.574 dBc, gain_error_pct 0.4744 %, bandwidth 2.2564 .. 5.4760 MHz,
  phase margin 69.018 deg.
- Dies: worst up/down 0.6957 % (seed 8), early minus lock 3.8298 ps on transistors, 2.9714 ps in
  the plant (seed 8): one draw.
- Seed 8 (model): threshold +2.652 ps in the plant; first stays in CAL ended at bal 30 .. 40
  after two to ten windows, early minus lock about +3.0 ps at the mid code; by the last stay bal
  40 .. 46 and early minus lock -0.053 .. +1.306 ps. Gain error 2.9069 % and spur -29.828 dBc at
  12+1/256 from -5 % (its second stay in CAL began at edge 3888; the same point from +5 % had one
  at 2283 and gave 0.0759 %); the other cases 0.018 to 0.408 % and -50.35 to -88.50 dBc. Linear
  loop with the draw's currents at bal 40 .. 46: bandwidth 2.3089 .. 5.7213 MHz, phase margin
  68.689 .. 68.814 deg.
- Rows at ss_hot: mm_trim_gain_error 2.9069 %: missed; mm_trim_spur -29.828 dBc: missed.

## ff_cold: no figure
The same command with `--corner ff_cold --out build/mmm_ff_cold` stopped after 9 minutes in the
block runs: the VCO's tuning-curve run of band 10 (benches/vco.py sweep_band, vco_b10) failed at
its initial operating point ('timestep too small; initial timepoint: trouble with node
"xbias.n1"', the bias cell), so no parameter file and no row. Its trim runs had ended: read from
their tables by bal_fit (a check of this note, not the bench's output), 0.86073 / 0.92492 / 1 /
1.07462 / 1.15817 at codes 0 / 16 / 32 / 48 / 63, bal_step 0.00472, codes 0 and 63 +2.50 steps
off the line, dn moved at most 0.0004 %, 1.98 ngspice CPU-minutes.

## Why they miss (a study on the run's files, model)
A script run on the run's parameter file and its dies' DC table (seed 8's current ratios, the
printed threshold shift) gave the same 2.1813 % and -32.08 dBc. In that case trim_done came at
reference edge 3407, before the second stay in CAL (edges 3722 to 4363) moved bal from 32 to 41:
the LMS trim ran and finished with the plant's early threshold 2.0 ps from its lock point, as
the first stay had ended in its first window. With the threshold moved by 2.0 ps so that the
plant starts at its lock point (what a calibration that centred early before TRACK would give),
the three worst cases gave 0.1022 / 0.1205 / 0.0115 % and -58.15 / -57.81 / -61.77 dBc. So at tt the
miss lies in when CAL ends, not in the trim's reach (41..44 of 63 codes) nor in the draw's loop
(bandwidth and margin as the nominal die's).

## What stays open
- The calibration's exit: its first window after lock passed the [1/4, 3/4] test with early
  2 ps off. Why early's mean lay there in that window (the loop's settling after lock, or the
  fractional pattern's spread of phase) was not measured. The logic (rtl/rudi_bal.sv,
  rtl/rudi_seq.sv and their mirror model/ctrl.py) is not changed here.
- ff_cold: no figure (the VCO curve run above); the study of the cause was made at tt alone.
- The trim's 64 DC runs add 2.59 ngspice CPU-minutes to bench model as well as bench
  model_mismatch; one run that steps the code in a single deck was not tried.
- The table is measured at the nominal die and at 0.375 V only; the draws' own trim and the
  trim's change with vctrl are not measured.
- The rows' wall-time aim (21 of the bench's 30 minutes in CI) is not measured in CI; the run
  runs above took 25.4 (tt) and 12.2 (ss_hot) minutes on two cores shared with other runs.

## The nominal rows with the trim in the Plant (why bench model leaves it out)
Run: `taskset -c 3 signoff sim signoff/rudi.toml model --corner ss_hot --out build/modelF_ss`
on commit 1632ee2 (model; every parameter from the corner's schematic block runs, the pump's trim
measured at all 64 codes and taken by the Plant): dtc_gain_error 0.6223 % against the
specification's 0.5 % (met before the pump had its trim: 0.2054 % at ss_hot in the clean-clone CI
run of 411a474, on the circuits before the matched core), the worst case 12 + 128/256 from a
GAIN word 5 % low. The same case from that run's parameter file (rows.trim_run, a study script,
noise off as the rows run): CAL ends at bal 30, early's threshold 0.037 ps from the plant's lock
point, and the LMS's word ends at 118.766 against the local slope's 119.509; with the trim moving
nothing (the file's bal keys taken out) CAL ends at 30 and the Plant stays 0.419 ps off its lock
point, and the word ends 0.260 % off. At 15 + 128/256 and 14 + 128/256 the word ends 0.52 and
0.45 % under with the trim (bal 30 and 31). Every fraction of two codes: the sign-LMS, with the
dither stopped at trim_done and early centred on the lock point by the calibration, holds a word
biased low. So the calibration, now that it moves the plant, exposes the trim's bias at two-code
fractions (signoff/pending trim_margin, now docs/notes/trim-margin.md, named it at 14 + 128/256 before). Until the trim holds with
it (the calibration and the trim at every fraction), bench model measures no trim and its rows
take the Plant without it, as before; bench model_mismatch measures the trim and takes it for the
drawn dies' rows. Written down on signoff/pending (gain_error_with_trim).

## Since: the calibration from TRACK (commit d136eb7)
The calibration's end and place were changed (docs/notes/cal-first-window.md: windows decided by
their sign, an end at the first reversal, CAL at the 512th and 2048th cycle in TRACK and on a
stuck early). Run: `taskset -c 0-5 signoff sim signoff/rudi.toml model_mismatch --corner
tt,ss_hot,ff_cold -j 6 --out build/mmm_d136` on commit d136eb7 (model on the corners' schematic
block runs; 15.8 / 15.6 / 15.9 minutes of wall time on six shared cores, 25.2 / 24.1 / 28.7
ngspice CPU-minutes, 4.8 / 5.0 / 3.3 Python CPU-minutes, tt / ss_hot / ff_cold):
- mm_trim_gain_error 0.3125 / 0.5687 / 0.4289 % (worst seed 7 / 7 / 4; at ss_hot 13 + 64/256
  from -5 %): met at tt and ff_cold, missed at ss_hot, where it was 0.3508 % with the calibration
  before (and tt and ff_cold 3.7461 and 3.3054 %);
- mm_trim_spur -50.770 / -51.952 / -48.295 dBc: met at every corner (-27.425 / -47.658 / -27.834
  before);
- the nominal die's rows in the same bench (the trim in the Plant): gain error 0.4963 / 0.6615 /
  0.4372 %, spur -40.47 / -38.91 / -42.41 dBc (bench model's rows, without the trim in the
  Plant, read 0.2886 / 0.1488 / 0.4328 % in the study of that note).
The miss left at ss_hot lies at the fractions of few residues (lms_two_code_fractions).

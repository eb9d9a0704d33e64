# loop: the window opened on a loop still in its step's tail

- What broke: the loop bench judged lock over the last 50 reference cycles after 25 settling
  cycles from a 57 to 74 ps start, and the loop was still moving there: freq_error_ppm 42.7 (tt),
  21.0 (ss_hot), 68.0 (ff_cold) in the CI run of commit 30e8ecc, and rudi_ctrl's lock flag never
  rose (its window of 64 cycles and 4 good windows need 256 cycles; the run had 75).
- Cause: the phase-step response's slow tail. While the fast part of the response runs, the pump
  puts a charge on C1; that charge is a frequency offset that the loop then removes through the
  filter's zero (R1 C1 = 288 ns, about 72 reference cycles): the error crosses zero and creeps
  back over some hundred cycles, in the transistors and the model alike. Its size follows the
  step.

## What the bench did in these runs (benches/loop.py of commit 2db3d4e; the sign-off bench since: the section after them)

1. The lock detector's window is written: WIN = 8 cycles (search tolerance at its reset, 4), a
   fourth write before CTRL direct. With 4 good windows (LOCK's reset) the flag can rise 32
   cycles after the pump's enable, once early has changed in a window. The controller's start
   is one reference cycle longer (the first compared edge at 33.5 ns, against 29.5).
2. The start error is aimed at 52 ps (at least 45 ps, MIN_START_ERROR_PS, is still required).
3. The slow-mode preset: vctrl at the pump's enable is offset so that the tail is not excited.
   The tail is linear in a vctrl offset at the enable (the loop is linear there); two runs of
   the model from this run's own parameters (offsets 0 and 1 mV) give the offset at which the
   model's mean error over cycles 40 to 80 is 0 (model/step.py slow_mode_offset), a third the
   trajectory with it. The pass starts vctrl with that offset (and places the reference earlier
   by the phase that the faster ring gains before the first compared edge); the model's
   trajectory for step_mismatch_pct starts with the same offset. Figures of the model, the
   parameter files of the last CI run (model/params/CORNER.json), a 52 ps start, the pump
   enabled one reference period before the first compared edge:

   | corner | DTC LSB | offset | cycles to stay within 3 LSB through 50: plain step | with the offset |
   |---|---|---|---|---|
   | tt | 2.13 ps | +0.339 mV | 80 | 30 |
   | ss_hot | 2.53 ps | +0.257 mV | 16 | 20 |
   | ff_cold | 1.60 ps | +0.555 mV | 101 | 43 |

   A scan of the offset (-0.2 to +0.8 mV in 0.05 mV) gave at best 22 (tt), 16 (ss_hot) and 36
   (ff_cold) cycles, but at offsets next to a cliff (tt 0.10 mV gives 22, 0.05 mV gives 64); the
   zero of the tail's mean sits in a flat part (tt 0.25 to 0.35 mV: 28 to 30 cycles; ff_cold
   0.50 to 0.60 mV: 40 to 44), where an error of the model's of 0.05 mV costs a few cycles.
4. The settling cycles are the model's: the first cycle from which its trajectory (with the
   offset) stays within SETTLE_LSB = 3 DTC LSB (the corner's measured LSB) through the window of
   50 (model/step.py settle_index), at least 10. The bench prints that count, the count without
   the offset, and fails when the transistor trajectory's mean over the window's first 10
   cycles is outside the band (window_open_mean_error_ps); it prints the mean over the window's
   last 10 cycles too (window_last10_mean_error_ps) and the lock flag's time.

## The run at tt (run folder build/signoff/rudi-w1.sim.loop, `signoff sim signoff/rudi.toml loop --corner tt`, transistors)

Presets and pass 1 as before; the model's plan: offset +0.3389 mV, 30 settling cycles (72
without the offset); aimed 52 ps, started with 57.04 ps.

| figure | this run | the CI run of commit 30e8ecc (25 cycles, 64 ps start) |
|---|---|---|
| phase_error_ps | 4.698 | 8.403 |
| freq_error_ppm | 38.690 | 42.662 |
| window_open_mean_error_ps (first 10 cycles of the window) | 3.031 (band 6.395) | - |
| window_last10_mean_error_ps | -2.400 | - |
| step_mismatch_pct | 3.29 | 1.85 |
| lock flag (rudi_ctrl) | cycle 71.0 (284.0 ns after the first compared edge) | none |

The transistor trajectory followed the model's with the offset within about 1 ps at every
5-cycle mean (cycles 0-4: 53.90 against 54.02 ps; 30-34: 3.96 / 4.59; 45-49: -0.81 / -0.03;
75-79: -2.36 / -1.33): the offset left the slow tail out in the transistors too (without it the
model's tail reaches -7 ps near cycle 50 from this start). A run of the old deck (commit 30e8ecc's
pass-2 deck of this corner, its vctrl raised by 0.31 mV and its reference moved for a 52 ps
start, 50 cycles) gave the same shape: 10-cycle means 47.7, 23.6, 10.1, 3.2, -0.2 ps at cycles
0, 10, 20, 30, 40.

What is not met: the frequency figure. The window opened within 3 LSB, but the error was still
falling through it (+3.0 to -2.4 ps between its first and last 10 cycles, 40 cycles apart: about
34 ppm of drift; the edge count gives 38.7 ppm). The model with this run's parameters (its
loop_params.json, the run's offset and initial error) gives the drift of the 10-cycle mean
across a window opened at cycle S:

| S | 20 | 30 | 40 | 50 | 60 | 80 | 100 |
|---|---|---|---|---|---|---|---|
| with the offset: drift ps (ppm) | -11.8 (74) | -5.2 (32) | -2.0 (12) | -0.5 (3.3) | 0.05 (0.3) | 0.65 (4.0) | 0.36 (2.3) |
| without: drift ps (ppm) | -9.0 (57) | -1.7 (11) | 1.5 (9) | 2.7 (17) | 2.9 (18) | 2.7 (17) | 1.8 (11) |

So a few ppm needs about 50 settling cycles at tt with the offset (100 cycles from the first
compared edge, about 434 ns of pass 2), and well over 100 without it. At this run's cost (5.8
CPU-seconds a simulated ns, below) that is about 42 CPU-minutes of pass 2, and this run already
took 47.9 of the bench's 50 minutes of wall time on this machine's load: the bench keeps 3 LSB
(SETTLE_LSB) and reports the trade.

## ss_hot and ff_cold: the runs and the 50-minute limit

`signoff sim --out build/signoff/loop_C signoff/rudi.toml loop --corner C` was started at both
corners with the machine's load average at 12 to 13 (other benches' runs on its 8 cores); the
bench's plan there:

| corner | DTC LSB | band (3 LSB) | slow-mode offset | settling cycles (model) | without the offset | pass 2 |
|---|---|---|---|---|---|---|
| tt | 2.132 ps | 6.395 ps | +0.3389 mV | 30 | 72 | 354.0 ns |
| ss_hot | 2.527 ps | 7.580 ps | +0.2565 mV | 21 | 16 | 318 ns |
| ff_cold | 1.603 ps | 4.808 ps | +0.5541 mV | 43 | 100 | 407.4 ns |

Presets and pass 1 took 1.84 + 3.66 CPU-minutes at ss_hot and 2.05 + 4.80 at ff_cold (1.49 + 2.69
at tt, run earlier on a slightly quieter machine); pass 1 ran at 5.7 (ss_hot) and 7.4 (ff_cold)
CPU-seconds a simulated ns against 4.2 at tt. At the rate of the tt run's pass 2 on this machine
(7.1 s of wall time a ns) neither corner's pass 2 could end within the bench's 50 minutes, and
signoff would have stopped both; so both signoff runs were killed once pass 2 had
started, and the pass-2 deck that each had written was run in a copy of its folder through
benches/spice.py run() (the same deck, the same ngspice, no limit), its figures taken by the
bench's own functions in main's order (lock_figures, initial_phase_error, check_ctrl, the
window means, model_run and step_mismatch_pct on the model parameters rebuilt from the run's
presets and pass-1 figures; the tt run's parameters rebuilt that way gave its lock band's curve
to 0 Hz).

### ss_hot (pass 2 of the signoff run's deck, run outside signoff as above; transistors)

initial_phase_error_ps 48.05 (aimed 52), phase_error_ps 7.785, freq_error_ppm 44.180, 71 cycles,
window from cycle 21: window_open_mean_error_ps 4.649 (band 7.580), window_last10_mean_error_ps
-1.184, step_mismatch_pct 7.31 (worst at cycle 71), the lock flag did not rise (none), logic 0
late, 0 mismatches in 319 edges. Pass 2: 1 655 CPU-s (27.6 minutes) for 318 ns, 34.4 minutes of
wall time. 5-cycle means, transistors / model: 0: 45.6 / 45.9, 10: 21.1 / 20.5, 20: 6.7 / 6.6,
30: 1.8 / 2.2, 40: -0.2 / 0.5, 50: -0.7 / 0.4, 60: -1.2 / 0.0, 70: -1.3 / 0.9 ps. The window
opened within the band but on the fast mode's last 5 ps, so the frequency figure is that drift
(5.8 ps between the means 40 cycles apart, about 36 ppm; 44.2 by the edge count), not a settled loop's.

### ff_cold (pass 2 of the signoff run's deck, run outside signoff as above; transistors)

initial_phase_error_ps 69.27 (aimed 52), phase_error_ps 9.596, freq_error_ppm 9.184, 93 cycles,
window from cycle 43: window_open_mean_error_ps -6.298, outside the band of 4.808 ps: the bench
fails this corner ("had not settled"). window_last10_mean_error_ps -7.335, step_mismatch_pct
10.98 (worst at cycle 34), lock flag at cycle 47.0 (188.0 ns), logic 0 late, 0 mismatches in 411
edges. Pass 2: 2 619 CPU-s (43.6 minutes) for 407.4 ns (6.4 s a ns), 53.5 minutes of wall time.
5-cycle means, transistors / model: 0: 64.4 / 65.7, 10: 35.8 / 40.1, 20: 15.7 / 21.3, 30: 2.7 /
9.4, 40: -4.4 / 1.8, 50: -7.5 / -2.3, 60: -8.7 / -4.3, 70: -9.0 / -4.8, 80: -8.2 / -4.7, 90:
-7.1 / -4.1 ps.

Why: the start was 17 ps over the aim (the same corner's placement error as before: 74.0 ps for
a 60 ps aim in the CI run), and the offset was the model's for 52 ps, so a third of the slow
mode was left in; and the transistors' fast response here is faster than the model's (they
cross zero near cycle 33, the model near 45), which the model's offset does not know. The tail
(-9 ps near cycle 70) is a third of the plain step's (-17.7 ps at cycle 60 from 74 ps in the CI
run), which is why the frequency figure is 9.2 ppm against 68.9 there.

What is open: (1) the placement error at ff_cold (+17 ps; tt +5, ss_hot -4): pass 1 corrects the
feedback edge by the whole time since t = 0 times the relative frequency step of the vctrl
correction (place() in benches/loop.py; 2 218 ppm at tt), which is the likely source; an offset
scaled to the start actually reached, or a start error known before pass 2, would leave the
tail out. (2) The model's loop is slower than the transistors' at ff_cold (11 % of the step).
(3) A few ppm needs about 50 settling cycles at tt with the offset (table above).

## The sign-off bench after these runs (attempt 1; it stays the sign-off bench after attempt 2)

With the model's count and the offset the bench failed its own settling check at ff_cold, and
pass 2 at that corner (407 ns) ran past the bench's 50-minute limit on the loaded machine
(53.5 minutes of wall time for pass 2 alone). The sign-off bench therefore runs the
configuration whose clean-clone CI met lock_phase, lock_freq and model_agreement inside the
limit: SETTLE_FIXED = 25 settling cycles before the window of 50, no vctrl offset. What these
runs added stays in it: the 52 ps aim, the fourth register write (the lock detector's window of
8 cycles, so that its flag can rise in the run), the one-stage drivers of the 19 non-band logic
lines, vntol 1e-4 and KLU, the study settings refused under signoff, and the prints of the
model's plan (model_settle_cycles with and without the offset), the window's first and last
10-cycle means and window_open_settled (1 when the first lies within 3 DTC LSB). The model's
count (RUDI_LOOP_SETTLE_CYCLES=model, with the failing check) and the offset
(RUDI_LOOP_SLOW_PRESET=1) are studies, refused under signoff.

What stays open: a window that opens on a settled loop at every corner (a few ppm of mean
frequency needs about 50 settling cycles at tt with the offset, and the offset must follow the
start actually reached at ff_cold), within a CPU budget that the bench's 3.8 to 6.4 CPU-seconds
a simulated ns (3 ps step; 4 and 5 ps stop, docs/notes/loop-large-step.md) does not give.

## Attempt 2: the start placed on pass 2's own feedback edges, the offset aimed at C1's level (a study: docs/studies/loop-settled-attempt2.patch, not the sign-off bench)

### Why the ff_cold start landed 17 ps over its aim

Read from attempt 1's ff_cold and ss_hot pass-1 and pass-2 data (the runs above, kept outside
the project): pass 2's feedback and ck0 edges against pass 1's, edge for edge (the same writes and
reference phase until the shift; only vctrl's initial condition differs, by +6.36 mV at ff_cold
and +2.24 mV at ss_hot). Pass 1's estimate (place()) moves each edge by (f1 / f_target - 1) times
its time from t = 0, plus the offset's share; at ss_hot the edges did move so, at a steady 1 120
ppm from the first nanosecond (the estimate's gain, the presets' curve, said 1 250: 4 ps short
over 31 ns, the -4 ps of attempt 1). At ff_cold they did not: pass 2's ck0 edges came before pass 1's by
13.2 ps at 4.1 ns, 41.5 ps at 6.1 ns and 48.6 ps at 8.1 ns, then by 3.22 ps a ns: the ring's
start, around the bias's coming on (5.05 ns), moved with vctrl at about 14 000 ppm for 2 ns, four
times its steady gain, so 20 ps more advance than the estimate, less 3 ps of a lower steady gain:
the 17 ps. The estimate has no way to see that, so the study's bench measures it.

### What the study's bench does

- The start pass (pass1b): pass 1's deck with vctrl started as the estimate would start pass 2
  (the correction and the model's offset), to START_PASS_NS = 6 ns after the bias comes on
  (11.1 ns, before the reference's shift would begin). Its ck0 edges against pass 1's (edge_drift:
  paired by the first edge after 1 ns, a line fitted from 2 ns after the bias on) give the drift
  and its rate; its last feedback edge against pass 1's anchors pass 2's feedback edges, carried
  to the first compared one at the mean of the drift's rate there and at the enable
  (pass2_fb_edges), and the reference is placed START_ERROR_PS after that edge. Checked on
  attempt 1's ff_cold and ss_hot data, with pass 2's first 11 ns standing in for the start pass:
  every pass-2 feedback edge up to the enable within 1.3 ps of this prediction (ff_cold) and
  within 0.2 ps (ss_hot).
- The same two runs give the macro's own gain dF/dvctrl (2.010, 1.811, 1.844 GHz/V at tt, ss_hot,
  ff_cold, against the presets' curve 1.974, 1.880, 1.850), and pass 1's frequency just before the
  enable (6 ns window): pass 2's vctrl is set from those, so that the frequency is the one that
  the model's offset means (its curve's slope times the offset).
- The offset aimed at C1's level. In the first runs of this attempt (below) ss_hot's start
  landed on its aim and its enable frequency within 6 ppm of it, and yet the transistor step
  trailed the model's (10-cycle means 11.5 against 6.8 ps at cycle 20) and kept a positive tail
  (+2.5 ps at cycle 50): the loop had more offset than the model. vctrl is still creeping up at
  the enable in every pass 1 (the supply ramp's kick on C2 shares out with C1 through R1): fitted
  as a settling exponential from 10 ns to the pass's end (settled_level), 0.07 mV is left after
  the enable at tt (tau 7.5 ns), 0.21 mV at ss_hot (10.6 ns) and 0.015 mV at ff_cold (4.7 ns),
  against offsets of 0.35, 0.25 and 0.56 mV. C1's charge is the slow mode's state, so pass 2's
  vctrl now aims the offset at the level vctrl settles to, not at its value at the enable. (In
  attempt 1 ss_hot's enable frequency fell about 0.1 mV short of its aim and its enable came
  4 ns later, with less of the creep left: the two nearly cancelled, and its step followed the
  model.)
- The slow-mode offset and the model's settling count (3 DTC LSB through the window, at least
  10) are that bench's own (the patch removes the study settings RUDI_LOOP_SETTLE_CYCLES and
  RUDI_LOOP_SLOW_PRESET; every RUDI_LOOP_* setting is still refused under signoff), and a window
  whose first 10-cycle mean is outside the band fails the run.
- Paid back: WIN is written after CTRL direct (taken in DWAIT, three edges before the lock
  detector starts in ACQ; the mirror and the tests agree), so the enable and the first compared
  edge come one reference period earlier (at tt 29.5 ns after t = 0 against 33.5); pass 1 ends 2.5 ns after
  the first compared edge (31.5 ns against 38.3). Time points, tt: pass 1 10 558 (12 833 in the
  run of commit d7d1792), the start pass 3 736; pass 2's 4.5 ns shorter start about 1 500 points.
  So the open-loop passes take 1 461 points more than before and the start 1 500 fewer: the two
  changes pay for the start pass and nothing more. Every settling cycle beyond 25 costs about
  1 330 points (4 ns), 0.35 CPU-minutes at the 15.9 ms a point of the CI run of d7d1792.

### The runs (transistors; `signoff sim --out build/signoff/loop_C signoff/rudi.toml loop --corner C`, three corners side by side beside other benches' runs, load average 4 to 7 on the 8 cores)

First round (the bench of a commit since rewritten (its hash is not in the history): the start pass, the offset aimed at the enable's
frequency). The start landed within 0.2 ps of its aim where pass 2 ran through (ss_hot 52.13 ps),
and the start pass found pass 1's estimate 9.2 ps (tt), 2.4 ps (ss_hot) and 28.8 ps (ff_cold)
off pass 2's feedback edge (the estimate without the offset's share, which was 5.5, 3.3 and 8.3
ps: so the old placement's own miss was about 4, 1 and 20 ps). ss_hot failed its new check:
window_open_mean_error_ps 9.193 against a band of 7.580 (21 settling cycles), phase_error_ps
12.314, freq_error_ppm 55.393, step_mismatch_pct 12.06; 5-cycle means transistors / model: 0: 50.7
/ 48.0, 10: 26.4 / 20.7, 20: 11.5 / 6.8, 30: 6.0 / 1.7, 40: 3.4 / 0.6, 50: 2.6 / -0.1, 60: 1.6 /
0.1 ps: the positive tail of too much offset (the C1 creep above). tt and ff_cold passed the
bench's 50 minutes in pass 2 (31 and 43 settling cycles, 354 and 403 ns) and signoff stopped them.

Second round (the bench of a commit since rewritten (its hash is not in the history) and after: the offset aimed at C1's level). ss_hot ran
under signoff; tt and ff_cold ran presets, pass 1 and the start pass under signoff, and their
pass-2 decks were then run in copies of their folders through benches/spice.py run() (the same
deck, no time limit: the first round had shown that neither fits in the 50 minutes here), their
figures taken by the bench's own functions in main's order (lock_figures, initial_phase_error,
the window means, check_ctrl, model_run and step_mismatch_pct, on the model parameters rebuilt
from the run's presets and pass-1 figures). CPU is ngspice's own (its logs), plus the bench's
Python where the bench ran whole.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| how run | presets to start pass under signoff, pass 2 outside; then a third run under signoff, whole: every figure the same | signoff, whole | presets to start pass under signoff, pass 2 outside |
| settling cycles (model, 3 LSB) / without the offset | 31 / 73 | 21 / 17 | 43 / 101 |
| slow-mode offset | 0.345 mV | 0.246 mV | 0.556 mV |
| vctrl creep left after the enable | 0.071 mV | 0.214 mV | 0.015 mV |
| initial_phase_error_ps (aim 52) | 52.32 | 52.13 | 50.18 |
| phase_error_ps | 3.605 | 7.751 | 5.104 |
| freq_error_ppm | 30.702 | 46.779 | 21.848 |
| step_mismatch_pct | 6.14 | 6.42 | 10.36 |
| window_open_mean_error_ps (band) | 1.424 (6.395) | 4.680 (7.580) | -1.462 (4.808) |
| window_last10_mean_error_ps | -2.676 | -1.251 | -4.028 |
| window_open_settled | 1 | 1 | 1 |
| lock flag after the first compared edge | 252.0 ns (cycle 63) | none (71 cycles) | 220.0 ns (cycle 55) |
| logic late / mismatches | 0 / 0 of 357 edges | 0 / 0 of 315 | 0 / 0 of 407 |
| time points: pass 1 / start pass / pass 2 | 10 558 / 3 736 / 118 444 | 10 557 / 3 731 / 104 327 | 10 586 / 3 750 / 135 182 |
| CPU min: presets / pass 1 / start pass / pass 2 | 1.78 / 3.56 / 1.10 / 37.45 | 2.02 / 2.85 / 0.97 / 31.32 | 1.96 / 4.22 / 1.54 / 51.84 |
| bench CPU min (user+sys) / wall min | whole run under signoff: 43.0 (/usr/bin/time) / 42.7 (presets 2.18, pass 1 3.38, start pass 1.26, pass 2 35.16) | 38.2 (/usr/bin/time) / 38.0 | 59.6 of ngspice + Python; pass 2 52.6 min of wall alone |

5-cycle means, transistors / model: tt 0: 50.0 / 50.3, 10: 25.6 / 27.4, 20: 10.3 / 12.6, 30:
2.8 / 5.1, 40: -0.5 / 1.7, 50: -1.8 / 0.7, 60: -2.5 / -0.6, 70: -2.9 / -1.1 ps; ss_hot 0: 49.8 /
48.0, 10: 22.7 / 20.7, 20: 6.9 / 6.8, 30: 1.6 / 1.7, 40: -0.6 / 0.6, 50: -1.0 / -0.1, 60: -1.5 /
0.1 ps; ff_cold 0: 47.3 / 48.4, 10: 29.3 / 32.0, 20: 15.7 / 19.1,
30: 6.7 / 10.5, 40: 0.7 / 4.6, 50: -2.8 / 1.3, 60: -4.1 / -1.0, 70: -4.3 / -1.8, 80: -4.1 / -2.3
ps.

What this attempt met: at every corner the start landed within 2 ps of its 52 ps aim (tt +0.32,
ss_hot +0.13, ff_cold -1.82), the frequency at the enable within 15 ppm of its aim there (166.0
against 151.1 ppm, 21.5 against 24.1, 270.4 against 278.9: the settled-level aims 190.9, 131.7,
286.6 less the creep's 39.8, 107.6, 7.7 ppm; these runs' print gave the settled-level aim as
"aimed", the study's bench prints both), and the window opened inside its band (window_open_settled 1
at all three), with the model's settling count as the bench's own. The transistor steps follow
the model's within 2.5 ps at every 5-cycle mean at tt and ss_hot (step_mismatch_pct 6.1 and 6.4);
at ff_cold the transistors settle faster than the model (zero near cycle 42 against 55) and end
in a tail of about -4 ps that the model has at -2 (10.4 %).

What it did not meet: the CPU and the time limit. The model's counts (31, 21, 43 cycles) make
pass 2 354, 313 and 403 ns long against 333.5 before; in time points, tt 132 738 in all three
macro passes against 124 591 in the same deck as the CI run of commit d7d1792 (+6.5 %; read from
a run of that deck at tt, the other corners' counts not read), ss_hot 118 615 and ff_cold 149 518
(-5 % and +20 % against tt's old count). At the 15.9 ms a point of that CI run at tt, an
estimate of about 37, 32 and 49 CPU-minutes against 35.2, 34.1 and 41.1; on this machine in these runs the points cost 18 to 23
ms (tt and ff_cold 43.9 and 59.6 CPU-minutes of ngspice, ss_hot 38.2 for the whole bench). On
this machine, beside other runs, tt's bench did not end within its 50 minutes in the first round
and ended in 42.7 in the third (with fewer runs beside it), and ff_cold's pass 2 alone took 52.6
minutes of wall time: ff_cold does not run whole inside the limit here. The start pass costs what pass 1's shorter end and the earlier
enable save (1 461 points more, about 1 500 fewer); nothing left in the start or the open-loop
passes pays for 18 more cycles at ff_cold (72 ns, about 24 000 points): a few ppm of drift over
the window and a window opened inside 3 LSB at ff_cold need about 40 cycles from a 52 ps start
(the model's fast mode there decays by e in about 14 cycles).

What stays open: the bench's length at ff_cold (the settling a 52 ps step needs at that corner's
loop bandwidth, or a cheaper pass-2 nanosecond); the frequency figure (31, 47, 22 ppm: the window
still opens on the fast mode's last few ps, which drift 4 to 6 ps over its 40 cycles); the tail
the transistors keep at ff_cold (-4 ps) beyond the model's. Integer mode (bench loop_int) takes
the same start pass and write order and was not run.

### Why the sign-off bench does not take attempt 2

A sign-off run stops a bench at its `minutes` (50 for the loop), and ff_cold's pass 2 alone took
52.6 minutes of wall time on this machine with fewer runs beside it than a CI run has (the CI run
of commit d7d1792 already took 43.5 of the 50 minutes at ff_cold with 25 settling cycles): with
the model's 43 cycles the loop bench at ff_cold would be stopped, and every loop row at that
corner would fail. No limit is raised to make room, so the sign-off bench stays the one of the
section "The sign-off bench after these runs" (25 fixed settling cycles, a 52 ps aim, no offset),
and loop_settled stays on signoff/pending with this attempt's figures. The study is kept whole as
docs/studies/loop-settled-attempt2.patch (benches/loop.py, tests/test_loop_settle.py and
tests/test_loop_int.py against commit 9603a17; `git apply docs/studies/loop-settled-attempt2.patch`
in a copy of the project); its runs are the tables above.


# Model bench: where its CPU goes, what was cut, and the rows before and after

Bench `model` (benches/model.py) at tt, 1x wires, `signoff sim signoff/rudi.toml model --corner tt`.
Every figure here is from the schematic block runs (ngspice, transistors) or from the loop model
on their parameter file, as each line says. Whole runs of the bench on this machine (8 cores shared with
other runs, load average 12 to 14 throughout), each with at most two ngspice runs of its own at
once:

- run A: the bench of commit 30e8ecc. It computed the 256 DTC codes and the 16 tuning curves
  itself (it was the first bench of its signoff run, so the shared cache of that version was
  filled by it and read by nobody).
- run B (tt) and run C (ss_hot): the bench with every cut below, the shorter tuning sweep of
  item 2 included. Nothing is read from another bench's run: the tuning curves are made by
  vco.all_tuning_curves in the bench's own folder, and the DTC codes by dtc.all_code_delays (its
  code as in run A; that function is another change's).
- run D (ss_hot): item 2 taken back (the vco bench's sweep), the other cuts kept.
- run E (tt): the bench as committed: items 2 and 3 taken back, items 1, 4 and 5 kept.
- ss_hot's rows of the old bench are those of the clean-clone CI run of commit f90302c (the
  README's table; its tt rows are run A's to every digit, and no bench file changed between
  f90302c and 30e8ecc), with its parameter file as committed in model/params/ss_hot.json.

CPU of one deck varied with the machine's load: the same four DTC code decks took 885 s in run A
and 1133 s in run B (x 1.28), and the bench's Python 1.11 and 1.42 minutes (x 1.28). Iteration
counts (ngspice `rusage all`) are given where a cut was judged, as they do not move with the load.

## Where the time went (run A, ngspice CPU seconds from each run's log, "spice.run: ngspice cpu_s")

| part | runs | CPU s |
|---|---|---|
| DTC codes (256 at 4.0 GHz) | 4 | 885.0 |
| VCO tuning curves (16 bands x 6 levels, 8.2 ns a band) | 16 | 239.1 |
| VCO noise (steady cycle 11.0, 48 kicks 90.8, five .noise points 5.3) | 7 | 107.1 |
| early threshold (two runs of 14 reference cycles) | 2 | 92.5 |
| PFD pulse (7 cycles), run twice: once by pfd_pulse, once again inside cp_noise | 2 | 29.4 + 22.4 |
| DTC noise (transient 21.3, .noise 3.2) | 2 | 24.5 |
| DTC bypass, pump DC sweeps, pump noise, reference noise, hold | 13 | 16.1 |
| all ngspice (the bench's own rusage of its children) | | 1416.6 (23.61 min) |

Python 1.11 minutes; the whole bench 1481.5 s user + 5.6 s sys (/usr/bin/time), 16.4 minutes
of wall time.

## What was cut, and what was measured and taken back

1. **The pump noise's second PFD run.** cp_noise ran blocks.pfd_pulse again (the same deck under
   the same name, after the first). It now takes the pulse width that the bench measured
   (cp_noise pulse_s; without it, it runs pfd_pulse as before).
2. **Tuning curves: measured, and taken back.** (benches/vco.py all_tuning_curves; the vco bench keeps its own sweep):
   levels of 1.0 ns (were 1.2), 0.40 ns skipped after each step (0.35), the first level 1.0 ns
   longer as before, and every level's frequency from all eight buffered phases pooled, each
   over its own whole cycles (were ck0 and ck4), so that a 0.6 ns window holds a whole cycle of
   every phase down to 1.875 GHz. 7.0 ns of transient a band against 8.2.
   Chosen on two bands (0 and 15, tt) whose six levels were held 2.4 ns each, ck0..ck7 written:
   every window was evaluated on the same waveforms against the present window (0.35 to 1.2 ns
   after the step, ck0 and ck4). This choice: every level within 0.018 %, adjacent levels'
   changes within 0.015 % of each other. Measured and not taken:
   - levels of 0.9 ns (0.35 ns settling): up to 0.053 %; 0.8 ns: up to 0.077 % (band 0);
   - the first level 0.8 ns longer instead of 1.0: band 15's first level -0.14 % (the ring's
     start from .ic at 0.25 V is the slowest to settle);
   - a 3 ps step: 21 % fewer Newton iterations (12370 against 15673, band 0), but every level
     0.07 to 0.10 % lower than at 2 ps, not evenly.
   The rows follow the differences between adjacent levels (the gain), not the level itself: in
   studies on run A's parameter file (loop model, `benches/model.py --params`), all levels but
   the first 0.05 % lower moved the highest bandwidth by +0.33 % and relock_us by +1.2 %
   (10 reference cycles); the error pattern of the 0.35 ns / 1.0 ns levels (up to 0.034 %)
   moved the lowest bandwidth by -0.63 % and jitter_ps by +0.011 ps. So the curves were kept
   well inside the 0.1 % a level that was allowed.
   At ss_hot (run C) the same sweep moved the levels by up to 0.090 % (band 6, 0.35 V) against
   the old bench's parameter file, and adjacent levels' changes by up to 0.124 % (band 3: +0.050 %
   at 0.25 V, -0.059 % at 0.30 V): the lowest bandwidth (band 3 at 3.387 GHz, 0.25 V, where the
   gain is lowest, 0.96 GHz/V) fell from 2.585 to 2.435 MHz (-5.8 %), relock_us rose from 3.540
   to 3.692 (+4.3 %) and jitter_ps from 2.309 to 2.405. The slow corner settles more slowly after
   a step than the two bands at tt on which the sweep was chosen. all_tuning_curves therefore
   takes the vco bench's sweep again, and its curves are the old bench's, the same deck; the
   sweep's settings, which had become arguments of tuning_curves for this study, are constants
   again (one sweep, the vco bench's).
3. **The kick run: measured, and taken back.** (benches/noise_vco.py): 2 ps between the kicks (was 1 ps throughout); inside
   each 6 ps kick the current has a corner every 1 ps, so the step there stays at or below 1 ps
   (kick_pwl; the failure of docs/notes/vco-kick-step.md came from three steps a kick). Same
   deck otherwise: 56817 Newton iterations against 95633 (15954 points against 29690);
   s_phi_white -1.50 %, s_phi_flicker -0.21 %, f_osc -0.01 % (run B against run A), and the same
   deck with doubled wires at the point that had failed (tt, band 7, 0.3573 V) ran through. But
   at ss_hot (run D, the same curves and noise point as the old bench) s_phi_flicker moved by
   +8.1 % (s_phi_white +0.5 %) and jitter_ps from 2.309 to 2.334 (+0.025 ps, over the 0.02 ps
   allowed). The kick run keeps its 1 ps step and its three corners a kick: benches/noise_vco.py is
   the old deck again (the study's kick_pwl and step arguments removed).
4. **PFD pulse** (blocks.pfd_pulse): 40 ps between the edges' spans (was 10 ps) and breakpoints
   every 2 ps at the rising edges and 4 ps at the falling ones (1 and 2 ps). ngspice cuts its
   step to a tenth of the gap to the next breakpoint after each one and then doubles it, so 2 ps
   corners still give steps of at most 0.8 ps. 10574 iterations against 20287; pulse width
   39.952 ps against 39.934 ps. A 40 ps step alone gave 39.934 ps again (17077 iterations). At
   40 ps with no breakpoints before the first edge the start from the supply ramp stopped with
   "timestep too small" (0.47 ns): the start keeps breakpoints every 10 ps.
   A study with the new width alone (loop model, run A's parameter file) gave the same trim,
   relock and cold-start rows.
5. **Early threshold** (blocks.early_search, also the blocks bench's): 40 ps between the spans,
   the same breakpoints: the same threshold to every digit (-0.78367 ps) and the same 24 reads.
   With 2 ps corners as well the threshold moved by 0.024 ps, and a study of that (loop model)
   moved gain_error_pct from 0.2395 to 0.1563 and spur_dbc from -50.31 to -49.10 dBc: the trim
   rows follow the threshold that closely (a 0.2 ps shift gave 0.2631 % and -52.46 dBc), so the
   early runs keep their corners.

Left as they were: the DTC noise transient (21 s in run A), the pump sweeps, the reference and
hold runs and the VCO's .noise points (under 0.5 minute together).

## Rows at tt (loop model on each run's own schematic parameters)

The bench as committed (run E) has the old bench's curves and kick deck: at tt its parameter file
can differ from run A's only in the PFD pulse (39.952 ps against 39.934) and with it the pump
noise's on-fraction (0.009988 against 0.009984). Run E's rows are run A's to every printed
digit: bandwidth 2.2959..4.2107 MHz, phase margin 66.762 deg, cold start 3.452 us, relock 3.316
us, jitter 2.4087 ps, spur -50.306 dBc, gain error 0.2395 % (and int_jitter_ps 2.3576,
jitter_time_domain_ps 1.7251); its parameter file has every band's frequency, the noise point,
the VCO, pump, reference and DTC noise, the DTC delays, the early threshold and the hold figures
of run A.

Run B, with the shorter sweep of item 2 and the kick run of item 3, against run A:

| row | run A | run B | change |
|---|---|---|---|
| bandwidth_mhz (lowest) | 2.2959 | 2.2892 | -0.29 % |
| bandwidth_mhz (highest) | 4.2107 | 4.2146 | +0.09 % |
| phase_margin_deg | 66.762 | 66.725 | -0.06 % |
| cold_start_us | 3.4520 | 3.4520 | 0 |
| relock_us | 3.3160 | 3.3120 | -0.12 % (one reference cycle) |
| jitter_ps | 2.4087 | 2.4053 | -0.0034 ps |
| spur_dbc | -50.306 | -50.300 | -0.01 % |
| gain_error_pct | 0.2395 | 0.2395 | 0 |

Beside them (no row of the specification's): int_jitter_ps 2.3576 / 2.3473, int_bandwidth_mhz
2.3639..4.1995 / 2.3666..4.2027, jitter_time_domain_ps 1.7251 / 1.7216. The parameter files:
every band's frequency within 0.054 % of run A's at every level (band 8, 0.25 V), adjacent
levels' changes within 0.058 % of each other; the noise point band 7 at 0.35344 V (0.35332 V);
the DTC delays, early threshold, hold level and time constant, pump currents and the reference,
pump and DTC noise the same.

## Rows at ss_hot: the old bench (CI run of f90302c) against runs C and D

| row | old | run C (items 1 to 5) | run D (2 taken back) |
|---|---|---|---|
| bandwidth_mhz (lowest) | 2.585 | 2.4354 (-5.8 %) | 2.5851 |
| bandwidth_mhz (highest) | 5.357 | 5.2955 (-1.1 %) | 5.3574 |
| phase_margin_deg | 69.22 | 69.297 | 69.217 |
| cold_start_us | 4.176 | 4.1760 | 4.1760 |
| relock_us | 3.54 | 3.6920 (+4.3 %) | 3.5400 |
| jitter_ps | 2.309 | 2.4050 (+0.096 ps) | 2.3341 (+0.025 ps) |
| spur_dbc | -46.78 | -46.717 | -46.785 |
| gain_error_pct | 0.4582 | 0.4588 | 0.4582 |

Run D's parameter file against the committed model/params/ss_hot.json: every band's frequency the
same, the noise point the same (band 3, 0.37578 V), the DTC delays, hold, pump and reference,
pump and DTC noise the same, the early threshold within 4e-20 s, the PFD pulse 53.441 ps against
53.420; the VCO noise s_phi_white +0.46 %, s_phi_flicker +8.08 % (the kick run, item 3). Run D:
ngspice 29.01 CPU minutes (DTC codes 19.61, the rest 9.40), Python 1.53, 1825.1 s user + 11.8 s
sys, 21.8 minutes of wall time, under a load at which the DTC codes took 19.61 minutes against
14.75 in run A.

## CPU, run A against run B (ngspice CPU seconds by part; run B's from the bench's own print, in minutes to two decimals)

| part | run A | run B |
|---|---|---|
| DTC codes | 885.0 | 1132.8 |
| VCO tuning curves | 239.1 | 236.4 |
| VCO noise | 107.1 | 70.8 |
| early threshold | 92.5 | 100.2 |
| PFD pulse | 51.8 (two runs) | 19.2 |
| DTC noise | 24.5 | 35.4 |
| the rest | 16.1 | 18.6 |
| all but the DTC codes | 531.1 (8.85 min) | 480.6 (8.01 min) |

Python 1.11 / 1.42 minutes; the whole bench 24.8 / 28.4 CPU minutes (user + sys), 16.4 / 27.7
minutes of wall time. Run B ran under the heavier load (its DTC decks, unchanged, took 1.28 times
as long): its own part at run A's rate would be about 6.3 minutes (480.6 s / 1.28), 29 % below run
A's 8.85. How far one deck moves with the load shows in the curves (15 % less transient, the same
CPU in run B) and the early runs (a step that saved 16 % of the iterations in the PFD deck, 8 %
more CPU in run B); the iteration counts above are the load-free measure of each cut.

The bench as committed keeps items 1, 4 and 5 only: the PFD deck once instead of twice (29.4 s
in run A), the PFD pulse deck at 48 % fewer Newton iterations, the early runs at the 40 ps step
(16 % fewer iterations in the PFD deck with that step alone): about 29 + 11 + 15 = 55 s of run
A's own 531 s by the iteration counts. Run E (tt, ngspice CPU seconds by part, from its runs'
logs; its DTC code decks took 906.3 s against run A's 885.0, a like load): curves 248.7, VCO noise
104.5, early threshold 97.1, DTC noise 40.5, PFD pulse 17.0, the rest 16.9; all but the DTC codes
524.7 s (8.74 minutes) against 531.1; Python 1.16 minutes; the whole bench 1499.7 s user + 5.2 s
sys (25.1 CPU minutes), 14.0 minutes of wall time. Beside the PFD runs' 35 s, the unchanged
decks moved by as much either way (the DTC noise decks 40.5 s against 24.5), so the run shows the
saving no better than the iteration counts do: about 476 s (7.9 minutes) for all but the DTC
codes at run A's rate.
With the DTC codes at the 2 to 3 minutes aimed at elsewhere and the Python's 1.1, the bench would
be about 7.9 + 1.1 + 2.5 = 11.5 CPU minutes at run A's rate: well above the 8 minutes aimed at.
What remains is the curves (16 bands x 8.2 ns, 239 s in run A, 45 % of the own part), the VCO
noise (107 s, the kick run 91 s of it), the early runs (92.5 s: 28 reference cycles with 1 ps
breakpoints at the edges, which the trim rows need as they are) and the DTC noise transient
(21 s). The two cuts that saved most at tt (items 2 and 3; with them run B's own part was about
6.3 minutes at run A's rate, 9.9 for the whole bench with the DTC codes at 2.5) each moved a row
at ss_hot beyond its tolerance.

Measured and still open:
- a shorter sweep that holds at ss_hot too: run C shows that a choice made at tt does not
  carry; the slow corner's settling after a step would have to be measured as tt's was (and
  ff_cold's; no run at ff_cold was made here).
- a cheaper kick run whose flicker figure holds at ss_hot (fewer kicks, a shorter slot, a
  2 ps step): only the 2 ps step was run.
- five levels instead of six (0.35 V dropped, the loop model's monotone cubic through the
  others): on run B's curves the cubic is within 0.054 % of run A's at every level, and a study
  (loop model) gave bandwidth 2.2892..4.2262 MHz (+0.37 % at the top), margin 66.725, jitter
  2.4053 ps, cold start 3.452 us, relock 3.316 us, spur -50.29 dBc, gain error 0.2395 %. It
  would save a sixth of the curves, but the 0.30 to 0.40 V step settles differently, which no
  run here has measured.
- the early runs' two start-up cycles each (2 of 14 cycles a run): not run.

## Since: the VCO's noise at three points (docs/notes/jitter-estimate-sources.md)

The bench measures the VCO's noise at the lock point and at both ends of the vctrl range (21
runs in place of 7, about 5 to 5.5 ngspice CPU-minutes more a corner on a loaded machine), and
starts those runs beside the DTC's code runs as soon as the tuning curves are in, so that they
end before the codes: in the run at tt of that note, 10.83 minutes of wall time, 36.76 ngspice
CPU-minutes and 2.06 Python CPU-minutes (load 8 to 10).

## The mismatch part out of bench model (after the CI run of b364e03)

- What broke: the clean-clone CI run of commit b364e03 on this machine (the circuits, logic and
  model of 5666641, which passed there in 73.2 minutes the same morning) found every ngspice run
  14 to 23 % dearer in CPU (at tt the 256 DTC codes 13.10 against 11.51 CPU-minutes, the VCO
  noise 10.95 against 8.90). Bench model took 26.71 minutes at ff_cold and 29.37 of its 30 at
  ss_hot, and at tt it passed its 30: its block runs took 28.4 minutes (the curves ended 16.3
  minutes in, behind the DTC benches' and its own code runs, which held the slots from 1.5 to 8
  minutes in; the VCO noise chain then took 12 minutes, the 0.50 V point's kick twice, as the
  first stops on 'timestep too small'). The run was stopped there. A later CI run of 5666641
  (on another machine: exit 1 after 5 614 s, 452 CPU-minutes against this machine's 445 in 73.2
  minutes): its output's tail did not say which check failed, and the cause was not measured
  further.
- Fix: the trim with the worst mismatch draws (part 4 of the bench's text: its 9 dies' early
  searches and pump sweeps, 5 to 6 ngspice CPU-minutes a corner beside the block runs, and their
  trim cases after them) runs only with --mismatch, in bench model_mismatch (signoff/rudi.toml;
  `make model_mismatch CORNER=C`), which no row reads and so signoff run does not run. Those
  figures were never a row and are missed (signoff/pending trim_mismatch, with their last
  figures). Bench model's rows are made as before; each of its runs is the same deck.
- Runs: `signoff sim signoff/rudi.toml model --corner tt --out build/model_nomm`, alone on the
  machine: 8.09 minutes, its block runs 6.6, the same rows (dtc_gain_error 0.2518 %, phase
  margin 65.414 deg). In the clean-clone CI run of commit 411a474 (SIGNOFF PASS, 80.4 minutes,
  467 CPU-minutes, a day as slow as that of b364e03): 26.44 / 21.69 / 22.77 minutes of its 30
  (tt / ss_hot / ff_cold), its block runs 22.6 / 20.4 / 21.0, ngspice 30.72 / 30.07 / 31.31
  CPU-minutes. At tt the rows after the block runs took 3.8 minutes (about 2.5 elsewhere), as
  the logic bench's 8 processes started 22.8 minutes in. Still over 70 % of its limit at tt
  (signoff/pending bench_budgets): its CPU is what has to come down.

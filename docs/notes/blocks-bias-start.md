# Blocks bench: the PFD decks before the bias is up

## Cause

The bias cell for per-fin mismatch (circuits/bias.sp) starts from a supply ramp in 9 to 17 ns
(bench blocks' bias_start_ns: 13.61 / 9.19 / 16.87 ns at tt / ss_hot / ff_cold), where the cell
before took about 1 ns. Bench blocks' pfd_cp, pfd_pulse and early decks kept their first
reference edge at 1 ns, so en rose at 11 ns and the first measured pulses came while the bias
current into the pump was still rising; bench model takes pfd_pulse and early_threshold from the
same decks. Figures of a run of bench blocks at tt on commit da1ddd6 with the first edge at 1 ns
(not repeated for this note): cp_first_pulse_pct_p100 -112.5 %, pfd_q0_fc -0.051 fC, pfd_lock_ps
+0.114 ps, pfd_gain_ua 55.56 uA; with the first edge moved to 21 ns by hand: +3.84 %,
+0.081 fC, -1.78 ps, 51.9 uA.

The early decks also paid for the early start in points: their breakpoints every 10 ps ran from
the supply's ramp to the first edge, so that with a first edge at 22 ns 9 841 of a run's 24 908
time points (tt, pfd_early_0) lay before the first edge.

## Fix (benches/blocks.py, benches/model.py)

- first_edge: the bench's own bias_start deck measures the bias cell's start (bias_start_ns, the
  last time the pump's output lies 2 % from its level), and every transient that reads the PFD
  and the pump takes its first reference edge at the supply's ramp (0.8 ns) plus 1.5 times that
  start, rounded up to a whole ns (start_from_bias; pfd_first_edge_ns). A start later than 24 ns
  fails the bias stage (its on level is read from 25 ns).
- bias_settled: each pfd_cp and early run saves the bias cell's current into the pump (i(vib))
  and fails when its mean over the quarter period before the first measured window (the off
  cycle's in pfd_cp, the first search cycle's in the early runs) lies more than 1 % from its
  mean over the run's last cycle.
- Bench model calls blocks.first_edge once and passes its edge to pfd_pulse and early_threshold,
  so that it takes the same start as bench blocks (both measure it on the corner's netlist in
  their own run).
- The 10 ps start breakpoints of the runs at the 40 ps step end at 2 ns (the ramp and 1.2 ns
  after it): pre-edge points of pfd_early_0 at tt 1 491 (9 841 with them to the edge).

## Runs

`taskset -c 4 signoff sim signoff/rudi.toml blocks --corner C --out build/blk_C`, commit dd75e30,
schematic; every row of the bench met at each corner.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias_start_ns | 13.61 | 9.19 | 16.87 |
| pfd_first_edge_ns | 22 | 15 | 27 |
| cp_first_pulse_pct_m100 / _p100 (%) | -0.198 / +3.292 | -0.861 / -1.389 | +0.121 / +3.686 |
| cp_second_pulse_pct_m100 / _p100 (%) | +0.225 / +2.411 | -0.038 / +1.475 | +0.167 / +1.137 |
| cp_off_q_fc | 0.0133 | 0.0421 | 0.0060 |
| pfd_q0_fc | +0.0794 | +0.1000 | +0.0845 |
| pfd_lock_ps (fb - ref) | -1.750 | -2.790 | -1.299 |
| pfd_gain_ua | 51.88 | 54.14 | 56.32 |
| pfd_pulse_ps (shortest) | 34.65 (34.56) | 45.69 (45.54) | 27.68 (27.59) |
| early_threshold_ps | -0.372 | -0.374 | -0.371 |
| early_minus_lock_ps | -2.122 | -3.164 | -1.669 |
| cp_trim_lo / hi_pct | -14.96 / +14.64 | -14.97 / +14.67 | -14.97 / +14.66 |
| cp_trim_step_pct (below / above mid) | 0.4699 (0.330 / 0.451) | 0.4704 (0.318 / 0.450) | 0.4703 (0.322 / 0.452) |
| ngspice CPU (min, 18 runs) | 5.29 | 3.83 | 4.71 |

The CPU was read on a machine at a load of 11 to 12 on 8 cores. Bench model was not run with this
change; its import of the four functions and their signatures was read (benches/model.py
functions()).

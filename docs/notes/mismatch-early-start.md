# Mismatch bench: early runs before the pump had settled

## Cause

Bench mismatch's early runs (each die's PFD driving its own pump into its own filter, from a
supply ramp) took their first reference edge at a fixed 24 ns. With the bias cell for per-fin
mismatch (a start of 13 to 17 ns) and the self-balanced pump, whose balance loop settles pb and
xj after the bias is up with a time constant of about 4.8 ns (tt, every die alike: pb 1.96, 0.88,
0.38 mV from its level at 32, 36, 40 ns), the dies were still settling in the measured cycles:
figures of a run at tt on commit da1ddd6 (not repeated for this note): pb 3.4 to 6.1 mV and xj
about 10 mV from their final levels at the first edge, a die's charge a cycle within 0.02 fC of
its settled level only from 32 to 36 ns, and the lock fits' largest residual 0.066 fC against
their bound of 0.08 fC, which fails the bench. A first edge fixed at a later constant would
hold only as long as the bias cell and the pump's loop keep their present speed.

## Fix (benches/mismatch.py)

- A settle run a die (mm_settle_TAG): the die's bias cell and pump, idle, into its own filter
  preset at 0.375 V, from the same supply ramp and start breakpoints as the early runs, to 52 ns.
  The die's settle time is the last time its pb lies more than 1 mV, or its xj - vctrl more than
  2 mV, from the DC deck's idle copy at 0.375 V (mm_dc_c1 now writes the idle copies' pb and xj);
  at tt the dies' charge a cycle had come within 0.02 fC where pb lay 1.9 to 0.9 mV and xj - vctrl
  3.9 to 1.7 mV from those levels. Its bias start is the last time the bias current into the pump
  lies 2 % from its final level.
- The early runs' first edge (first_edge_ns) is the latest die's settle time plus 2 ns, rounded
  up to a whole ns; a first edge beyond 50 ns fails the bench. Each early run checks its own die
  over the 2 ns before that edge against the same levels and tolerances and fails on a die that
  is not settled (settle_check).
- The early runs' 40 ps start breakpoints (kept over the bias cell's start, where an 80 ps step
  stopped seed 6 at ff_cold) now end 2 ns after the latest die's bias start
  (start_breakpoints_end_ns) rather than at the first edge; from there the run takes its 80 ps
  step.

## Runs

`taskset -c 4 signoff sim signoff/rudi.toml mismatch --corner ff_cold --out build/mm_ff_cold`,
`taskset -c 5 ... --corner ss_hot --out build/mm_ss_hot` and `taskset -c 4,5 ... --corner tt
--out build/mm_tt`, commit 9299781 (with the PFD reset of the note "Mismatch bench: a drawn PFD
powers up with dn high"), schematic, the three at once on two cores (machine load 9 to 12 on 8
cores). At ss_hot the bench exits 1: the DTC runs of seeds 1 and 8 fail (the note "Mismatch
bench: a drawn DTC at ss_hot fires after its code change"), so no row is judged there; its other
figures are printed, and the DTC and calibration figures below are over the dies that have a DTC
run.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| first_edge_ns (before: 24) | 40 | 30 | 39 |
| worst_settle_ns (seed) | 37.56 (3) | 27.02 (3) | 36.38 (3) |
| start_breakpoints_end_ns | 15.57 | 10.94 | 19.36 |
| settle_pb_mv / settle_xj_mv (largest before any early run's first edge) | 0.400 / 0.702 | 0.412 / 1.127 | 0.209 / 0.397 |
| worst_lock_residual_fc (before: 0.066 at tt; bound 0.08) | 0.0228 | 0.0379 | 0.0053 |
| mm_cp_updown_lock, worst_updn_pct (seed) | 0.664 (8) | 0.696 (8) | 0.742 (4) |
| mm_cp_updown_range, worst_updn_range_pct (seed) | 1.628 (8) | 1.185 (8) | 2.245 (8) |
| bias_spread_cp / dtc / vco_pct (seed) | -3.73 (4) / +3.67 (3) / +4.15 (2) | -3.36 (4) / +2.24 (3) / +2.38 (2) | -3.99 (4) / +4.68 (3) / +5.47 (2) |
| mm_bias_spread, bias_spread_pct | 4.147 | 3.360 | 5.475 |
| mm_dtc_full_scale, dtc_full_scale_ps (seed; nominal) | 496.1 (6; 551.4) | 608.5 (6, of 7 dies; 661.3) | 368.1 (6; 413.7) |
| worst_early_minus_lock_ps before the calibration (seed) | 3.196 (6) | 3.796 (1) | 2.918 (4) |
| mm_early_lock_after_cal, worst_early_lock_cal_lsb (seed) | 0.202 (8) | 0.169 (6, of 7 dies) | 0.258 (8) |
| worst_early_lock_cal_ps (seed) | 0.522 (8) | 0.404 (6, of 7 dies) | 0.514 (8) |
| cal_reach_ends | 0 | 0 (of 7) | 0 |
| ngspice CPU (min): dc, settle, early, dtc, trim | 0.58, 1.97, 6.42, 0.63, 4.03 | 0.83, 2.15, 5.08, 0.72, 3.05 | 0.85, 2.13, 5.83, 0.92, 4.05 |
| cpu_minutes (bench_minutes) | 13.66 (14.74) | 11.85 (18.10) | 13.81 (20.31) |

The settle runs add about 2 CPU-minutes and the trim runs 3 to 4 (their DC operating points go
through gmin stepping, code 0's the longest: 54 s at tt); the early runs' time before their
first edge is about half of their points (tt, nominal die: 2 709 of 5 549), much of it the 10 ps
breakpoints over the supply's ramp and the 40 ps ones over the bias cell's start.

Not run: bench model --mismatch (model_mismatch), which measures the same dies through
benches/mismatch.py measure and so now runs the settle decks too.

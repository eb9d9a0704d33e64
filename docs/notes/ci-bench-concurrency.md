# CI: eight bench runs at once on eight cores, and a bench's time limit

## Seen

The clean-clone CI run of commit 303c47c on this machine (8 cores; `env HOME= CI=true
/usr/bin/time -v bash .ci/run` in a clean clone; `make loop_int` of commit 9788e90 ran beside it
for its first 12 minutes) was stopped 42 minutes into its spec check, at 14:25 UTC, because bench
model at tt and ss_hot could no longer end inside their 45 minutes. What its run folders held then
(first to last file, and the ngspice CPU in the runs' logs):

| bench run | minutes since its first file | ngspice CPU-minutes | state |
|---|---|---|---|
| model tt | 41.9 | 49.5 | still in its block runs (the VCO noise runs); some 8 CPU-minutes of Python rows to come |
| model ss_hot | 41.9 | 45.9 | the same |
| model ff_cold | 20.2 | 33.4 | started when the first vco run ended |
| vco tt / ss_hot / ff_cold | 23.1 / 21.7 / 23.2 | 7.3 / 6.0 / 7.0 | ended |
| dtc tt / ss_hot | 18.7 / 18.5 | 15.8 / 15.6 | not ended |
| loop ss_hot | 42.35 (its bench_minutes) | 41.23 (its bench_cpu_minutes) | ended, figures as in the run of 24c19a4 |

signoff started eight bench runs at once (the three loops, bench model at tt and ss_hot, bench vco
at each corner) and queued the rest; every ngspice run takes one of eight slots
(benches/spice.py), the loop's first. Each bench run had about one core: bench vco's 7 CPU-minutes
took 22 minutes, and bench model's block runs, some 55 CPU-minutes since it measures the trim
with mismatch too (commit 9788e90), took more than 42. A bench's time limit counts from its own
start, so a bench started among seven others runs against its limit at an eighth of the machine.

## Cause

The number of bench runs at once, not the work: the CPU is what it is, but eight runs sharing
eight cores stretch each one's wall time to about its CPU time, and the benches that start first
share the machine with the three loops for the loops' whole 42 to 47 minutes.

## Fix

.ci/run (and `make signoff`, `make wire2`) run `signoff run -j N` with N half the cores this
process may use (at least one): four bench runs at once on eight cores. The ngspice slots stay
at the core count, so a bench that runs beside the three loops has the other five cores for its
runs. The whole run's wall time is then bounded by the same CPU over the same cores; the time
limits see fewer runs at once. The result is in the clean-clone CI run of commit ebfa6a3
(signoff/pending ci_cpu_time and bench_budgets).

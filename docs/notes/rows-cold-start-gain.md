# The model's cold start wrote no GAIN word, and the rows ran at five targets

## Failure
The packaged model, run as `python -m model CORNER F_GHZ` on the parameter files of the clean-clone
CI run of 411a474 (commit d6cb568), missed the specification's cold start near an integer N:
24.74 us at tt for 3.99902 GHz (15 + 255/256), 'did not settle to 100 ppm' at ss_hot, 30.82 us at
ff_cold for 3.00098 GHz (12 + 1/256). Bench model's rows did not see it: they ran the cold start at
3.0, 3.3, 3.6, 3.9 and 4.0 GHz alone.

## Cause
model/rows.py `cold_start` wrote RATE and CTRL, but not the GAIN word that docs/sequence.md's cold
start writes between them. The trim then started from the reset word (160 codes a VCO period, some
40 % above the DTC's gain near 4 GHz at tt). Near an integer the residue ramps through every code
once in 256 reference cycles. With the gain a fraction e off, the DTC's error ramps by e T_vco over
those 256 cycles and then steps back. The type-II loop follows the ramp with a frequency offset of
e / (256 N) (about 100 ppm at e = 0.4, N = 16). At each wrap it pulls in the step of e T_vco, so
the 50-cycle windows read several hundred ppm. The cold start then waited for the trim to take
out the error.

## Fix
`cold_start` writes RATE, then GAIN = one VCO period in the corner's LSB times (1 + e), then CTRL,
as the documented sequence does. `cold_start_rows` and `relock_rows` take both of the trim rows'
start errors (e = +5 % and -5 %, `GAIN_START_ERRORS`). They run over the grid of `grid_targets`:
every integer N of 12 to 16; x + 1/256, x + 255/256 and x + 1/2 at every integer x of 12 to 15;
and 16 fractions drawn with seed 2026. The cold start also keeps its five fixed targets. The relock
runs its three fixed changes, then one to every grid target from the far end of the range. Each
row is the worst, and its target and start error are printed. The command line prints the worse of
the two start errors.

The figures come from `benches/model.py --params model/params/C.json` on this commit's parameter
files (the clean-clone CI run of e9f0912; model, noise off):

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold start over the grid (us) | 3.440 (3.250977 GHz, +5 %) | 3.996 (3.750977 GHz, -5 %) | 3.236 (3.750977 GHz, -5 %) |
| relock over the grid (us) | 3.464 (4.0 -> 3.250977 GHz) | 3.808 (3.0 -> 3.750977 GHz) | 3.328 (4.0 -> 3.250977 GHz) |
| cold start, 5 targets, no GAIN (before) | 3.572 | 4.388 | 3.028 |

Full 40 us runs from a cold start at 12 + 1/256, 14 + 1/256, 15 + 255/256, 12 + 255/256,
15 + 1/256, 14 + 128/256, 13 + 77/256, 12 and 16 were made in a study script (not committed), from both start
errors, with the run going on past the settle point. After 8 us no 50-cycle window left 100 ppm:
the worst was 53.1 ppm, at ss_hot 14 + 1/256 from +5 %. So the calibrations that come after the
settle point (CAL at the 512th and the 2048th TRACK cycle) do not take the frequency out again.

## The trim over the grid
The same grid's fractional targets run the trim as the project's own rows grid_trim_gain_error and
grid_trim_spur (`grid_trim_rows`):

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain error (%) | 0.3471 | 0.7779 | 0.4328 |
| spur (dBc) | -47.395 | -46.284 | -42.968 |

The specification's dtc_gain_error and fractional_spur stay on the static screen's points. Moved
onto the grid, the gain row, which has been met at every corner, would fail at ss_hot. The worst
case is 14 + 128/256 from +5 % at ss_hot; 13 + 128/256 reads 0.520 %. At x + 1/2 the accumulator
has two residues, 64 and 192 of 256, and the DTC uses two codes. The held word 102.148 and the
local slope's 102.949 both give codes 26 and 77. So the DTC's delays are those of the local slope's
word. Every word gives a delay step of a whole number of codes: 51 here, where half a VCO period
needs 51.47, 0.9 % short. The word's error against the local slope does not show in the DTC's
output, and the noiseless sign-LMS can hold it anywhere in that code step. That is signoff/pending
rudi:spec:grid_trim_gain_error and lms_two_code_fractions.

## Cost
Bench model's Python rows went from about 3 to 6.2 CPU-minutes a corner. The grid's trim takes
151 to 166 CPU-s (56 runs), and the cold start and relock some 80 CPU-s (72 and 68 runs).

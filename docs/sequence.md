# RUDI logic: start-up and rate-change sequence

What `rudi_ctrl` does from reset to lock, at a rate change and in integer mode, with the register
writes that start each path and the length of each step in reference cycles (4 ns at 250 MHz).
Registers: docs/registers.md. States and transitions: the header of rtl/rudi_seq.sv. The
times measured below are from the loop model (the Plant of model/loop.py with the parameter file
that the logic bench names), with the RTL in Icarus and the Python mirror agreeing cycle for
cycle, except where a figure is said to come from the schematic (the transistor loop benches,
`loop` and `loop_int`, and the DTC's integer-mode step).

## Reset

`rst_n` low resets every flop of both clock domains to a constant (the Icarus reset test counts
the unknown output bits in reset and at every edge of the first cycles after it: 0). After reset
the logic is in IDLE: bias_en, hold, cp_en, dtc_en = 0, band 8 (the middle of the range: band 0,
the fastest, runs at 4.40 to 7.68 GHz at the hold level over the corners' model parameter files,
above the divider's 4.4 GHz), n = 14, code 0, icp from the table for nint = 14. Nothing moves
until a CTRL write with run = 1. rst_n is the reference domain's reset: release it synchronously
to clk_ref (from the host's reset synchroniser) or with the reference stopped (the transistor
decks release it before the clocks run); the register port takes writes from the first rising
clk_ref edge after it. The fb domain has its own synchroniser (rtl/rudi_rstsync.sv): it leaves
reset at the second rising fb edge after rst_n rises and works from the third, so a word written
before fb runs is used from the fifth rising fb edge (rtl/CROSSINGS.md).

## Cold start (fractional mode)

Writes (one a reference cycle): RATE = nint << 8 | frac (if not 14.375), GAIN = the expected DTC
gain word (codes a VCO period, 7 fraction bits), CTRL = 0x0013 (run, frac, lms_en). Counted from
the rising clk_ref edge that takes the CTRL write, with the reset values of SEQ, WIN and LOCK:

| step | state | outputs | length (reference cycles) |
|---|---|---|---|
| bias on, vctrl parked | WAIT | bias_en 1, hold 1, cp_en 0, dtc_en 1 | 1 + 4 x SEQ[7:0] + 1 = 194 (0.78 us), and until the fb domain has acknowledged the words written (STATUS[13] = 0) |
| binary band search | SEARCH | hold 1, cp_en 0, band = the trial | 5 x (settle + 1 + W) = 345 (1.38 us) |
| acquisition | ACQ | hold 0, cp_en 1 | until lock: lock count x W = 256 (1.02 us) with the count settled (early is not a condition) |
| locked, LMS trim | TRACK | cp_en 1, lock 1 | trim_done at the earliest 3072 updating cycles (12.3 us) after TRACK, plus the calibrations' time (below) |
| pump balance, from TRACK | CAL | cp_en 1, lock 1, bal stepped, the LMS paused | at the 512th and the 2048th cycle in TRACK in lock, and on a run of early of 8 x LOCK[15:10] = 320 cycles from the 512th on: windows of at most 128 cycles (each ends once its sign is decided: 65 cycles of one value), one step of bal a window, ended at the first reversal of the sign; 2 windows (at most 256 cycles, 1.0 us) where early is already centred, at most 33 windows (16.9 us) from bal = 32 to an end (cal_end), 64 windows (32.8 us) from one end to the other |

The band search tries bit 3, 2, 1, 0 of the band code (a higher code is a lower frequency),
counting fb edges in W reference cycles at each trial band with vctrl held; a count above W
(too fast) keeps the bit. A fifth count checks the result. The band whose count was nearest W
is taken, and the band lines go from the last trial straight to it (in the cycle in which the
search ends, before the sequencer takes the result into its own band register, the band output
is the search's result; it used to show the band from before the search for that one cycle);
if it is more than the tolerance (WIN[15:8], 4 counts) from W, or if it is an end band whose
count misses W outwards by more than one count (still too fast at band 15, still too slow at band
0, whatever the tolerance: docs/registers.md), the search fails:
state FAIL, search_fail = 1, hold stays on and the pump off, until a new CTRL or RATE write.
This is how a reference outside the range is flagged; an end band is never taken quietly. The
logic bench has four such cases, each placed by the parameter file's own band curves:
ref_out_of_range_low (130 MHz, N = 12: 1.56 GHz, below band 15 at every corner),
ref_out_of_range_high (N = 16 and a reference 5 % above band 0's curve at 0.50 V, the top of the
loop's vctrl range: 412, 311 and 535 MHz at tt, ss_hot and ff_cold), and ref_near_edge_low and
_high (4 % beyond band 15 and band 0 at the hold level, where the search counts: 2.6 counts, more
than the one count of slack and less than the tolerance, so that only the end-band test flags
them). All four end in FAIL at the right end band, never locking, with each of the three
corners' parameter files (logic bench, RTL and mirror, seed 1; the near-edge cases also in the
mirror at seeds 2 to 5). Before the end-band test, ff_cold's band 2 took the 6.29 GHz of the old
370 MHz high case and locked (ff_cold's band 0 gives 7.68 GHz at the hold level), and the high
case at tt missed its target by 5 counts against the tolerance's 4.

The bias wait also ends only once the fb domain has taken every CTRL/RATE and GAIN word
written (the request and acknowledge of rtl/rudi_fbcfg.sv; STATUS[13]): the search counts fb
edges divided by the new n. fb runs once the VCO runs, and the bias is on from WAIT, so the wait
ends; with fb in lock the words are back some 5 cycles after the last write, long before the
194 cycles. The logic bench's case writes_fb_stopped stops the logic's fb for the first 250
reference cycles: the search starts once fb has run and the words are acknowledged, and the
loop locks at 12 + 4/256 (below).

The DTC is on (dtc_en = CTRL.frac) from the bias wait on, with the GAIN word, and the accumulator
runs through the search (n alternates as the fraction asks, so one fb edge a reference cycle is
the target of every count). The DTC is not left off until lock because the lock detector and
the LMS read early, which the fraction's uncancelled error (up to a VCO period, 250 to 330 ps)
would turn into the residue's pattern; the LMS starts in TRACK, once the lock detector has seen
lock, and pauses while a balance calibration runs (its schedule counts updating edges).

The model figures below come from logic bench runs before the balance calibration (each names
its commit) and were not rerun with it; the calibrations in TRACK (two at least, 1.0 us each for
a die whose lock point is on early's threshold) pause the trim, so trim_done comes about that much
later: 18.0 to 19.4 us after the CTRL write in the cold starts at 15 + 255/256 of the logic bench,
and in one of its 36 runs there none by 20 us (`signoff sim signoff/rudi.toml logic` on commit
d136eb7; tests/cases/logic_listed_misses.txt, docs/notes/cal-first-window.md). The figures of the calibration as first built are in
docs/notes/logic-calibration.md.

Model figures of the present logic (`signoff sim signoff/rudi.toml logic` at commit 18e450b plus
the listed misses, RTL and mirror alike; write offset 0, noise seed 1), cold starts at 3.004,
3.594 and 3.996 GHz: model/params/tt.json lock at 3.96, 3.704 and 3.448 us, trim_done at 16.27,
16.02 and 15.76 us, the gain word at 20 us -0.44, -0.01 and -0.33 %; ss_hot.json lock at 4.472,
4.728 and 3.192 us, trim_done at 16.78, 17.04 and 15.5 us, -0.40, -0.15 and +0.10 %; ff_cold.json
lock at 3.448, 3.448 and 3.192 us, trim_done at 15.76, 15.76 and 15.5 us, +0.13, -0.08 and
+0.21 %. Over the bench's 249 runs (4 write offsets and 3 seeds of these cases) 3 missed the
gain's 0.5 % at seed 3 in that run; in the bench's run at commit f66bc6f (R1's noise in the loop
model) those 3 pass and 4 others miss, all at ss_hot (tests/cases/logic_listed_misses.txt). The
figures below are earlier runs, each with its commit.

Model figures (logic bench, `benches/logic.py`, seed 1, noise on). With model/params/tt.json,
the tt corner's parameter file from the schematic block runs, with the request and acknowledge
into the fb domain, its reset synchroniser and band 8 after reset (`signoff sim
signoff/rudi.toml logic` at commit 5f6e5bc): lock at 4.98, 3.70 and 3.45 us after
the start at 3.004, 3.594 and 3.996 GHz (bands 11, 7 and 5), trim_done at 17.3, 16.02 and
19.86 us, the gain word at 20 us +0.01, +0.01 and -0.03 %, 1.7, 0.7 and 0.6 ppm. The start
phase of the accumulator moved (two fb edges for the fb domain's reset, and the fb edges before
the RATE word is taken at band 8 in place of 0: docs/notes/logic-lms-start-phase.md). Before
them, with the falling-edge paths retimed onto rising edges (docs/notes/flow-fb-low-phase.md):
lock at the same times, trim_done at 17.3, 16.02 and 15.76 us, +0.07, -0.05 and -0.10 %, 2.1,
1.3 and 0.1 ppm (the parameter files of the CI run of f90302c; before the retiming, with the
files before them: lock at 4.73, 3.19 and 3.45 us, +0.11, -0.05 and +0.09 %). At commit 666bf4a (the rebuilt trim of docs/notes/logic-lms-start-phase.md,
before the request and acknowledge): lock at 4.98, 3.70 and 3.45 us
after the start at 3.004, 3.594 and 3.996 GHz (bands 11, 7 and 5), trim_done at 17.3, 16.02
and 15.76 us, the gain word at 20 us -0.15, +0.05 and -0.28 %, 0.5, 1.2 and 0.1 ppm, with the
trim of docs/notes/logic-lms-start-phase.md (commit 666bf4a; with the trim before it
+0.07, -0.05 and -0.10 %; before the retiming, with the files before them: lock at 4.73, 3.19
and 3.45 us, +0.11, -0.05 and +0.09 %). With model/params/ss_hot.json: trim_done at 17.81, 17.81
and 17.3 us, the gain -0.25, -0.24 and -0.47 % (the trim before: 3.996 GHz at -0.66 %, a miss);
with model/params/ff_cold.json: trim_done at 15.76, 15.5 and 15.76 us, -0.02, +0.03 and -0.49 %.
The bench runs one start phase and one seed; over start phases and seeds the trimmed gain near
an integer spreads wider (docs/notes/logic-lms-start-phase.md). At
3.004 GHz early stayed 0 for the whole pull-in after the search, 321 cycles, and lock waits for
it to change (docs/notes/logic-lock-false-loss.md). At commit 72c4153 (the run limit judging the windows in lock only,
docs/notes/logic-relock-pull-in.md; before the request and acknowledge): lock at 3.96, 3.70 and 3.45 us
after the start at 3.004, 3.594 and 3.996 GHz (bands 11, 7 and 5), trim_done at 16.27, 16.02
and 15.76 us, the gain word at 20 us -0.09, -0.05 and -0.10 %, 0.2, 1.3 and 0.1 ppm (before
that change: lock at 4.98 us at 3.004 GHz, +0.07 %; the parameter files of the CI run of
f90302c; before the retiming, with the files before them: lock at 4.73, 3.19 and 3.45 us,
+0.11, -0.05 and +0.09 %). At 3.004 GHz early stayed 0 for the whole pull-in after the search,
321 cycles, and lock waits for it to change (docs/notes/logic-lock-false-loss.md). With `--params
tests/cases/params_tt_example.json`, the made-up tt example file (a test input; before the
retiming; not rerun since): lock at
3.45, 3.19 and 3.19 us after the start at 3.004, 3.594 and 3.996 GHz (bands 10, 7 and 5),
trim_done at 15.76, 15.5 and 15.5 us (the trim's coarse part, 2048 cycles, and one 1024-cycle
window: docs/registers.md), the gain word at the end (20 us) +0.28, +0.03 and +0.46 % from the
DTC's mean gain, the frequency error over the last microsecond 3.8, 3.3 and 3.7 ppm. The 3.996
GHz case (15 + 255/256) is the closest to the 0.5 % bound: near an integer the trim's
information comes once in 256 cycles. The specification's
cold start row (100 ppm in 20 us) is the loop model's to judge; these runs show the logic's part
of it.

## Direct start (the transistor loop bench)

For a closed loop from preset codes: GAIN (and RATE if not 14.375) first, then
CTRL = run | frac | direct | band << 8 (lms_en as wanted: 0x0107 | band << 8 with lms_en 0).
No bias wait, no search: band from CTRL, gain from GAIN. cp_en rises at the 4th rising clk_ref
edge after the edge that takes the CTRL write (the DWAIT state lasts 3 cycles, covering the
transfer of the gain word into the fb domain, three falling fb edges); bias_en and dtc_en rise
at the first. Two writes in all (8 ns) with the default rate; the lock detector then runs as in
ACQ, once the fb domain has acknowledged the words (STATUS[13] = 0: with fb in lock one cycle
after cp_en for a CTRL write that changes the fb words, at once when it leaves them as they
are). The loop bench's start (CTRL open, GAIN, WIN, CTRL direct, the first write at the first
reference edge after the reset's release, before the VCO runs): the fb domain leaves its reset
at the second fb edge and the GAIN word is in the LMS register from the fifth (the third before
the fb domain had its reset synchroniser). By the mirror, with fb at 4 ns and its first edge at
6, 8, 10 or 12 ns, the word is in at 22 to 28 ns, before the pump's enable at 29 ns; with the first
edge at 14 ns, at 30 ns, after it (in integer mode likewise for CTRL.frac = 0). The first fb edge
of the transistor runs was not measured here; the loop bench compares the blocks' words with
the mirror's at every edge. The model locked 2.59 us after such a start with the tt example file, 2.85 us with
model/params/tt.json (logic bench, case direct_start, commit 72c4153; 3.62 us before the run
limit was confined to lock).

For the open-loop pass: CTRL = run | frac | open | band << 8 (0x001B | band << 8): bias on at the
next rising clk_ref edge, pump off, hold off, vctrl left on the filter, the DTC on with the GAIN
word. A later write of CTRL with direct closes the loop as above.

## Rate change (relock)

Write RATE with the new nint and frac (one write). In SEARCH, FAIL, ACQ, CAL or TRACK it starts the
relock path at the next rising clk_ref edge:

- band_ovr = 0 (the default): back to WAIT (pump off, hold parks vctrl at its preset level), then
  a new band search and acquisition, as in the cold start: 194 + 345 + at least 256 cycles. A new
  rate may need another band, and counting at the held vctrl is the one way that the logic can
  tell; parking vctrl first makes the search's counts those of the band's curve at the preset
  level, as in the cold start. The lock detector starts again; a rate change is not a loss of
  lock (lol stays 0). The DTC's gain in codes a VCO period moves with the VCO period (4.0
  against 3.0 GHz is 25 % fewer codes), so 8 cycles into the path, with the LMS stopped, the
  logic scales the gain word by N_old / N_new (rtl/rudi_gscale.sv, a serial multiplication and division, 42 cycles) and
  loads it as if GAIN had been written; the LMS trims from there once locked, in the trim's
  fine part only (no coarse part after a relock: docs/registers.md).
- band_ovr = 1: the band stays CTRL.band, the loop stays closed (ACQ), the lock detector starts
  again.

Model figures of the present logic (the same run, offset 0, seed 1): relock 3.696 us after the
RATE write at tt (band 9 to 6, gain -0.03 %), 4.464 us at ss_hot (band 4 to 2, -0.13 %), 3.44 us
at ff_cold (band 14 to 9, +0.17 %), no lol; integer mode locks at 3.7 / 4.212 / 3.444 us and the
direct start at 2.592 / 3.876 / 2.336 us. Earlier runs, each with its commit:

Model figures (logic bench, case rate_change, 3.200 to 3.913 GHz). With the tt example
file (band 9 to 5): lock again 3.18 us after the RATE write, the least the path allows
(194 + 346 + 256 cycles), and the gain word 12 us after the write -0.00 % from the DTC's mean
gain at the new rate. With model/params/tt.json (band 9 to 6): lock again 3.70 us after the
write, -0.14 %, 2.1 ppm, no lol, with the request and acknowledge and band 8 after reset
(commit 5f6e5bc), and -0.14 %, 2.0 ppm with the run limit in lock only (commit 72c4153) (4.72 us, -0.26 % before that
change, after the retiming; 3.70 us, +0.13 %, 0.5 ppm before the retiming). With
model/params/ss_hot.json (band 4 to 2): 4.46 us, -0.30 %, 3.8 ppm (5.23 us before that change,
over the specification's 5 us relock: docs/notes/logic-relock-pull-in.md); ff_cold (band 13 to
9): 3.44 us. All are within the specification's 5 us relock (a model row). Before the trim after a relock lost its coarse part, that case ended +0.63 % with the
measured file: the coarse part's wander.

## Integer mode

CTRL with frac = 0 (e.g. 0x0011): dtc_en = 0; the fb domain takes n = nint and code 0 from the
rising fb edge after the third falling fb edge after the write (with no other CTRL or RATE word
on its way: else after that one's acknowledge, rtl/rudi_fbcfg.sv); the LMS does not run (trim_done stays 0). The sequence is
otherwise the cold start's. Model: lock at 3.19 us at 3.5 GHz with the tt example file, 3.70 us
with model/params/tt.json (case integer_mode, commit 72c4153; 4.72 us before the run limit was
confined to lock).

With the DTC off (en = 0) its output is the code-0 ramp with the code ignored (circuits/dtc.sp):
fb comes the bypass delay after the retiming edge, about the code-0 delay (below).

Schematic, transistors: the closed loop in integer mode from preset codes (bench `loop_int`,
`make loop_int`, benches/loop.py --mode int: N = 14, 3.5 GHz; writes CTRL open with frac = 0,
RATE = 0x0E00, CTRL direct with frac = 0, so that dtc_en stays 0 from reset; the same start,
cycles and figures as the fractional bench `loop`; no sign-off row). The three corners in one run,
`make loop_int` (`signoff sim signoff/rudi.toml loop_int`) on the tree of commit 9788e90, beside
one model bench run and, in its last 13 minutes, a clean-clone CI run:

| corner | band | initial error | phase_error_ps | freq_error_ppm | step_mismatch_pct | logic: edges checked, late, wrong | CPU / wall min |
|---|---|---|---|---|---|---|---|
| tt | 7 | 59.03 ps | 3.773 | 28.797 | 8.57 | 335, 0, 0 | 44.04 / 47.24 |
| ss_hot | 3 | 57.45 ps | 3.928 | 25.104 | 7.72 | 335, 0, 0 | 39.70 / 40.53 |
| ff_cold | 11 | 60.24 ps | 7.445 | 42.259 | 6.98 | 335, 0, 0 | 45.82 / 45.89 |

(CPU and wall: the bench's own bench_cpu_minutes and bench_minutes; pass 2 took 35.04, 31.45 and
36.39 CPU-minutes; the bench's limit is 90 minutes.) In all three the blocks saw n = 14 and code 0
from the pump's enable on and dtc_en = 0 from reset on (int_mode_word_off_ns and
int_mode_dtc_en_on_ns 0), and every logic output changed within 14.72 ps of its clock edge.
docs/plots/lock_int_tt.png is its tt run.

The runs before, one `signoff sim signoff/rudi.toml loop_int --corner C` at each corner with the
benches of commit c014a5a, whose start was aimed at 60 ps (START_ERROR_PS in benches/loop.py):

| corner | band | initial error | phase_error_ps | freq_error_ppm | step_mismatch_pct | logic: edges replayed, late, wrong | CPU / wall min |
|---|---|---|---|---|---|---|---|
| tt | 7 | 62.10 ps | 10.679 | 33.708 | 8.18 | 333, 0, 0 | 45.1 / 46.6 |
| ss_hot | 3 | 59.84 ps | 2.385 | 21.950 | 5.97 | 331, 0, 0 | 44.2 / 49.0 |
| ff_cold | 11 | 84.02 ps | 14.852 | 81.249 | 1.60 | 333, 0, 0 | 54.0 / 57.4 |

In all three runs the blocks saw n = 14 and code 0 from the pump's enable on and dtc_en = 0 from
reset on (int_mode_word_off_ns and int_mode_dtc_en_on_ns 0), every logic output changed 14.3 to
15.0 ps after its clock edge, and the bias filters moved by under 0.02 mV over the compared cycles
(0.03 mV at ff_cold). phase_error_ps is the step response's undershoot, not a steady offset: at tt
ref - fb falls from 62.1 ps through 0 at the 24th cycle to -10.7 ps at the 51st and is back at -8.7
ps at the 75th (the model: -8.1 ps at the 57th); at ss_hot it settles at -2.3 ps; at ff_cold, from
a larger start (84 ps: the placement of the first compared edge missed that run's aim of 60 ps), it reaches
-14.5 ps at the 54th cycle and is at -13.0 ps at the 72nd, still recovering, hence also its 81 ppm.
CPU: user + sys of `signoff sim` under /usr/bin/time, with about eight other ngspice runs on the
eight cores (pass 2: 38.8, 37.0 and 45.3 CPU-minutes); the ss_hot run took 49.0 and the ff_cold run
57.4 wall minutes against the bench's 50: on a loaded machine the bench overruns its limit at
ff_cold (these runs had it raised to 90 in their copy).

Model, integer mode's loop (model/rows.py integer_rows, printed by bench `model` as
int_bandwidth_mhz_lowest, int_bandwidth_mhz_highest, int_phase_margin_deg and int_jitter_ps; no row
of the specification's judges them): every integer N of the output range (12 to 16: 3.0, 3.25,
3.5, 3.75 and 4.0 GHz) in every band that serves it within the loop's vctrl range, the pump code
that the logic drives for that N, the same sampled linear loop and noise sources as the
fractional rows. The jitter is an estimate from simulated sensitivities and device noise; its DTC
term keeps the parameter file's mid-code figure, an overestimate for the code-0 ramp that runs with
the DTC off. Computed with integer_rows from the committed model/params/CORNER.json, the files
that bench `model` wrote in the clean-clone CI run of commit 411a474 (the blocks on the schematic
at each corner; that run's bench model printed the same figures):

| corner | bandwidth, lowest .. highest | phase margin, lowest | jitter, worst (where) |
|---|---|---|---|
| tt | 2.298 .. 4.280 MHz | 66.84 deg | 1.860 ps (band 5, 3.75 GHz) |
| ss_hot | 2.886 .. 5.367 MHz | 69.14 deg | 1.972 ps (band 5, 3.25 GHz) |
| ff_cold | 2.171 .. 3.771 MHz | 57.35 deg | 1.976 ps (band 13, 3.0 GHz) |

Before these files were committed, this table gave the figures of the files of the clean-clone
CI run of commit f90302c (tt 2.364 .. 4.199 MHz, 67.13 deg, 2.358 ps; ss_hot 2.875 .. 5.337 MHz,
69.24 deg, 2.194 ps; ff_cold 2.409 .. 3.568 MHz, 59.72 deg, 2.359 ps), the circuits of that
commit, and before them those of 9551ec1. They sit inside the fractional mode's rows on the same
files (tt 2.080 .. 4.493 MHz, 65.41 degrees, 1.936 ps: the results table, model): the loop is
the same, at five of its 101 output frequencies.

## Changing mode (fractional <-> integer)

The mode is CTRL.frac, so a change of mode is a CTRL write, and every accepted CTRL write with
run = 1 starts the sequence afresh: the loop is opened, the lock detector is cleared (lock falls
with no lol, and the write clears a lol already set) and the LMS is disarmed. There is no switch
of mode with the loop kept closed.

Writes, one a reference cycle, CTRL first:
- fractional to integer: CTRL = run | lms_en (0x0011; with band_ovr and band << 8 to keep a band,
  with direct for the short path below), then RATE = nint << 8 (frac 0);
- integer to fractional: CTRL = run | frac | lms_en (0x0013), then RATE = nint << 8 | frac, then
  GAIN = the DTC's gain word at the new rate, as at a cold start.

CTRL comes first because a RATE write in ACQ or TRACK is the relock path: it would start the
gain word's rescale by N_old / N_new (rtl/rudi_gscale.sv), which writes GAIN about 50 cycles
later, over a GAIN written meanwhile, and marks the next trim warm (no coarse part). After the
CTRL write the sequencer is in WAIT (or DWAIT), where a RATE write changes no state and starts no
rescale (the Python mirror, these writes: no rescale, warm 0, err 0). A RATE write alone with
frac = 0 does not give integer mode: the DTC stays on, the accumulator keeps its last residue
(it adds 0), so the code stays at round(r G), and the LMS disarms (it needs frac != 0).

What the logic does, counted from the rising clk_ref edge E that takes the CTRL write:
- at E + 1 the state becomes WAIT (DWAIT with direct): pump off, hold on in WAIT (off in DWAIT),
  dtc_en = the new CTRL.frac;
- from the rising fb edge after the third falling fb edge after the write (rudi_xfer's bypass
  gives the fb logic the word sent at that edge, and its register takes it there) the fb domain
  runs the new mode; the RATE write of the next cycle is kept while the CTRL word's request is
  out and sent after its acknowledge (with fb in lock: used from E + 8 for the RATE write at
  E + 1), so the fb side ends with both whatever the phase of fb (before the request and
  acknowledge the two writes could cancel: docs/notes/logic-cdc-lost-writes.md); then nint and
  frac: to integer, n = nint and code 0 from
  that edge (the accumulator cleared); to fractional, the accumulator starts from 0
  as after reset (the first code 0, the first n = nint). Between E + 1 and that edge (one or two
  cycles) the DTC is already off while the divider still runs the fractional n (to integer), or
  the DTC is on at code 0 (to fractional); the pump is off in both;
- then the cold start's path: WAIT (194 cycles, hold parks vctrl), the band search for the new
  N (345 cycles; skipped with band_ovr), ACQ until lock, TRACK (the LMS in fractional mode only);
  or, with direct, DWAIT for 3 cycles (pump and hold off: vctrl stays on the filter) and cp_en at
  the 4th rising edge after E, with the CTRL band.

The phase step at the switch, at the PFD:
- the DTC's own part, its bypass against its code-0 delay: 0.017 ps at tt, 0.030 at ss_hot and
  0.004 at ff_cold at 3.5 GHz (schematic: the loop_int runs' presets, benches/dtc.py bypass_delay,
  codes 0 and 255 with en = 0, against the same deck's code 0 with en = 1;
  preset_dtc_int_mode_step_ps), and 0.014, 0.024 and 0.002 ps at 4.0 GHz from the dtc bench
  (docs/notes/dtc-int-mode-step.md; not rerun here): the bypass is the code-0 ramp;
- the accumulator's part, far larger: to integer, the code of an edge falls from round(r G) to 0
  while the divider edge that it compensated still comes r Tv early, so fb moves up to a VCO
  period (250 to 330 ps) earlier, and from the next cycle on the divider runs nint alone, so
  fb comes frac / 256 of a VCO period earlier at each reference edge until the VCO has moved to
  the new N; to fractional, the accumulator starts at r = 0 with code 0 (no phase step beyond
  the DTC's own part), and N changes by the fraction.
The sequence treats every switch as a start: the pump is off when the phase steps (one to three
cycles after the write, in WAIT or DWAIT), in WAIT hold parks vctrl and the search picks the band
for the new N, and ACQ pulls the phase and the frequency in from where they are (the PFD's range
is a reference period either way); with direct the loop closes again at the 4th edge and ACQ
takes the frequency step as a relock in the CTRL band. The DTC's own
step is a hundredth or less of the loop's phase error (2.4 to 14.9 ps in integer mode,
above), and nothing in the sequence is there for it.

Model (docs/studies/mode_switch_study.py: the Python mirror around the loop model through
model/rows.py run_closed, parameter files model/params/CORNER.json, noise on, seed 1; the Python
mirror of commit 4a7f1e8; about 24 CPU-seconds for the six runs): a cold start to 14 + 96/256,
run until trim_done and 250 cycles more, then the switch to integer 14 by the writes above, then,
12 us later, back to 14 + 96/256 with GAIN = the trimmed word read before the first switch. Time
from the CTRL write to the loop's frequency within 100 ppm for good (model/rows.py settle_time) /
to lock:

| corner | path | to integer | to fractional |
|---|---|---|---|
| tt | cold start (search) | 3.34 / 3.70 us | 2.58 / 3.19 us |
| tt | direct, band_ovr | 1.14 / 1.58 us | 1.21 / 1.33 us |
| ss_hot | cold start (search) | 2.90 / 3.70 us | 3.58 / 4.21 us |
| ss_hot | direct, band_ovr | 1.63 / 2.35 us | 1.64 / 2.10 us |
| ff_cold | cold start (search) | 3.22 / 3.44 us | 2.91 / 3.19 us |
| ff_cold | direct, band_ovr | 0.78 / 1.07 us | 0.81 / 1.07 us |

An earlier study of the same switch (before the lock detector's run limit was confined to lock;
its script was not kept) gave settling times within 0.56 us of these and locks up to 1.25 us
later (0.26 us earlier at ss_hot's switch to integer by the search; tt, cold start: 3.25 / 4.72
and 3.14 / 3.44 us). No lol and no err at the end of any run of this study. The search took band 8 at tt for integer 14 (7 at the first cold
start and for the fraction), 3 at ss_hot after both switches (2 at the first cold start), and at
ff_cold 12 for integer 14 and 11 for the fraction. With the noise off (the earlier study, not
rerun), integer mode did not lock within 24 us at tt and ss_hot and lost lock at ff_cold: the
noiseless integer loop keeps early on one side (docs/notes/loop-int-lock-noiseless.md). Not run: a switch of mode on
transistors (the loop_int bench starts in integer mode from reset), and a logic bench case of the
switch (RTL in Icarus).

## Lock and loss of lock

In ACQ, CAL and TRACK the lock detector judges windows of W reference cycles: the fb count must
equal W (LOCK's tolerance, 0 counts). Lock rises after four such windows in a row (the count
settled for 4 x 64 = 256 cycles, some 3.5 time constants of the filter zero's 72-cycle tail),
and falls after one bad window (loss count 1), with lol. early is not a condition of lock: under
per-fin mismatch the loop's lock point (where the pump's charge balances) sits 13 to 37 ps from
the threshold of early's sampler on the transistors (docs/notes/mismatch-pump-lock.md), so early
may keep one value for as long as the loop runs, and a lock that waited for it to change (the
logic before: lock at the end of a window in which early changed, and a run of early in lock
made the window bad) never came on such a die. Lock may now rise during the last part of the
pull-in after a search (at 3.004 GHz with the tt parameter file early kept one value for 321
cycles from the start of ACQ); so lock takes the sequencer to TRACK, and the first calibration
waits for the 512th cycle there (docs/notes/cal-first-window.md: a calibration at lock walked bal
4 codes the wrong way at 15 + 255/256 at ss_hot, and returned).

- The count: in lock the fb edges come within picoseconds of the rising reference edge and the
  count is taken at the falling one, 2 ns away, so every window counts exactly W. A frequency
  error, a cycle slip, or a phase error that carries an fb edge across the falling reference edge
  (about half a reference period) miscounts a window.
- The run of early: early flips where the phase error at the PFD does (the PFD's sampler is a
  mutual-exclusion element with no clock, circuits/pfd.sp), and in lock the loop holds that error
  about zero, so early takes both values in runs that the noise sets. In the loop model (tt
  example parameters, noise on, three seeds, 30 us each in lock) the longest run was 131 cycles
  with early's threshold at 0, and 270 cycles of 0s with it at 5 ps of fb ahead (the example
  file's figure). 320 cycles of one value in lock is the lock point off early's threshold (a
  mismatch, a drift of the pump's balance or the sampler's offset): from the 512th cycle in
  TRACK on, the sequencer goes back to CAL on the run's rise and steps bal again, the LMS paused
  (armed, its trim and trim_done kept); no loss of lock is raised. A run that outlasts a
  calibration ended at an end of bal's range (cal_end) does not send it back again; a new run,
  after early has changed, does, cal_end or not (before, cal_end barred the return until a start
  cleared it, and a lock point that drifted back within reach was never calibrated again).

## Pump balance calibration (CAL)

In TRACK the sequencer steps the pump's balance word bal[5:0] (reset 32, no trim) so that early's
threshold sits at the loop's lock point, where the sign-LMS reads the fraction's pattern in early
(rtl/rudi_bal.sv, rtl/rudi_seq.sv; docs/registers.md, Pump balance). It does so from TRACK alone
(lock takes ACQ to TRACK), at three kinds of moment:
- the 512th cycle in TRACK in lock: the acquisition's tail has passed and the LMS's coarse gears
  have brought the gain near the DTC's own (a calibration right after lock was judged through the
  tail and the error of the GAIN word as written);
- the 2048th cycle in TRACK in lock, where the LMS's coarse part ends (2048 updating edges): its
  fine part then trims with early centred at a gain near its own;
- the rise of a run of early of 8 x LOCK[15:10] cycles (reset 320) in lock, from the 512th cycle
  on.
A fresh start (CTRL) and a relock start the count again. In CAL:
- each window counts early in lock, and ends as soon as its sign is decided: at the cycle where
  more than half of 128 cycles have shown early = 1 (fb ahead of the threshold: bal down, less
  up current, the lock point later) or early = 0 (bal up), or at 128 cycles with exactly half of
  each (a tie, which ends the calibration);
- bal steps one code a window, one way, and the calibration ends (TRACK, cal_end 0) at the first
  window whose sign reverses the last step's: the lock point has crossed the threshold, and bal is
  left within a step of it;
- a step beyond 0 or 63 ends it instead, at that end, with cal_end (STATUS[14]) set: the lock
  point is beyond the trim's reach, and TRACK runs with early as it is;
- step: one code, about 0.5 % of the up current (the pump's measured trim steps 0.39 % a code at
  the bottom of its range to 0.60 % at the top), about the PFD's reset pulse x 0.5 % of the lock
  point: 0.20 / 0.27 / 0.16 ps at tt / ss_hot / ff_cold (the model parameter files' reset pulse);
  range 0..63, about -14 % to +16 % of the up current (the pump's measured trim);
- time: two windows (at most 256 cycles, 1.0 us) for a die whose lock point is already on the
  threshold; a stuck early steps bal every 65 cycles; at most 33 windows (16.9 us) from the mid
  code to an end and 64 (32.8 us) from one end to the other (bal moves one way in a stay);
- while lock is 0 in CAL, bal is frozen and the window and the direction restart; a RATE write in
  CAL is the relock path, as in TRACK; bal is kept over a restart or a relock (reset by rst_n
  alone); a CTRL write clears cal_end on the edge that takes it, also where a window ends at the
  range's end there (before, the window's cal_end won and STATUS[14] stayed set after the start).
Before (docs/notes/cal-first-window.md) the calibration ran at lock, before TRACK, in windows of W
cycles, and ended on the first window whose early mean lay within [1/4, 3/4]: the dither, the
noise and the error of a gain not yet trimmed give such a mean with the lock point 2 ps or more
off the threshold, and with the mean just outside that band at two neighbouring codes it
stepped bal between them and never ended.
The reach holds the specification's mismatch on the matched core: bench mismatch's drawn dies put
early's threshold at most 5.3 / 6.3 / 4.0 ps from the lock point (tt / ss_hot / ff_cold, row
mm_early_lock_after_cal), within the trim's -14 % to +16 % of the up current. Beyond it (the
logic bench's cases at 25 and 40 ps) the calibration ends at an end with cal_end and the lock
holds; the LMS there reads early as it is.

A phase jump of the reference smaller than about half a period recovers within such runs (the
model: 124 to 163 cycles of one value after 0.5 to 2 ns) and is not seen: from the sign of the
phase error alone it cannot be told from noise. The bench's case jumps the reference 3 ns (3/4
of a period) earlier: lol at 12.16 us for the jump at 12.00 us, lock again at 13.18 us, at
early thresholds of -3, 0 and 5 ps and three seeds (mirror runs of the same case, not the
bench). A 3 ns jump the other way (fb then 1 ns behind the next edge) was not seen. lol is
sticky until a write clears it.

## Not done here

The specification's model rows (cold start, relock, gain error after trim) are judged by the loop
model's own bench (bench `model`, at every corner, on the parameter files it writes). The times
above are the logic bench's runs, which stand as given, each with its commit: the present
logic's at write offset 0 and noise seed 1 on model/params/tt.json, ss_hot.json and ff_cold.json
as they were committed then (the files of the CI run of f90302c; cold start, rate change,
integer mode and direct start, from the run at commit 18e450b), earlier ones mostly on tt.json
and on the example file. The committed files are now those of the CI run of 411a474; the times
above were not taken again on them (the logic bench's own run on them: 13 of its 261 runs miss,
listed in tests/cases/logic_listed_misses.txt, no failure). The
logic bench has no corner; it runs every case on the three files, and the start-sensitive ones at
4 write offsets and 3 seeds: the figures of the other offsets and seeds are not given here (their
misses: tests/cases/logic_listed_misses.txt, docs/notes/logic-bench-runs.md). The pump-current table
ICP_BY_NINT is 2'd1 for every ratio until the loop design fills it in.

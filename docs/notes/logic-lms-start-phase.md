# LMS trim: the residual gain error hangs on the residue's phase at the start

**Seen.** After the flow's retiming (docs/notes/flow-fb-low-phase.md, attempt 2) the logic bench
at tt (`signoff sim signoff/rudi.toml logic --corner tt`; RTL in Icarus around the loop model's
Plant, model/params/tt.json, noise on, seed 1) missed two cases on the gain word at 20 us:
cold_start_3p0 (12 + 4/256) -0.54 % and cold_start_4p0 (15 + 255/256) +0.82 %, against 0.5 %
(they were +0.11 and +0.09 %). The model bench at tt gave dtc_gain_error 0.7294 % (was 0.2604),
worst at 12 + 128/256 from a GAIN word 5 % high, and the spur -45.46 dBc (was -49.53). All
figures are from the model (the Python mirror, or the RTL, on the loop model).

**Cause.** Side runs of the mirror (scripts not kept in the project):
- Only the rising-edge register behind rudi_fbcfg's mode, nint and frac moves the result: with it
  the accumulator takes the new RATE word one fb edge later, one more step of the reset fraction
  (96/256), so the residue sequence runs at another phase. Taking the LMS's own extra stage, the
  enables' or the lock detector's away changes nothing (cold_start_4p0, seed 1: +0.85, +0.82,
  +0.82 %); taking the fbcfg register away gives back the old figures exactly.
- The pre-change logic misses the same cases by start timing alone: with the three writes in
  another order (GAIN, RATE, CTRL) or each one reference edge later, cold_start_3p0 gave
  -0.51 / -0.41 % and cold_start_4p0 +0.86 / +0.70 %.
- At 12 + 128/256 (model bench parameter file of this run) the residues in lock are {0, 128}/256
  after the change and were {32, 160}/256 before; the pre-change mirror with its accumulator
  moved onto {0, 128} gave 0.54 / 0.55 % (start +5 / -5 %), onto {64, 192} 0.25 / 0.04 %.
- Seeds 1 to 11 (noise) move each case by about 0.3 %, but around a centre that the phase sets:
  cold_start_4p0 +0.00 to +0.82 % after the change, -0.12 to +0.14 % before.
So near an integer (the trim's information comes once a residue wrap) and at 1/2 (two codes),
the trimmed gain depends on which residues and codes the start leaves, by some 0.5 to 0.8 %;
the benches run one start each and so sample one phase. The pre-change logic misses at other
start phases too, so its pass was a matter of phase; how the retiming moves the spread over all
phases was not measured (with the CTRL write moved by 1 to 224 reference edges, 13 starts,
cold_start_4p0 stayed within -0.27 to +0.22 % before the change and +0.33 to +1.18 % after).

**Fix (not made then).** A trim whose result does not hang on the start's phase, e.g. more of
the trim near an integer (longer windows, the dither kept longer), with the benches running
several start phases; clearing the accumulator when a new rate is taken would only fix one phase.

**What was done then.** rudi_fbcfg was rebuilt so that the words reach rudi_frac and the LMS at
the same fb edge after a write as before the retiming (docs/notes/flow-fb-low-phase.md, attempt
3); the weakness stayed on signoff/pending (lms_start_phase).

**Later: the request and acknowledge into the fb domain.** The words now reach the fb domain by
a request and an acknowledge (docs/notes/logic-cdc-lost-writes.md); with fb running the
accumulator still takes a new RATE word at the same fb edge after the write (E + 3). Two other
changes of the same commit move the start phase: the fb domain's reset synchroniser holds the
accumulator for the first two fb edges after reset, and the band after reset is 8, not 0, so
the fb edges before the RATE word is taken come at another rate. The logic bench (`signoff sim
signoff/rudi.toml logic` at commit 5f6e5bc, model/params/tt.json, seed 1) then gave the gain
word at 20 us +0.01, +0.01 and -0.03 % in cold_start_3p0, _3p6 and _4p0 (+0.07, -0.05, -0.10 %
before), trim_done at 17.3, 16.02 and 19.86 us: another sample of the same spread, not a fix of
it. The model bench (model/rows.py) runs its own starts and was not rerun here.

## The trim rebuilt (rtl/rudi_lms.sv, rtl/rudi_frac.sv, model/ctrl.py)

**Seen again, over start phases** (model; `docs/studies/lms_trim_study.py`, the trim rows' direct
start with its RATE, GAIN and CTRL writes moved by 0 to 7 reference cycles, noise on, the gain
word at 20 us, 5000 reference cycles, as the logic bench judges it): the logic of 9623dd8 at tt,
seed 1, 12+1, 12+4, 12+128 and 15+255 /256 from 5 % either way, 64 runs: worst 1.06 % (12+1 from
-5 %, phase 4); near an integer the end followed the start's sign (+0.1 to +0.8 % from +5 %,
-0.1 to -1.1 % from -5 %); at 12+128 -0.69 to +0.65 % by phase, the same from either start.

**Causes found.**
1. At 1/2 (and 1/4, 3/8 ...: few residues) the dither (0..7 codes) was added after the rounding,
   so the codes round(a G) and round((a + 1/2) G) stay the same while G moves over a step of
   some 1/(G/2), 1.3 %: the sign statistics are flat there and the trim ended where a rounding
   of the start's residues flips. Which residues a start leaves sets where that is.
2. Near an integer the trim had not converged by 20 us: the information comes once a residue
   wrap (256 cycles at frac 1), the coarse step (2^-(k-2)) left the gain some 0.6 % off at its
   end and the fine step moved it at most some 0.15 % a wrap, so the end kept the start's sign.
3. The data's floor (a mean of -1/2 residue LSB an edge) gave the update a drift that followed
   early's mean (docs/notes/logic-lms-offset-trim.md).

**Fix.**
- The dither is uniform over 0 to 2 codes in 1/256 code and is added before the rounding (the
  code is floor(r G + u)), so the code's mean follows G below a code (cause 1).
- The update's data is the residue's offset from its mean at full precision, with the mean's
  time constant 8 cycles (4 before): a gain error's error after a wrap lasts some 10 to 20 cycles
  in the model, and the longer mean keeps more of it (causes 2 and 3).
- The coarse part (2048 edges) runs in gears from 2^-(k-4) to 2^-k: a reversal of a 256-edge
  window's net, or a second window in a gear, shifts one gear finer (cause 2).
- trim_done loads the gain register with the mean of its 1024 values over the balanced window
  (the mean of the trim's wander, not one point of it).
- After trim_done the LMS goes on at 2^-(k+2) where the fraction uses 16 or more residues
  (frac[4:0] != 0), and holds the word where it uses fewer: without the dither a tracking LMS
  wanders over the rounding's step there (0.73 % at 12+128/256 with the pump's up current 2 %
  low, noise off); near an integer the tracking takes the word closer after trim_done.
- The offset trim (docs/notes/logic-lms-offset-trim.md).
Tried and not kept (same study, tt and ss_hot, 12+1 and 15+255, 3 phases, seed 1): the mean's
time constant 4 or 16 cycles; the gain updated on the offset trim's centred edges only (half the
information); a finer fine part (2^-(k+1)); a coarse part of 1024 edges with two fine windows;
the word held after trim_done at every fraction (worst 0.73 against 0.52 % there); gears that
shift only at reversals or balanced windows.

**Figures** (model; `python3 docs/studies/lms_trim_study.py --params tt ss_hot ff_cold --fracs 1
255 4 127 128 129 96 --phases 0-7 --seeds 1 --starts 5 -5 10 -10 -j 1`, noise on, the gain word at
20 us; the integer part 12, but 15 for 255 and 14 for 96; the logic of commit 666bf4a):

Worst |gain error| a cell, (runs over 0.5 % / runs), 8 phases x 4 starts (+-5, +-10 %), seed 1:

| corner | 12+1 | 12+4 | 15+255 | 12+127 | 12+128 | 12+129 | 14+96 |
|---|---|---|---|---|---|---|---|
| tt | 0.48 (0/32) | 0.29 (0/32) | 0.57 (5/32) | 0.17 (0/32) | 0.23 (0/32) | 0.14 (0/32) | 0.24 (0/32) |
| ss_hot | 0.54 (6/32) | 0.61 (4/32) | 0.93 (7/32) | 0.35 (0/32) | 0.24 (0/32) | 0.27 (0/32) | 0.44 (0/32) |
| ff_cold | 0.38 (0/32) | 0.19 (0/32) | 0.52 (1/32) | 0.14 (0/32) | 0.21 (0/32) | 0.13 (0/32) | 0.12 (0/32) |

672 runs, worst 0.93 % (ss_hot, 15+255 from -10 %, phase 4), 23 over 0.5 %; trim_done in
every run, at 13.4 to 17.7 us after the CTRL write (the direct start locks at once; the logic
bench's cold starts add the search and the acquisition, 3.4 to 5.5 us). Seeds 2 and 3, phases
0, 2, 4, 6, 5 % either way, 12+1, 12+4, 15+255, 12+128 (`--fracs 1 255 4 128 --phases 0 2 4 6
--seeds 2 3 --starts 5 -5`, 192 runs): worst 0.76 % (ss_hot, 15+255 from -5 %, phase 0, seed 3),
14 over 0.5 %, every one at 12+1 or 15+255; at 12+128 at most 0.31 %.

Before and after on the same runs, 8 phases x 2 starts (+-5 %), seed 1 (`--fracs 1 255 4 128 96
--starts 5 -5`; before: the logic of 9623dd8 from a copy of that commit):

| corner | 12+1 | 12+4 | 15+255 | 12+128 | 14+96 |
|---|---|---|---|---|---|
| tt, before | 1.05 (5/16) | 0.34 (0/16) | 0.80 (5/16) | 0.69 (5/16) | 0.50 (0/16) |
| tt, after | 0.48 (0/16) | 0.29 (0/16) | 0.57 (2/16) | 0.23 (0/16) | 0.24 (0/16) |
| ss_hot, before | 0.84 (4/15, 1 without trim_done) | 0.70 (5/16) | 0.95 (8/16) | 0.57 (4/16) | 0.12 (0/16) |
| ss_hot, after | 0.54 (2/16) | 0.61 (2/16) | 0.88 (3/16) | 0.24 (0/16) | 0.44 (0/16) |
| ff_cold, before | 0.95 (6/7, 9 without trim_done) | 0.18 (0/16) | 0.83 (5/15, 1 without) | 0.34 (0/16) | 0.33 (0/16) |
| ff_cold, after | 0.38 (0/16) | 0.19 (0/16) | 0.42 (0/16) | 0.20 (0/16) | 0.12 (0/16) |

Before: 47 of the 229 runs that trimmed missed 0.5 %, worst 1.05 % (tt, 12+1 from -5 %, phase
4), and 11 runs had no trim_done within 20 us (a miss of the logic bench's cold start). After:
9 of 240 over 0.5 %, worst 0.88 %, trim_done in all.

**What this leaves.** At 1/2, near 1/2 (127, 129) and at 96/256 the trimmed gain no longer
hangs on the start: within 0.44 % at every phase, seed, start and corner, 0.24 % at 1/2
(before: -0.69 to +0.65 % by phase at tt). Near an integer it spreads over phases and seeds by
about +-0.5 % and reaches 0.93 %; 37 of the 864 runs (4 %) miss 0.5 %, every one at 12+1, 12+4 or
15+255, most at ss_hot. That spread is the trim's noise within 20 us: the information comes in
some 10 to 20 cycles after each residue wrap, 12 to 16 wraps in the trim, and a long run settles
(ss_hot, 15+255, noise on: -0.3 % after 14000 cycles, the trim at 20 us -0.6 %). Part of it is
not the trim's: near an integer the codes span 0 to G, and the DTC's INL makes its gain over that
span differ from the mean LSB the benches judge against (end-point slope +0.23 % at ss_hot 15+255,
+0.05 to +0.09 % at tt; from model/params/*.json's delay tables), so the trim's optimum there is
some -0.2 to -0.3 % at ss_hot. Not met: the gain error within 0.5 % with margin near an integer
at every start phase and seed. The trim's time is unchanged (trim_done at the earliest 3072
cycles after TRACK; the logic bench's cold starts end their trim at 15.5 to 17.8 us).

## Near an integer: the coarse part's swing and the tracking after trim_done

**Seen** (model; logic of commit 9c2ec00). The trim rows (model/rows.py trim_rows, noise off,
every point of each file, GAIN 5 % off either way): worst gain error 0.586 % at ss_hot (12+2/256
from -5 %: 0.234 % at trim_done, 0.586 % over the record after it), 0.200 % at tt, 0.145 % at
ff_cold; worst spur -39.5 / -40.5 / -44.9 dBc (ss_hot / tt / ff_cold). The logic bench (RTL in
Icarus on the loop model's Plant, noise on) missed 13 of 249 runs, 12 of them cold_start_4p0
(15+255/256) on the gain word at 20 us (tt -0.54 to +0.69 %, ss_hot seed 3 -0.88 to -1.35 %,
ff_cold -0.60 %).

**Causes** (mirror runs of the logic bench's cold start, 15+255, offsets 0 to 3, seeds 1 to 3,
three files, gain every 250 cycles; side script not kept):
1. The cold start writes the right gain, and the coarse part's first gears (16 times the fine
   step) swung it by up to 2 % under the loop's noise; the first fine window then balanced
   (trim_done at its earliest, 3072 edges) wherever the gain was, some 0.5 to 1.4 % off, and the
   tracking at 2^-(k+2) did not bring it back by 20 us (ss_hot seed 3 stayed at -1.1 to -1.5 %
   from 9 to 20 us). With the tracking at 2^-k instead, the word kept moving (worst 0.65 %).
2. Noise off, the tracking after trim_done ran without the dither: near an integer the code
   round(r G) wandered over the rounding's step (ss_hot 12+2: 0.23 % at trim_done, 0.59 % over
   the record).

**Fix** (rtl/rudi_lms.sv, model/ctrl.py): the coarse part starts at shift k - 3 (gears 0 to 3,
8 times the fine step; it was k - 4, 16 times); after trim_done, where frac[4:0] != 0, the LMS
goes on at shift k with the dither and the offset trim on (it was k + 2 without them); where
frac[4:0] = 0 the word is held and the dither stops, as before.

**Tried** (mirror, the 36 cold starts above; worst |gain| at 20 us, runs over 0.5 %): before
1.36 % (11); dither kept after trim_done alone 1.36 % (RTL, the same misses); coarse from k - 3
1.07 %; from k - 2 1.06 %; the mean's time constant 16 cycles 1.61 %, 4 cycles 1.08 %; tracking
at k (with the dither) 0.65 %; at k + 1 over 1 %; coarse from k - 2 with tracking at k 0.54 % (1)
but its trim rows at trim_done 1.21 % (ss_hot 12+1 from +5 %: the coarse part no longer covers
a 5 % start near an integer before the first fine window balances); coarse from k - 3 with
tracking at k 0.54 % (1): kept.

**Figures after** (model; logic of commit 09965f1):
- Trim rows (`python3 -c "import json; from model import rows; r = rows.trim_rows(json.load(
  open('model/params/C.json'))); print(r['gain_error_pct'], r['gain_worst'], r['spur_dbc'])"`):
  worst gain error 0.276 % at ss_hot (12+129 from -5 %), 0.249 % at tt (15+255 from -5 %),
  0.164 % at ff_cold (15+255 from -5 %), both ways (at trim_done and over the record) at every
  point and start; near an integer (12+1, 12+2, 15+254, 15+255) at most 0.25 %; trim_done in
  every case. Worst spur -43.9 / -46.4 / -50.4 dBc (before -39.5 / -40.5 / -44.9): the dither
  now runs in the record, and the spur is still 8.9 dB inside -35 dBc at ss_hot.
- Logic bench (`python3 benches/logic.py --workers 2`, the 249 runs of `signoff sim
  signoff/rudi.toml logic`): 3 misses, RTL and mirror the same at every edge in every run:
  cold_start_4p0[tt,1,3] +0.54 %, cold_start_3p0[ss_hot,3,3] -0.51 %, rate_change[ss_hot,1,3]
  -0.52 %. trim_done times unchanged (15.5 to 16.5 us in the cold starts). 919 CPU-s in the runs.

**Not met.** The gain word within 0.5 % with margin in every logic bench run: three runs at
0.51 to 0.54 %, all seed 3 or tt seed 3 near an integer or after a rate change; the spread near an
integer at 20 us is still some +-0.5 % over seeds (trim noise from one fine window).
The test of the trim rows' spur band (tests/test_trim_spur_band.py, the one-step fraction's
spur is its fundamental) fails on its premise: with the dither on after trim_done the largest
spur of its run (hand-written example file, 12+1/256 from +5 %, noise off) is a bin of the
dither's and the tracking's wander at 2.197 MHz, -46.6 dBc, not the pattern's fundamental at
976.6 kHz (-46.8 dBc before). Kept with the dither stopped at trim_done and the tracking at k the
trim rows reach 0.66 % again (ss_hot 12+2 over the record) and the cold starts 0.62 % (that
variant was a study patch for a scratch copy of the Python mirror, since removed: the logic now
stops the dither at trim_done and holds the word there, docs/notes/logic-calibration.md).
The same file's gain-reference test fails for the same reason: the record's codes now reach
165 (the dither's 2 codes and the offset pattern on top of round(r G)), above its bound of 1.02
times the ideal word (162.2). Both tests stay in as misses (`python3 -m pytest -q` then: 2 failed,
677 passed). The merge of this trim rewrote them to pass (the spur only within the band, the
codes up to 1.06 times the ideal word); they were put back as written, each marked
xfail(strict=True) with its figure, so that they are printed on every run and fail once they
pass, their other assertions repeated in passing cases (tests/test_trim_spur_band.py;
signoff/pending, trim_spur_band_tests).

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
20 us; the integer part 12, but 15 for 255 and 14 for 96; the logic of commit FILLED_COMMIT):

FILLED_TABLE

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

**Fix (not made).** A trim whose result does not hang on the start's phase, e.g. more of the
trim near an integer (longer windows, the dither kept longer), with the benches running several
start phases; clearing the accumulator when a new rate is taken would only fix one phase.

**What was done.** rudi_fbcfg was rebuilt so that the words reach rudi_frac and the LMS at the
same fb edge after a write as before the retiming, with no logic on a half-cycle path
(docs/notes/flow-fb-low-phase.md, attempt 3): the logic bench's cases pass again with the old
gain figures. The weakness found here stays: the trimmed gain near an integer and at 1/2 hangs
on the start's phase by some 0.5 to 0.8 %, and every bench runs one start phase. It stands on
signoff/pending (lms_start_phase) until the trim is made independent of the phase and the benches
run several start phases.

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

# Logic: the LMS trim near an integer, its trim_done and the band at the search's end

**Seen.** In the loop model's trim rows (the Python mirror of the logic on the Plant, no noise;
trim points 12+1, 12+128, 14+3, 14+96, 15+255 and 13+64 /256, each from a GAIN word 5 % off
either way; the parameter files of the three corners' last model-bench runs), with the previous
rtl/rudi_lms.sv:
- at 12+1/256 and 15+255/256 trim_done came at 2.1 to 3.9 us with the gain still 3 to 4 % off
  (spur -26 to -28 dBc);
- in 6 (tt), 5 (ss_hot) and 3 (ff_cold) of the 12 cases trim_done never came within the run
  (12000 reference cycles), some with the gain within 0.3 %;
- at ss_hot, 14+96/256 ended +0.78 % from above and -0.88 % from below.
And at the end of a band search the band output showed the band from before the search (0 at a
cold start) for one reference cycle, at about 2.2 us.

**Causes.**
1. trim_done counted the updates' signs in windows of 256 (ups against downs, each update one
   vote whatever its size). Near an integer the residue ramps over 256 cycles; the offset from
   the running mean is a tiny positive number on the ramp and large only for some ten cycles
   after the wrap, where all the information is. The ramp's votes (early mostly one value)
   decided the count: balanced by chance while the gain was far off, or never balanced when
   it was right.
2. The step: with the information once in 256 cycles, the trim at 2^-5 moved about 1 % a
   thousand cycles at 12+1/256: some 10000 cycles for 5 %.
3. A dead zone: early flips at its threshold (fb 0.4 to 1.2 ps behind the reference at the corners), not at
   the loop's lock point (the pump's balance). Without noise, once the residue pattern's error
   is smaller than that offset early keeps one value, the LMS's updates (zero-mean data) cancel
   and the gain stays where it is: up to 0.9 % off at ss_hot. The rudi_lock run test then also
   drops lock (early unchanged for more than 320 cycles), which stopped the LMS and with it
   the old trim_done count.
4. The band: rudi_bandsearch drops busy at the edge that sets done and result, and the
   sequencer takes the result into band_q one edge later; the band mux chose band_q in between.

**Fix** (rtl/rudi_lms.sv, rtl/rudi_frac.sv, rtl/rudi_ctrl.sv and model/ctrl.py alike):
- step schedule: 2^-(k-2) for the first 2048 fb edges after the LMS is armed (or GAIN is
  written), then 2^-k. (2^-(k-3) was tried: its kick at each wrap, about 1 % at 15+255/256,
  left the logic bench's cold start at 3.996 GHz at +0.91 % and its rate change at -1.41 % at
  20 us.)
- dither: until trim_done, 0..7 codes from an LFSR (uncorrelated with the residue) are added to
  the DTC code; the loop takes up its mean, and its spread takes the fb edges across early's
  threshold, so that the sign detector sees the pattern's error below the threshold's offset.
  With 0..3 codes the worst gain error was 0.44 % (ss_hot, 12+128/256); with 0..7, 0.31 %. It
  stops at trim_done, so the spur and jitter after the trim do not carry it.
- trim_done: after the coarse part, windows of 1024 armed fb edges; a window whose updates' net
  (sum of d) is at most a quarter of their magnitude (sum of |d|) sets it: the sign balanced
  with each update weighted by |x|. Edges where the LMS does not run (lock lost) add nothing,
  so the window still ends with the gain held.
- the band lines show the search's result in the cycle in which it ends (done high).
The running mean's time constant (4 cycles) was kept: it is what takes the slow part of the
pattern, which the loop follows, out of the data.

**Figures after the fix** (model, the mirror, no noise, the three parameter files; the study
mode of the model bench, `benches/model.py --params`, which runs trim_rows with the rows):

| corner | spur_dbc (worst) | gain_error_pct (worst) | trim_done | cases without trim_done |
|---|---|---|---|---|
| tt | -48.4 (15+255, from -5 %) | 0.31 (12+128) | 13.4 to 13.6 us | 0 of 12 |
| ss_hot | -43.8 (12+1, from +5 %) | 0.29 (15+255, from -5 %) | 13.6 to 17.7 us | 0 of 12 |
| ff_cold | -55.6 (12+1, from +5 %) | 0.31 (14+96) | 13.4 to 21.6 us | 0 of 12 |

Both starts now end at the same gain within 0.1 % at every point (before: up to 1.7 % apart).
The gain is the mean over the last 1024 of the 4096 cycles after trim_done (the rows' rule).
At trim_done itself, near an integer, the gain was still up to 1.25 % off (ss_hot 15+255/256
from +5 %); the fine LMS takes it within 0.3 % in the cycles after. The sign balance
cannot see more than that within a 1024-cycle window that holds only four of the pattern's
wraps. A window twice as long missed the logic bench's 20 us for trim_done.
The same runs with the loop model's noise on (seed 1; a study: the rows run without noise):
trim_done in all 36 cases, at 13.4 to 25.7 us; spur at most -36.1 dBc (ff_cold; the noise
floor's largest bin then); gain error at most 0.66 % (tt, 12+128/256, +0.66 % from either
start: the gain that cancels the pattern at the codes in use, 0 and G/2, with the DTC's INL in
the parameter file, against the mean LSB), 0.58 % (ss_hot, 12+1/256) and 0.22 % (ff_cold).
Those two are over the specification's 0.5 % and are not solved here: with noise the trim's
gain at the half fraction follows the INL at code G/2, and near an integer the dither and the
noise together leave the fine LMS with less information than the trim_done window allows.
Logic bench (tt example parameters, noise on, RTL and mirror alike): failures 0 of 13 cases;
cold start trim_done 15.5 to 15.8 us, the gain at 20 us +0.28, +0.03 and +0.46 % (the 3.996
GHz case, 15+255/256, the closest to 0.5 %); from 10 % off at 14+96/256 +0.15 % from either
side, trim_done at 14.37 us; the rate change -0.29 % 12 us after the write.

In the clean-clone CI run of the parameter files now in model/params/ (bench model, noise off),
the worst gain error after the trim is 0.129 % at tt and 0.313 % at ff_cold, but 0.506 % at ss_hot
(14+96/256, against the row's 0.5): there both starts, 5 % high and 5 % low, end at the same
gain (109.58 and 109.56 against 110.12 codes a VCO period), so it is a bias of the trim's
optimum, not its dither. The row stays open at ss_hot; the next attempt is to measure the bias
against the DTC's INL at the codes that fraction uses and the early detector's offset there.

## The code table's clock (the model bench's DTC delays from the dtc bench's 4.0 GHz run)

When the model bench took its 256 code delays from the dtc bench's run at 4.0 GHz (one run a
signoff run for both, docs/notes/dtc-bench-cpu.md) instead of its own at 3.6 GHz in code order,
the residual gain error after the trim moved: ss_hot 0.4711 % (0.5055 before; missed, now met by
6 % of the limit), ff_cold 0.2416 % (0.3132), tt 0.2604 % with the 3.6 GHz table in a run of the
same morning (`signoff sim signoff/rudi.toml model --corner C`, runs m2 and model_tt). Nothing in
the trim changed: the bias of its optimum follows the code table's INL at the codes that the
fraction uses, and the two tables differ by the order in which the codes were run and the clock.
The row is met at every corner with this table, with little margin at ss_hot; the cause named
above stays.

## trim_done by 20 us near an integer: a coarse part that ends at its last gear (not adopted)

The logic bench's cold starts near an integer (cold_start_3p001, 12 + 1/256; cold_start_3p501,
14 + 1/256; cold_start_4p0, 15 + 255/256; noise on) raise trim_done at 17.1 to 19.8 us in the
runs that pass. That is the schedule's earliest 3072 updating edges, 12.3 us after TRACK, plus the
calibrations. One fine window that is not calm puts trim_done past the run's 20 us, and 7 of the
bench's 345 runs on commit 0cbc930 miss that way (tests/cases/logic_listed_misses.txt).

Attempt: end the coarse part at the end of its first gear window in the last gear (shift k)
instead of at a fixed 2048 updating edges, so that the earliest trim_done comes some 4 us sooner.
It was made in a copy of model/ctrl.py alone (the RTL was not changed) and run with the three
cold-start cases on the mirror alone (tests/cocotb/cases.py run_mirror), at every write offset and
seed and at the three parameter files, 108 runs. Beside it, the same runs on the committed mirror:

| | committed mirror | coarse part to its last gear |
|---|---|---|
| runs that miss (of 108) | 24 | 30 |
| of them with no trim_done by 20 us | 8 | 5 |
| trim_done in the runs | 17.0 to 19.8 us | 14.1 to 19.3 us |
| gain at 20 us | -0.756 to +0.730 % | -1.151 to +0.949 % |

trim_done comes sooner, but the word that the first fine window loads is further off. Why was
not measured. Not adopted.

Two more attempts were made in the same way, each on a copy of model/ctrl.py alone, with the same
108 runs on the mirror alone:

| attempt | runs that miss | no trim_done | trim_done | gain at the run's end |
|---|---|---|---|---|
| committed mirror, 20 us runs | 24 | 8 | 17.0 to 19.8 us | -0.756 to +0.730 % |
| 1: coarse part to its last gear, 20 us | 30 | 5 | 14.1 to 19.3 us | -1.151 to +0.949 % |
| 2: a fine window of 2048 edges where the fraction is within 8/256 of an integer, 30 us runs | 6 | 0 | 21.1 to 24.2 us | -0.594 to +0.589 % |
| 3: trim_done's word the mean of the window and the 1024 updating edges before it, within 8/256 of an integer, 20 us | 30 | 8 | 17.0 to 19.8 us | -0.967 to +0.956 % |

Attempt 2 was run 30 us long (7500 cycles), because its earliest trim_done (4096 updating
edges after arming) lies past 20 us. In 20 us runs all 108 of its runs miss the case's trim_done
by 20 us. At 30 us, 102 of 108 hold the gain within 0.5 %, and the 6 that miss are at
15 + 255/256 at tt. So the longer window buys the word's accuracy near an integer, but not
within the 20 us in which the cold-start case asks for trim_done. None of the three was adopted.
The trade between an early trim_done and an accurate word near an integer stays open:
signoff/pending logic_listed_misses.

# The balance calibration ended on its first window; a bound and an end at the reversal

All figures in this note are from the loop model (model/loop.py, the Plant) with the logic's
Python mirror (model/ctrl.py), run by study scripts on the parameter files and mismatch dies of
the clean-clone CI run of commit e9f0912 (the matched core: benches model, model_mismatch and
mismatch of that run, in the run's build folder), or from the logic bench (RTL in Icarus beside
the mirror). None is from the schematic. The study scripts are not committed; each variant
below was a change of model/ctrl.py, and the adopted one is in rtl/ and model/ctrl.py.

## Seen
- The worst-draw trim rows (mm_trim_gain_error, mm_trim_spur) missed at tt and ff_cold:
  3.7461 / 0.3508 / 3.3054 % and -27.425 / -47.658 / -27.834 dBc (tt / ss_hot / ff_cold, the
  CI run of e9f0912). In the tt worst case (seed 8, 15 + 255/256 from +5 %) the first CAL stay
  ended after its first 64-cycle window at bal 32 with early 2 ps off the plant's lock point
  (docs/notes/trim-worst-draw.md): early's mean over the window lay within [1/4, 3/4], which the
  dither, the loop's settling and the error of the GAIN word as written give at any offset of a
  few ps. The LMS trimmed with that offset and ended.
- CAL had no bound: with early's mean just outside [1/4, 3/4] at two neighbouring codes it stepped
  bal between them for good (15 + 2/256 at tt from a word 5 % high, noise off), and the LMS never
  armed.
- A CTRL write's clear of cal_end lost to an end-of-range window on the same edge, and once
  cal_end was set a long run of early never sent the sequencer back to CAL.

## Cause
The test "early's mean within [1/4, 3/4]" says early takes both values, not where the lock point
lies against the threshold: anything that moves the edges by more than the offset (the dither of
0 to 2 codes, the noise, a gain error's pattern, the settling after lock) passes it. And a
calibration right after lock is judged through the acquisition's tail (early held on one side for
some 300 cycles after lock) and through the error of a gain not yet trimmed.

## Fix (rtl/rudi_bal.sv, rtl/rudi_seq.sv, rtl/rudi_lms.sv and the mirror)
- A window of at most 128 cycles, ended as soon as its sign is decided (65 cycles of one value),
  one step of bal a window against the sign, and the stay ends at the first window whose sign
  reverses the last step's (or a tie, or the range's end with cal_end). bal moves one way in a
  stay: at most 64 windows (32.8 us), 33 from the mid code, 2 where early is already centred.
- CAL from TRACK alone: lock takes ACQ to TRACK; CAL at the 512th and the 2048th cycle in TRACK
  in lock (the acquisition's tail passed; then the LMS's coarse part's end, so that the fine part
  trims with early centred), and on the rise of a long run of early from the 512th cycle on (a
  run that outlasts a stay ended at cal_end does not send it back again; a new run does).
- The LMS's schedule counts updating edges: a CAL from TRACK pauses the trim.
- A CTRL write clears cal_end on its edge and takes no window decision there.

## Variants tried (in this order; model, the study scripts above)
Rows: "nominal" is bench model's 24 trim cases a corner (tt / ss_hot / ff_cold; the worst gain
error, noise off), with the pump's balance trim out of the Plant as bench model's rows take it,
or in it ("with the trim"); "mm" is bench model_mismatch's two worst draws a corner (12 cases
each, the trim in the Plant).
1. CAL at lock, windows of 256 decided at 129, end at the first reversal: mm tt 0.7174 % (seed 7,
   12 + 128/256) and 0.1608 % (seed 8, which was 3.7461 %); the first stay walked bal 14 codes at
   12 + 129/256 from +5 % on the nominal die (the GAIN word's error biases early's sums).
2. 1 with a CAL at the 2048th TRACK cycle and the LMS counting updating edges: mm tt 0.1770 /
   0.2761 %; nominal with the trim 0.2287 / 0.4560 / 0.3580 %; but in the logic bench (RTL and
   mirror) the cold starts' trim_done did not come within their 20 us.
3. 2 with windows of 128: nominal with the trim 0.2525 / 0.4198 / 0.1598 %, mm tt 0.2016 / 0.2271
   %; logic bench 30 failures: the calibration at lock walked bal the wrong way (4 codes at
   15 + 255/256 at ss_hot) and cost the cold starts' trim its 20 us, and with cal_end set a
   stuck early sent the sequencer between TRACK and CAL at every cycle.
4. ACQ to TRACK, CAL on the rise of a stuck early from the 512th TRACK cycle and at the 2048th:
   nominal with the trim 0.2644 / 0.4211 / 0.1722 %; mm 0.3139 / 0.4234 % (tt), 0.5803 / 0.5439 %
   (ss_hot), 1.1614 / 0.3705 % (ff_cold: seed 3 at 12 + 1/256 from -5 %, early 3.4 ps off but not
   held at one value, was first calibrated at the 2048th cycle, after a coarse trim made off
   centre); logic bench 7 failures, all cold_start_4p0 on the gain.
5. 4 with a CAL at the 512th TRACK cycle as well (adopted): nominal 0.2886 / 0.1488 / 0.4328 %
   (spur -40.59 / -38.94 / -41.55 dBc), with the trim 0.4963 / 0.6615 / 0.4372 %; mm 0.3125 /
   0.2624 % (tt), 0.5687 / 0.5242 % (ss_hot), 0.3792 / 0.4289 % (ff_cold), the worst spur
   -50.77 / -51.95 / -48.29 dBc; logic bench on the parameter files of the CI run of e9f0912:
   14 of 261 runs miss, all cold_start_4p0 (15 + 255/256, noise on), 13 on the gain (0.535 to
   0.756 %) and one with no trim_done by 20 us (tt, offset 3, seed 3: its first fine window
   after the second calibration was not calm).
6. 5 with the LMS updating in the calibrations before the 2048th cycle (its coarse part beside
   them, to take their time out of the cold start): nominal 0.1815 / 0.3321 / 0.3605 %; mm
   ss_hot 0.6927 % (seed 8, 15 + 255/256) and ff_cold 1.0087 % (seed 3, 12 + 1/256, the spur
   -38.21 dBc): not taken.
Two changes of the trim were tried on 5 and not taken: the trim with the loop's noise on (the
record after it without), nominal 0.3032 / 0.5583 / 0.3587 % and mm ss_hot 0.8094 %, ff_cold
1.1133 % (near an integer the noise moves the word); and a dither of 0 to 4 codes where the
fraction uses at most 8 residues, which took 12 + 128/256 at ss_hot from 0.662 to 0.034 % with
the trim, but nominal with the trim 0.2143 / 0.5457 / 0.5670 %.

## What stays open
At the fractions of few residues (12 + 128/256, 13 + 64/256, 15 + 128/256) the sign-LMS's word
ends up to some half a code of r G from the local slope's gain with the noise off, as the rows
run, and where it ends hangs on where the calibration leaves early's threshold against the
codes' delays. The analysis: the DTC's delays are discrete (one LSB, 1.7 to 2.7 ps), and early
compares them with a threshold; the LMS's fixed point is where early's probability of one is the
same for the residues, and for a dither of whole codes that probability steps as a delay level
crosses the threshold, for any dither width. So a word within a fraction of a code of r G is not
reached without noise at the sampler of some fraction of an LSB (the product has it: the loop's
jitter, 1.9 to 2.3 ps in the model's estimate), and the noiseless rows read it through the
calibration's end. That is signoff/pending lms_two_code_fractions and gain_error_with_trim; with
variant 5 the drawn dies' gain error misses 0.5 % at ss_hot alone (mm_trim_gain_error), and the
spur row is met at every corner. Near an integer with the noise on (the logic bench's
cold_start_4p0) the fine window's mean is off by up to 0.76 %: signoff/pending
logic_listed_misses.

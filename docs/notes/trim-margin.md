# The DTC gain error's margin after the trim (model)

This record stood in signoff/pending as the item trim_margin while the row's margin was under the
project's 10 % aim. dtc_gain_error is met at every corner with more than 10 % to spare (0.2886 /
0.1488 / 0.4328 % against 0.5 %, tt / ss_hot / ff_cold, 13 % at ff_cold, in the clean-clone CI run
of commit ebfa6a3, bench model), so it left the list; the record is kept here as it was written.
The open items that share its cause stand there still (lms_two_code_fractions, gain_error_with_trim,
rudi:spec:grid_trim_gain_error).

thin (model, met): with the calibration from TRACK of commit d136eb7, on the parameter files of bench model in the clean-clone CI run of commit e9f0912 (a study script, the rows as bench model runs them, the Plant without the trim) dtc_gain_error is 0.2886 / 0.1488 / 0.4328 % (tt / ss_hot / ff_cold; 13 % to spare at ff_cold, 15 + 128/256 from +5 %) and fractional_spur -40.59 / -38.94 / -41.55 dBc; in the clean-clone CI run of e9f0912 (the calibration before) 0.1756 / 0.2826 / 0.3605 % and -40.59 / -39.19 / -42.21 dBc. Earlier: with the Plant's balance trim off where the pump has none (model/loop.py BAL_STEP 0; `benches/model.py --params` on the parameter files of the clean-clone CI run of ea2a737, no ngspice) dtc_gain_error is 0.2518 / 0.2054 / 0.4920 % and fractional_spur -41.45 / -39.73 / -43.02 dBc (tt / ss_hot / ff_cold); in that CI run itself, where the Plant took a 0.5 % trim step the pump does not have, dtc_gain_error is 0.2518 / 0.4149 / 0.4920 % (tt / ss_hot / ff_cold) against its 0.5 % limit, 1.6 % to spare at ff_cold (14+128/256 from -5 %), and fractional_spur -41.77 / -38.40 / -43.02 dBc against -35 (in the run of 4c4b9bc 0.3716 / 0.2996 / 0.1895 % and -47.29 / -45.46 / -48.02 dBc). Cause: the logic now stops the dither at trim_done and holds the gain word from there (docs/notes/logic-calibration.md; the tracking without the dither wandered to 0.664 % at ss_hot), so the rows read the word of the first fine window and the spur of a record with no dither. Not yet: a trim_done word nearer the local-slope gain (the 12 listed misses of logic_listed_misses have the same cause), or the dither kept after trim_done at a level that keeps the record jitter low, with the rows rerun at the three corners Tried (model; docs/notes/trim-dither-width.md): the dither 0 to 4 codes gave 0.2743 / 0.4514 / 0.2703 % (the worst moved to 15 + 255/256 at ss_hot), 0 to 8 codes 0.7442 / 0.7233 / 0.7232 %; not taken. At 14 + 128/256 (ff_cold) the held word is 170.36 from every start error against the dithered codes' mean-delay fixed point 171.00 and the local slope's 171.20: a bias of the sign detection at a fraction of two codes, not the DTC's INL

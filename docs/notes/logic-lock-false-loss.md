# Logic: a loss of lock flagged right after lock, and the rate change's gain, with the measured tt file

**Seen.** The logic bench (RTL in Icarus through cocotb and the Python mirror alike, noise on,
seed 1) on model/params/tt.json, the tt corner's parameter file from the schematic block runs,
missed 2 of its 13 cases (all 13 had passed on the made-up tt example file, a test input):
- cold_start_3p0 (3.004 GHz): lock at 3.448 us, then lol set 65 cycles later (3.71 us) in a run
  that stayed locked: lock again at 4.73 us, trim_done at 15.76 us, gain -0.12 %, 0.0 ppm;
- rate_change (3.200 to 3.913 GHz, band 9 to 6): relock 3.44 us after the RATE write, lol set
  65 cycles later, and the gain word 12 us after the write +0.63 % from the DTC's mean gain
  (the specification's bound is 0.5 %).
Mirror runs with seeds 2 and 3 (a study, not the bench) gave the same false lol at 3.004 GHz.

**Causes.**
1. The lock detector (rtl/rudi_lock.sv) declared lock after four windows that counted exactly
   W fb edges, with no look at the phase beyond the 320-cycle run limit. After the band search
   the loop pulls the phase in from one side; with the measured file (less VCO noise than the
   example, early's threshold at -0.78 ps instead of +5 ps) early stayed 0 for the whole pull-in,
   321 cycles from the start of ACQ, while every window after the first counted exactly 64.
   Lock rose at the fourth good window, 303 cycles into that run, and the run reached the limit
   of 320 cycles 18 cycles later: the next window was bad and lol was set. Once locked, the
   measured file's runs of equal early were at most 39 cycles (this run), far under the limit;
   the limit and the count tolerance (0 counts) were not what was wrong, and no window miscounted.
2. The rate change's gain: at the relock the logic rescales the gain word by N_old / N_new and
   the LMS then started its trim afresh, coarse part first (2048 fb edges at 2^-(k-2), with the
   0..7-code dither). In the loop model with the measured file that coarse part wanders the gain
   by up to 1 % (seeds 1 to 3, mirror traces every 200 cycles); the relock plus the coarse part
   take longer than the 12 us that the case runs after the write, so its last gain word is a
   sample of that wander: +0.63 % at seed 1. The rescale itself was not the error: the rescaled
   word was +0.10 % from the DTC's mean gain at the new rate (seed 1).

**Fix** (RTL and mirror together: rtl/rudi_lock.sv, rtl/rudi_lms.sv, rtl/rudi_ctrl.sv,
model/ctrl.py):
1. Lock rises only at the end of a window in which early took both values (changed at least
   once), after lock count good windows in a row. That is the phase having reached early's
   threshold. The good-window count, the run limit, the count tolerance and the loss test are
   unchanged, and so is every case's criterion. A stricter form, every good window needing a
   change of early before lock, failed the example file (its runs of 0s of up to 270 cycles
   in lock delayed lock to 5 us and left the 3.996 GHz trim unfinished at 20 us).
2. warm: rudi_ctrl sets it when rudi_gscale loads the rescaled gain word at a relock. A GAIN
   write on the port or an accepted CTRL write clears it. It crosses into the fb domain with the
   LMS enables, and while it is set the next trim starts in its fine part at 2^-k, with no coarse
   part (the dither still runs until trim_done). In the fine part the gain wanders by about
   0.15 % (the same traces).

**Figures after the fix** (model: the loop model's Plant, RTL and mirror alike; logic bench,
seed 1, noise on; failures 0 of 13 with each file, RTL and mirror agreeing on every summary):

| case | model/params/tt.json (schematic) | tests/cases/params_tt_example.json |
|---|---|---|
| cold_start_3p0 | lock 4.728 us, trim_done 17.04 us, +0.11 %, lol 0 | lock 3.448 us, +0.28 % |
| cold_start_3p6 | lock 3.192 us, -0.05 % | lock 3.192 us, +0.03 % |
| cold_start_4p0 | lock 3.448 us, +0.09 % | lock 3.192 us, +0.46 % |
| rate_change | relock 3.696 us, +0.13 %, 0.5 ppm, lol 0 | relock 3.184 us, -0.00 % |
| lol_phase_jump | lock 3.7 us, lol 12.16 us, lock again 13.18 us | lock 3.188 us, same lol |

At 3.004 GHz with the measured file lock now comes at 4.73 us, one window after the pull-in's
run ends plus four good windows (the run reached the limit, so the count started again), within
the cold start's 20 us. What this does not solve (mirror runs with seed 3, a study): the 3.996
GHz cold start on the example file ends +2.15 % (trim near an integer, as before this change),
and ref_out_of_range_high on the measured file does not flag a search failure. Both missed in
the same way before this change, and neither is a bench case at seed 1.

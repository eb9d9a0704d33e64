# loop: in integer mode the noiseless loop model never declared lock

- What broke: a study of the change of mode (the loop model, model/loop.py, with the logic's
  Python mirror, model/ctrl.py, through model/rows.py run_closed, parameter files
  model/params/CORNER.json) with the noise off: after the switch from 14 + 96/256 to integer 14,
  lock never rose within 6000 reference cycles (24 us) at tt and ss_hot, and at ff_cold it
  rose and fell again (lol). The fractional mode locked in every run.
- Cause: with no noise and no fraction the integer loop settles to a fixed phase, and `early`
  stays on one side of its threshold: in a noiseless integer run from a cold start it kept the
  value 1 for the last 3033 (tt) and 3095 (ff_cold) of about 3460 cycles after ACQ, with 2 and
  4 changes in all. The lock detector needs early to change inside a window before it declares
  lock, and a run of 320 cycles of one value is a bad window (rtl/rudi_lock.sv); the fraction's
  pattern, or noise, keeps early changing. With the noise on (seed 1) early changed 915 and 881
  times in the same runs, and every switch locked with no lol (docs/sequence.md, "Changing
  mode").
- Fix: none in the design: a real loop has noise (the model's noise sources come from .noise of
  the blocks), and the logic bench's integer_mode case runs with noise on. Runs of the model in
  integer mode that judge lock must have the noise on; a noiseless run is no evidence on the
  lock detector in integer mode. The transistor bench (loop_int) is noiseless too (devices are
  silent in transient), and it does not judge lock: its 75 cycles are shorter than the detector's
  four 64-cycle windows.

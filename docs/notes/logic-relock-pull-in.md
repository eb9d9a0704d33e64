# Logic: the rate change relocked in 5.23 us at ss_hot

**Seen.** The logic bench with the ss_hot corner's parameter file (`python3 benches/logic.py
--params model/params/ss_hot.json`, commit 9623dd8; RTL in Icarus and the Python mirror alike
around the loop model's Plant, noise on, seed 1) missed rate_change: lock again 5.232 us after
the RATE write (3.200 to 3.913 GHz, band 4 to 2), against the specification's 5 us relock. Mirror
runs of the same case at seeds 2 to 4 (a study script, not the bench) gave 5.744, 5.744 and
5.488 us. tt relocked in 4.72 us and ff_cold in 3.44 us. All figures here are from the model.

**Where the time went** (mirror, seed 1, reference cycles after the write at cycle 3000):
- WAIT, hold parking vctrl: 194 cycles (to 3194); the search: 345 (to 3539). Both are the
  sequence's fixed lengths (docs/sequence.md). The search took band 2, count 62 of 64 (3.1 % slow
  at the hold level; band 1 counted 67), the right band: band 2 settles at vctrl 0.402 V, band 1
  would need 0.252 V, at the bottom of the loop's range.
- ACQ: 768 cycles (3540 to 4308). The count was right (64 a window) from the second window on,
  at 3604; vctrl had to travel from the hold level 0.341 V to 0.402 V. That travel is charge that
  only the phase error delivers: C1 (138 pF) x 61 mV over the pump's 56 uA is about 150 ns of
  summed timing error, which the loop pays out along the filter zero's slow tail (R1 C1 =
  414 ns, about 100 cycles): the phase error at the PFD was -1.2 ns 20 cycles into ACQ and
  decayed to -5 ps at cycle 4058. early (fb ahead of the reference by more than its threshold,
  -1.2 ps here) stayed 0 for all of it.
- The lock detector: the windows counted W from 3604, so the good-window count reached 4 at
  3860, but lock waits for a window in which early changes. At 3924 the run of 0s reached the
  run limit (320 cycles): that window and the next two were judged bad, the good count started
  again, early first changed in the window ending 4116, and lock rose only four windows after
  the restart, at 4308. So about 190 cycles of the 1308 were the run limit throwing away windows
  of a pull-in that was still on its way.

Tried and not kept (mirror, seed 1 unless said): the pump switched on only once early was on the
side that pushes vctrl towards the band's level (the search waiting for it; the pump's first
pulses at ACQ had pushed vctrl down to 0.28 V first): relock 5.32 us, then 4.30 to 4.56 us with
the fix below at seeds 1 to 4, against 4.46 to 4.72 without it, not worth a longer search; the
largest pump code during ACQ: 5.32 us; half the hold wait at a relock (with the wait for early above): 5.15 us at seeds 1 to 4.
The LMS does not act before lock (it runs in TRACK), and the gain word rescaled at the relock
(warm start) leaves the pull-in as it is: neither is in the ACQ time.

**Cause.** The run limit judged the windows before lock. After a band search the phase comes in
from one side along the slow tail, and at ss_hot (C1 and R1 C1 larger than at tt) that approach
outlasts 320 cycles; the limit then made the windows bad that had counted W, and lock came
lock_n windows after the phase arrived instead of at the window where it arrived. The limit is
there for lock: a run that long in lock is fb stuck on one side (docs/notes/logic-lock-early-runs.md).
Before lock the phase test is early's change in the last window, which a pull-in from one side
cannot pass (docs/notes/logic-lock-false-loss.md).

**Fix** (rtl/rudi_lock.sv and model/ctrl.py together): the run limit applies only in lock. Lock
still rises only at the end of a window in which early changed, after lock_n good windows in a
row (frequency within the tolerance); loss of lock, the run limit in lock, the count tolerance
and every case's criterion are unchanged.

**After** (mirror, case rate_change, seeds 1 to 5; the bench's seed 1 is the same in the RTL):
relock 4.464, 4.72, 4.72, 4.464, 4.464 us at ss_hot (seed 1: lock at 4116, in the window where
early first changed), 3.696 us at tt and 3.44 or 3.18 us at ff_cold at every seed; lol 0 in all.
Seed 3 at ss_hot still misses on its gain word, -0.52 % 12 us after the write (the trim, not the
relock; -0.68 % before the fix). The first locks came earlier too: cold starts at ss_hot 4.47 us
(were 5.50), at tt 3.96 us at 3.004 GHz (was 4.98).

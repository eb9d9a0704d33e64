# Logic: the lock detector's early test lost lock in lock

**Seen.** A first lock detector judged the phase from `early` by the longest run of equal values
(a run of 16 or more reference cycles was not lock). Closed around the loop model (tt example
parameters, noise on), it lost lock a few microseconds after locking and never kept it: in lock
the loop holds the phase error at the PFD about zero, while early flips at its own threshold
(fb 5 ps ahead in those parameters), so early is mostly 0, in runs of up to 200 cycles.

**Cause.** A run of 0s is what lock looks like when the noise at the PFD (6.7 ps rms there) is
about the threshold; only runs of the rarer value mean something. The model's runs of 1s in lock
reached 55 cycles (three seeds, 30 us); a reference 0.5 to 2 ns earlier gave runs of 108 to 143.
A loss count of 2 windows then missed some jumps too (a run of 120 cycles need not cover two
window ends).

**Fix.** rtl/rudi_lock.sv now judges a run of either value against 8 x LOCK[15:10] cycles, 320 by
default, longer than the longest that the model's noise gave (131 cycles with early's threshold
at 0, as the PFD's mutual-exclusion sampler now has it; 270 with it at 5 ps), and counts fb edges
with no tolerance (in lock every window counts exactly W). The loss count is 1 (a run of 120
cycles need not cover two window ends). A step on the way judged only runs of early's rarer
value, chosen before lock; it lost lock falsely when the last window before lock had the other
majority. What remains: a reference phase jump smaller than about half a period is not seen (a
sign detector cannot tell it from noise); docs/sequence.md gives the figures.

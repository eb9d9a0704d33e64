# Logic: the sign-sign LMS drifted at fractions near an integer

**Seen.** A sign-sign LMS (gain up when early equals the residue's top bit) trimmed the DTC gain to
0.0 % at N = 14 + 96/256 in the loop model, but ended 27 % high at 15 + 255/256 and 1.1 % high at
12 + 4/256 (cold starts of 20 us, tt example parameters, gain written correct at the start).

**Cause.** At those fractions the residue's pattern repeats every 256 or 64 reference cycles,
within the loop's bandwidth: the loop itself follows part of the pattern's phase error, and the
error that the PFD sees is no longer in phase with the residue's sign. With early mostly one value
(its threshold is not the lock point) any bias of the data's mean also drifts the gain.

**Fix.** rtl/rudi_lms.sv is a sign-error LMS whose data is the residue's offset from a running
mean (weight 1/4 a cycle): the data has zero mean, and the slow part of the pattern that the loop
follows drops out. Model, same runs (logic bench, RTL and mirror alike): -0.13 % at
15 + 255/256, -0.01 % at 12 + 4/256 and 0.00 % at 14 + 96/256; from a gain 10 % off at
14 + 96/256, +0.11 % (from below) and +0.14 % (from above). At 15 + 255/256 the trim has little
to work on (the pattern's error shows mostly at the residue's wrap, once in 256 cycles): with
noise seed 3 instead of 1 (mirror runs, not the bench) it ended +0.8 to +1.0 % after 20 us.

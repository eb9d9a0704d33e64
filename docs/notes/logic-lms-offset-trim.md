# LMS trim: the gain trim lost its sign under a pump, PFD or early-detector offset

(History. The offset trim that this note built is removed from rtl/rudi_lms.sv and its mirror:
the pump's up/down balance calibration now moves the lock point onto early's threshold,
docs/notes/logic-calibration.md.)

**Seen.** In the trim rows of the loop model (model/rows.py trim_rows' rule: the Python mirror
on the Plant, noise off, tt parameter file, trim points 12+1, 12+128, 14+3, 14+96, 15+255 and
13+64 /256, GAIN 5 % off either way) with the pump's up current scaled by 1 + m, the logic of
commit 9623dd8 gave a worst gain error of 0.24 % at m = 0, 0.71 % at -2 %, 0.74 % at +2 %,
1.04 % at -5 %, 1.04 % at +5 %, 2.43 % at +10 % and 3.51 % at +15 % (runs below). All figures in
this note are from the model.

## Analysis

**Where the loop locks and where early flips.** The PFD and the early sampler see the same
reference and fb edges. The loop settles where the pump's charge balances over a cycle: with fb
ahead by t, dn is on for t + w and up for w (w the PFD's reset pulse, 40 ps at tt), so
i_up w = i_dn (t + w) and t_lock = w (i_up / i_dn - 1), about m w: 0.8 ps at 2 %, 6 ps at 15 %
(tt), 8 ps at 15 % at ss_hot (w 53 ps). early flips at its own threshold (early.threshold_s,
-0.37 to -1.2 ps over the corners' files), which a PFD or sampler offset moves further. The
sign-LMS reads sign(e_j - (threshold - t_lock)) with e_j the pattern's error on edge j: once the
offset is larger than the spread of e_j about the lock point (dither and noise), early keeps one
value and carries no information.

**A constant code offset does not move it.** A constant c added to every DTC code delays every
fb edge by c LSB; the loop is type II (C1 integrates the pump's charge), so it moves the VCO's
phase until the charge balances again and fb lands where it was against the reference. In the
model this holds exactly: the Plant's PFD and its sampler take the same fb edge (model/loop.py:
the sampler takes dn at the reference edge), and nothing else sees the code. So no constant
code can hold early's mean at 1/2.

**What can.** A pattern whose mean the loop absorbs but whose parts the sampler sees apart. Two
classes of edges: the codes of class A raised by o+ = max(o, 0), of class B by o- = max(-o, 0);
with the classes equally often, the loop absorbs the mean o/2 and class A sits o/2 codes after
the lock point, class B o/2 before it. A loop that moves o by early on class A edges (up when
early = 1: fb ahead, delay it) holds early's mean on class A at 1/2: class A sits on the
threshold whatever the offset, and there the sign carries the gain's information. The class
must not correlate with the residue: with alternate edges, at frac = 1/2 the class is the
residue's own pattern at fref/2, and the offset loop would take up the gain error's signal (the
two loops null the same mean). So the class is an LFSR bit (rtl/rudi_lms.sv: lfsr[15]).
The other options: a dither wide enough to span the offset (the logic before had 0..7 codes,
some 15 ps: the sampler sees both sides, but each sample's sign is worth less the wider it is,
and an 8-level dither without noise is a staircase with steps of one LSB); a running mean of
early subtracted in the sign (it removes the bias that early's mean puts into the update with
data whose mean is not exactly 0, but does not bring back a sampler that never flips). The
class-A offset loop was taken, with the data's mean made exactly zero (below) and a narrower
sub-LSB dither (0 to 2 codes), so that class A's samples sit within a code or two of the
threshold.

**A second cause of the lost sign: the data's mean.** The update was d = 256 floor(diff / 256)
2^-k: the floor has a mean of -1/2 residue LSB an edge. Near an integer the residue's offset
from its mean is some 3 LSB on the ramp (frac 1), so the data's mean was a sixth of its ramp
value, and with early mostly one value (an offset) the update took a drift of (2 p - 1) times
that mean (p early's mean) that the pattern's information had to outweigh. The update is now
floor(diff 2^-k) of the full-precision diff, whose mean over a period of the pattern is 0 to
2^-16 of a period.

**Spur.** The offset pattern and the dither run only until trim_done (like the dither before);
the spur row is taken over the 4096 cycles after trim_done, where the code is round(r G): the
row sees neither. Its cost during the trim is a random +-o/2 code modulation of the fb edges
(figures below).

## Figures (model)

Run: `python3 docs/studies/lms_trim_study.py --params tt --points 12:1 12:128 14:3 14:96 15:255
13:64 --phases 0 --starts 5 -5 --noise 0 --cycles 0 -j 1 --iup M` (the trim rows' rule; the
logic of 9623dd8 from a copy of that commit, the new logic at commit 666bf4a), worst
|gain error| over the 12 cases, with the cases where the loop never locked (so the LMS never
ran) counted apart:

| i_up scale | before: worst | before: never locked | after: worst | after: never locked | after: worst spur |
|---|---|---|---|---|---|
| -15 % | 0.77 % (15+255) | 7 of 12 | 0.53 % (15+255) | 7 of 12 | -45.7 dBc |
| -10 % | 0.53 % (12+128) | 2 | 0.61 % (15+255) | 2 | -44.1 dBc |
| -5 % | 1.04 % (15+255) | 0 | 0.27 % (15+255) | 0 | -53.1 dBc |
| -2 % | 0.71 % (12+128) | 0 | 0.13 % (15+255) | 0 | -61.7 dBc |
| 0 | 0.24 % (12+128) | 0 | 0.13 % (12+128) | 0 | -62.9 dBc (before -50.3) |
| +2 % | 0.74 % (12+1) | 0 | 0.36 % (15+255) | 0 | -49.4 dBc |
| +5 % | 1.04 % (15+255) | 0 | 0.39 % (15+255) | 0 | -48.2 dBc |
| +10 % | 2.43 % (12+1) | 1 | 0.57 % (12+1) | 1 | -44.3 dBc |
| +15 % | 3.51 % (12+1) | 1 | 0.65 % (15+255) | 1 | -42.2 dBc |

The same with early.threshold_s moved instead (`--thr-ps T`, i_up as measured; after only):
-6 ps 0.65 % (12+1, 1 never locked), -3 ps 0.47 % (15+255, 1), +3 ps 0.30 % (15+255, 0),
+6 ps 0.63 % (15+255, 6). The spur is the trim rows' own (the 4096 cycles after trim_done,
400 kHz to fref/2) over the cases that trimmed.

So the gain error holds within 0.5 % up to a 5 % up/down mismatch (about 2 ps of offset at tt)
and a 3 ps threshold move, where it was 0.7 to 1.0 % before; at 10 and 15 % it reaches 0.53 to
0.65 % (before: up to 3.5 %), the worst near an integer (15+255, 12+1), where the trim's
information is sparse and the offset trim's own wander (some 0.25 code) and the centred half of
the edges leave the fine part less to work on. Not met there.

**Spur while the trim runs** (the pattern's and the dither's own cost; the row itself is after
trim_done): `LMS_SET=DONE_RATIO=1000000000 python3 docs/studies/lms_trim_study.py --params tt
--points 12:1 14:96 15:255 12:128 --phases 0 --starts 5 --noise 0 --cycles 3000 --during 1 --iup
0.05 -j 1` (trim_done kept off, the spur of the 4096 cycles after cycle 3000, the trim still
running; the LMS's own wander is in it too): after -46.2, -43.6, -46.2, -45.5 dBc (12+1, 14+96,
15+255, 12+128), before (0..7-code dither) -37.0, -40.7, -41.4, -41.6 dBc. The offset trim and
its narrower dither cost less spur during the trim than the wide dither did, and nothing after
it: the trim rows' spur (after trim_done, i_up as measured) reads -62.9 / -54.6 / -60.5 dBc at
tt / ss_hot / ff_cold (before -50.3 / -46.8 / -56.9), gain error 0.13 / 0.35 / 0.13 % (before
0.24 / 0.46 / 0.24 %), same command with `--params C` and no --iup.

**Cases that never locked.** With no noise and an offset of 4 ps or more (10 to 15 % mismatch,
or the threshold 6 ps away), early often never flips during the acquisition, and the lock
detector (rtl/rudi_lock.sv) waits for early to change before it declares lock; the LMS, and with
it the offset trim, runs only in TRACK, so those cases never trim (the gain stays at its start).
That is outside the trim (the lock detector, the sequencer's arming in rtl/rudi_ctrl.sv) and
not changed here; with the loop model's noise on, early flips from the noise alone (the logic
bench's cases lock at every parameter file). Running the offset trim from ACQ, or a lock test
that does not need early to flip, would be the next step.

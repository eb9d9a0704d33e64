# The trim's held word at 14 + 128/256 (ff_cold), and a wider dither (tried, not taken)

All figures here are from the loop model (model/rows.py trim_run and trim_rows, the logic's
mirror model/ctrl.py on the Plant, noise off) on the parameter files that the clean-clone CI
run of commit 5666641 wrote (build/signoff/rudi-w1/spec/model/C/model/params/C.json in that
run's folder); none is from the schematic. Scripts in a scratch folder, not committed.

## Seen

- dtc_gain_error at ff_cold is 0.4920 % (limit 0.5 %), at 14 + 128/256 from a GAIN word 5 % low.
  The word that trim_done holds is 170.359 against the local slope's 171.202 (codes 43 and 128,
  the two that the record uses). From start errors of -5, -2, 0 and +5 % it ends at 170.359,
  170.383, 170.359 and 170.367: a bias of the trim at this fraction, not a wander.
- The DTC's INL does not explain it: at codes 42 to 45 and 127 to 130 it is -0.075 to +0.078
  of a code, and the gain at which the dithered codes' mean delay steps by half a VCO period
  between the two residues (the fixed point of a trim that reads the mean delay) is 171.00
  (dither 0 to 2 codes as built) or 170.99 (the dither centred), 0.12 % from the local slope's.
  So the sign-LMS, which reads early's sign and not the mean delay, settles 0.37 % below that
  fixed point at this fraction. Its cause was not isolated: at 1/2 the record uses two codes,
  and early sees three dithered codes a residue.

## Tried: the dither 0 to 4 codes (10 bits) and 0 to 8 codes (11 bits)

model/ctrl.py DITHER_BITS (and the LFSR's steps an edge, DITHER_STEPS, at least the bits) set in
a copy of the mirror, the same parameter files, `trim_rows` at each corner (the static screen's
points and both start errors; trim_done came in every case):

| dither | tt | ss_hot | ff_cold | worst spur (tt / ss_hot / ff_cold, dBc) |
|---|---|---|---|---|
| 0 to 2 codes (9 bits, built) | 0.2518 | 0.2054 | 0.4920 | -41.45 / -39.73 / -43.02 |
| 0 to 4 codes (10 bits) | 0.2743 (12 + 127/256) | 0.4514 (15 + 255/256) | 0.2703 (15 + 255/256) | -41.68 / -39.76 / -42.53 |
| 0 to 8 codes (11 bits) | 0.7442 (12 + 1/256) | 0.7233 (15 + 255/256) | 0.7232 (12 + 1/256) | -41.08 / -40.24 / -41.20 |

The 10-bit dither halves the ff_cold case (0.241 % at 14 + 128/256) but moves the worst to the
near-integer points at ss_hot (0.4514 %), so its worst over the corners, 0.4514 %, is hardly
better than the built 0.4920 %; the 11-bit dither misses the specification's 0.5 %. Not taken:
the RTL keeps the 9-bit dither. Not run: the logic bench's cases with either width (they would
need the RTL changed with the mirror).

## Not done

A trim whose held word reads the mean delay rather than early's sign at fractions that use few
codes (signoff/pending trim_margin, now docs/notes/trim-margin.md).

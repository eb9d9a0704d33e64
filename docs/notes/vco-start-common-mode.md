# vco: a start from rest could latch the ring in its common mode

- What broke: the vco bench's new start from rest (every supply, the bias enable and the band bits
  ramped from 0 over 1 ns, no .ic) left the ring dead at tt, band 15, vctrl 0.25 V: p0, p2, p4, p6
  at 0.326 V and p1, p3, p5, p7 at 0.700 V for the whole 10 ns. The same start at band 7, 0.378 V
  ran in the eight-phase mode. Preset into that state (.ic) with every supply on and the bias
  settled, the ring stayed there at band 15, 0.25 V and at band 7, 0.378 V (tt): a stable dc
  state, not a slow start.
- Cause: with d(k) = p(k) - p(k+4) and c(k) = p(k) + p(k+4), the wiring p(j) -> p(j+5) gives the
  differential loop d0 -> d1 -> d2 -> d3 -> -d0 (an odd number of inversions: it oscillates) but
  the common-mode loop c0 -> -c1 -> c2 -> -c3 -> c0 (four inversions: it latches wherever the
  stage's common-mode gain exceeds one). The cross-coupled PMOS latch between p(j) and p(j+4)
  only lifts the low nodes of that state a little: with 32 and 48 fins instead of 16 the preset
  state held (low nodes at 0.28 and 0.32 V, tt, band 0, 0.50 V). A start from rest begins with
  p(k) = p(k+4), i.e. in the common mode, so whether it ends oscillating depended on the band.
- Fix: eight resistors between adjacent phases, p(k) to p(k+1) (k = 0..7, p7 to p0): in the
  common-mode state every node sits between two opposite neighbours and is pulled across the
  next stage's threshold; in the eight-phase mode adjacent nodes are 45 degrees apart and the
  resistors only average neighbouring edges (symmetric, so they add no spacing error). Preset into
  the common-mode state, tt, band 0 at 0.50 V (the strongest footer, the hardest case): 10 kOhm
  stayed latched, 6 kOhm and 4 kOhm broke out into the eight-phase mode (also at ss_hot, and at
  ff_cold with 4 kOhm). With 4 kOhm starts from rest ran in the eight-phase mode at tt, ss_hot and
  ff_cold, bands 0, 7 and 15. Cost at the tt lock point (band 7, 0.375 V): +0.4 % frequency,
  +3 % VCO power, +11 % gain. The ring was then doubled (docs/notes/vco-power.md), so the
  resistors are 2 kOhm ({rscale}); the bench's starts from rest at every corner are the check.
- Bench: the check (benches/vco.py mode_check) reads the phases of every node's rising and falling
  edges against p0's cycle at the middle of each node's swing; the falling edges may share one
  duty-cycle offset (the starved ring falls more slowly than it rises: -12 degrees at tt, band 7,
  same on every node) and each edge must be within 10 degrees of the pattern.

# Mismatch of the pump, its bias cell and the PFD: the lock point moves by up to 23 ps (tt)

- Seen: bench `mismatch` (benches/mismatch.py, schematic; `signoff sim signoff/rudi.toml mismatch
  --corner tt`, the bench as committed in f14a01b), 8 fixed seeds of per-fin delvtrand (sigma
  vt_sigma / sqrt(fins), vt_sigma 20 mV, the project's reading of the specification's mismatch:
  benches/mismatch.py, its module text) on every transistor of cp, bias and pfd. At tt, vctrl 0.375 V, pump code 1:

  | die | i_up uA | i_dn uA | up/dn % | early threshold ps | lock (fb - ref) ps | early - lock ps | PFD offset ps |
  |---|---|---|---|---|---|---|---|
  | nominal | 54.38 | 54.35 | +0.05 | -0.98 | +0.63 | -0.35 | -0.05 |
  | 1 | 36.21 | 32.60 | +10.49 | -1.00 | -1.38 | -2.38 | -0.08 |
  | 2 | 13.70 | 9.11 | +40.25 | -0.96 | -23.11 | -24.07 | -1.28 |
  | 3 | 10.76 | 11.59 | -7.44 | +0.00 | +2.98 | +2.98 | -1.31 |
  | 4 | 57.70 | 42.61 | +30.09 | +1.44 | -15.06 | -13.62 | +1.38 |
  | 5 | 32.46 | 30.00 | +7.90 | +0.47 | -3.31 | -2.84 | +0.96 |
  | 6 | 64.20 | 56.12 | +13.43 | +0.47 | -6.01 | -5.54 | +1.17 |
  | 7 | 77.76 | 69.71 | +10.92 | -3.38 | -3.87 | -7.25 | -0.30 |
  | 8 | 61.44 | 58.88 | +4.25 | -1.45 | -1.54 | -2.99 | +0.19 |

  (Commit 9faa2a1; each threshold within about +-0.24 ps, the width of its last bracket.) At
  ss_hot and ff_cold (same commit's bench, `--corner ss_hot`, `--corner ff_cold`) the worst
  up/down mismatch is 21.1 % and 55.5 % and the worst early - lock 13.4 ps and 36.8 ps.
  The pump's current spreads from 0.2 to 1.43 times the nominal die's, its up/down balance by up
  to 40 %, and the lock point (where the charge a cycle is zero) by up to 23 ps; the early
  detector's own threshold moves by up to 2.4 ps and the PFD's up/down offset by up to 1.4 ps.
  The loop model with seed 2's draw applied to the run's own parameter file (bench `model`,
  `signoff sim signoff/rudi.toml model --corner tt`, commit 9faa2a1: model/rows.py
  trim_mismatch_rows, the six trim points and two start errors) trims to a gain error of
  5.2167 % and a spur of -28.726 dBc (both at 15 + 255/256 from -5 %), against 0.1343 % and
  -50.429 dBc without the draw in the same run (limits 0.5 % and -35 dBc): the sign-LMS reads
  early, and early now flips 24.5 ps (in the plant) away from where the loop locks.
- Cause: the pump's current mirrors run in weak inversion (gm/Id 16.5 /V at tt, circuits/cp.sp),
  so 1 mV of threshold offset is 1.65 % of current, and the devices that set the ratios are
  small: the diode mn0 and the replica's mnr (4 fins, 10 mV sigma each), mpr (8 fins), against
  mnsrc (16) and mpsrc (32). The up and dn currents are mirrored through different devices
  (dn: mn0 -> mnsrc; up: mn0 -> mnr, the replica loop, mpr -> mpsrc), so their offsets do not
  cancel: about 20 % sigma from these alone. The bias cell's beta-multiplier (mn1 2 fins against
  mn2 8 fins, about 46 mV of gate-source difference against 16 mV of offset sigma between them)
  and its 4-fin mirrors move the whole current (seeds 2 and 3 at a fifth of it). The lock
  moves about as the up/down balance times the pulse width says: for seed 2 the model's plant
  (model/rows.py model_lock_advance, w (i_up / i_dn - 1) with w = 39.9 ps) puts it 20.1 ps
  away, the transistors' charge a cycle 23.1 ps.
- Fix: not made yet (the pump and the bias cell are not resized for it: signoff/pending,
  trim_mismatch). Under the
  per-fin reading a mirror ratio of 1 % sigma at gm/Id 16.5 needs an offset of 0.6 mV sigma,
  about 1100 fins a device; in strong inversion (gm/Id near 5) about 100. Or the lock point can
  be calibrated instead of matched: the sign-LMS needs early to flip at the lock point, which a
  trim of the early detector's threshold (or of the pump's up/down balance) against the lock
  could set on each die.

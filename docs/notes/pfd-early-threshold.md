# pfd: `early` flipped 9.6 ps away from zero phase error

- What broke: the sign-LMS DTC trim needs `early` to flip within about a picosecond of the
  loop's lock point. The first cut sampled the internal dn (dni) with a TSPC flop on ref's
  rising edge; the search of benches/blocks.py (early_threshold) put its threshold at fb 9.6 ps
  early (tt): the flop sees dni only once fb is ahead by more than the half flop's clock-to-q
  less the sampler's setup.
- Second try: a mutual-exclusion element (cross-coupled NAND gates) on upi and dni, its output
  taken by a TSPC flop on the reset's first inverter (r1): the threshold went to fb 8.6 ps
  late. The flop's setup time is longer than the one gate between the element's decision and
  r1, so for small advances it kept the element's rest level.
- Fix: no clock at all. The element's outputs set and reset a NAND latch (early rises when o2
  falls, falls when o1 falls, holds while both are high). Both sides are the same circuit; the
  threshold is the order of the two flops' outputs, so their delays cancel. The pump's steering
  NAND on up carries 4 nmos fins more than dn's, which made upi rise later: early flipped 0.6 to
  1.3 ps late against the lock point; a 1-fin gate on dni (mdq) evens it (3 fins moved the
  threshold by 1.3 to 3.4 ps, too far). benches/blocks.py, at the pins: early_threshold_ps
  -0.78 (tt), -1.20 (ss_hot), -0.37 (ff_cold), each to +-0.21 ps (early_resolution_ps 0.42).
  Against the lock point (early_minus_lock_ps): +0.02, -0.83, -0.47 ps with the pump at code 0,
  and -0.50, -1.74, -0.77 ps at the loop's code 1 (the lock point moves with the pump current).
- Still open: at ss_hot and code 1 early flips 1.7 ps late against the lock point, outside the
  1 ps aimed at. The threshold and the lock point move apart with the corner by about 1 ps; a
  gate on dni alone cannot follow both. Next: trim the pump's zero-error charge at code 1 (the
  steering gates were trimmed at code 0) or give the element's inputs equal loads by
  construction (the pump's up and dn steering gates the same size).
- Also: near a tie the element may read either way from one cycle to the next (a run at tt read
  0 at fb 0.11 ps late between two 1s); the search takes the middle of the zone where the reads
  mix and fails only when that zone is wider than 2 ps.

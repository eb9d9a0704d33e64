# pfd: `early` flipped 9.6 ps away from zero phase error

- What broke: the sign-LMS DTC trim needs `early` to flip within about a picosecond of the
  loop's lock point. The first cut sampled the internal dn (dni) with a TSPC flop on ref's
  rising edge; the search of benches/blocks.py (early_threshold) put its threshold at fb 9.6 ps
  early (tt): the flop sees dni only once fb leads by more than the half flop's clock-to-q
  less the sampler's setup.
- Second try: a mutual-exclusion element (cross-coupled NAND gates) on upi and dni, its output
  taken by a TSPC flop on the reset's first inverter (r1): the threshold went to fb 8.6 ps
  late. The flop's setup time is longer than the one gate between the element's decision and
  r1, so for small leads it kept the element's rest level.
- Fix: no clock at all. The element's outputs set and reset a NAND latch (early rises when o2
  falls, falls when o1 falls, holds while both are high). Both sides are the same circuit with
  the same load; the threshold is the flops' output order, so their delays cancel. Measured at
  the pins: fb 1.05 ps late at tt (the up line's heavier steering-gate load), within 0.6 ps of
  the lock point; the other corners are in the bench's figures (early_threshold_ps,
  early_minus_lock_ps).

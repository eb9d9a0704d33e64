# vco bench: too few cycles in the measurement window

- What broke: the first tt run of benches/vco.py exited 1: "vco_b15: fewer than 4 cycles at
  vctrl = 0.15 V"; after a fix, a later candidate at ss_hot failed the same way at vctrl = 0.10 V.
- Cause: each vctrl level was 3 ns long with 1 ns of settling skipped, so the 2 ns window held only
  4 rising edges of ck0 at the bottom of band 15 (2.39 GHz at tt); the bench asked for at least
  4 whole cycles (5 edges). Later, band 15 at vctrl = 0.10 V, ss_hot ran at 1.95 GHz, 4 edges in
  the 2.5 ns window.
- Fix: each level lasts 3.5 ns (2.5 ns measured) and the least count is 3 whole cycles (4 edges),
  enough down to about 1.4 GHz. The guard stays: a level without enough cycles fails the run
  rather than giving a figure.
- Later: the levels are now 1.5 ns with 0.4 ns skipped, and the count is pooled over ck0 and ck4
  (docs/notes/vco-bench-cpu.md); the guard stays.

# vco bench: CPU time

- What broke: the vco bench took 9.2 CPU-minutes at tt (552 s user on 4 threads; 665 s user, 4 s sys
  in a rerun on a loaded machine, `signoff sim ... vco --corner tt`), against about 2.5 CPU-minutes
  a corner that the whole CI allows it.
- Cause: 16 bands x 11 vctrl levels x 3.5 ns plus 3 ns of start-up each, 664 ns of transient at a
  fixed 2 ps step (the step never shrank below its maximum: a 5 ns run took exactly 2508 points),
  with every node vector kept and the default sparse solver. CPU is proportional to the simulated
  time: about 1.26 s a nanosecond at 2 ps, 2.1 s at 1 ps (tt, band 7, one thread, loaded machine).
- Fix, each change checked against the slower way on the schematic (tt, same deck):

  | change | check | result |
  |---|---|---|
  | vctrl levels over the loop's range only, 0.25 to 0.50 V, 4 levels (0.083 V apart) instead of 11 over 0.10 to 0.60 V | the curves are smooth there: the gain of band 7 changes by under 2:1 over the range (0.98 to 2.0 GHz/V between 0.05 V steps of the old sweep) | the range rows need each band's ends; the lock band's vctrl is a monotone cubic through the 4 points, checked by the lock-point run |
  | maximum step 2 ps kept | band 7, 0.35 V held 5 ns: 1 ps 3.528030 GHz, 2 ps 3.527316 (-0.020 %), 3 ps 3.526164 (-0.053 %), 4 ps aborted (timestep too small); band 0, 0.5 V: 1 ps 6.096285, 2 ps 6.092979 (-0.054 %) | 3 ps would save 22 % but sits next to a failing step |
  | KLU for the transients | band 7, 0.35 V, 5 ns: the same 3.527316 GHz to six digits | 4.7 s against 6.4 s of CPU (-27 %); .noise never uses it |
  | `save` of the written vectors only | same run, same frequency | 5.3 s against 6.4 s (-17 %) |
  | levels of 1.2 ns, 0.35 ns settling after each step, the first level 1 ns longer | a 3 ns staircase, band 0: after a step the window from 0.3 to 1.5 ns reads 5.58372 GHz and from 0.5 to 1.5 ns 5.58720, against 5.59047 from 1.5 to 3 ns (-0.12 % and -0.06 %); the first level from .ic needs about 1.5 ns (0.5 to 1.5 ns: +0.6 %, 1.0 to 3.0 ns: +0.04 %). The whole bench with 1.2 ns / 0.35 ns levels against 1.5 ns / 0.4 ns, final ring: f_min -0.06, -0.02, -0.04 %, f_max -0.03, -0.07, 0.00 %, least overlap 36.82 / 36.92, 32.09 / 33.08, 27.24 / 27.25 % (tt, ss_hot, ff_cold) | about 0.1 % is far below the range rows' margins; the gain is measured in the lock-point run (1.6 ns levels, 0.8 ns settling; against 2.0 / 1.0 ns the gain moved by -0.2, -2.3 and +1.0 %, partly because the lock vctrl moved with the curves) |
  | frequency from the rising edges of ck0 and ck4 pooled | ck4 is 180 degrees from ck0, so a window of 1.5 cycles holds three pooled edges, two of one signal: the 0.85 ns window does down to 1.76 GHz (ss_hot's lowest point is 1.88 GHz) | 1.25 ns levels with 0.5 ns settling failed on band 15 at tt when each signal needed two edges of its own |
  The sweep is now 16 x 5.8 ns = 93 ns of transient, the lock-point run 5.8 ns and the two starts
  from rest 6 ns each (111 ns in all, against 664 ns). The bench on the final ring, with the
  machine's cores shared by other benches (CPU time user + sys of `signoff sim ... vco`): 122 s
  (tt), 111 s (ss_hot), 126 s (ff_cold); with 1.5 ns levels and 2 ns lock-point levels it had
  been 144, 138 and 160 s.

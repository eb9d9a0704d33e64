# mmd: the Johnson counter's parasitic cycle

- What broke: a cycle-level model of the planned logic (2/3 prescaler and a 4-bit Johnson counter
  loaded at its terminal count), run from all 64 states of its six flops, left 64 (state, N) pairs
  dividing wrongly for ever, e.g. N = 17 counting 7, 5, 7, 7, 5 clock cycles an output cycle.
- Cause: a plain 4-bit Johnson counter has a second, parasitic 8-state cycle (0100 1010 1101 0110
  1011 0101 0010 1001) that never passes the terminal state 0001; at N = 16, 17 the load changes
  nothing, so the counter stays in it.
- Fix: j2's next state got the term (j3 and not j4), which is 1 only where j1 is already 1 in the
  main sequence and breaks the parasitic one. The model then settled from every state within two
  output cycles, and benches/mmd.py checks eight set start states on the transistors (runs C).

# blocks: the pfd + cp transients were either slow or off by a picosecond

- What broke: at a 1 ps maximum step one pfd + cp run of 8 reference cycles took 43 CPU-seconds
  (the bench had 9 of them); at 4 ps it took 11 s but the zero-error pulse widths came out
  1.0 ps long against a 0.5 ps step, and the early threshold needs a fraction of a picosecond.
  At 2 ps and 8 ps maximum steps the uic start stopped with "timestep too small".
- Cause: ngspice's step control gets no charge error from the kit's BSIM-CMG models through
  OSDI, so the step is set by the maximum step alone: the same number of points (8116) with
  trtol = 1 or reltol = 1e-4 as without.
- Fix: a zero-volt PWL source whose corners are breakpoints every 1 ps from 20 ps before each
  cycle's rising ref and fb edges to 120 ps after the later one, and every 2 ps around the
  falling edges, with a 10 ps maximum step elsewhere: 12.7 s a run, pulse widths within 0.03 ps
  and charges within 0.1 % of the 0.5 ps run.
- Also: the hold transients with `uic` and the pump's logic drivers stopped at their first
  point; they now start from an operating point with vctrl held by .ic.

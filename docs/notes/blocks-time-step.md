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

## The windows at 2x wire loads

- What broke: in the doubled-wire run of commit ef5ba91, pfd_early_0 (bench blocks and bench
  model at ss_hot) stopped with "timestep too small": the PFD's reset falls 151.5 to 155 ps after
  the later source edge at 2x (114 to 117 ps at 1x), past the rising edges' 1 ps window, which
  ended 120 ps after it. With that window to 200 ps (commit f4a665b) bench blocks ran whole at
  ss_hot 2x, but in the doubled-wire run of commit ebfa6a3 pfd_cp_p0_c1 (pfd_pulse, bench model
  at tt 2x) stopped 86 ps after a falling reference edge, at node rs1 (the source driver's
  input), outside the falling edges' window (to 60 ps after the edge). Rerun alone (the same
  decks through benches/blocks.py, a study script, the corner's header and netlist of that run)
  it stopped there with the rising window to 200 ps and to 120 ps alike.
- Cause: at 2x the source drivers and the PFD switch longer after each edge than the windows
  that were sized at 1x, and one step of the 40 ps (pfd_pulse) or 10 ps maximum across a
  switching node can end the run (known facts: ngspice retries a cut step from the diverged
  values).
- Fix: the falling edges' window to 100 ps after the edge (MID_SPAN), the rising edges' to 200 ps
  (FINE_SPAN). pfd_pulse then ran at every corner at 1x and 2x (the same study script): 39.8885 /
  53.3724 / 31.3994 ps at 1x (tt / ss_hot / ff_cold; 39.8885 / 53.3706 / 31.3990 ps with the
  60 ps window in the clean-clone CI run of ebfa6a3) and 53.3455 / 72.7090 / 40.9696 ps at 2x. early_threshold: -0.7835 / -1.1995 / -0.3705 ps at 1x (the CI run's -0.7835 /
  -1.1995 / -0.3705) and -0.7840 / -1.2009 / -0.3696 ps at 2x. Not yet: the whole doubled-wire
  run with these windows.

# pfd: the transient's operating point did not converge

- What broke: every pfd + cp deck stopped at the initial operating point ("Timestep too small;
  initial timepoint: trouble with node rs1"), with gmin and source stepping failing; the cp and
  bias decks alone converged.
- Cause: the pfd is dynamic logic: with ref = fb = 0 the flops' y nodes and the sampler's n3 node
  have no dc path (every device on them is off), and the reset loop (rst from upi and dni back to
  x) has no single dc solution. `.option rshunt` did not help.
- Fix: the bench starts from zero: `uic`, the supply ramped over 0.5 ns, four reference cycles of
  start-up before the three measured cycles (the cp's replica loop needs about 10 ns to settle pb
  from the ramp at tt). The design is unchanged.

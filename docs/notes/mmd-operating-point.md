# mmd: no DC operating point

- What broke: the first block-check deck of circuits/mmd.sp stopped before the transient: "singular
  matrix" at an internal node of a flop's pull-down stack, then dynamic gmin, true gmin and source
  stepping failed ("Transient op failed, timestep too small"). `.option rshunt=1e12` and `1e10` did
  not help; `rshunt=1e8` converged.
- Cause: the TSPC flops hold their state on dynamic nodes (a stage-3 output floats while its clock is
  low; stacks with both devices off leave nodes tied only by leakage), so the divider has no DC
  solution of its own.
- Fix: benches/mmd.py starts from power-up instead: the supply ramps from 0 in 100 ps and the
  transient starts with `uic` (every node at 0 V, or at the .ic values of its start-state runs).
  Any deck that holds the divider (the closed loop too) needs `uic` (with .ic where it wants a
  state) or a shunt as low as 1e8 ohm.

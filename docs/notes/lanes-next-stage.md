# Lane loads: the lane inverter's output had no next stage

- What broke: bench phases at ff_cold (`signoff sim signoff/rudi.toml phases --corner ff_cold`,
  per-fin mismatch draws, the phase buffers at 16/32 fins with the clock chain) stopped in the
  measured run of seed 2 at 3.0 GHz: 'Timestep too small' at 1.99 ns (the node ngspice named,
  xbias.n1, is stale: ngspice-45 names the last node it tried, see the simulation-cost facts of
  the project's known facts).
- Cause: benches/lanes.sp loaded each clock with a lane input inverter whose output o carried only
  {cwire} (0.15 fF): the lane's next stage was missing. That is the deck's node with the least
  capacitance, where Newton diverges first when a step is cut.
- Fix: each output o of lane_in and clk_in_load also carries cnext, 1 fF ({cscale}), for the next
  stage behind the lane's input inverter (a gate of a few fins and its wire). The same seed's deck
  with that load ran to its end (a held run of the bench's own deck, seed 2, 3.0 GHz, ff_cold), and
  the bench at ff_cold then ran whole: spacing_error_deg 3.2655.
- What it moves: every bench that includes benches/lanes.sp (vco, phases, power, loop, loop_int,
  model through the vco deck) gets the load; the phase buffers' output edges see about 1 fF more
  behind the lane inverter, not on the clock wire itself.

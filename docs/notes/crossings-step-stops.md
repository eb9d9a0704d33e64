# Bench model at the crossings: decks that stopped on their time step

- What broke: `make crossings` on commit 47d4c9c (bench model at each corner's four crossings
  of -20 and 105 C with 0.665 and 0.735 V, schematic) gave no figure at three of the twelve:
  - the slow process at -20 C, 0.665 V: the reference receiver's DC sweep (benches/noise_cp.py,
    deck ref_rx_dc, 1 mV a point) stopped at 0.334 V ("Timestep too small ... trouble with node
    refin"); gmin and source stepping failed there, and the operating-point retry
    (`.option noopiter`) did not help, as the sweep's start converged and a later point did not;
  - the typical process at 105 C, 0.665 V: a VCO noise kick deck (band 4, vctrl 0.25 V) stopped
    at 19.84 ns, at a kick into p0, both at its 1 ps step and at the 0.75 ps of its rerun
    (benches/noise_vco.py run_kicks), "trouble with node vbin2#branch" (the source of a band
    line's driver input);
  - the fast process at 105 C, 0.665 V: the same in band 6 at vctrl 0.397 V, at 9.06 ns (1 ps)
    and 15.67 ns (0.75 ps), trouble with the branches of band 3's line (vbin3, vbm3).
  The nine other crossings and the three corners ran these decks whole.
- Cause: numerical, not the circuit. The receiver is two inverters; at the cold end their gain
  is so high that at 1 mV a point the next point's first guess lies outside Newton's reach: the
  same deck ran whole at 0.5, 0.2 and 0.1 mV (0.2 to 0.7 CPU-s). In the kick decks the stop is
  a branch current of a band line (picoamperes through the gate capacitance of the band
  switches as the ring's nodes swing) that does not meet ngspice's absolute current tolerance
  (abstol, 1 pA) at the kick's step. Copies of the 0.75 ps decks, ngspice alone: both ran to
  their end at a 0.5 ps step (61 776 and 59 040 time points) and with abstol = 1e-10; the
  typical process's also without KLU and with Gear, the fast process's stopped again without
  KLU, with Gear and with trtol = 1.
- Fix, in the benches (no tolerance moved): benches/noise_vco.py run_kicks runs a kick deck
  that stops at 0.75 ps once more at 0.5 ps (KICK_TSTEP_RETRY2, as TAG + kick_fine2), the same
  deck at a finer step as its first rerun; benches/noise_cp.py runs the receiver's sweep that
  stops on its step once more at 0.2 mV (REF_DC_STEPS_V, the failed log kept as
  ref_rx_dc.step0.log). A deck that runs whole as written runs as before, so no figure of a run
  in which no deck stopped moves. Tests: tests/test_noise_vco_stack.py (run_kicks),
  tests/test_ref_rx_dc_step.py.

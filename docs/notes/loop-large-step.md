# loop: the whole macro aborts at a 4 or 5 ps maximum step

- What broke: to cut the loop bench's CPU time, its macro passes were run with a maximum step of
  4 and 5 ps (trap) against the 2 ps it had, at tt. Every variant aborted with "Timestep too small"
  (the step cut to 5e-24 s) in at least one pass, at times with nothing in common:
  - 5 ps: the open-loop pass at 1.16 ns, and again at 0.85 ns with a smooth supply ramp and at
    1.16 ns ("trouble with node xrefrx.mid", the reference receiver) with itl4 = 40;
  - 4 ps: the closed loop at 86.1 ns (2.5 ns with d_cosim's output delay at 10 ps, 7.8 ns with
    itl4 = 40), and the open-loop pass of the rudi_ctrl deck at 2.2 ns;
  - 4 ps with reltol 2e-3, abstol 1e-11, vntol 1e-5: the open-loop pass.
  The VCO preset runs (VCO, bias, phase buffers, lanes) also aborted at 4 ps (0.63 ns, in the
  bias cell) while they ran at 2 ps.
- Cause: not found in the time there was. The failures are not at one block or one event; most
  fall in the start-up from a dead supply (the dynamic flops, the DTC's latch and the receiver's
  first inverter swing through their high-gain region then), one in the locked loop. The steps
  are nearly all at the maximum (1.0 time point a maximum step), so a larger maximum puts each
  of those fast transitions into a few steps, where Newton does not converge and the step is cut
  to nothing.
- What was done: the macro passes take 3 ps, which ran every pass in five runs (three at tt,
  one at ss_hot, one at ff_cold) and agreed with 2 ps within 0.5 ps at tt
  (docs/notes/loop-bench-cpu.md); the preset runs keep 2 ps (PRESET_STEP). 4 or 5 ps, the main lever left on the bench's CPU time, stays open.
- 2 ps is not immune either: one open-loop pass of the rudi_ctrl deck at ss_hot aborted at its
  very last time point (33.5 ns, "trouble with node adac_bias_en#branch_1_0", the bias_en
  bridge's output); with the pass's end moved 0.8 ns later, the same deck ran.

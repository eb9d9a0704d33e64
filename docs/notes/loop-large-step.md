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

## 2026-12-19: the first 40 ns of pass 2 at 4 and 5 ps, and 3 ns at 5 ps with four changes

What was run: the pass-2 deck of a tt run of the bench at commit 30e8ecc (three writes, two-stage
drivers, reltol 2e-3, abstol 1 nA, vntol 10 uV), cut to its first 40 ns, at a 4 ps and a 5 ps
maximum step (trap), through benches/spice.py run(); then the same deck cut to 3 ns at 5 ps with
one change each. The run folders were temporary ones (not kept).

| deck | stop |
|---|---|
| 40 ns, 4 ps | "Timestep too small" at 19.52 ns, cause unrecorded (no node named) |
| 40 ns, 5 ps | the same at 0.832 ns, cause unrecorded |
| 3 ns, 5 ps, dac_bridge edges 50 ps (20 ps) | at 0.603 ns, "trouble with node ref" (the reference receiver's output) |
| 3 ns, 5 ps, adc_bridge delays 10 ps (1 ps) | at 0.832 ns, cause unrecorded |
| 3 ns, 5 ps, rshunt = 1e12 | at 0.603 ns, cause unrecorded |

- The 5 ps run saved every node up to 0.8318 ns: the steps before the stop were all 5 ps (23 of
  185 shorter, all in the supply ramp), and the nodes that moved most over the last three steps
  were the VCO's phases and the phase buffers' outputs (ck0, ck3: 0.6 V in 15 ps) and the lane
  loads behind them. The stop comes after an accepted point (time = the last point, step
  6e-24 s): no step from that point converges, which a step too long for an edge would not
  give (a shorter step would then converge). It looks like a discontinuity at the accepted
  point (an event of the cosimulated logic or a bridge at that instant) more than a node with no
  capacitance; ngspice names no node, so that was not settled.
- Then the same 3 ns deck with the logic's bridges, the cosimulated logic and its stimulus
  replaced by fixed levels (the lock state's words: band 7, n = 14, code 0, bias, DTC on, pump
  off): no digital event is left in it. At 3 ps it ran (1 012 points); at 5 ps it stopped all the
  same:

  | fixed-level deck at 5 ps | stop |
  |---|---|
  | as above (PWL supply, 0 to 0.7 V in 0.5 ns) | 0.5075 ns, "trouble with node xrudi.up" |
  | raised-cosine supply ramp of 0.5 ns (no breakpoint) | 0.4995 ns, "xrudi.ib_cp" |
  | ngspice's default tolerances (reltol 1e-3, abstol 1 pA, vntol 1 uV) | 0.5075 ns, "xrudi.xpfd.upi" |
  | PWL supply ramp of 2 ns | 1.940 ns, "xrefrx.mid" |

  So the logic's events are not the cause: the stop follows the supply's arrival at its full
  level (the end of the ramp, whatever its length or shape), where the dynamic flops and
  latches that start from an all-zero state resolve, and the node named changes from run to
  run (the PFD's output and internal node, the bias cell's pump output, the reference
  receiver). Every node named has its {cwire} capacitor (circuits/pfd.sp, benches/drivers.sp):
  no node without capacitance was found there. Not settled: which regeneration Newton loses at
  5 ps. A start that reaches the full supply under a shorter step (a first transient at 2 ps
  up to a few ns, then the rest at 5 ps, which ngspice's one .tran cannot do) would test that.
- The bench keeps 3 ps (MAX_STEP). A 4 or 5 ps step stays open; the earlier record
  (docs/notes/loop-bench-cpu.md, "Start error and settling": a 4 ps run with rshunt took 4 %
  fewer Newton iterations than 3 ps over 40 ns) says it buys little even when it runs, since
  the iterations follow the switching.

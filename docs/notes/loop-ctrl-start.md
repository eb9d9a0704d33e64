# loop: starting the closed loop with the controller (rudi_ctrl) in the deck

- What broke: with rudi_ctrl cosimulated instead of the bare accumulator, the logic's start
  (reset, register writes, bias on, pump on) is timed by reference edges, and the bench sets its
  initial phase error by moving the reference's phase. Two first attempts failed:
  1. An open-loop pass at the closed loop's own reference phase (so that the start is the same)
     found its feedback edge 1.43 ns away from where the first open-loop pass had put it: the
     start (bias on, the first DTC edges, the clocks the accumulator got) moves with the
     reference, so the phase of fb against ref does not follow a change of the reference's phase.
  2. With the bias turned on by the second write (GAIN first), the bias was off for 12 ns; the
     VCO's and the DTC's bias filters (0.5 us, preset by .ic to their settled level) drooped
     while their inputs were off, and the open-loop pass measured the VCO while they recovered:
     the closed loop started 0.5 % slow and its phase error ran down by 20 ps a cycle.
- Fix: the reference keeps the open-loop pass's phase through the whole start, so that both
  passes start alike, and its phase is moved afterwards, smoothly (a raised-cosine ramp of the
  sine's phase, no breakpoint), between the last register write and the pump's enable, when the
  pump is off and the logic only counts those edges; the shift is what puts the first compared
  reference edge START_ERROR_PS after its feedback edge. The reset is released before the supply
  is up and the first write is CTRL open (bias on) at the first reference edge, so the bias is
  off only until about 5 to 9 ns; the open-loop pass measures the VCO from 4 ns after it. The
  writes and the reference edges of the run are replayed in the logic's Python mirror, which
  must give the outputs that the blocks saw (docs/notes/loop-cosim-timing.md).

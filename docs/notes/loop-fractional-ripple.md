# loop: a fractional pattern in the locked phase error (the DTC's cancellation falls short)

- What broke: with the DTC and loop filter of this revision, the closed loop at tt settles in
  about 20 reference cycles from its 130 to 165 ps start, but its phase error then carries a
  pattern that repeats every 8 reference cycles (the period of the fraction 96/256) of 14 to 25 ps
  peak to peak, on a static offset of about 10 to 17 ps that creeps up by a few ps over the last
  50 cycles. The largest edge error over those cycles, the lock_phase figure, is 27 to 30 ps
  against the specification's 25 ps, although the loop is locked (frequency error 33 to 41 ppm).
  With the DTC of the revision before (build/h_loop/step_2p, gain word 133) the same bench gave
  6.2 ps.
- Measured cause: the pattern, folded on the 8-cycle period over the last 48 cycles with the
  offset's drift removed, is a straight line in the accumulator's residue r (0 to 1): 18.2 ps per
  unit of r at tt with rudi_ctrl (ctrl_tt), 17.2 ps with rudi_accum (acc_tt), 28.5 ps at ff_cold
  (acc_ff_cold), with a residual of 2 to 4 ps^2. A line in r is a DTC gain error: the DTC's
  cancellation in the loop is short of one VCO period (278 ps) by 6 % at tt and 10 % at ff_cold,
  while the gain word comes from the DTC's static delays at codes 0 and 255 (preset_dtc_lsb_ps
  2.518 at tt, word 111, within 0.5 % of a VCO period). So the DTC's delay step per code in the
  loop, where the code changes every cycle, is not the static one; its settling from one code to
  the next, or its delay against the ramp start at the codes the loop uses (0 to 111 of 255), are
  the candidates, for the DTC's own bench to measure with changing codes.
- Fix: not made here (the DTC and its trim are other blocks' work). The sign-LMS trim of the
  specification is the design's answer to a gain error; the loop bench runs with the LMS off
  (lms_en = 0, so that the step response is the loop's own) and the lock detector did not declare
  lock within the run, so the LMS would not have run. A gain word preset from the DTC measured
  with codes changing as in the loop, or the LMS run before the compared cycles, are the two ways
  to take it out.

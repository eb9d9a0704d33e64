# loop: a fractional pattern in the locked phase error (the DTC's cancellation falls short)

- What broke: with the DTC and loop filter of this revision, the closed loop settles in about 20
  reference cycles from its 130 to 165 ps start, but its phase error then carries a pattern that
  repeats every 8 reference cycles (the period of the fraction 96/256), 8 to 26 ps peak to peak,
  on an offset of 12 to 23 ps that creeps up by 12 to 17 ps over the last 50 cycles. The largest
  edge error over those cycles, the lock_phase figure, is 37.6 ps at tt, 26.1 at ss_hot and
  31.9 at ff_cold (rudi_ctrl, 3 ps: c3_tt, c3_ss_hot, c3_ff_cold) against the specification's
  25 ps, although the loop is locked (frequency error 13 to 45 ppm).
  With the DTC of the revision before (build/h_loop/step_2p, gain word 133) the same bench gave
  6.2 ps.
- Measured cause: the pattern, folded on the 8-cycle period over the last 48 cycles with the
  offset's drift removed, is a straight line in the accumulator's residue r (0 to 1): 18.1 ps per
  unit of r at tt (c3_tt; 18.2 with 2 ps, ctrl_tt; 17.2 with rudi_accum, acc_tt), 8.8 at ss_hot
  (c3_ss_hot) and 29.7 at ff_cold (c3_ff_cold), with a residual of 1.3 to 4 ps^2. A line in r is a DTC gain error: the DTC's
  cancellation in the loop is short of one VCO period (278 ps) by 6.5 % at tt, 3 % at ss_hot and
  11 % at ff_cold,
  while the gain word comes from the DTC's static delays at codes 0 and 255 (preset_dtc_lsb_ps
  2.518 at tt, word 111, within 0.5 % of a VCO period). So the DTC's delay step per code in the
  loop, where the code changes every cycle, is not the static one; its settling from one code to
  the next, or its delay against the ramp start at the codes the loop uses (0 to 111 of 255), are
  the candidates, for the DTC's own bench to measure with changing codes. (Loading the bias
  cell's other outputs with the real pump and VCO instead of diode sinks in the DTC's preset run
  moved its bias input by 13 mV but its LSB by under 0.1 %: not the cause.) The creeping offset
  is not a frequency error of the VCO (the output frequency is within 13 to 45 ppm): fb moves
  against the VCO's edges, so the DTC's delay itself drifts over the run, as it would if its
  filtered mirror were not at the level it takes in the loop.
- Check of the cause: the same bench at tt with the gain word scaled by 1.065 (111 to 118; a
  study knob, RUDI_LOOP_GAIN_SCALE, never a sign-off figure; run gs_tt) took the 8-cycle pattern
  from 15.2 to 1.8 ps peak to peak. What is left is the creeping offset (+14.2 ps over the last 50
  cycles, mean 26.8 ps), so its lock_phase figure was still 34.4 ps: the offset's drift is the
  second cause, and it is not the DTC's gain.
- Fix: not made here (the DTC and its trim are other blocks' work). The sign-LMS trim of the
  specification is the design's answer to a gain error; the loop bench runs with the LMS off
  (lms_en = 0, so that the step response is the loop's own) and the lock detector did not declare
  lock within the run, so the LMS would not have run. A gain word preset from the DTC measured
  with codes changing as in the loop, or the LMS run before the compared cycles, are the two ways
  to take it out.

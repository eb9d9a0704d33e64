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

## Attempt 2: the bias filters at their level in operation, the gain word from the DTC's bench

- Measured cause of both parts (tt, schematic, the bench's own preset runs): the bench read the
  blocks' bias-filter levels from a run that started every filter node (xvco.ibf, xdtc.ibf) at
  0 V, so the filtered mirrors drew no current while the bias cell's outputs were read, and the
  bias cell's outputs move with that current: ib_dtc read 0.4264 V and ib_vco 0.3682 V; the same
  run with the filters started at those levels gave 0.4394 and 0.3763 V, and a third 0.4398 and
  0.3765 V (13 and 8 mV, then 0.4 and 0.2 mV). The dtc bench's own dc level of xdtc.ibf (dtc
  filter level, its operating point) is 0.4398 V. So the macro passes started the DTC's filter
  about 12 mV and the VCO's about 6 mV below their levels, and they charged towards them over
  the run (0.5 us): the DTC's ramp current rose, its delays fell, and fb crept earlier. The DTC's
  preset runs held xdtc.ibf at the same low level, so they measured a ramp current about 18 %
  low: an LSB of 2.518 ps against 2.132 ps from the dtc bench's code_delays (codes 0, 64, 128,
  192, 255 at the loop's 3.59375 GHz, a least-squares line, 0.09 ps from the line at most).
  The two parts fit one drift: between the start's 0.4277 V and 0.4398 V the filter has
  reached about 0.433 V in the middle of the compared window (1 - exp(-270 ns / 0.5 us)), where
  the LSB (2.518 ps at 0.4264 V, 2.132 ps at 0.4398 V) is about 2.33 ps: gs_tt's gain word 118
  that cancelled the pattern means 2.35 ps. Over the window (170 to 370 ns) the filter rises
  by a further 2.8 mV, about 4 % more ramp current, which takes of the order of 15 ps off
  delays of 350 to 600 ps: the creeping offset of 12 to 17 ps.
- Change (benches/loop.py only, no circuit change): (1) the filter levels come from up to four
  runs, each starting the filters at the levels of the run before (the first at 0 V), until no
  level moves by 0.5 mV (three runs at every corner: the levels move by 3 % of the step each
  run); the DTC's droop while the bias is off is then added as before. (2) The DTC's LSB and
  offset are a least-squares line through benches/dtc.py code_delays at codes 0, 64, 128, 192
  and 255, clocked at the loop's output frequency (the DTC fed by the bias cell, its filter at
  its operating point), in place of the bench's own two static runs; the gain word is one VCO
  period in those LSB to the GAIN register's 7 fraction bits (rudi_accum keeps a whole word):
  130.53 at tt, 110.13 at ss_hot, 173.61 at ff_cold (111, 97, 143 before). (3) Pass 2 saves
  each filtered block's bias input and filter node, and prints the input's mean over the
  compared cycles and the filter's drift across them (bias_filter_*_drift_mv).
- Cost: the two added filter runs against one dtc run for two: with the VCO and phase_buf of the
  runs above (commit of 06:00), 16.1 + 7.5 CPU-s of filter runs and 12.0 s of DTC against 5.1 +
  6.8 and 23.8 s before: no change. With the VCO and phase_buf of 06:35 (556 and 410 devices,
  60 and 32 before) each filter run takes 20 to 27 CPU-s, so the two added runs cost about
  50 s and the DTC saves 10 s: about 0.7 CPU-minutes more a corner. (A secant step on the first
  two runs would give the third run's levels within 0.03 mV at tt, from these runs' logs: a
  saving of one run not yet taken.)
- Result (schematic, transistors, rudi_ctrl, 3 ps, 35 + 50 cycles; benches/loop.py of this
  attempt run directly with the SIGNOFF_* settings of each corner on the cells netlist of run
  gs_tt, that is the VCO and phase_buf of the runs of attempt 1 and every other cell as at 06:35;
  runs oldvco_tt, oldvco_ss_hot, oldvco_ff_cold; a study, not a sign-off run):

  | corner | gain word | initial error | phase_error_ps | freq_error_ppm | step_mismatch_pct | filter drift in the window (DTC, VCO) | CPU / wall min |
  |---|---|---|---|---|---|---|---|
  | tt | 130.53 | 144.46 ps | 18.378 | 10.704 | 0.75 | +0.012, -0.014 mV | 29.2 / 30.0 |
  | ss_hot | 110.13 | 137.17 ps | 12.039 | 3.051 | 4.57 | +0.008, -0.008 mV | 26.8 / 27.6 |
  | ff_cold | 173.61 | 156.49 ps | 33.355 | 20.049 | 3.27 | +0.017, -0.027 mV | 33.4 / 34.2 |

  (CPU: user + sys of the whole bench under /usr/bin/time, with about eight other ngspice runs
  on the eight cores; presets 0.97 / 0.95, pass 1 2.58 / 2.29, pass 2 25.2 / 23.1 CPU-minutes
  at tt / ss_hot; pass 2 took 123 791 time points at tt against 123 829 in gs_tt, so its
  extra CPU against gs_tt's 21.3 minutes is the machine's load, not the change.) Against attempt 1 (37.6 and 26.1 ps): over the last 50 cycles the 8-cycle
  pattern, folded after a line is taken out, is 2.3 ps peak to peak at tt and 2.0 at ss_hot
  (15.2 before at tt), the drift 1.0 and 2.2 ps (+14.2 before), and what is left of the
  phase_error figure is a steady offset: the mean of ref - fb is -15.7 ps at tt and -10.1 ps at
  ss_hot (fb after ref), with 7.3 and 4.3 ps peak to peak. At ff_cold the pattern is 1.7 ps
  and the filters do not move, but ref - fb settles onto -28.7 ps on average (from -20.7 ps at
  the window's first edge to about -31 ps 12 cycles later, then flat within 1.5 ps): lock_phase
  is met at tt and ss_hot and missed at ff_cold by that steady offset. It is the loop's static
  phase error (pump, PFD), no longer the DTC's cancellation, and the next cause to measure at
  ff_cold; the model's step agrees within 0.75, 4.57 and 3.27 % of the initial error
  (model_agreement).
- The same bench on the circuits of 06:35 (`signoff sim signoff/rudi.toml loop`, build/h_lf/loop_*):
  the new VCO and phase_buf make every preset and pass about four times slower (tt presets 5.7
  CPU-minutes, of which the band search and curve 3.7; ss_hot pass 1 6.7 CPU-minutes against
  1.9), so pass 2 would take roughly 65 to 90 CPU-minutes a corner (pass 1 scaled); the tt run was still in pass 2 at
  the end of this attempt, and the ss_hot and ff_cold runs were stopped to free the cores for the
  study above. Their presets gave the same filter levels and gain words as the study (tt 130.53,
  ss_hot 110.13, ff_cold 173.61) with bands 7, 2 and 10.

## Attempt 3: the offset at ff_cold is the tail of the step, not a static error

With the bench started from 60 ps instead of 140 ps (docs/notes/loop-bench-cpu.md, "Start error
and settling", runs v2_C), the level that ref - fb settles onto in the window scaled with the start
error: -7 ps at tt (-15.7 from 140 ps), -4 ps at ss_hot (-10.1), -17 to -15 ps at ff_cold (-28.7),
and at ff_cold it turns back towards zero inside the window (-18 ps at cycle 47, -15 ps at cycle
75), while vctrl still rises by 0.7 mV across the window (the loop filter's C1 recharging). So the "steady
offset" is the type-II loop's undershoot after a phase step, which returns to zero with the
filter's zero (R1 C1 = 288 ns, 72 reference cycles), not the pump's or the PFD's static error (the
pump's mismatch is 0.15 % at ff_cold, 0.6 ps of offset with its 29 ps pulse: blocks bench). The
phase figure of the 50-cycle window is then 18.4 ps at ff_cold (33.4 from 140 ps): lock_phase is met
at every corner with this start, and its figure depends on the start error the bench chooses, which
the bench's text and the results table state.

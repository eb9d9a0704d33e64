# Model: the phase-step run pulled a whole reference cycle from starts above about 140 ps

Seen: the loop bench's model_agreement row compares the transistor loop's phase-error
trajectory after a step with the loop model's (model/step.py model_step_trajectory). With the
parameter file of the tt run of the loop bench with rudi_ctrl (band 7, gain word 111, pump code
1, N = 14 + 96/256, the first compared feedback edge picked after 26 ns) the model converged from
140 ps (140, 135.4, 129.2, 119.5 ... ps) but ran away from 164 ps (171.5, 279.3, 449.1, 666.9,
885.7 ... ps, through +-2 ns, back near zero after about 25 cycles), while the transistors
converged (164.0, 159.8, 152.3, 145.9 ... ps). step_mismatch_pct was 1140 % (tt, that run),
1256 % (tt) and 1175 % (ff_cold) on the earlier runs; on the made-up example file (a test input) the
model ran away from every start of 160 to 200 ps.

Cause: the start, not the loop. The model's PFD is a tri-state PFD whose flops run whether the
pump is enabled or not, as the schematic's do (the pump's enable only steers its currents), and
such a PFD keeps the pairing that its first edges gave it. The model's closed-loop run placed the
reference from t = 0, so its first edge came at about 1.2 ns, four nanoseconds before the first
feedback edge (5.12 ns: the first terminal count after reset, the retiming edge and the DTC's
delay). up rose there and waited for that feedback edge, and from then on every reference edge
paired with the feedback edge that came Tref - e0 after it, not with the one e0 before it:
with the pump off nothing moves that pairing. When cp_en rose, the loop saw the reference ahead by
4 ns - 164 ps, pumped up for 3.8 ns a cycle, and pulled the feedback edge a whole reference
period forward; measured by the nearest edges (the trajectory's pairing) that is an error that
grows from 164 ps to 2 ns and wraps. At 140 ps the reference edge after the first feedback edge
fell 0.5 ps inside the reset pulse (reset until 5.1565 ns, reference at 5.1560 ns), was lost,
and the PFD ended in the nearest pairing by chance: the threshold was about 140.5 ps with that
file, which is why smaller steps converged. The transistor bench's PFD pairs each reference edge
with its nearest feedback edge when the pump starts (its trajectory starts at the step and
falls), which is what a step response compares.

Fix (model/loop.py, model/step.py):
- Plant takes ref_start: the reference starts there (its earlier edges are absent).
  model_step_trajectory starts the reference half a period before the first feedback edge, so
  the first reference edge is within half a period of it and the PFD pairs nearest edges from
  the first pair on, for any step within half a period.
- Plant.next_event(until=t) stops between edges (returns None at t), and run_fixed raises cp_en
  at t_enable itself; before, it rose at the first event after t_enable, which was harmless for
  the half-period enable (a reference falling edge comes then) and not for others.
- model_step_trajectory takes t_enable_before_s (default half a reference period, as before):
  how long before the first compared edge cp_en rises. With rudi_ctrl the pump is enabled at the
  4th reference edge after the last write, one period before the first compared edge (the bench
  measures 3.987 ns at tt); enabled then, the pump takes the comparison of the edge before: for a
  start with fb late by 150 ps its up pulse moves the first compared error by 2.3 ps (example
  file), for fb early only the tail of the reset pulse is pumped.
- The trajectory is taken from the reference edges after t_ref_first - Tref/2 (before: after the
  enable time, which with a one-period enable would have taken one edge too early).

After (model, no noise, run again here on the saved parameter files (loop_params.json) and
trajectories (lock_trace.csv) of the loop bench's runs with rudi_ctrl in build/h_loop/ (ctrl_tt,
c3_tt, c3_ff_cold, ctrl_ss_hot; schematic figures of those runs), with the bench's inputs: the
transistor trajectory's first entry as the step, the measured enable time):

| run (loop bench, rudi_ctrl) | step (ps) | model, first cycles (ps)        | step_mismatch_pct |
|-----------------------------|-----------|---------------------------------|-------------------|
| tt (ctrl_tt)                | 164.0     | 164.0, 158.7, 151.2, 139.8, 126.9 | 24.1 (was 1140) |
| tt (c3_tt)                  | 153.3     | 153.3, 148.9, 142.6, 132.8, 121.4 | 32.5 (was 1256) |
| ff_cold (c3_ff_cold)        | 166.1     | 166.1, 159.3, 152.4, 140.8, 130.3 | 31.1 (was 1175) |
| ss_hot (ctrl_ss_hot)        | 134.5     | 134.5, 132.2, 124.3, 116.9, 108.8 | 28.4 (unchanged) |

The 140 ps start of the same tt file is unchanged (140.0, 135.4, 129.2, 119.5, 108.2 ... ps).
On the example file steps of 140 to 200 ps follow the linear loop's step response within 2.7 to
2.9 % of the step over 100 cycles (tests/test_step.py).

Still open: the row's 20 % is not met by these runs. The divergence is gone; what remains is a
late difference (worst at cycles 70 to 80): the model undershoots to -20 ps and creeps back (at
tt), while the transistor trajectory stays positive, 5 to 27 ps from cycle 30 on, and still
rises at about 0.16 ps a cycle at the end. That is the shape of a loop that also takes out a
frequency error: the model started with vctrl 1.5 mV above the vctrl at which its curve gives
N fref gives 14.9 % (tt) and 16.6 % (ss_hot), and 22.5 % at ff_cold with 2 mV (model runs as
above, vctrl_enable moved). The transistor run at tt started from 0.3761 V (its target 0.3759 V)
and its vctrl, sampled at the reference edges (just after each dn pulse's step on C2), was
0.3745 V at cycle 40 and 0.3739 V at its end, still falling: its lock point is about 2 mV below
the target, a start about 4 MHz fast at 2.2 GHz/V. Where that comes from (the target is a
one-point correction by the preset's gain over the 31.5 MHz between the VCO's own curve and the
macro's open-loop frequency, or the pump's enable) is the loop bench's to find.

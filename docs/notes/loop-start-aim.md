# Loop bench: the start landed under its 45 ps minimum

- What broke: bench loop at the three corners (`signoff sim signoff/rudi.toml loop --corner
  tt,ss_hot,ff_cold`, commit 8f6efcb, the phase buffers with their clock chain for the divider
  and the DTC, the VCO's footers and the DTC's long devices as stacks) aimed the phase error at
  the first compared edge at 52 ps (START_ERROR_PS) and started with 43.2 ps at tt and 44.3 ps at
  ss_hot, under the bench's minimum of 45 ps (MIN_START_ERROR_PS), so both runs failed after
  their pass 2 (ff_cold started at 51.85 ps and ran whole: 9.230 ps, 48.733 ppm, 4.68 %). The
  ss_hot run printed its figures before the check: 5.320 ps, 34.313 ppm, 8.55 %; tt 12.035 ps,
  23.474 ppm, 15.66 %.
- Cause, as far as it was found: the start is placed from pass 1's feedback edges, and pass 2's
  start lands a few ps off that aim at each corner (the earlier runs' starts: 57.57 / 48.31 /
  65.70 ps in the clean-clone CI run of d7d1792 from the same 52 ps aim). With the divider's and
  the DTC's clock now on its own chain (a different delay from p0 to the divider than ck0's), the
  tt and ss_hot starts came out 8 ps short. Why pass 2 lands short by that much was not found.
- Fix: the aim is 60 ps, so that a start as far off its aim as these still meets the 45 ps
  minimum; the minimum is unchanged. The rows' window and the settling cycles are unchanged, so
  the bench's CPU does not change; the phase and frequency figures in the window follow the
  step's size (the slow tail scales with it).
- With the 60 ps aim (`signoff sim signoff/rudi.toml loop --corner tt,ss_hot`, commit 239ad46,
  beside the flow bench): tt started at 51.25 ps and gave 13.122 ps, 30.085 ppm, 13.04 % (36.4
  minutes), ss_hot 52.35 ps: 6.074 ps, 39.836 ppm, 7.62 % (32.6 minutes). ff_cold was not rerun
  with it; it stayed on signoff/pending (loop_start_aim) until a whole run showed it.
- The whole run: in the clean-clone CI run of commit 411a474 (SIGNOFF PASS) bench loop started
  at 51.25 / 52.35 / 60.15 ps (tt / ss_hot / ff_cold), every start above the 45 ps minimum, and
  gave 13.122 / 6.068 / 10.832 ps, 30.085 / 39.793 / 56.460 ppm, 13.04 / 7.62 / 4.22 % in 39.90 /
  37.16 / 40.96 minutes of its 50. So the aim holds at the three corners, and loop_start_aim is
  off signoff/pending. Still not found: why pass 2 lands 8 to 9 ps under its aim at tt and ss_hot
  (the margin to the minimum is 6.25 ps at tt).


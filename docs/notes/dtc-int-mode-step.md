# dtc: switching to integer mode moved the feedback edge by about 650 ps

- What was wrong: integer mode (en = 0) was a bypass that set `out` about 136 ps after the
  retiming edge (tt), while fractional mode at code 0 gave 785 ps: changing modes was a phase step
  of about 650 ps at the PFD (benches/dtc.py, previous circuit).
- Cause: the bypass (mbx1/mbx2, docs/notes/dtc-int-mode-rail.md) skipped the ramp altogether.
- Fix: with the ramp before the code range now short, integer mode runs the code-0 ramp: en = 0
  holds every plate at vdd in reset (mbe_k) and cuts the plates' pull-downs (mbg), so the delay is
  the code-0 delay whatever c is; mbx1/mbx2 are gone. The dtc bench prints int_mode_delay_ps beside
  offset_ps and their difference, int_mode_step_ps: 0.014 / 0.024 / 0.002 ps at 4.0 GHz (tt /
  ss_hot / ff_cold, `signoff sim ... dtc`), with int_mode_spread_ps over c = 0, 255 of 0.09 /
  0.14 / 0.06 ps (the pull-down node nv floats in this mode: a fixed offset while the code is
  held).

# cp: a zero-error pulse left 0.21 fC on the filter, so the loop locked 5 ps off

- What broke: with the enable made a steering enable (each switch gate line through a
  transmission gate in the pump), the pfd + cp run at zero phase error left +0.23 fC a cycle on
  the filter at tt (benches/blocks.py pfd_q0_fc): the loop's lock point sat at fb 5.4 ps early,
  and the `early` detector, which the DTC gain trim reads, flips near zero phase error.
- Cause: the two output switches do not conduct for the same time in a pulse whose gate edges
  cross mid-supply together. A diagnostic run with ammeters in series with mpup and mndn (own
  copy of the cell) gave 39.5 ps of up current against 34.0 ps of dn current: the nmos switch
  turns on late and off early (its gate must pass nd + Vt, near 80 % of the swing, and its
  drive came through two transmission gates), the pmos switch less so.
- Fix: the four switch gates come from NAND and NOR gates of the pfd's outputs and the pump's
  on signal (upbg = NAND(up, pon), dng = NOR(dnb, ponb), ...), which drive them with sharper
  edges, and their strengths were set so that the two charges match (one or two fins at a time,
  each step checked at the three corners with the same diagnostic): the series nmos of upbg's
  NAND 8 fins, the series pmos of dng's NOR 4 and its dnb nmos 4. After the pfd's `early`
  detector was changed (docs/notes/pfd-early-threshold.md) the NOR's pmos went from 2 back to 4
  fins (at 2 ss_hot gave +0.14 fC). benches/blocks.py then gives a net charge a cycle at zero
  phase error (pfd_q0_fc) of -0.040 fC (tt), -0.029 (ss_hot), +0.016 (ff_cold) at code 0, lock
  points (pfd_lock_ps, fb - ref) of +0.81, +0.37 and -0.10 ps; at the loop's code 1 -0.022,
  +0.014, +0.036 fC and +0.29, -0.54, -0.39 ps.

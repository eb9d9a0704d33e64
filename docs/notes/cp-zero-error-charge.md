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
  edges, and their strengths were set so that the two charges match: moving the series nmos
  of upbg's NAND from 4 to 8 fins, the series pmos of dng's NOR from 4 to 2 and its nmos from
  2 to 4 took the net charge from -0.18 fC through -0.11, -0.06, -0.03 to -0.020 fC (tt),
  +0.026 (ss_hot), +0.010 (ff_cold): about 0.5 ps of phase at every corner.

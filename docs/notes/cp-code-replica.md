# cp: the pump-current code put the up and down currents 5 to 30 % apart

- What broke: the first version of the 2-bit code added gate-switched segments to the main
  sources only. At code 3 the DC sweep gave up 5 % below dn at 0.20 V (tt) and 30 % at 0.55 V
  (ss_hot); widening the nmos switch to 8 fins (for the zero-error charge) put even code 0 at
  6.5 % apart at 0.15 V.
- Cause: the replica branch, which sets the pmos sources' gate so that their current equals
  the nmos sources' at vctrl, must copy the main branch's current density in every device,
  switches included. With fixed replica segments the main switches carried up to 1.75 times
  the replica's density, and the replica's nmos switch (1 fin) no longer matched 8 main fins
  at 1/4.
- Fix: the replica gets the same code segments at 1/4 (mnrx0 1, mnrx1 2, mprx0 2, mprx1 4
  fins, on the same switched gate nodes) and its nmos switch 2 fins. Worst mismatch over
  0.20 .. 0.50 V is then under 1.5 % at every code and corner except code 3 at ss_hot near
  0.50 V (the pmos side near the end of its headroom); see the bench's cp_mismatch_pct_*.

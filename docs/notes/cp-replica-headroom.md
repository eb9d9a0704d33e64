# cp: the replica loop lost vctrl above 0.45 V at ss_hot

- What broke: the first cut (pmos sources pmos_lvt 16 fins, error-amplifier pair nmos_slvt)
  matched up and dn within 0.5 % at mid-range but up fell to 38 uA against 43 uA dn at
  vctrl = 0.55 V (tt), and to 25 uA (ss_hot, 55 % mismatch): the replica's midpoint stopped at
  0.46 V while vctrl went on to 0.55 V.
- Cause: at ss_hot only 0.115 V is left across the pmos source and its switch; the source needs a
  lower gate voltage pb there, and the amplifier's output cannot go below its tail node
  (vctrl - Vgs of the pair), which a low-Vt pair keeps high.
- Fix: pmos sources pmos_slvt with 32 fins (1.25 uA a fin, so less Vsg is needed) and an nmos_rvt
  pair (a larger Vgs puts the tail node lower). Worst mismatch over 0.15..0.55 V in the DC sweep of
  benches/blocks.py: 1.1 % (tt), 2.9 % (ss_hot, at 0.525 V), 0.7 % (ff_cold); in the sizing sweeps a slvt pair
  gave 28 % and an lvt pair 7 % at ss_hot 0.55 V.

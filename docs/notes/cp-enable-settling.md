# cp: the first pulses after cp_en pumped with settling currents

- What broke: en = 0 cut the bias current into the pump and lifted the pmos sources' gate, so
  the nmos sources, the replica loop and the error amplifier all started from off when cp_en
  rose: the first cycles of the closed loop pumped currents that were still settling (the
  replica loop needs about 10 ns).
- Fix: en (and hold) only steer. pon = en AND NOT hold parks the four switch gates so that both
  currents flow into the opposite rails; the bias, the sources, the replica and the amplifier
  run all the time the bias runs. benches/blocks.py raises en half a period before a reference
  edge and compares the charge of the first pulse after it with the settled pulses
  (cp_first_pulse_pct_*, at -100 / +100 ps of phase error, pump code 1): +0.10 / -0.03 % (tt),
  +0.08 / -0.05 % (ss_hot), +0.09 / -0.02 % (ff_cold).

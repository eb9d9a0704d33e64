# bias: the first resistor value gave twice the current

- What broke: with R = 5k in the beta multiplier (mn1 2 fins, mn2 8 fins, nmos_slvt l=40n) the DC
  check gave 20.2 uA at tt instead of 10 uA.
- Cause: at these current densities the devices are in moderate inversion, where neither the
  square law (I ~ 1/R^2) nor the weak-inversion law (I ~ n Vt ln K / R) holds; the current fell
  from 20 uA at 5k to 7.5 uA at 10k, steeper than either.
- Fix: a DC sweep of R at tt (8k: 10.4 uA, 8.5k: 9.5 uA) and R = 8.2k. benches/blocks.py then gave
  10.07 uA (tt), 10.02 (ss_hot), 11.06 (ff_cold) from each output.

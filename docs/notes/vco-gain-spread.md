# vco: gain at the lock point three times higher at ff_cold than at ss_hot

- What broke: with the tuning footer (nmos_slvt, 16 fins on vctrl) beside a fixed footer mirrored
  from ib alone (48 fins), the vco bench gave a gain at the 3.59375 GHz lock point of 1.45 GHz/V at
  ss_hot, 2.70 at tt and 3.76 at ff_cold: a 2.6 times spread, against a loop bandwidth row that
  allows about 3 times for everything.
- Cause: the mirror's gate sits at the ib diode's voltage (0.416 V at ss_hot, 0.355 V at ff_cold in
  an operating-point run of the bias cell into the diode), while vctrl is absolute, so at the fast
  corner the footer on vctrl outweighs the fixed part over more of the range.
- Fix: part of the fixed footer is an always-on nmos_rvt (8 fins, gate at vdd), which is strong
  where the devices are fast; tuning footer 12 fins, mirror 32 fins. The sizing runs of the bench
  then gave 1.30, 1.93 and 2.31 GHz/V (a 1.8 times spread) with every range row still met.

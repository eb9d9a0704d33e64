# loop: vctrl was not where the preset put it when the pump started

- What broke: at ff_cold the first closed loop undershot by 20.7 ps after a 141 ps start and
  crept back with a slow tail, so its frequency error over the last 50 cycles was 97.7 ppm against
  the limit of 100 (tt: 9.4 ps and 34.5 ppm): the loop was also taking out a frequency error.
- Cause: vctrl moves between its initial condition and the pump's enable: the supply ramp couples
  about -2.4 mV into it in the first 0.5 ns (tt), and it then leaks upwards on the filter by about
  0.1 mV/ns while the pump is off. The preset corrected the frequency for the initial condition,
  not for where vctrl actually was; a few mV is several MHz at 2 GHz/V.
- Fix: the open-loop pass now takes the mean vctrl over its own frequency window and vctrl's drift
  up to the enable time, and sets the initial condition so that vctrl is at its target when the pump
  starts; the closed loop runs 100 reference cycles.
- Still open: the pump itself is off (its replica loop unbiased) until cp_en rises, so its first few
  cycles after the enable pump with currents that are still settling (about 10 ns at tt). An enable
  that only steers the currents, with the bias kept running, is the better design; not done yet.

# dtc: about 10 ps of noise an edge from the unfiltered mirror and the long ramp

- What was wrong: the ramp current was five copies of the bias cell's output with no filter, so
  the bias cell's white noise reached the ramp node at 2.1e-11 A/rtHz (tt), and most of the
  785 ps code-0 delay was ramp before the code range (the ramp node had to fall from about 0.54 V
  to the comparator's trip near 0.33 V), which only gathers noise. benches/noise_dtc.py (an
  estimate from .noise at the ramp's bias points and a transient's ramp times) gave 9.6 ps rms an
  edge at tt (ramp 9.57 ps, comparator 1.09 ps) and a flicker coefficient of 1.16e-25 s^2.
- Fix: an RC on the mirror's gate (250 kOhm, 2 pF: 0.32 MHz, as the VCO filters its own mirror),
  which leaves the mirror's own white noise (2.6e-12 A/rtHz); a code range three times as wide
  (cr 122 fF to 66 fF, cascode mic rvt instead of lvt so that the current stays constant down to
  0.64 vdd), which cuts the ramp before the code range to about 280 ps and raises the slope at the
  comparator from 0.30 to 0.45 mV/ps; the comparator kept small (its input noise does not fall with
  size, see circuits/dtc.sp). Same estimate after: 1.14 ps rms an edge at tt (ramp 0.90, comparator
  0.70), flicker coefficient 2.0e-26 s^2.
- The filter's 0.5 us time constant means a deck that powers up from zero has to start the filter
  node at its dc level: benches/dtc.py starts from the dc operating point, and filter_level() in
  benches/dtc.py gives the level for an .ic.

# vco: corner spread with ideal band capacitors

- What broke: a first ring (rvt inverters with NMOS and PMOS latches, 2 fF ideal capacitors on every
  node, footer on vctrl plus a mirror of ib) ran at 2.63 GHz at ss_hot and 6.83 GHz at ff_cold at the
  same band and vctrl = 0.55 V (stand-alone decks in the build folder, schematic): a 2.6 times spread
  at one setting, on top of the 3.0 to 4.0 GHz range itself.
- Cause: ideal capacitors follow cscale (1.2 at ss_hot, 0.8 at ff_cold), which multiplies the
  process, supply and temperature spread of the devices instead of offsetting it.
- Fix: the band is made of PMOS capacitors (gate on the ring node, source and drain on the band
  bit), whose capacitance does not follow cscale, and the ring nodes carry no ideal capacitor
  (only {cwire}). Ring inverters lvt l=40n. The vco bench then met vco_f_min, vco_f_max and
  vco_band_overlap at tt, ss_hot and ff_cold with margin (figures in the bench's output).

# vco: the bias cell's noise through the mirror footer set the VCO's jitter

- What broke: the first phase-noise estimate (benches/noise_vco.py, schematic, tt, band 7,
  vctrl 0.375 V, the ring with its phase resistors) gave s_phi_flicker = 1.39e10 rad^2 Hz^2, of which
  1.32e10 came from the bias cell, the ib diode and rib, through the mirror footer mfm; the ring's
  own devices gave 7.2e8. The VCO alone, high-passed by a 2 MHz loop (noise_vco.py loop_jitter,
  zeta 0.8), came to 5.1 ps rms (2.0 ps in a 6 MHz loop): all of the specification's 5 ps.
- Cause: mfm copies the 10 uA of ib at 32:1 (64:1 once the ring was doubled) into the footer, and the
  rib/cibf low-pass (500 kOhm, 1 pF: 0.32 MHz) passes the bias cell's flicker noise below its pole
  and cuts it only as 1/f^2 above: at 100 kHz that path alone gave S_phi = 3.8e-5 rad^2/Hz
  (-47 dBc/Hz). In a 2 to 6 MHz loop the VCO's noise between 0.1 and 2 MHz is only partly
  suppressed.
- Tried first: the ring doubled (docs/notes/vco-power.md) with rib 1 MOhm and cibf 2 pF (80 kHz,
  a 2 us time constant): the bias part fell to 1.9e9 of 2.33e9, and the VCO's jitter in a 2 MHz
  loop to 2.45 ps as the two-term fit gives it, but 3.40 ps with the filtered bias spectrum itself
  (its plateau below 80 kHz still leaks through the loop's high-pass).
- Fix: the bias-defined share of the fixed footer is cut to a quarter (mfm 16 fins instead of 64)
  and the always-on footer mfo, whose gate is the quiet supply, carries the rest (40 fins instead
  of 16), with the filter back at 500 kOhm and 1 pF (0.5 us). The noise a mirror passes scales as
  its transconductance squared, so this path falls by 16 at the same filter. Figures of the final
  ring: docs/notes/vco-power.md.

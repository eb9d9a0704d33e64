# vco: power against jitter

- What broke (first cut): the first ring (4-fin inverters, 4-fin band unit) drew 0.036 mW at
  ss_hot and 0.063 mW at ff_cold at the lock point (vco bench, schematic). With an assumed ring
  figure of merit of -157 dBc/Hz (a typical value for rings, not measured here), that power gives
  about -72 dBc/Hz at 1 MHz from 3.6 GHz and, above a 4 MHz loop bandwidth, an estimated 8 ps rms:
  over the 5 ps row on its own. Fix then: every ring device, band capacitor and footer device
  scaled by 8 in fins (0.25 to 0.53 mW over the corners at the lock point).
- Sizing from the phase-noise estimate (benches/noise_vco.py: ISF from 48 charge kicks in one
  transient, device noise from .noise at 5 bias points of the cycle; an estimate from simulated
  sensitivities and device noise, schematic, tt, band 7, lock point). The VCO's share of the
  jitter is its S_phi high-passed by a type-II loop (noise_vco.py loop_jitter: zeta 0.8, -3 dB
  bandwidth 2 or 6 MHz, 10 kHz to 100 MHz); the model's sum of every source is the jitter row.

  | ring | VCO power | s_phi_white | s_phi_flicker (of it bias) | VCO jitter, 2 / 6 MHz loop |
  |---|---|---|---|---|
  | 32-fin inverters, phase resistors 4 kOhm, mirror 32:1, filter 0.32 MHz | 0.38 mW | 2.10e3 | 1.39e10 (1.32e10) | 5.12 / 1.96 ps |
  | doubled, mirror 64:1, filter 80 kHz | 0.75 mW | 1.15e3 | 2.33e9 (1.90e9) | 2.45 / 1.09 ps |
  | doubled, mirror 16:1 (mfm 16 fins, mfo 40), filter 0.32 MHz (final) | 0.75 mW | 1.09e3 | 1.29e9 (0.84e9) | 2.06 / 0.98 ps |

  (rad^2 Hz and rad^2 Hz^2; the bias part there is matched at 2 MHz, at tt band 7, vctrl 0.375 V
  for the first two rows and 0.36 V for the third.) The final ring with the bias part matched at
  1 MHz, as noise_vco.py now does, each corner at the vco bench's lock point
  (`python3 benches/noise_vco.py` with VCO_BAND and VCO_VCTRL set to it, the SIGNOFF_* variables
  and netlist of that corner's `signoff sim signoff/rudi.toml vco` run):

  | corner | band, vctrl | f_osc | s_phi_white | s_phi_flicker (of it bias) | L(1 MHz) | VCO jitter, 2 / 6 MHz loop |
  |---|---|---|---|---|---|---|
  | tt | 7, 0.354 V | 3.597 GHz | 1.11e3 | 2.32e9 (1.84e9) | -87.7 dBc/Hz | 2.44 / 1.08 ps |
  | ss_hot | 3, 0.377 V | 3.604 GHz | 2.00e3 | 9.13e8 (5.43e8) | -88.4 dBc/Hz | 2.36 / 1.23 ps |
  | ff_cold | 11, 0.383 V | 3.590 GHz | 5.67e2 | 3.17e9 (2.79e9) | -87.3 dBc/Hz | 2.48 / 0.97 ps | The ring's own
  white noise sits near the textbook limit for a ring (figure of merit about -165 dB at
  0.38 mW); doubling the ring halved its noise PSD at twice the power. The first two rows were
  ruled by the bias cell's noise through the mirror footer (docs/notes/vco-bias-noise.md).
  With the filtered bias spectrum itself instead of its two-term fit the final ring gives 2.31 /
  0.97 ps (the fit matched at 2 MHz read 2.06 / 0.98, so it is now matched at 1 MHz, which reads
  above the spectrum: 2.35 / 1.05 ps).
- Checks of the ISF: a dc current of +-5 uA into vsn moved the frequency by -1.28 MHz/uA, an ISF
  mean of -8.0e12 rad/C, against -7.4e12 from the kicks (8 % apart); into p0, -1.7e12 against
  -1.4e12 rad/C, a small mean of an ISF that swings +-1.8e13. The kick fit left 8.5 fs rms of
  crossing residual against jumps of up to about 0.8 ps. Final ring, tt lock point: half the kick
  charge (0.5 fC) gave s_phi_white 1.109e3 against 1.110e3 and s_phi_flicker 2.311e9 against
  2.319e9 (the kicks are small-signal); 10 operating points instead of 5 gave 1.110e3 and
  2.319e9 (the cycle is sampled finely enough: 5 points on each of eight rotated devices are 40
  phases).
- Why not more: the stretch row is 4 ps for everything within 30 mW; with the VCO at about 2.3 ps
  in a 2 MHz loop (1.6 ps at 3 MHz) the rest of the loop keeps about 3.3 ps. Doubling again
  would take about 1.5 mW for about 1.7 ps and bring the band lines' capacitance to 8 x 1152 fins;
  what is left of the VCO's own 1/f^3 noise is mostly the always-on footer mfo (3.0e8 of 4.5e8),
  which a longer device would lower.

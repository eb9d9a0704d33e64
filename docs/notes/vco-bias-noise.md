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

## Since: what the bias path still carries, and ways to cut it (study; circuits/vco.sp unchanged)

The model bench's VCO points (docs/notes/jitter-estimate-sources.md; schematic, the estimate of
benches/noise_vco.py) put the bias path (bias cell, the ib diode mfd and rib, through the
rib/cibf low-pass into the mirror footer mfm) at 72 to 81 % of s_phi_flicker at tt (band 7,
0.50 / 0.353 / 0.25 V) and 52 to 67 % at ss_hot (band 3); the lower vctrl, the larger its share.
Of the ring's own devices the always-on footer mfo (nmos_rvt, 40 fins) gives the most, 14 % at
tt's lock point. The bias part is mostly white noise of rib and the bias cell under the low-pass,
not flicker: its S_phi f^2 fell 17.5 times from 0.1 to 1 MHz and 98 times from 1 to 10 MHz
(30663, 1749, 17.8 rad^2 Hz), about 1 / f^2 above the 0.32 MHz pole.

Scratch copies of the vco subcircuit, each run through vco_noise at tt, band 7, 0.3533 V (the
bench's lock point; not bench runs, circuits/vco.sp not edited); the VCO alone in a 2 MHz
type-II loop (loop_jitter, zeta 0.8), with the two-term fit and with the filtered bias spectrum
itself interpolated between the .noise points:

| copy | f_osc GHz | s_phi_flicker | bias part | mfo's part | VCO alone, 2 MHz loop (fit / filtered) |
|---|---|---|---|---|---|
| as drawn (rib 500 k, cibf 1 pF, mfm 16, mfo 40) | 3.5961 | 2.207e9 | 79 % | 14 % | 2.393 / 2.348 ps |
| cibf 4 pF (pole 80 kHz) | 3.5961 | 5.78e8 | 21 % | 54 % | 1.782 / 1.809 ps |
| rib 2 Mohm (pole 80 kHz) | 3.5961 | 8.33e8 | 45 % | 37 % | 1.891 / 1.945 ps |
| mfm 8, mfo 43 | 3.5749 | 9.16e8 | 49 % | 37 % | 1.936 ps (fit) |
| cibf 4 pF, mfm 8, mfo 43 | 3.5748 | 5.02e8 | 6 % | 68 % | 1.758 / 1.765 ps |
| no mfm, mfo 46 | 3.5537 | 4.84e8 | 0 | 76 % | 1.760 / 1.760 ps |

s_phi_white stayed at 1090 to 1093 and the VCO's power at 0.739 to 0.754 mW in every copy. A
larger cibf does more than a larger rib for the same pole, as rib's own thermal noise grows with
it. Below about 5e8 the floor is mfo's own flicker: removing the mirror altogether gains nothing
over cibf 4 pF with mfm 8, and gives up the footer's tracking of the bias.

A change to the VCO, proposed and not made (circuits/vco.sp keeps cibf 1 pF): cibf 1 pF -> 4 pF (3 pF more of capacitor and a 2 us settling of
the mirror's gate after the bias starts, four times the present 0.5 us; the cold start's budget
would have to take it), with mfm 16 -> 8 fins and mfo 40 -> 43 (the frequency then falls 0.6 %,
to be re-centred by the band unit), then a lower-flicker mfo (two devices in series, or a share
of it moved to the tuning footer) if more is wanted. Not done here: the vco bench's range rows and
the model bench at the three corners with the change. The copy with cibf 4 pF alone stopped
with "timestep too small" in the kick run at 0.25 V (tt, band 7), as the deck did in
docs/notes/vco-kick-step.md: a change of the filter needs that deck checked at the ends of vctrl.

# The bias current at the crossings of the supply's and the temperature's ends

All figures are schematic (ngspice with the kit's BSIM-CMG) unless they say model. The corners of
the locked limits are tt (25 C, 0.70 V), ss_hot (slow, 105 C, 0.665 V, R and C x 1.2) and
ff_cold (fast, -20 C, 0.735 V, R and C x 0.8); the crossings are the four of -20 and 105 C with
0.665 and 0.735 V at each process, with that process's R and C (signoff's `at` key: rows x_* of
signoff/rudi.toml for the VCO's and the DTC's rows, `make crossings` for the model's).

## What broke

On the circuits of commit d46c42b (`signoff sim signoff/rudi.toml dtc --at temp=-20,105 --at
vdd=0.665,0.735`, and the same for vco):
- the DTC's full scale fell to 294.67 ps (fast, 105 C, 0.665 V) and 278.88 ps (fast, 105 C,
  0.735 V), against the specification's 360 ps: at 3.0 GHz a VCO period is 333 ps, so the DTC
  could not span the divider's fractional error there;
- the least overlap of adjacent bands was -0.17 % (fast, 105 C, 0.735 V, bands 0 and 1) and
  12.04 % (fast, 105 C, 0.665 V), against 10 %;
- at the slow process's -20 C crossings bench dtc gave no figure (its fixed code change came
  before the high codes' `out`: dtc-bench-code-change.md) and bench vco none at 0.665 V (a held
  operating point: bias-startup-nodes.md).

## Cause

The beta multiplier ran in weak inversion, where its current is n Vt ln K / R (R in series with a
triode NMOS): it rises with absolute temperature and falls with R. The locked corners pair hot
with the slow process and R x 1.2, where the two cancel, and cold with the fast process and R x
0.8, where they cancel again; the fast hot crossing adds them. Its outputs (each into ib_sink,
DC): 6.76 uA (slow, -20 C, 0.665 V) to 17.08 uA (fast, 105 C, 0.735 V), a ratio of 2.53; 9.85 /
9.61 / 10.90 uA at tt / ss_hot / ff_cold. The DTC's full scale is 255 vdd Cu / I with I = 5 x ib,
so it went as 1 / ib; the VCO's fixed mirror footer (mfm) takes 16 x ib_vco, so the top bands'
tuning share shrank as ib rose, and 105 C narrows their tuning on its own.

## Fix

- circuits/bias.sp: the same beta multiplier, with a diode (md0, nmos_lvt, 64 fins) under its
  reference device's source, so that I R = n Vt ln K + Vgs(md0): the PTAT term and the diode's
  falling Vgs cancel over temperature, and the current follows 1 / R. K = 32 (mn1 2 x 64 fins, mn2
  2 x 2048, slvt, so that n1 leaves the mirror headroom), R = 16.4k, no triode resistor; the
  start-up as one device under the en switch (bias-startup-nodes.md). Its outputs over the
  twelve crossings and the three corners (a 400 ns transient from the supply's ramp, outputs into
  ib_sink): 9.49 .. 9.85 uA at tt, 8.11 .. 8.41 slow, 11.72 .. 12.22 fast, a ratio of 1.51; from
  -20 to 105 C -0.9 to +0.8 % at each process and supply end; DC 9.69 / 8.11 / 12.11 uA at tt /
  ss_hot / ff_cold, times rscale 9.69 / 9.74 / 9.69 uA. Linearised sigma of an output 2.18 /
  1.85 / 2.46 % (2.68 / 2.10 / 3.14 % before; characterise/bias_sizing.py).
- What is left is R's own 20 % spread, which no V / R reference takes out, so the DTC's full
  scale goes as R C (both x 0.8 at the fast process, x 1.2 at the slow): circuits/dtc.sp, the ramp
  mirror 55 / 12 = 4.58 x ib (mim 55 fins; 60 before), the largest ramp current that keeps the
  full scale 10 % over 360 ps at every crossing.
- circuits/vco.sp: mft 40 fins and mfo 53 (37 and 56 before): at the fast process, 105 C and
  0.735 V the fixed footers carry 92 % of the ring's current at vctrl = 0.25 V, and each band
  tunes over 10 to 12 % against a top band step of 10.6 %; three fins moved from the always-on
  footer to the tuning one take bands 0 / 1 there to 17.4 %.
- The bias block checks (blk_bias_cp, _dtc, _vco) judge each output times the corner's rscale
  (blocks.rnorm), 9.1 to 11.5 uA, the bounds from the DTC's full scale at ff_cold and the loop's
  bandwidth at tt (signoff/rudi.toml says how); the current itself is now 9.69 / 8.11 / 12.11 uA
  by design, where the window before, 8.5 to 12.5 uA, was set for a cell of 9.6 to 10.9 uA.

## Figures (the clean-clone CI run of commit 8bac80a; bench model at ff_cold on commit b2379bd)

- x_dtc_full_scale 400.5 to 932.0 ps over the twelve crossings (the least at the fast process's
  0.665 V, -20 and 105 C alike), x_dtc_inl at most 0.500 ps; x_vco_band_overlap at least 17.4 %
  (fast, 105 C, 0.735 V), x_vco_f_min at most 2.71 GHz, x_vco_f_max at least 4.59 GHz.
- At the corners: loop_bandwidth 2.133 .. 4.859 / 2.182 .. 5.515 / 2.340 .. 4.511 MHz, phase
  margin 65.8 / 69.0 / 59.1 deg, dtc_gain_error 0.333 / 0.481 / 0.373 %, fractional_spur -39.69 /
  -36.50 / -43.11 dBc, jitter 1.854 / 2.523 / 1.731 ps (model; an estimate from .noise and the
  ISF), the transistor loop 6.887 / 4.654 / 6.017 ps and 5.7 / 6.2 / 27.7 ppm (tt / ss_hot /
  ff_cold). The loop's bandwidth at the crossings was not run then: on these circuits it reached
  6.5714 MHz at the slow process's -20 C, 0.665 V (loop-bandwidth-cold-crossing.md; not mended,
  signoff/pending x_loop_bandwidth); the model's other rows at the crossings: signoff/pending,
  crossings_model.

## Attempts, in order (vco bench at ff_cold 105 C 0.735 V, ss_hot, ff_cold and tt; the bandwidth
## estimates are the committed parameter files with the new tuning curves and the pump's currents
## scaled by the bias, model/rows.py loop_rows)

1. The diode alone, R 14.8k (10.83 / 9.08 / 13.52 uA at tt / ss_hot / ff_cold), VCO and DTC as
   before: the fast hot crossing's overlap 4.53 %, ff_cold 30.45 %; bandwidths 2.14 .. 4.71 MHz at
   tt, 2.22 .. 5.07 at ss_hot, 2.36 .. 4.38 at ff_cold.
2. R 16.4k (x 0.9), VCO as before: 6.53 % at the fast hot crossing.
3. R 16.4k with mft / mfo / mfm 44 / 48 / 16: 31.4 %, but the ss_hot lock point's gain 2.71
   GHz/V against 1.46; 42 / 50 / 14: 27.7 %.
4. R 16.4k with 40 / 53 / 16 (adopted), 39 / 52 / 16 and 41 / 52 / 16: 17.4, 18.0 and 20.7 %;
   the bandwidth estimate of 40 / 53: 2.15 .. 4.90 MHz at tt, 2.17 .. 5.49 at ss_hot, 2.36 ..
   4.55 at ff_cold; f_max at ss_hot 4.585 GHz, f_min at ff_cold 2.714 GHz.

The DTC's mirror, and the trim's gain error at the fractions of two codes:

1. 54 fins (4.5 x; the clean-clone CI run of commit 72719eb): full scale at least 408.1 ps at
   every crossing, but dtc_gain_error 0.712 % at ss_hot (model, limit 0.5 %; met before at
   0.1488 %): the screen's gain point there was 14 + 128/256, a fraction of two codes, where the
   sign-LMS holds the gain word only to about a code of r G (signoff/pending
   lms_two_code_fractions); with ss_hot's LSB of 3.49 ps (the full scale 889 ps) r G sat within
   0.05 code of a rounding boundary (39.48 codes by the local slope), and the word ended 0.56
   code (0.71 %) off the local slope's.
2. Study estimates, the DTC's code delays of that run scaled about code 0 (model only, no bench
   run): 53 fins 0.446 % at ss_hot; 55 fins 0.397 / 0.299 / 0.288 % (tt / ss_hot / ff_cold), the
   grid of fractions at ss_hot 0.515 %; 56 fins 0.281 / 0.475 / 0.134 %; 57 fins 0.445 % at
   ss_hot. At the fractions of two codes the outcome follows where r G falls against a code
   boundary, not the ratio's direction.
3. 55 fins (adopted, for its reason above, the full scale's 10 % at every crossing; the
   clean-clone CI run of commit 8bac80a): dtc_gain_error 0.333 / 0.481 / 0.373 %, the grid's
   0.386 / 0.481 / 0.373 %, and the trim with the worst mismatch draw 0.483 / 0.381 / 0.408 %.
   Met, with 4 % of the limit to spare at ss_hot: a design change that moves the DTC's gain at
   the slow process can move it past the limit, until the trim at these fractions does not rest
   on the sampler's discreteness.

A start-up that needs no leakage to hold its nodes, and the bench fixes it needed, are in
bias-startup-nodes.md.

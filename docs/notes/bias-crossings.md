# The bias current at the crossings of the supply's and the temperature's ends

All figures are schematic (ngspice with the kit's BSIM-CMG). The corners of the locked limits are
tt (25 C, 0.70 V), ss_hot (slow, 105 C, 0.665 V, R and C x 1.2) and ff_cold (fast, -20 C, 0.735 V,
R and C x 0.8); the crossings are the four of -20 and 105 C with 0.665 and 0.735 V at each
process, with that process's R and C (signoff's `at` key, rows x_* of signoff/rudi.toml).

## What broke

On the circuits of commit d46c42b (`signoff sim signoff/rudi.toml dtc --at temp=-20,105 --at
vdd=0.665,0.735`, and the same for vco):
- the DTC's full scale fell to 294.67 ps (fast, 105 C, 0.665 V) and 278.88 ps (fast, 105 C,
  0.735 V), against the specification's 360 ps: at 3.0 GHz a VCO period is 333 ps, so the DTC
  could not span the divider's fractional error there;
- the least overlap of adjacent bands was -0.17 % (fast, 105 C, 0.735 V, bands 0 and 1) and
  12.04 % (fast, 105 C, 0.665 V), against 10 %;
- at the slow process's -20 C crossings bench dtc gave no figure (its fixed code change came
  before the high codes' `out`: dtc-bench-code-change.md) and bench vco none at 0.665 V (its held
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

circuits/bias.sp: the same beta multiplier, with a diode (md0, nmos_lvt, 64 fins) under its
reference device's source, so that I R = n Vt ln K + Vgs(md0): the PTAT term and the diode's
falling Vgs cancel over temperature, and the current follows 1 / R. K = 32 (mn1 2 x 64 fins, mn2 2
x 2048, slvt, so that n1 leaves the mirror headroom), R = 16.4k, no triode resistor. Its outputs
over the twelve crossings and the three corners (a 400 ns transient from the supply's ramp,
outputs into ib_sink): 9.50 .. 9.85 uA at tt, 8.11 .. 8.41 slow, 11.73 .. 12.25 fast, a ratio of
1.51; over temperature -0.8 to +1.2 % at each process and supply end; DC 9.69 / 8.11 / 12.03 uA
at tt / ss_hot / ff_cold. Linearised sigma of an output 2.18 / 1.85 / 2.70 % (2.68 / 2.10 / 3.14 %
before; characterise/bias_sizing.py).

What is left is R's own 20 % spread, which no V / R reference takes out, and the DTC's full scale
goes as R C (both x 0.8 at the fast process). So:
- circuits/dtc.sp: the ramp mirror 4.5 x ib (mim 54 fins; 5 x before). Its full scale at the
  fast process's 0.665 V crossings is then 408 ps (the least of every crossing), where 5 x would
  give some 367 ps.
- circuits/vco.sp: mft 40 fins and mfo 53 (37 and 56 before): at the fast process, 105 C and
  0.735 V the fixed footers carry 92 % of the ring's current at vctrl = 0.25 V, each band tunes
  over 10 to 12 % against a top band step of 10.6 %; three fins moved from the fixed footer to the
  tuning one take bands 0 / 1 there from 6.5 % (this bias cell, the VCO before) to 17.4 %.

## Attempts, in order (study runs; vco bench at ff_cold 105 C 0.735 V, ss_hot, ff_cold and tt)

1. The diode alone, R 14.8k (10.83 / 9.08 / 13.52 uA at tt / ss_hot / ff_cold), VCO and DTC as
   before: the fast hot crossing's overlap 4.53 %, ff_cold 30.45 %; the loop model's bandwidths
   (the committed parameter files with the new tuning curves and the pump's currents scaled by the
   bias, model/rows.py loop_rows) 2.14 .. 4.71 MHz at tt, 2.22 .. 5.07 at ss_hot, 2.36 .. 4.38 at
   ff_cold.
2. R 16.4k (x 0.9), VCO as before: 6.53 % at the fast hot crossing.
3. R 16.4k with mft / mfo / mfm 44 / 48 / 16: 31.4 %, but the ss_hot lock point's gain 2.71
   GHz/V against 1.46; 42 / 50 / 14: 27.7 %.
4. R 16.4k with 40 / 53 / 16 (adopted), 39 / 52 / 16 and 41 / 52 / 16: 17.4, 18.0 and 20.7 %;
   the bandwidth estimate of 40 / 53: 2.15 .. 4.90 MHz at tt, 2.17 .. 5.49 at ss_hot, 2.36 ..
   4.55 at ff_cold; f_max at ss_hot 4.585 GHz, f_min at ff_cold 2.714 GHz.

A start-up that needs no leakage to hold its nodes was tried as well and not taken
(bias-startup-nodes.md).

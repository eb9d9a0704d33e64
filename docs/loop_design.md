# Loop design: pump current, its code, and the filter

The figures here are design arithmetic from the loop's linear view (model/linear.py: the sampled
loop gain with the loop's delay, `design_point`), fed with block figures measured on the
schematic. They are not the specification's model rows: those come from bench `model`, which
measures the blocks itself at each corner and runs model/rows.py on them. The tables below are
printed by docs/loop_table.py from the runs named in each section; nothing here was run by CI.

## What was measured

**VCO tuning curves** (schematic), two sets:
- the vco bench's own runs of the present VCO (`signoff sim signoff/rudi.toml vco --corner C`,
  its tuning.csv: all 16 bands at vctrl 0.25, 0.333, 0.417 and 0.50 V), at tt, ss_hot and
  ff_cold, made while the VCO was being reworked and checked here to be of the same netlist as
  circuits/vco.sp of this commit;
- for the gain's shape, benches/vco.py `tuning_curves` on a finer grid (0.25 to 0.50 V in 50 mV
  steps) from an own script with the SIGNOFF_* variables of a vco bench: tt on the present VCO;
  and, on the VCO before its rework (half the ring's fins, a 12-fin tuning device), all three
  corners at 0.20 to 0.55 V, on which the filter's shape below was chosen.

In the bands that serve 3.0 to 4.0 GHz within the loop's vctrl range (0.25 to 0.50 V, the vco
bench's VLO..VHI) the present VCO's gain between the bench's levels is 1.1 to 2.2 GHz/V at every
corner (serving bands 5 to 12 at tt, 1 to 6 at ss_hot, 8 to 15 at ff_cold), 0.9 to 2.2 GHz/V at
the operating points: it peaks near 0.35 V and falls by about half towards 0.50 V. Kvco / N
hardly moves with N (per integer part 12 to 15 its range moved by 5 % on the earlier VCO): a
ring's gain grows with its frequency, so N's 12 to 16 is cancelled by the gain of the band
that serves it. The spread the loop takes is the gain's own over vctrl, the corners' and the
filter's 20 % (rscale, cscale).

**Pump currents** (schematic): benches/blocks.py `pump_currents` (DC, up-only and dn-only) at
every code, vctrl 0.15 to 0.55 V; bench blocks (`signoff sim signoff/rudi.toml blocks --corner
C`) writes them to cp_currents.csv. At vctrl 0.35 V (up / dn, uA):

| code | tt | ss_hot | ff_cold | ratio to code 0 (tt, ss_hot, ff_cold) |
|---|---|---|---|---|
| 0 | 43.38 / 43.36 | 45.35 / 45.30 | 47.15 / 47.13 | 1 |
| 1 | 54.04 / 54.01 | 56.31 / 56.24 | 58.79 / 58.77 | 1.246, 1.242, 1.247 |
| 2 | 64.62 / 64.59 | 67.08 / 67.00 | 70.37 / 70.34 | 1.490, 1.479, 1.492 |
| 3 | 75.12 / 75.08 | 77.66 / 77.55 | 81.88 / 81.85 | 1.731, 1.712, 1.737 |

The code's segments are 16 + 4 ic0 + 8 ic1 unit fins (circuits/cp.sp): I0 x {1, 1.25, 1.5, 1.75}.

## The pump code and the logic's rule

Because Kvco / N is nearly flat in N, a table by the integer part gains nothing: on the
earlier VCO the geometric centres of each nint's bandwidths (code 0, R1 3.42 kohm) were 3.17,
3.39, 3.28, 3.47 and 3.92 MHz for nint 12 to 16 (16 is 4.0 GHz alone): 12 to 15 within 10 % of
each other, under a code step (25 %), and 4.0 GHz inside the range of the others. So:

    ICP_BY_NINT = {12: 1, 13: 1, 14: 1, 15: 1, 16: 1}     (code 1, I0 x 1.25, about 54 uA at tt)

The other codes are the trim that the register override (icp_ovr) gives: 0.8, 1.2 and 1.4 times
the loop gain of code 1, for a VCO whose gain has moved (the run with every wire load doubled,
where a ring runs slower and its gain drops).

A table by band would do better, because the band that serves a frequency says something about
the corner (ss_hot serves 3 to 4 GHz from bands 1 to 6, ff_cold from 8 to 15) where N says
nothing. With the present VCO and the filter below, codes {bands 0 to 4: 0, 5 and 6: 1, 7 to 15:
2} give (linear view):

| corner | points | bandwidth lowest (MHz) | where | highest (MHz) | where | phase margin lowest (deg) | where |
|---|---|---|---|---|---|---|---|
| tt | 227 | 3.01 | band 11, 3.14 GHz, vctrl 0.497 V, Kvco 0.98 GHz/V, Icp 66.3 uA (code 2) | 5.20 | band 8, 3.43 GHz, vctrl 0.363 V, Kvco 1.91 GHz/V, Icp 64.8 uA (code 2) | 66.8 | band 11, 3.14 GHz, vctrl 0.497 V, Kvco 0.98 GHz/V, Icp 66.3 uA (code 2) |
| ss_hot | 175 | 2.65 | band 4, 3.54 GHz, vctrl 0.496 V, Kvco 1.18 GHz/V, Icp 46.8 uA (code 0) | 5.16 | band 5, 3.16 GHz, vctrl 0.371 V, Kvco 1.64 GHz/V, Icp 56.6 uA (code 1) | 67.8 | band 5, 3.16 GHz, vctrl 0.371 V, Kvco 1.64 GHz/V, Icp 56.6 uA (code 1) |
| ff_cold | 240 | 2.74 | band 15, 3.15 GHz, vctrl 0.500 V, Kvco 0.92 GHz/V, Icp 72.4 uA (code 2) | 4.58 | band 9, 3.95 GHz, vctrl 0.367 V, Kvco 2.18 GHz/V, Icp 70.7 uA (code 2) | 58.5 | band 15, 3.15 GHz, vctrl 0.500 V, Kvco 0.92 GHz/V, Icp 72.4 uA (code 2) |
all corners: bandwidth 2.65 .. 5.20 MHz (spread 1.96:1), phase margin >= 58.5 deg, least margin 1.154

against 2.40 to 5.48 MHz with the table by nint. It is not in the logic (which has ICP_BY_NINT
only), and the filter is sized for the table by nint.

## Filter

Pump at code 1. Total capacitance Ctot = 100 pF with C1 / C2 = 32, R1 centred:

    R1 = 2.60 kohm, C1 = 97.0 pF, C2 = 3.03 pF   (circuits/lpf.sp, each with the corner's rscale or cscale)

How it was chosen (design arithmetic, the sampled linear view with the loop's delay of one and
a half VCO periods plus a DTC delay of 0.8 ns): on the earlier VCO's fine curves, for C1 / C2
from 6 to 40 and Ctot from 60 to 170 pF, R1 was set by bisection so that the lowest and highest
bandwidths sat at the same ratio inside 2 to 6 MHz (every fourth frequency of the grid); the
least margin, min(bw_lo / 2 MHz, 6 MHz / bw_hi, pm / 50 deg), was largest for C1 / C2 of 25 to
40 and Ctot of 100 to 130 pF (1.20), the phase margin growing with C1 / C2 (60 degrees at 32);
below C1 / C2 = 13 the margin fell under 50 degrees at the ends of the gain range. R1 was then
centred on the whole grid: 2.90 kohm on the earlier VCO, 2.60 kohm on the present one (its
gain at the slow corner rose and at the fast corner fell, so the filter's 20 % spread now adds
to the gain's).

## What the linear view gives (docs/loop_table.py)

Every frequency of 3.0 to 4.0 GHz in 10 MHz steps, every band that gives it within 0.25 to
0.50 V, the code from ICP_BY_NINT, the filter above scaled by the corner; the vco bench's
curves of the present VCO, the pump currents of bench blocks on this commit:

    python3 docs/loop_table.py --tuning C=<vco run>/tuning.csv --pump C=<blocks run>/cp_currents.csv ... --r1 2600

| corner | points | bandwidth lowest (MHz) | where | highest (MHz) | where | phase margin lowest (deg) | where |
|---|---|---|---|---|---|---|---|
| tt | 227 | 2.57 | band 11, 3.14 GHz, vctrl 0.497 V, Kvco 0.98 GHz/V, Icp 55.5 uA (code 1) | 4.38 | band 6, 3.83 GHz, vctrl 0.367 V, Kvco 2.16 GHz/V, Icp 54.3 uA (code 1) | 65.2 | band 11, 3.14 GHz, vctrl 0.497 V, Kvco 0.98 GHz/V, Icp 55.5 uA (code 1) |
| ss_hot | 175 | 3.20 | band 6, 3.14 GHz, vctrl 0.493 V, Kvco 1.02 GHz/V, Icp 58.1 uA (code 1) | 5.48 | band 2, 3.84 GHz, vctrl 0.376 V, Kvco 2.10 GHz/V, Icp 56.7 uA (code 1) | 67.5 | band 2, 3.84 GHz, vctrl 0.376 V, Kvco 2.10 GHz/V, Icp 56.7 uA (code 1) |
| ff_cold | 240 | 2.40 | band 15, 3.15 GHz, vctrl 0.500 V, Kvco 0.92 GHz/V, Icp 60.6 uA (code 1) | 3.90 | band 9, 3.95 GHz, vctrl 0.367 V, Kvco 2.18 GHz/V, Icp 59.0 uA (code 1) | 55.5 | band 15, 3.15 GHz, vctrl 0.500 V, Kvco 0.92 GHz/V, Icp 60.6 uA (code 1) |
all corners: bandwidth 2.40 .. 5.48 MHz (spread 2.29:1), phase margin >= 55.5 deg, least margin 1.095

Cross-check at tt on the finer tuning grid of the present VCO: 2.51 to 4.50 MHz, phase margin
at least 64.9 degrees (the four-level curves give 2.57 to 4.38 MHz).

The earlier VCO with the earlier filter of this design (R1 2.90 kohm) gave:

| corner | points | bandwidth lowest (MHz) | where | highest (MHz) | where | phase margin lowest (deg) | where |
|---|---|---|---|---|---|---|---|
| tt | 227 | 2.62 | band 11, 3.09 GHz, vctrl 0.496 V, Kvco 0.90 GHz/V, Icp 55.5 uA (code 1) | 5.27 | band 5, 3.90 GHz, vctrl 0.328 V, Kvco 2.38 GHz/V, Icp 53.7 uA (code 1) | 66.7 | band 11, 3.09 GHz, vctrl 0.496 V, Kvco 0.90 GHz/V, Icp 55.5 uA (code 1) |
| ss_hot | 130 | 2.26 | band 7, 3.02 GHz, vctrl 0.499 V, Kvco 0.62 GHz/V, Icp 58.1 uA (code 1) | 4.50 | band 2, 3.87 GHz, vctrl 0.326 V, Kvco 1.60 GHz/V, Icp 55.8 uA (code 1) | 68.2 | band 2, 3.87 GHz, vctrl 0.326 V, Kvco 1.60 GHz/V, Icp 55.8 uA (code 1) |
| ff_cold | 291 | 2.85 | band 14, 3.15 GHz, vctrl 0.500 V, Kvco 1.07 GHz/V, Icp 60.6 uA (code 1) | 5.29 | band 8, 3.83 GHz, vctrl 0.331 V, Kvco 2.70 GHz/V, Icp 58.4 uA (code 1) | 61.4 | band 14, 3.15 GHz, vctrl 0.500 V, Kvco 1.07 GHz/V, Icp 60.6 uA (code 1) |
all corners: bandwidth 2.26 .. 5.29 MHz (spread 2.34:1), phase margin >= 61.4 deg, least margin 1.129

and the first filter (R1 3.82 kohm, C1 48.7 pF, C2 3.74 pF, one pump current of about 43 uA)
gave 2.62 to 6.10 MHz at a phase margin of at least 50.8 degrees on the earlier VCO's curves:
above 6 MHz at ff_cold, as the continuous view of the first loop had warned.

The bandwidth's spread, about 2.3:1, is the gain's spread over vctrl and the corners; the filter
takes it with 9 % to spare at the top (ss_hot) and 20 % at the bottom (ff_cold). What would
narrow it: a VCO whose gain varies less over the loop's vctrl range, a narrower range, or the
table by band above.

## Not done here

- The model rows (bench `model`) themselves.
- The loop's time-domain response with the new filter (bench loop, on transistors).
- The finer tuning grid of the present VCO at ss_hot and ff_cold (tt only).

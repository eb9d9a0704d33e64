# Loop design: pump current, its code, and the filter

The figures here are design arithmetic from the loop's linear view (model/linear.py: the sampled
loop gain with the loop's delay, `design_point`), fed with block figures measured on the
schematic. They are not the specification's model rows: those come from bench `model`, which
measures the blocks itself at each corner and runs model/rows.py on them. The tables are printed
by docs/loop_table.py from the runs named below; CI runs none of this.

## What was measured

**VCO tuning curves** (schematic), of the VCO of this commit:
- benches/vco.py `tuning_curves`, all 16 bands at vctrl 0.25 to 0.50 V in 50 mV steps, at tt,
  ss_hot and ff_cold, from an own script with the SIGNOFF_* variables of a vco bench (the design
  curves below);
- the vco bench's own runs (`signoff sim signoff/rudi.toml vco --corner C`, its tuning.csv: the
  four levels 0.25, 0.333, 0.417, 0.50 V), checked to be of the same VCO netlist (a cross-check).
The filter's shape was first chosen on curves of the VCO before its rework (half the ring's
fins; all three corners, 0.20 to 0.55 V in 50 mV steps, the same script).

In the bands that serve 3.0 to 4.0 GHz within the loop's vctrl range (0.25 to 0.50 V, the vco
bench's VLO..VHI; bands 5 to 12 at tt, 1 to 6 at ss_hot, 8 to 15 at ff_cold) the gain at the
operating points is 0.92 to 2.34 GHz/V (tt), 0.99 to 2.16 (ss_hot), 0.95 to 2.15 (ff_cold): it
peaks near 0.33 V and falls by about half towards 0.50 V. Kvco / N hardly moves with N: at tt
76 to 140 MHz/V at nint 12, 83 to 147 at nint 15 (ss_hot 78..136 and 80..144, ff_cold 76..134
and 76..138). A ring's gain grows with its frequency, so N's 12 to 16 is cancelled by the gain
of the band that serves it. The spread the loop takes is the gain's own over vctrl, the corners',
and the filter's 20 % (rscale, cscale).

**Pump currents** (schematic): benches/blocks.py `pump_currents` (DC, up-only and dn-only) at
every code, vctrl 0.15 to 0.55 V; bench blocks (`signoff sim signoff/rudi.toml blocks --corner
C`) prints them and writes cp_currents.csv. At vctrl 0.35 V (up / dn, uA):

| code | tt | ss_hot | ff_cold | ratio to code 0 (tt, ss_hot, ff_cold) |
|---|---|---|---|---|
| 0 | 43.38 / 43.36 | 45.35 / 45.30 | 47.15 / 47.13 | 1 |
| 1 | 54.04 / 54.01 | 56.31 / 56.24 | 58.79 / 58.77 | 1.246, 1.242, 1.247 |
| 2 | 64.62 / 64.59 | 67.08 / 67.00 | 70.37 / 70.34 | 1.490, 1.479, 1.492 |
| 3 | 75.12 / 75.08 | 77.66 / 77.55 | 81.88 / 81.85 | 1.731, 1.712, 1.737 |

The code's segments are 16 + 4 ic0 + 8 ic1 unit fins (circuits/cp.sp): I0 x {1, 1.25, 1.5, 1.75}.

## The pump code and the logic's rule

Because Kvco / N is nearly flat in N, a table by the integer part gains nothing: on the earlier
VCO the geometric centres of each nint's bandwidths (one code, one filter) were 3.17, 3.39, 3.28,
3.47 and 3.92 MHz for nint 12 to 16 (16 is 4.0 GHz alone): 12 to 15 within 10 % of each other,
under a code step (25 %), and 4.0 GHz inside the range of the others. So:

    ICP_BY_NINT = {12: 1, 13: 1, 14: 1, 15: 1, 16: 1}     (code 1, I0 x 1.25, about 54 uA at tt)

The other codes are the trim that the register override (icp_ovr) gives: 0.8, 1.2 and 1.4 times
the loop gain of code 1, for a VCO whose gain has moved (the run with every wire load doubled,
where a ring runs slower and its gain drops).

A table by band (the band says something of the corner: ss_hot serves 3 to 4 GHz from bands 1 to
6, ff_cold from 8 to 15) was tried with the filter below: codes {bands 0 to 4: 0, 5 and 6: 1,
7 to 15: 2} give 2.26 to 5.10 MHz (least margin 1.13, against 1.11 by nint). Too little to ask
the logic for a second table.

## Filter

Pump at code 1 (circuits/lpf.sp, each value with the corner's rscale or cscale):

    R1 = 2.50 kohm, C1 = 115 pF, C2 = 3.03 pF        (Ctot 118 pF, C1 / C2 = 38)

How it was chosen (design arithmetic, the sampled linear view with the loop's delay of one and
a half VCO periods plus a DTC delay of 0.8 ns; the least margin is min(bw_lo / 2 MHz,
6 MHz / bw_hi, pm / 50 deg)):
1. The shape, on the earlier VCO's curves: for C1 / C2 from 6 to 40 and Ctot from 60 to 170 pF,
   R1 set by bisection so that the lowest and highest bandwidths sit at the same ratio inside
   2 to 6 MHz (every fourth frequency of the grid). The least margin was largest for C1 / C2 of
   25 to 40 and Ctot of 100 to 130 pF (1.20); the phase margin grows with C1 / C2 (60 degrees at
   32); below C1 / C2 = 13 it fell under 50 degrees at the ends of the gain range.
2. On the present VCO's curves, the whole grid: R1 2.4 to 2.6 kohm with C1 97 pF gave least
   margins of 1.05 to 1.08, bound by the phase margin at the low-gain end (52 to 54 degrees) or
   by ss_hot's top; C1 97 to 130 pF at R1 2.45 to 2.55 kohm gave 1.07 to 1.11, best at 2.50 kohm
   and 115 pF.

## What the linear view gives (docs/loop_table.py)

Every frequency of 3.0 to 4.0 GHz in 10 MHz steps, every band that gives it within 0.25 to 0.50
V, the code from ICP_BY_NINT, the filter above scaled by the corner, the design tuning curves
and the pump currents above:

    python3 docs/loop_table.py --tuning C=<tuning csv> --pump C=<cp_currents.csv> ...   (one pair a corner)

| corner | points | bandwidth lowest (MHz) | where | highest (MHz) | where | phase margin lowest (deg) | where |
|---|---|---|---|---|---|---|---|
| tt | 226 | 2.36 | band 11, 3.14 GHz, vctrl 0.498 V, Kvco 0.96 GHz/V, Icp 55.5 uA (code 1) | 4.25 | band 5, 3.99 GHz, vctrl 0.333 V, Kvco 2.34 GHz/V, Icp 53.8 uA (code 1) | 66.8 | band 11, 3.14 GHz, vctrl 0.498 V, Kvco 0.96 GHz/V, Icp 55.5 uA (code 1) |
| ss_hot | 176 | 2.79 | band 2, 3.63 GHz, vctrl 0.255 V, Kvco 1.17 GHz/V, Icp 53.8 uA (code 1) | 5.42 | band 2, 3.76 GHz, vctrl 0.333 V, Kvco 2.16 GHz/V, Icp 55.9 uA (code 1) | 68.7 | band 2, 3.76 GHz, vctrl 0.333 V, Kvco 2.16 GHz/V, Icp 55.9 uA (code 1) |
| ff_cold | 238 | 2.21 | band 12, 3.59 GHz, vctrl 0.498 V, Kvco 1.03 GHz/V, Icp 60.5 uA (code 1) | 3.64 | band 9, 3.88 GHz, vctrl 0.334 V, Kvco 2.14 GHz/V, Icp 58.5 uA (code 1) | 57.5 | band 12, 3.59 GHz, vctrl 0.498 V, Kvco 1.03 GHz/V, Icp 60.5 uA (code 1) |
all corners: bandwidth 2.21 .. 5.42 MHz (spread 2.45:1), phase margin >= 57.5 deg, least margin 1.107

With the vco bench's four-level curves instead: bandwidth 2.24 .. 5.19 MHz (spread 2.32:1), phase margin >= 57.7 deg, least margin 1.120.

For comparison, on the earlier VCO: the first filter (R1 3.82 kohm, C1 48.7 pF, C2 3.74 pF, one
pump current of about 43 uA) gave 2.62 to 6.10 MHz at a phase margin of at least 50.8 degrees,
above 6 MHz at ff_cold as the continuous view of the first loop had warned; this design's shape
with R1 2.90 kohm and C1 97 pF gave bandwidth 2.26 .. 5.29 MHz (spread 2.34:1), phase margin >= 61.4 deg, least margin 1.129.

The bandwidth's spread, about 2.4:1, is the gain's spread over vctrl and the corners (with the
filter's 20 %); the filter takes it with 10 % to spare at each end of 2 to 6 MHz and a phase
margin of at least 57 degrees. What would narrow it: a VCO whose gain varies less over the loop's
vctrl range, or a narrower range.

## Not done here

- The model rows (bench `model`) themselves.
- The loop's time-domain response with the new filter (bench loop, on transistors).

# Loop design: pump current, its code, and the filter

The figures here are design arithmetic from the loop's linear view (model/linear.py: the sampled
loop gain with the loop's delay, `design_point`), fed with block figures measured on the
schematic. They are not the specification's model rows: those come from bench `model`, which
measures the blocks itself at each corner and runs model/rows.py on them. The table below is
made by docs/loop_table.py from the runs named in each section.

## What was measured

**VCO tuning curves** (schematic): benches/vco.py `tuning_curves` for all 16 bands at vctrl
0.20 to 0.55 V in 50 mV steps, at tt, ss_hot and ff_cold, on the VCO of this commit, run from
an own script with the SIGNOFF_* variables of a vco bench (the bench's own grid has four levels,
0.25 to 0.50 V; the finer grid is for the gain's shape). A few levels of bands that serve no
frequency of 3.0 to 4.0 GHz (tt 13 to 15, ss_hot 9 to 15) held too few whole cycles in the
bench's window and were left out. The gain over the loop's vctrl range (0.25 to 0.50 V, the
vco bench's VLO..VHI) in the bands that serve 3.0 to 4.0 GHz:

| corner | serving bands | Kvco over 0.25 .. 0.50 V (GHz/V) | Kvco x rscale / N (MHz/V) |
|---|---|---|---|
| tt | 4 .. 11 | 0.90 .. 2.38 | 73 .. 152 |
| ss_hot | 2 .. 7 | 0.62 .. 1.60 | 61 .. 124 |
| ff_cold | 7 .. 15 | 1.04 .. 2.71 | 68 .. 141 |

The gain peaks near 0.35 V and falls by about half towards both ends of the range. Kvco / N
hardly moves with N (per integer part 12 .. 15 its range moves by 5 %): a ring's gain grows
with its frequency, so N's 12 to 16 is cancelled by the gain of the band that serves it. The
spread the loop must take is the gain's own over vctrl and corners, about 2.5:1, and the
filter's 20 % spread (rscale, cscale) narrows it a little (the slow corner's larger R and C
raise the loop gain where the VCO's is lowest).

**Pump currents** (schematic): benches/blocks.py `pump_currents` (DC, up-only and dn-only) at
every code, vctrl 0.15 to 0.55 V (the bench writes cp_currents.csv). At vctrl 0.35 V:

| code | tt up / dn (uA) | ss_hot | ff_cold | ratio to code 0 (tt) |
|---|---|---|---|---|
| 0 | 43.4 / 43.4 | 45.3 / 45.3 | 47.2 / 47.1 | 1 |
| 1 | 54.0 / 54.0 | 56.3 / 56.2 | 58.8 / 58.8 | 1.245 |
| 2 | 64.6 / 64.6 | 67.1 / 67.0 | 70.4 / 70.3 | 1.489 |
| 3 | 75.1 / 75.1 | 77.7 / 77.5 | 81.9 / 81.8 | 1.731 |

The code's segments are 16 + 4 ic0 + 8 ic1 unit fins (circuits/cp.sp): I0 x {1, 1.25, 1.5, 1.75}.

## The pump code and the logic's rule

Because Kvco / N is nearly flat in N, a table by the integer part gains nothing: the best code
for each nint (the code that centres that nint's bandwidths in 2 to 6 MHz) is the same for all
of them, and the centres of the five nints differ by under 10 %, less than a code step
(25 %). A table by band does not help either: within a band the spread comes from where vctrl
lands, which the band does not tell. So:

    ICP_BY_NINT = {12: 1, 13: 1, 14: 1, 15: 1, 16: 1}     (code 1, I0 x 1.25, about 54 uA at tt)

and the other codes are the trim that the register override (icp_ovr) gives: 0.8, 1.2 and 1.4
times the loop gain of code 1, for a VCO whose gain has moved (the run with every wire load
doubled, where a ring runs slower and its gain drops).

## Filter

Pump at code 1. Total capacitance Ctot = 100 pF with C1 / C2 = 32, R1 centred:

    R1 = 2.90 kohm, C1 = 97.0 pF, C2 = 3.03 pF   (circuits/lpf.sp, each with the corner's rscale or cscale)

How it was chosen (design arithmetic, the sampled linear view with the loop's delay of one and a
half VCO periods plus a DTC delay of 0.8 ns): for C1 / C2 from 6 to 40 and Ctot from 60 to 170 pF,
R1 was set (by bisection) so that the lowest and highest bandwidths sit at the same ratio inside
2 to 6 MHz, on every fourth frequency of the grid; the least margin, min(bw_lo / 2 MHz, 6 MHz /
bw_hi, pm / 50 deg), was largest for C1 / C2 of 25 to 40 and Ctot of 100 to 130 pF (1.20), and the
phase margin grows with C1 / C2 (60 degrees at 32). Below C1 / C2 = 13 the margin falls under
50 degrees at the ends of the gain range. R1 was then centred on the whole grid (2.73 to 2.90
kohm).

## What the linear view gives (docs/loop_table.py)

Every frequency of 3.0 to 4.0 GHz in 10 MHz steps, every band that gives it within 0.25 to
0.50 V, the code from ICP_BY_NINT, the filter above scaled by the corner:

    python3 docs/loop_table.py --tuning C=<tuning csv> --pump C=<cp_currents.csv> ... --by-nint 1,1,1,1,1

LOOP_TABLE

The previous filter (R1 3.82 kohm, C1 48.7 pF, C2 3.74 pF, one pump current) put ff_cold at
N = 12 at 7.1 MHz in the continuous view; with the measured curves over the whole vctrl range it
gives 2.9 to 6.0 MHz at a phase margin of 51 degrees.

The bandwidth's spread, 2.34:1 over corners, bands and frequencies, is the gain's spread over
vctrl; the filter takes it with 13 % to spare at each end of 2 to 6 MHz. What would narrow it:
a VCO whose gain varies less over the loop's vctrl range, or a narrower range.

## Not done here

- The tuning curves that the vco bench makes of the VCO as it changes: the table above is from
  the curves named in "What was measured"; rerun docs/loop_table.py on the new ones.
- The model rows (bench `model`) themselves.

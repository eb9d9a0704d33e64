# The DTC's input mirror under per-fin mismatch

All figures are schematic (ngspice 45 with the kit's BSIM-CMG). "Linearised" figures come from
characterise/dtc_mirror.py (the mirror fed by the bias cell; each mirror device 1 mV in turn;
sigma = sqrt(sum (S_i vt_sigma / sqrt(fins_i))^2)); "estimate" figures combine those
sensitivities with the draws bench mismatch gives each device (benches/mismatch.py draw(), seeds
1..8) and each die's bias output from a DC run of the bias cell's dies
(characterise/dtc_mirror_seeds.py); "study deck" figures come from characterise/dtc_mirror_drift.py
(the mirror alone, ideal pulses on mic's gate); bench figures name their command. The operating
point checks and the 16 ns waveform run of the bench's deck below were study runs of the bench's
own deck() and of its ff_cold deck file, not kept.

## Cause

The ramp current of circuits/dtc.sp is five copies of the bias cell's ib_dtc through the input
mirror mid (diode) and mim, and the full scale goes as 1 / I. The mirror of 2 and 10 fins
(two-gate stacks, 5 uA a fin) moved the ramp current with a linearised sigma of 11.1 / 8.4 /
12.8 % (tt / ss_hot / ff_cold), dominated by the diode's drain-side device mid1 (8.96 % at tt
alone). With the bias cell's own 2.7 / 2.1 / 3.1 % the estimate of bench mismatch's worst seed is
-9.7 % of the nominal full scale at tt and -10.6 % at ff_cold (seed 6 both), about 367 ps at
ff_cold on a nominal near 411 ps.

Two further facts set the design:
- The bias cell alone moves ib_dtc by up to +4.68 % over the 8 seeds at ff_cold (+3.67 % at tt,
  +2.24 % at ss_hot; seed 3 each, from the DC run of the dies). With the old nominal (about 405
  ps at ff_cold with a well-matched mirror) no mirror holds 10 % above 360 ps at ff_cold: the full
  scale had to rise as well.
- The weak-inversion mirror of docs/notes/bias-mismatch.md (attempts 6 and 10, 256 / 1088 fins)
  missed dtc_inl at ff_cold (1.868 ps) with the INL following the codes' place in each run. A
  study deck (mirror, rf and cf fed by the bias cell, mic's gate pulsed 1 ns every 2.75 ns, t held
  at 0.82 vdd, ff_cold, from the dc operating point) showed the cause: the ramp current drifted by
  -2.9 % over 128 ramps (the filter node ibf by -0.71 mV). In reset m falls to vss (mic is off and
  mim pulls it down), so the mirror's gate charge changes with the share of time the ramp runs; the
  filter node, which only rf (0.5 us with cf) brings back, follows that share. The 2/10 mirror,
  with about 1 fF of gate, drifted -0.015 %; a twelve-gate mirror of 12 / 60 fins without
  steering -0.44 % (-0.38 mV).

## Design

- mid: 12 fins, twelve l=20n gates in series; mim: 60 fins, twelve gates (the W/L of the 2-fin
  two-gate diode before, so the same inversion level and vgs: 0.468 / 0.489 / 0.456 V). Linearised
  sigma 2.09 / 1.61 / 2.39 %. Ratio to the bias output 4.96 / 4.88 / 4.97 (4.84 / 4.72 / 4.89
  before), ramp current 48.8 / 46.9 / 54.1 uA. The current's change from t = vdd to 0.62 vdd:
  0.08 / 0.52 / 0.06 %.
- mdm (nmos_rvt 10 fins, vdd to m, gate sd) and msdp/msdn (4/2 fins, sd = not s): the mirror's
  current is steered into vdd in reset, so m and the stack's gate charge stay put. The same study
  deck with it: +0.014 % over 128 ramps. It costs the mirror's current in reset too (about 50 uA
  from vdd, 35 uW at tt).
- benches/dtc.py (one line and its comment): the operating point holds the latch node sb at vdd
  by .ic beside qb. The bench's operating point does not converge from its nodesets and takes
  gmin stepping, which finds the latch's balance point (sb 0.36, s 0.42 to 0.43, t 0.34 to 0.36 V,
  the comparator's trip; m 0.06 V) at tt, ss_hot and ff_cold, with the cell before this change
  and with the bias cell before the one now adopted alike (a study of the bench's own deck()
  at t = 1 ps). With sb held, the operating point is the reset the bench's text describes (t at
  vdd, s at 0, m at 0.30 / 0.25 / 0.34 V). With the 2/10 mirror the start state did not matter
  (about 1 fF of gate); with the twelve-gate mirror the step of its gate charge on the DTC's
  first ramp moved the filter node by +0.84 mV (ff_cold, a study run of the bench's deck over
  16 ns), which then relaxed over the run.
- Cu 0.147 -> 0.157 fF (+6.8 %), cr 66 -> 63.45 fF: Ctot stays, so the delay of code 255 (the
  bench's timing: out must rise before the code change) stays, and the full scale rises with Cu.
  Code range 0.36 -> 0.38 vdd (code 0 at about 0.62 vdd).
- Every gate 20 nm. Bench mismatch draws all 24 mirror devices (DTC_DRAWN: mid1..mid12,
  mim1..mim12); mic, mdm and msdp/msdn set no ratio and are not drawn.

## Attempts, in order (characterise/dtc_mirror.py unless said)

1. Same W/L, eight gates (8 / 40 fins): 3.03 / 3.54 % (tt / ff_cold). Estimate at ff_cold: worst
   seed -8.3 % (seed 3, where the mirror's draw adds to the bias cell's +4.7 %).
2. Eight gates, other widths (tt): 4 / 20 fins 2.94 % (vgs 0.547 V), 12 / 60 fins 2.97 %, 16 / 80
   fins 2.90 % (gm/Id 14.2): at a fixed gate count more fins only lower the inversion level. Four
   gates (8 / 40, 16 / 80 fins): 5.7 and 5.3 %.
3. Twelve gates: 8 / 40 fins 2.37 % at ff_cold, vgs 0.494 V; 12 / 60 fins 2.39 %, vgs 0.456 V
   (kept: the bias cell's output stack keeps its headroom). Sixteen gates (8 / 40 fins): 1.79 %,
   vgs 0.526 V, 32 devices. Estimates of the worst seed at ff_cold: 12 / 60 -5.2 %, 16 / 80
   sixteen gates -4.4 %, a perfect mirror -4.5 % (the bias cell's seed 3): the full scale's
   nominal had to rise (Cu, above).
4. The study deck's drift (Cause): 12 / 60 fins without steering -0.44 % over 128 ramps, with mdm
   +0.014 %.
5. Bench dtc at ff_cold with the design (12 / 60 fins, twelve gates, mdm, Cu 0.157 fF) and the
   bench as it was (`taskset -c 7 signoff sim signoff/rudi.toml dtc --corner ff_cold --out
   build/dtc_ff`): full scale 434.43 ps (4.0 GHz) and 431.99 ps (3.0 GHz), INL 3.115 ps, DNL
   1.92 LSB, the INL following each code's place in its run of 128 (-3.1 ps at the run's 4th
   code, 245, rising to +1.1 ps at its end): the start state above. A skewed sd inverter (slvt
   pmos, a three-gate 1-fin nmos) or a pmos_lvt mdm with gate s only moved the balance point
   (m 0.19 and 0.08 V at ff_cold; study runs of the operating point): the balance point is the
   latch's, and the fix is the operating point's.
6. The same with sb held at vdd in the operating point: the figures below.

## Figures of the design (schematic)

Bench dtc, `taskset -c 7 signoff sim signoff/rudi.toml dtc --corner C --out build/NAME` in this
tree (commit 3ec9e90 for ff_cold; tt and ss_hot the same circuit and bench), every code at 4.0
GHz and 19 codes at 3.0 GHz; rows the worse of the two; ngspice CPU of the bench's runs:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| full_scale_ps (dtc_full_scale, min 360) | 574.99 | 682.52 | 435.29 |
| inl_ps (dtc_inl, max 1.2) | 0.187 | 0.630 | 0.257 |
| DNL at 4.0 GHz (LSB) | 0.065 | 0.050 | 0.162 |
| LSB at 4.0 GHz (ps) | 2.255 | 2.677 | 1.707 |
| offset_ps (code 0) | 308.26 | 353.23 | 245.54 |
| int_mode_delay_ps | 308.27 | 353.26 | 245.54 |
| int_mode_step_ps (worse frequency) | 0.017 | 0.032 | 0.005 |
| int_mode_spread_ps (worse frequency) | 0.092 | 0.171 | 0.081 |
| code 255 delay at 4.0 GHz (ps) | 883.3 | 1035.8 | 680.8 |
| ngspice CPU (min) | 10.30 | 7.00 | 9.32 |
| ngspice iterations | 769 630 | 778 490 | 768 940 |

Before (the 2/10 mirror, Cu 0.147 fF, the bias cell before; circuits/dtc.sp's header): full
scale 547.3 / 662.0 / 411.2 ps, INL 0.21 / 0.64 / 0.24 ps, code-0 delay 346.4 / 402.8 / 272.6 ps.
The delay of code 255 fell (ss_hot 1035.8 ps against about 1065 ps), so the bench's limit that
`out` rises before the code change (1.3 ns after div) has more room than before.

Bench mismatch at ff_cold (`taskset -c 7 signoff sim signoff/rudi.toml mismatch --corner
ff_cold --out build/mm_ff`, this tree) stopped in its pump and PFD runs before the DTC's ("error:
the charge does not fall as fb comes earlier", the early detector's search; those runs are not
this change's). The DTC part was then run alone by characterise/dtc_mismatch_dies.py (`taskset
-c 7 python3 characterise/dtc_mismatch_dies.py RUNDIR CORNER OUTDIR`), which calls the bench's
own bias_measure, dtc_measure and bias_dtc_figures on the stopped
run's netlist, header and die cells (mm_cells.sp) at ff_cold, and at tt and ss_hot on the dtc
runs' netlist and header with the bias dies written by the bench's die_cells (the same draws):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| nominal die's full scale (ps) | 575.13 | 682.60 | 435.38 |
| dtc_full_scale_ps, worst of 8 seeds (mm_dtc_full_scale, min 360) | 548.72 (seed 3) | 663.74 (seed 3) | 410.07 (seed 3) |
| worst against the nominal | -4.59 % | -2.76 % | -5.81 % |
| bias_spread_dtc_pct (seed) | +3.67 (3) | +2.24 (3) | +4.68 (3) |
| linear estimate of the worst (characterise sensitivities) | -5.20 % | -3.45 % | -5.21 % |
| ngspice CPU of the DTC and bias runs (min) | 0.59 | 0.61 | 0.62 |

ff_cold's worst die is 13.9 % above 360 ps (the aim was 10 %). Seed 3 is the die whose bias cell
gives the most current at every corner.

## Not done

- The rest of bench mismatch (pump, PFD, early detector) did not finish at ff_cold (above); tt
  and ss_hot of bench mismatch were not run.
- benches/noise_dtc.py (edge noise) was not rerun with this mirror; the loop, model, power and
  phases benches were not run with it. Doubled wire loads not run.
- The steering current (about 50 uA in reset) is not in the power bench's figures yet.

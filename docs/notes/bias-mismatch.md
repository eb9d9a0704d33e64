# The bias cell under per-fin mismatch, and the DTC's full scale on a drawn die

**Adopted in commit da1ddd6** (circuits/bias.sp), with the self-balanced pump
(cp-self-balanced.md) and the PFD for per-fin mismatch (pfd-mismatch.md; taken back out in
commit b8c956a), from the study patch
docs/studies/bias-per-fin.patch against commit bd59a5f, which left docs/studies/ in that commit.
What had kept it a study, the cell's start from a supply ramp in 10 to 17 ns (1 ns before)
against benches that read levels or start their measured events at fixed times after the
supply, is taken up by the benches' starts (docs/notes/loop-bias-start.md for the loop bench).
The DTC's input mirror that the paragraphs below keep at 2 and 10 fins was rebuilt since
(docs/notes/dtc-input-mirror.md: two stacks of twelve 20 nm gates, mid 12 fins and mim 60, steered
in reset): bench mismatch's full scale at the worst of the 8 draws is 410.07 ps at ff_cold
(characterise/dtc_mismatch_dies.py on the bench's own functions; 368.1 ps with the mirror of 2 and
10 fins in bench mismatch itself). The paragraphs below are the note of the work as it was run while the cell was a study patch.

All figures are schematic (ngspice with the kit's BSIM-CMG). "Linearised" figures come from
characterise/bias_sizing.py (each device of the cell 1 mV in turn, one DC operating point deck,
outputs into ib_sink; sigma = sqrt(sum (S_i vt_sigma / sqrt(fins_i))^2)); "8 seeds" figures from
bench mismatch's draws (benches/mismatch.py: delvtrand sigma vt_sigma / sqrt(fins) an instance,
seeds 1..8, the nominal die beside them).

## Cause

The project reads the specification's 20 mV mismatch per fin. The cell of commit bb7427e
(mn1 2 fins, mn2 8, mp3..mp7 4 each, l=40n, K = 4, 5 uA a fin in the NMOS pair) moved its
outputs with a linearised sigma of 44.4 / 24.0 / 56.9 % (tt / ss_hot / ff_cold; the figure of
the cell alone, without the pump's input diode): 1 mV on mp3 moved every output 2.9 % (tt), on
mn1 or mn2 1.6 to 1.7 %, on an output device 1.2 %, with 7 to 14 mV a sigma. No bench looked at
it, though the loop's bandwidth goes with the pump's current and the DTC's full scale as 1 / ib.
The DTC's own input mirror (mid 2 fins, mim 10, two-gate stacks, 5 uA a fin) added a linearised
sigma of 10.6 % (tt) and 12.7 % (ff_cold) to the ramp current.

## Fix

circuits/bias.sp: the same beta multiplier in weak inversion with many fins (every gate 20 nm):
mn1 2 x 256 fins (a two-gate stack), mn2 2 x 2048 (K = 8), mp3 and mp4 4 x 1024 (four-gate
stacks), mp5..mp7 4 x 512 each, all rvt; the core at 20 uA a branch, each output 10 uA; R = 1.52k
in series with a triode NMOS (mnr, 4 fins, gate en); a three-gate diode start-up ms1 (4 fins),
ms2 2 x 4 fins, mpoff 8 fins. 18 976 fins (33 before), op Cgg summed 468 / 444 / 497 fF (tt /
ss_hot / ff_cold). Linearised sigma of each output 2.68 / 2.10 / 3.14 %. The header gives each
choice with its figures.

circuits/dtc.sp: not changed in the end. Its input mirror in weak inversion (mid 2 x 256 fins,
mim 2 x 1088) gave a linearised sigma of the ramp current of 3.4 / 2.7 / 4.0 % (a DC run of the
mirror fed by the bias cell, m held at its level) and held the full scale over the 8 seeds (the
table below), but bench dtc at ff_cold missed dtc_inl (attempt 10), so the mirror of 2 and 10
fins stands, and with it the mirror's own sigma of 10.6 / 12.7 % (tt / ff_cold).

Bench mismatch measures both on its dies (bias_spread_*_pct, dtc_full_scale_ps; rows
mm_bias_spread, max 10 %, and mm_dtc_full_scale, min 360 ps, in signoff/rudi.toml).

## Attempts, in order

1. lvt for the core (K = 8, 256 / 2048 fins, two-gate stacks, R 8.2k): 5.1 uA, and pg - n1 at
   0.37 V in operation, where the diode start-up ms1 leaked into n1: ms1's own offset moved the
   outputs 2.3 % a sigma. rvt puts pg - n1 at 0.19 to 0.23 V; ms1's term fell to 0.05 % (tt).
2. rvt, mp4 at half of mp3's fins: with the mirror ratio 1/2 the pair's K x ratio fell to 4 (2 at
   K = 4: a degenerate cell, 2.8 uA). Kept mp4 equal to mp3.
3. rvt, mn1 2 x 256, mn2 2 x 2048, mp3 = mp4 2 x 2048, outputs 2 x 1024, R 3.15k: linearised
   2.60 / 1.89 / 3.07 %, 9.98 / 10.92 / 10.89 uA. Start-up from a supply ramp (the blocks
   bench's bias_start deck, run alone): 9.9 / 6.2 / 12.3 ns to within 2 % (1.0 ns before), the
   current with en = 0 185 nA (tt) and 4.2 uA (ss_hot) with a 1-fin mpoff (8 fins: 64 nA and
   245 nA, the PMOS stacks' leakage at vgs = 0).
4. Start-up strength: ms1 and ms2 at 4 and 8 fins (two-gate stacks) started in 9.0 and 8.3 ns
   at tt (from 9.9), but leaked: the current at ss_hot rose 3.3 % and 7.1 %. A three-gate ms1 of
   4 fins: 9.3 / 5.8 / 11.0 ns, +2 % at ss_hot. The slow part is not the kick but the last
   approach: in weak inversion 50 mV under its level n1 carries a fifth of the current, and the
   nodes' 0.4 pF move on the difference of two small currents.
5. A sensed start-up (an inverter of n1, 8-fin slvt against a four-gate 1-fin pull-up, driving an
   NMOS from pg to vss): no leakage, and a re-enable within 0.1 %, but from a supply ramp at tt
   it never fired: n1 follows the supply up to 0.2 V before the loop runs, above the inverter's
   trip, while the running level is 0.25 to 0.28 V over the corners: no trip point fits between.
   Not adopted.
6. The DTC's mirror in weak inversion, 256 and 1280 fins (the fin ratio 5): the bias cell's
   two-gate outputs gave 11.38 uA at 0.2 V and 9.80 uA at 0.5 V on their port, and the DTC's
   weak-inversion diode sits at 0.25 V (0.47 V for the strong one): the outputs became four-gate
   stacks of 512 fins (9.98 to 9.30 uA over the same span, the same linearised sigma). Even so
   the ramp ran 17 % faster than the fin ratio says (full scale 460 ps at tt, 340 ps at ff_cold;
   8 codes at 4.0 GHz, a development run of the dtc bench's deck); a steering device that kept
   mim's drain at its level through the reset (the current dumped to vdd) left it at 463 ps, so
   the cause is the mirror's drain voltages in the transient, not the m node's swing; not
   adopted. mim at 1088 fins put the full scale back: 544 ps at tt, 405 ps at ff_cold.
7. Every DTC device drawn in the DTC runs: at ss_hot seed 1's operating point did not converge
   (gmin and source stepping failed; a .nodeset of the bias cell's pg and n1 did not help; with
   the nominal DTC and seed 1's bias it converged). The bench draws the DTC's input mirror only
   (mid1, mid2, mim1, mim2, the devices whose ratio sets the ramp current), with the same draws
   a whole-cell draw gives them.
8. R alone (2.95k): 10.02 / 10.67 / 10.75 uA at tt / ss_hot / ff_cold. In weak inversion
   I = n Vt ln K / R, so the ratio ff_cold / ss_hot fell to 1.007 (the rscale spread against
   the temperature) from the cell before's 1.142 (9.92 / 9.60 / 10.96 uA). The loop's model rows
   sit close to both limits at those currents (bandwidth 5.785 MHz at ss_hot against 6, 2.028 MHz
   at ff_cold against 2, README results table), and the bandwidth goes with the pump's current:
   1.52k in series with a triode NMOS (4 fins, gate en), whose resistance rises with temperature
   and the slow process, gives 9.85 / 9.61 / 10.90 uA (ratio 1.134). Its cost: 1.2 % per 10 mV of
   supply at tt (0.5 % with R alone).
9. Bench mismatch at ff_cold, first run: seed 6's early run stopped at 15.95 ns with "timestep
   too small" (node xen.mid, the en driver's inner node), during the bias cell's start, at the
   deck's 80 ps maximum step. The same deck with a 40 ps maximum step, or with breakpoints every
   40 ps from 2 ns to the first edge (24 ns), ran through; the bench takes the breakpoints
   (START2_STEP), which leave the measured cycles' steps as they were.

10. Bench dtc at ff_cold with the weak-inversion mirror (mid 256, mim 1088 fins): full scale
   398.0 ps, but INL 1.868 ps against the specification's 1.2 (4.0 GHz, DNL 1.24 LSB; 0.614 ps
   over the 19 codes at 3.0 GHz); the INL follows the codes' place in each run of 128 (it climbs
   to 1.42 ps at code 128 and falls to 0.07 ps at 144), a drift of the ramp current over a run
   from the operating point, not a code's own error; tt and ss_hot held (0.484 and 0.763 ps, from
   0.21 and 0.64). A steering device mdp (nmos_rvt 10 fins from vdd to m, gate sb) that keeps m at
   its level through the reset made it worse: 30.65 ps at ff_cold. Both reverted: the DTC is the
   circuit before. Not yet: a weak-inversion mirror whose ramp current does not drift over a run
   (the filter node's coupling to m through mim1's 1088 fins is the suspect; not measured).

## Figures of the design (schematic)

Each from `taskset -c 3,4 signoff sim signoff/rudi.toml BENCH --corner C --out build/NAME`
(BENCH mismatch, blocks, dtc, vco), tt / ss_hot / ff_cold, with the bias cell of this commit and
the weak-inversion DTC mirror of attempts 6 and 10 (the DTC rows and mm_dtc_full_scale below are
of that mirror, which is not kept; with the mirror of 2 and 10 fins neither bench was rerun); bench mismatch at ff_cold with the
START2_STEP breakpoints (attempt 9), at tt and ss_hot from the run before them (its bias and
DTC decks have no such breakpoints; the early decks' figures move by the step).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| nominal outputs (uA, into ib_sink) | 9.849 | 9.610 | 10.895 |
| bias_spread_cp_pct (seed) | -3.73 (4) | -3.36 (4) | -3.99 (4) |
| bias_spread_dtc_pct (seed) | +3.67 (3) | +2.24 (3) | +4.68 (3) |
| bias_spread_vco_pct (seed) | +4.15 (2) | +2.38 (2) | +5.47 (2) |
| mm_bias_spread (max 10 %) | 4.15 | 3.36 | 5.47 |
| DTC full scale, nominal die (ps) | 553.3 | 664.5 | 400.0 |
| mm_dtc_full_scale, worst seed (min 360 ps) | 532.2 (6) | 641.5 (6) | 384.3 (6) |
| bench mismatch CPU (min; the bias and DTC runs) | 9.93 (1.99) | 9.16 (1.86) | 11.06 (1.78) |

Bench dtc (nominal die, every code, the weak-inversion mirror): tt full scale 553.1 ps, INL
0.484 ps, DNL 0.091 LSB, offset 282.1 ps; ss_hot 664.5 ps, 0.763 ps, 0.195 LSB, 344.9 ps; ff_cold
398.0 ps, 1.868 ps (missed), 1.24 LSB, 199.9 ps (before: 547.3 / 662.0 ps,
0.21 / 0.64 ps, offset 346.4 / 402.8 ps); Newton iterations 769 210 and 778 445 (771 200 and
777 282 before: the same work; the CPU, 1028.7 and 1087.8 s, was read on a loaded machine).
Bench blocks at tt: blk_bias_cp/dtc/vco 9.848 uA, bias_start_ns 13.61 (1.03 before),
bias_off_na 56.57 (2.17), bias_reon_err_pct 14.94 (0.002), every row met. Bench vco at tt:
vco_f_min 2.329 GHz, vco_f_max 6.065 GHz, overlap 40.61 %, the start from rest passed.

## Not done

- Bench dtc and bench mismatch with the DTC as it stands (the mirror of 2 and 10 fins) and the new
  bias cell were not run: the DTC's rows should stand near the figures of the circuit before (the
  bias cell gives 9.85 / 9.61 / 10.90 uA into a 0.47 V diode against 9.92 / 9.60 / 10.96 uA
  before; a development run at tt with the new cell of R alone: full scale 542.0 ps, 8 codes), and
  mm_dtc_full_scale at ff_cold likely misses 360 ps (the mirror's own sigma 12.7 %, the
  nominal die near 405 ps).
- The loop, model, phases, power and noise benches were not rerun with the new cell: the start
  takes 10 to 17 ns from a supply ramp (about 1 ns before) and the outputs' current over the
  corners moved by -0.7 / +0.1 / -0.6 %.
- Blocks and vco at ss_hot and ff_cold were not run through signoff (the blocks bench's bias_start
  deck alone: 9.61 / 10.90 uA, starts 9.19 / 16.87 ns).
- The pump's own input diode (circuits/cp.sp mn0) and its mismatch are the pump's.

# loop: the bench read the new bias cell's start as its settled level

- What broke: with the bias cell sized for per-fin mismatch (circuits/bias.sp, a beta multiplier
  that starts from a supply ramp or its enable in about 10 to 17 ns, where the cell before took
  1 ns), bench loop stopped in its presets at tt before pass 1: "filters0: vco's bias input at
  0.0788351 then 0.0732517 V: not settled" (its filter runs read the bias filters' levels at 3 and
  4 ns from a dead supply; the level is 0.419 V). Schematic, `taskset -c 0 signoff sim
  signoff/rudi.toml loop --corner tt --out build/probe` on commit da1ddd6.
- Cause: the bench timed every preset and pass from the old cell's 1 ns start: the filters' levels
  at 3 to 4 ns, their droop read at the moment the logic turns the bias on (the cell then takes
  14 ns more, and the filters droop through it), and pass 1's frequency from 4 ns after the bias
  comes on (the VCO still on a drooping filter, the DTC and the pump on a bias still rising).
- Fix (benches/loop.py):
  - The filters' settled levels from the DC operating point of the bias cell with the VCO, the
    DTC and the pump (the bias core by .nodeset, benches/spice.py bias_nodeset; the pump decks'
    rshunt in that deck alone): at DC no current flows in a filter's resistor. The first build
    took one DC operating point of the whole macro (its logic inputs at the open-loop state's
    levels through lg_drv1; with lg_drv_band on the band lines the operating point failed at tt)
    and fell back to this deck where the macro's failed (ff_cold: "trouble with node
    xrudi.xpfd.xu.y", the PFD's dynamic flop). On the merged circuits of commit 623ed01 (the
    DTC's rebuilt input mirror, the PFD's 2-fin element pmos) the macro's operating point failed
    at tt too (gmin and source stepping, then "trouble with node refin"), and the fallback's
    message carried ngspice's failure words, which void a run under signoff: the bench now takes
    the blocks' deck at every corner. Where both converged they agree within 1 uV: 0.418965 /
    0.464831 V at tt and 0.458509 / 0.486651 V at ss_hot (VCO / DTC) against the macro's 0.418964
    / 0.464831 and 0.45851 / 0.48665 V (commit 6b1ac04), and 0.418964 / 0.468164 V at tt on the
    circuits of 623ed01 against the macro's 0.418965 / 0.468164 V (its deck with nodesets of the
    bias core and the DTC's latch, a study run; at ff_cold it still failed, trouble at refin).
  - One droop run (the bias cell and its blocks from a dead supply, the filters started at their
    DC levels, the bias enabled when the logic enables it, 30 ns on): each filter's droop read at
    its lowest point, where the bias is back; the filters are preset to the DC level plus that
    droop; the time from which each bias input stays within 0.5 mV of its DC level for at least
    5 ns. The run fails if a filter is still falling at its end or an input is not settled.
  - Pass 1's frequency (and the PFD pulse and divider delay) from READY, 1 ns after the later of
    the filters' return and the bias inputs' settling (first built from 1 ns after the return
    alone: at ff_cold the inputs settle 3.4 ns after the return, and the DTC's filter then read
    0.616 mV off its level, run of commit 623ed01); the filters checked within 0.5 mV of their DC
    levels from there to the pass's end, and in pass 2 at the pump's enable, each as the mean over
    a reference period (period_mean_deviation): the DTC's rebuilt input mirror (mim, 60 fins in
    twelve-gate stacks) couples each ramp's start into its filter, dips of 0.36 mV below a mean
    0.25 mV under the level at ff_cold, which is the block's own ripple, not a bias still moving
    (the largest |v - level| is printed beside it). The pump's enable must come at least 1 ns
    after READY; if the schedule's enable is earlier, the last register write moves by whole
    reference periods (start_gap); it was 0 at tt and ss_hot (enable at 29.1 ns).
  - rudi_ctrl's balance word now reaches the pump (rtl/rudi_ctrl_cosim.sv's port bal_o, through
    dac_bridges and lg_drv1), is checked against the logic's mirror like the other words, and the
    model's step run follows its changes with the trim's step measured from the pump's DC
    currents at codes 31 and 33. With bal in the cosimulation's output vector (33 bits) ngspice hung
    after the initial solution; a second port of 6 bits runs.

## Runs (schematic, bench loop, one core each, three at once on cores 0 to 2 of a shared machine)

tt and ss_hot: `taskset -c N signoff sim signoff/rudi.toml loop --corner C --out build/loop_C`
on the tree of commit 6b1ac04.

| | tt | ss_hot |
|---|---|---|
| DC level VCO / DTC filter (V) | 0.41896 / 0.46483 | 0.45851 / 0.48665 |
| droop VCO / DTC (mV) | 6.272 / 4.257 | 3.737 / 2.533 |
| filters back after the bias is on (ns) | 14.251 | 10.775 |
| bias inputs settled after the bias is on (ns) | 17.415 | 13.513 |
| pass 1 window (ns) | 20.351 to 38.300 | 16.875 to 38.300 |
| filter off its DC level, pass 1 VCO / DTC (mV) | 0.041 / 0.137 | 0.058 / 0.052 |
| start_gap (periods) | 0 | 0 |
| initial_phase_error_ps | 52.85 | 53.40 |
| phase_error_ps | 9.047 | 9.981 |
| freq_error_ppm | 33.151 | 75.375 |
| step_mismatch_pct | 11.67 (cycle 8) | 17.82 (cycle 30) |
| window_open_settled | 1 | 1 |
| lock flag | cycle 31 | cycle 31 |
| bal (from 32) | 33, 34, 35, 36, 37 at cycles 40, 48, 56, 64, 72 | 31, 30, 29, 30, 31 at cycles 40, 48, 56, 64, 72 |
| trim step (a code) | 0.3934 % | 0.3831 % |
| logic late / mismatches (edges) | 0 / 0 (335) | 0 / 0 (335) |
| bench minutes / CPU minutes | 25.98 / 25.84 | 23.15 / 23.01 |
| DC op / droop run CPU (s) | 21.6 / 99.8 | 4.5 / 56.9 |

The same two runs on commit 431fdbf (`--out build/loop_tt_head`, `build/loop_ss_hot_head`, two at
once on cores 0 and 1) gave every figure above to the printed digit; bench minutes / CPU
minutes 16.17 / 16.14 (tt: presets 1.51, pass 1 1.48, pass 2 12.89) and 14.86 / 14.83 (ss_hot).

The balance calibration (CAL, after the lock flag) steps bal once a window of 8 cycles from cycle
40 on, inside the compared window, so the window now holds the trim's moves: freq_error_ppm at
tt was 27.881 with bal held at 32 (an uncommitted run of the same change before bal reached the
pump, phase_error 8.317 ps, step_mismatch 11.54 %), 33.151 here, and at ss_hot 75.375 against 39.793 for the old circuits (no figure with bal
held at 32 on these circuits). The CPU figures are those of a loaded machine (three loop runs and
other work at once) and do not compare with runs on another day (known facts: up to 16 % between
runs).

## ff_cold: no figures

- `taskset -c 2 signoff sim signoff/rudi.toml loop --corner ff_cold --out build/loop_ff_cold` on
  commit 10ef8a5 stops in its presets: the VCO run of benches/vco.py tuning_curves at band 10
  fails its operating point ("doAnalyses: TRAN: Timestep too small; initial timepoint: trouble
  with node "xbias.n1""), at 1.2 CPU-seconds. The same deck with `.nodeset v(xbias.pg)=vdd-0.23
  v(xbias.n1)=0.27` (the bias core's level, as benches/mismatch.py gives a drawn die) solved
  and measured; benches/vco.py is not changed here.
- A study copy with that nodeset added to benches/vco.py (not committed) ran on: no DC operating
  point of the macro (gmin, source stepping and the transient operating point failed, "trouble
  with node xrudi.xpfd.xu.y"), levels from the bias cell and its blocks 0.39740 / 0.45175 V,
  droop 10.817 / 7.289 mV, the filters back 17.147 ns and the bias inputs settled 20.735 ns after
  the bias is on, start_gap 0 (enable at 29.1 ns, ready from 26.835 ns), pass 1's window from
  23.247 ns. Pass 1 then stopped at 3 ps ("Timestep too small; time = 5.08827e-09, timestep =
  3.75e-24: cause unrecorded", singular-matrix warnings at n.xrudi.xvco.nmvp6b0#di before it)
  and at its 2.5 ps rerun ("time = 5.08798e-09, timestep = 3.125e-24: cause unrecorded",
  warnings at n.xrudi.xpfd.nmdq#di).
- At 5.085 ns (a run of the same deck to there) the reference rises at the PFD while dn is high
  (up rising, dn falling: the PFD's reset), div falls, and bias_en, dtc_en and band1 rise. The
  same deck with the CTRL band at 8 (no band line moves) stopped at the same 5.08827 ns, and with
  the writes one reference period later (bias_en rising at about 9.1 ns) too: the stop follows the
  reference edge at the PFD, not the bias cell's enable or the band line. Not resolved here; the
  time limit and tolerances are unchanged.

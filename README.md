# RUDI

RUDI is a 3.0 to 4.0 GHz fractional-N clock IP for the receive side of a multi-lane serial link: it
takes a 250 MHz reference and hands eight phases, 45 degrees apart, to the clock-and-data-recovery
blocks of the lanes, so that every line rate comes from one crystal. It is a pre-layout design on the
ASAP7 predictive FinFET models at 0.7 V (0.665 to 0.735 V, -20 to 105 C). Its technique is a
constant-slope charging digital-to-time converter (DTC) on the divider's output, which cancels the
divider's fractional phase error edge by edge; a sign-LMS loop in the logic trims the DTC's gain.

```
 ref 250 MHz --> ref_rx --> pfd --up,dn--> cp --> vctrl --> vco --p0..p7--> phase_buf --> ck0..ck7 (lanes)
 (sine source,             ^  |            ^     (lpf)      ^                  |
  50 ohm, pad)          fb |  | early      | ib, icp   band |                  | ck0
                           |  v            |                |                  v
                          dtc <--code,en-- rudi_ctrl (logic) --n-------------> mmd (N = 12..17)
                           ^                  ^  clk_ref, clk_fb, early           |
                           +------------------------ div ------------------------+
 bias --> ib to cp, dtc, vco            (the DTC retimes div on ck0, then ramps)
```

Every analog block is hand-written SPICE on the kit's BSIM-CMG devices (circuits/, one block a
file, sized from the device tables in characterise/tables/). The logic, `rudi_ctrl`, is
synthesisable SystemVerilog (rtl/): register block, start-up sequencer, binary band search,
fraction accumulator, sign-LMS gain trim, lock and loss-of-lock detection. In the transistor loop
it is cosimulated in ngspice through d_cosim and Icarus, and every logic output reaches its block
through a driver of kit transistors. The loop model (model/) is an edge-by-edge time-domain model
that takes every gain, the DTC's delay of every code and the noise from the same corner's block
runs; the logic's Python mirror (model/ctrl.py) and the RTL itself (through cocotb) run on it.

## Results

Each figure names its source: the schematic (transistors, every local net with the corner's
0.15 fF wire load; ASAP7 draws no analog layout, so no figure is from an extracted layout) or the
loop model (its parameters measured on the schematic blocks at the same corner, in the same
bench run). Rows that are not met stand in signoff/pending with their best figure and their
attempts. Random jitter is an estimate from simulated sensitivities (the oscillator's impulse
sensitivity function) and device noise (.noise), as ngspice's devices are silent in transient.

<!-- results:begin -->
<!-- results:end -->

The flow rows (flow_setup_slack, flow_hold_slack, flow_route_violations) have no bench yet: the
logic's OpenROAD flow is the next step, and they stand in signoff/pending.

Figures that the benches print beside the rows (schematic unless marked model):

| figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| VCO gain at the 3.59 GHz lock point (GHz/V) | 2.01 | 1.75 | 1.87 | vco |
| VCO / phase-buffer power at the lock point (mW) | 0.753 / 0.122 | 0.502 / 0.122 | 1.189 / 0.125 | vco |
| band line ripple at the lock point (mV) | 10.0 | 4.9 | 16.4 | vco |
| VCO phase noise L(1 MHz), estimate (dBc/Hz) | -87.7 | -88.4 | -87.3 | noise_vco (in bench model) |
| DTC LSB (ps), code-0 delay (ps), integer-mode delay (ps) | 2.132, 345.7, 345.8 | 2.527, 395.9, 395.9 | 1.603, 272.5, 272.5 | dtc |
| DTC delay noise of one edge, estimate (ps rms) | 1.14 | 1.50 | 0.87 | noise_dtc (in bench model) |
| pump current up / dn, code 1, vctrl 0.35 V (uA) | 54.04 / 54.01 | 56.31 / 56.24 | 58.79 / 58.77 | blocks |
| pump up/dn mismatch, worst over vctrl 0.20..0.50 V, any code (%) | 0.58 | 2.05 | 0.17 | blocks |
| PFD pulse at zero phase error (ps) | 39.9 | 53.4 | 31.4 | blocks |
| early detector's threshold, fb before ref (ps) | -0.78 | -1.20 | -0.37 | blocks |
| hold level (V), settling to 10 mV (us) | 0.359, 1.43 | 0.341, 2.52 | 0.379, 0.80 | blocks |
| divider: wrong cycle counts, N = 12..17 | 0 of 64 | | | mmd |

These come from `signoff sim signoff/rudi.toml BENCH --corner C` runs on the circuits of this
commit (vco, dtc, blocks at all three corners; mmd at tt); blocks and mmd have no row, so CI does
not run them (`make blocks`, `make mmd`). The band ripple is at eight times the oscillation
frequency and moves the frequency by -0.20 % (tt) to -0.48 % (ff_cold) against ideal band
sources: a fixed tuning offset that the loop takes out.

## Two commands

On a fresh machine with this project's tools (ngspice 45 with the ASAP7 OSDI model, Icarus, Yosys,
the kit under `$PDK_ROOT`, and `signoff`), each command below does all of its own set-up (the
Python packages that the project imports, in `make setup`):

```
make loop CORNER=tt      # the main job: the closed loop on transistors at tt with rudi_ctrl
                         # cosimulated; prints the lock figures and the model's agreement, and
                         # draws docs/plots/lock_tt.png
make test                # the tests (pytest): every measurement, the loop model, the logic in
                         # Icarus against its Python mirror, the accumulator, the reset test
```

Other targets: `make vco`, `make dtc`, `make model`, `make phases`, `make mmd`, `make blocks`
(one bench at `CORNER`), `make power` (tt), `make logic` (the cocotb bench and the reset test),
`make tables` (the device tables), `make rtl` (the logic for Icarus, and Yosys's synthesis check),
`make plots` (tuning curves from a vco run), `make signoff` (the whole sign-off, as CI runs it).
`.ci/run` is what CI runs: it installs what it uses, builds everything from source, runs
`make test`, runs `signoff run` on each configuration in signoff/, prints signoff/pending and the
CPU time it used.

## Sign-off

The project needs **signoff**, the machine's sign-off command (`signoff help`). Its configuration is
signoff/rudi.toml, which includes signoff/rudi.limits.toml, the locked copy of the specification's
corners and rows. Its last line is the verdict, and **only SIGNOFF PASS is signed off**: SIGNOFF OPEN
means that everything that failed is on signoff/pending (see below); SIGNOFF FAIL means a row or
check failed that is not on that list.

## Layout of the project

```
circuits/       one block a file: pfd cp lpf vco mmd dtc bias phase_buf; rudi.sp (the macro);
                behavioural/ (same ports, for fast studies only, never in a sign-off row)
benches/        vco dtc model loop phases power logic (sign-off benches), blocks mmd (block checks),
                noise_vco noise_cp noise_dtc (noise estimates, called by bench model), spice.py
                (the one ngspice runner), lanes.sp drivers.sp (bench loads, drivers, lg_drv), cosim/
rtl/            rudi_ctrl and its parts, one module a file; rudi_ctrl_cosim (d_cosim wrapper);
                rudi_accum (the first accumulator, kept for benches/cosim)
model/          loop.py (the edge-by-edge model), ctrl.py (the logic's mirror), linear.py, noise.py,
                rows.py (the model rows), measure.py, spectrum.py, step.py, spacing.py (measurements)
characterise/   sweep.py and its generated device tables
tests/          pytest; cocotb/ (the logic bench); cases/ (own inputs); fixtures/ (none); faults/
signoff/        rudi.toml, rudi.limits.toml (locked copy), pending
docs/           registers.md, sequence.md, loop_design.md, results.py (writes the table above),
                notes/ (design failures, cause and fix), plots/ (PNGs and the scripts that make them)
```

Plots: docs/plots/tuning_tt.png (tuning curves, vco bench), docs/plots/lock_tt.png (the transistor
loop's lock, with the model's trajectory), docs/plots/phase_noise_tt.png (phase noise by source,
model), docs/plots/cold_start_tt.png (frequency and band against time in a cold start, model).

## Status and known limits

Built: every analog block, the logic with its register map (docs/registers.md) and start-up and
rate-change sequence (docs/sequence.md), the loop model and its rows, the benches of every row but
the flow's, and the planted logic fault. Not built yet (on signoff/pending): the logic's OpenROAD
flow, the integer-mode loop bench, the run with doubled wire loads and its report, the datasheet,
the circuit and flow faults, and the packaged model.

Known limits, each written down in docs/notes/ with its cause (their rows stand in signoff/pending
with their best figures and attempts):
- The phase spacing under mismatch is about three times the specification's 5 degrees with the
  ring and buffers as drawn (14.4 to 15.3 degrees). Drawing the large devices as unit transistors
  met it at tt and ss_hot (3.7 and 3.3 degrees) but made every deck that holds the ring ten times
  slower, so it is not in the circuits (docs/notes/phases-spacing-mismatch.md).
- The transistor loop's phase error is met at tt and ss_hot but not at ff_cold, where a steady
  offset of about 29 ps remains in the compared window (docs/notes/loop-fractional-ripple.md).
- CI's CPU time is about twice the 90 CPU-minutes aimed at: the loop bench takes about 27
  CPU-minutes a corner (its closed-loop pass runs on one thread), the model bench about 14 (most
  of it the DTC's 256 code delays), the dtc bench about 9 (docs/notes/loop-bench-cpu.md,
  docs/notes/dtc-bench-cpu.md). It has not been run under two cores.
- At seed 3 (a side run of the logic's mirror, not a bench case) a reference above the range on the
  measured tt parameters is not flagged by the band search; seed 1, which the bench runs, flags it.
- numba is installed as the specification names it, but the loop model runs in plain Python
  (about 3 s of CPU for a 20 us cold start) and does not use it. cocotb runs the logic bench.

# RUDI

RUDI is a 3.0 to 4.0 GHz fractional-N clock IP for the receive side of a multi-lane serial link: it
takes a 250 MHz reference and hands eight phases, 45 degrees apart, to the clock-and-data-recovery
blocks of the lanes, so that every line rate comes from one crystal. It is a pre-layout design on the
ASAP7 predictive FinFET models at 0.7 V (0.665 to 0.735 V, -20 to 105 C). Its technique is a
constant-slope charging digital-to-time converter (DTC) on the divider's output, which cancels the
divider's fractional phase error edge by edge; a sign-LMS loop is to trim the DTC's gain (not built
yet: the gain is preset from the DTC's and the VCO's measured figures).

```
 ref 250 MHz --> ref_rx --> pfd --up,dn--> cp --> vctrl --> vco --p0..p7--> phase_buf --> ck0..ck7 (lanes)
 (sine source,             ^  |            ^     (lpf)      ^                  |
  50 ohm, pad)          fb |  | early      | ib        band |                  | ck0
                           |  v            |                |                  v
                          dtc <--code,en-- rudi_accum (d_cosim) <-- fb      mmd (N = 12..17)
                           ^                  |  n                           |
                           |                  +------------------------------+
                           +------------------------ div --------------------+
 bias --> ib to cp, dtc, vco            (the DTC retimes div on ck0, then ramps)
```

Every analog block is hand-written SPICE on the kit's BSIM-CMG devices (circuits/, one block a
file, sized from the device tables in characterise/tables/); the fraction accumulator is
synthesisable SystemVerilog (rtl/), cosimulated in ngspice through d_cosim and Icarus.

## Results

Each figure names its source (transistors: the schematic with the corner's wire load on every net;
model: the Python model) and the run that made it. "Pending" rows are listed in signoff/pending with
their reasons.

Runs: `signoff run signoff/rudi.toml` (build/signoff/rudi/report.json) for the vco and dtc rows, and
`signoff sim signoff/rudi.toml loop --corner C --out build/signoff/rudi.sim.loop_C` at each corner C
for the loop rows, on this commit's circuits; CI's whole run repeats all of them. Source: the
schematic (transistors, every local net with the corner's 0.15 fF wire load; no layout is
extracted, as ASAP7 draws no analog layout).

| row (specification) | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| VCO lowest frequency, vco_f_min | <= 3.0 GHz | 2.316 | 1.946 | 2.619 | transistors, bench vco |
| VCO highest frequency, vco_f_max | >= 4.0 GHz | 6.188 | 4.818 | 7.781 | transistors, bench vco |
| least band overlap, vco_band_overlap | >= 10 % | 54.3 | 33.9 | 58.1 | transistors, bench vco |
| DTC full scale, dtc_full_scale | >= 360 ps | 534.4 | 626.9 | 403.1 | transistors, bench dtc |
| DTC INL, dtc_inl | <= 1.2 ps | 0.297 | 0.585 | 0.174 | transistors, bench dtc |
| lock phase error, lock_tt_phase / lock_phase | <= 25 ps | 9.45 | 3.43 | 17.29 | transistors, bench loop |
| lock frequency error, lock_tt_freq / lock_freq | <= 100 ppm | 36.6 | 16.9 | 88.3 | transistors, bench loop |
| loop bandwidth, phase margin, cold start, relock, jitter, spur, DTC gain error | see the rows | pending | pending | pending | model, not built |
| model against transistors, model_agreement | <= 20 % | pending | pending | pending | model, not built |
| phase spacing under mismatch, phase_spacing | <= 5 deg | pending | pending | pending | no bench yet |
| power at 4.0 GHz, power | <= 30 mW | pending | | | no bench yet |
| logic bench, reset test, flow slack and routing | see the rows | pending | | | not built |

Figures that the benches print beside the rows (same run, schematic):

| figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| lock band (code) at 3.59375 GHz, from the presets | 7 | 3 | 10 | loop |
| VCO gain at the lock point (GHz/V) | 1.92 | 1.42 | 2.30 | vco |
| DTC LSB (ps) and gain word (codes a VCO period) | 2.096, 133 | 2.459, 113 | 1.581, 176 | dtc, loop |
| initial phase error at the PFD (ps) | 142.9 | 139.4 | 141.8 | loop |
| closed-loop pass, ngspice minutes on one thread (three corners at once) | 18.2 | 17.7 | 19.1 | loop |
| VCO power / phase-buffer power at the lock point (mW) | 0.374 / 0.122 | 0.251 / 0.121 | 0.532 / 0.126 | vco |

The loop runs in fractional mode at N = 14 + 96/256 = 14.375 (3.59375 GHz), with the DTC on and its
code from the cosimulated accumulator; it starts from the preset band, vctrl and DTC gain with a
phase error of at least 100 ps at the PFD and runs 100 reference cycles; its figures are taken over
the last 50. The lock transient at tt is docs/plots/lock_tt.png, the tuning curves at tt
docs/plots/tuning_tt.png (both drawn by the scripts beside them from the runs above).

Block checks with no row of their own (`make mmd`, `make blocks`; `signoff run` runs only the benches
that a row uses, so CI does not run these), last run as `signoff sim signoff/rudi.toml mmd --corner C`
and `... blocks --corner C` on this commit's blocks, schematic, at tt / ss_hot / ff_cold:

| figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| divider: wrong cycle counts, N = 12..17 at 3.0 and 4.4 GHz, mid-cycle ratio changes | 0 of 64 | 0 of 64 | 0 of 64 | mmd |
| divider: div after its clk edge (ps) | 49.4 to 50.6 | 65.7 to 67.2 | 38.8 to 39.9 | mmd |
| bias current, each output (uA) | 10.07 | 10.02 | 11.06 | blocks |
| pump current up / down at vctrl 0.35 V (uA) | 42.38 / 42.35 | 43.00 / 42.95 | 46.38 / 46.36 | blocks |
| pump up/down mismatch, worst over vctrl 0.15..0.55 V (%) | 1.08 | 2.95 | 0.67 | blocks |
| PFD pulse at zero phase error (no dead zone) (ps) | 36.9 | 49.4 | 29.0 | blocks |

## Two commands

On a fresh machine with this project's tools (ngspice 45 with the ASAP7 OSDI model, Icarus, the kit
under `$PDK_ROOT`, and `signoff`), each command below does all of its own set-up (the Python packages
that the project imports, in `make setup`):

```
make loop CORNER=tt      # the main job: the closed loop on transistors at tt; prints the lock figures
                         # (phase_error_ps, freq_error_ppm) and draws docs/plots/lock_tt.png
make test                # the tests (pytest): the lock measurement, the accumulator in Icarus,
                         # the linear loop model
```

Other targets: `make vco`, `make dtc`, `make mmd`, `make blocks` (one bench at `CORNER`),
`make tables` (the device tables), `make plots` (tuning curves from a vco run), `make signoff`
(the whole sign-off, as CI runs it). `.ci/run` is what CI runs: it installs what it uses, builds
everything from source, runs `make test`, runs `signoff run` on each configuration in signoff/, and
prints signoff/pending.

## Sign-off

The project needs **signoff**, the machine's sign-off command (`signoff help`). Its configuration is
signoff/rudi.toml, which includes signoff/rudi.limits.toml, the locked copy of the specification's
corners and rows. Its last line is the verdict, and **only SIGNOFF PASS is signed off**: SIGNOFF OPEN
means that everything that failed is on signoff/pending, which still lists most of the specification
(see below); SIGNOFF FAIL means a row or check failed that is not on that list.

## Layout of the project

```
circuits/       one block a file: pfd cp lpf vco mmd dtc bias phase_buf; rudi.sp (the macro);
                behavioural/ (same ports, for fast studies only, never in a sign-off row)
benches/        vco.py dtc.py loop.py (sign-off rows), mmd.py blocks.py (block checks), spice.py
                (running ngspice from a bench), lanes.sp drivers.sp (bench loads and drivers), cosim/
rtl/            rudi_accum.sv, the first-order fraction accumulator
model/          measure.py (lock measurement), linear.py (the loop's linear design view)
characterise/   sweep.py and its generated device tables
tests/          pytest; cases/ (own inputs), fixtures/ (none yet), faults/ (none yet)
signoff/        rudi.toml, rudi.limits.toml (locked copy), pending
docs/           notes/ (design failures, cause and fix), plots/ (PNGs and the scripts that make them)
```

## Status and known limits

This is the first closed loop: every analog block is a first cut, sized by reasoning from the tables
and working in the loop, not yet polished for margin. Not built yet (all on signoff/pending): the
sequencer, the band search, the sign-LMS trim, lock and loss-of-lock detection, the register block,
the cocotb bench, the Icarus reset test, the edge-by-edge loop model and its per-corner parameter
files, the jitter, spur, spacing and step-response measurements, the integer-mode bench, the start-up
and rate-change sequence, the doubled-wire report, the logic's OpenROAD flow, the datasheet, and the
four planted faults. Random jitter and phase noise will be estimates from simulated sensitivities and
device noise (ngspice's devices are silent in transient); no jitter figure is given yet.

Known limits of this first cut, each written down in docs/ with its reason:
- The loop's frequency error at ff_cold is 88.3 ppm against the limit of 100: the loop undershoots
  by about 19 ps there and its tail is still moving in the last 50 cycles (docs/notes/loop-start-transient.md).
- The pump is switched off with cp_en = 0 (its bias and replica loop too), so the first cycles after
  the enable pump with settling currents; an enable that only steers the currents is planned.
- With one pump current, the VCO's gain spread over corners and bands and N from 12 to 16 move the
  bandwidth by about 2:1; the linear design view puts ff_cold at N = 12 above 6 MHz
  (docs/loop_design.md). The model rows will judge it.
- The loop bench takes about 20 minutes a corner on one thread (closed-loop pass 17.7 to 19.1 minutes
  with the three corners running at once): the 400 ns it simulates are about 300 BSIM-CMG devices at a
  2 ps step.
- The benches each carry their own small ngspice runner (benches/spice.py serves the loop bench);
  merging them is still to do.

Every package that the specification names (numpy, scipy, numba, matplotlib, pytest, cocotb) is
served here and used as named.

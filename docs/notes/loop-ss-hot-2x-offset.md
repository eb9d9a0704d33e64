# loop at ss_hot with doubled wire loads: the closed loop settles 8 ps further from the reference

All figures below come from the schematic (bench `loop`, every analog block as transistors,
rudi_ctrl cosimulated) or from the loop model (model/step.py) run on that bench's measured
parameters, as each line says. Nothing here is from an extracted layout.

## Seen

`signoff sim signoff/rudi.toml loop --corner ss_hot`, mean of ref - fb over the last 50 of 75
reference cycles (schematic / model):

| wires | transistors | model | phase_error_ps | step_mismatch_pct |
|---|---|---|---|---|
| 1x | -3.46 ps | -4.10 ps | 5.10 | 6.57 |
| 2x | -11.46 ps | -3.51 ps | 13.50 | 21.45 (limit 20) |

At 2x the transistors' trajectory leaves the model's from the fourth cycle on and the gap grows
to 8 to 10 ps by cycle 20; it shrinks only slowly after that. The 2x run also started at
49.99 ps instead of the 60 ps aimed at (57.25 ps at 1x).

## What was measured

Both runs were repeated at ss_hot (1x and 2x wires) with a diagnosis switch of the bench in a
copy of the project (RUDI_LOOP_DIAG=1: a 0 V ammeter between the pump's output and vctrl, the
PFD's flop outputs upi/dni, up/dn/upb/dnb, the steering gates, rst, vc1, div and the DTC's
retiming nodes saved, pass2.dat kept; the switch is not in the repository's bench). The ammeter
changed nothing: the runs gave the same figures as before (2x: 13.498 ps, 21.44 %; 1x: 5.098 ps, 6.57 %). Per reference cycle over the
last 50 (schematic):

| | 1x | 2x |
|---|---|---|
| fb - ref at the ports, mean | +3.40 ps | +11.45 ps |
| ref port to upi (flop output) | 21.49 ps | 27.05 ps |
| fb port to dni | 19.57 ps | 24.69 ps |
| asymmetry of the two | 1.92 ps | 2.37 ps |
| ref / fb 20-80 % rise at the ports | 16.9 / 7.1 ps | 19.7 / 8.6 ps |
| pump charge a cycle into vctrl (ammeter) | +0.12 fC | +0.56 fC |
| lock point: fb - ref where that charge is zero (fit over the 50 cycles) | +1.64 ps | +1.59 ps |
| pump dc up / dn at the loop's vctrl (code 1) | 56.77 / 56.63 uA at 0.378 V | 56.99 / 56.80 uA at 0.391 V |
| div before the retiming ck0 edge (setup) | 212.6 ps | 188.8 ps |
| retiming ck0 edge to the DTC's q | 27.10 +- 0.03 ps | 33.08 +- 0.03 ps |

The charge balance closes: the pump's charge equals that on C1 and C2 within 0.01 fC over 50
cycles (no other current on vctrl above 0.15 nA). Over the last 50 cycles at 2x vc1 still
rises by 0.19 mV (1x: 0.034 mV): the loop has not settled; it is in the slow tail of its
integrator (R1 C1 = 414 ns, about 100 reference cycles).

## The candidates, quantified

- Delay asymmetry from the ports to the PFD's flops: 2.37 ps at 2x against 1.92 ps at 1x, so it
  grows by 0.45 ps with the wires. The lock point at the ports moved from +1.64 to +1.59 ps.
  Not the cause.
- Reset pulse against the pump's up/dn mismatch: the loop runs at vctrl 0.391 V (2x), where the
  dc mismatch at code 1 is 0.32 % (the 2 % of bench blocks is at 0.50 V). 0.18 uA over the
  68 ps overlap is 0.013 fC a cycle, 0.2 ps of lock point. Not the cause.
- DTC / divider timing: the divider's div comes 189 ps before the retiming edge at 2x (213 ps
  at 1x); the DTC's clock-to-q is 33.08 ps with a spread of 0.06 ps over the 50 cycles and every
  code: no delay that grows near the setup time and no slipped VCO edge (that would be 278 ps).
  A constant delay in the feedback path does not move the lock point anyway. Not the cause.
- The start frequency (the cause). In pass 2's open-loop part, over the 8 ns before the pump's
  enable, the VCO runs -343 ppm off N fref at 2x and -100 ppm at 1x (ck0 edges, schematic).
  The model starts at its own lock frequency (vctrl_enable = None in model/step.py) and so
  leaves that out. The model run again on the same parameters, started at those measured
  offsets (model, diag script):

  | wires | start offset | model, last-50 mean | shift from the 0 ppm start | transistors |
  |---|---|---|---|---|
  | 1x | -100 ppm | -7.38 ps | -3.28 ps | -3.46 ps |
  | 2x | -343 ppm | -14.93 ps | -11.42 ps | -11.45 ps |

  Going from 1x to 2x, the extra start offset moves the model by 8.1 ps. The gap between the
  transistors and the model moves by 8.6 ps (+0.64 ps at 1x, -7.95 ps at 2x). The timing fits
  too: a -343 ppm VCO moves fb 1.37 ps later every cycle until the integrator has made it up,
  and the gap builds up over the first 20 cycles.

Why the start is off: the bench sets the start vctrl from pass 1 as v_mean + (N fref - f1) /
kvco, where kvco is the chord of the VCO bench's curve from 0.35 to 0.40 V (1.874 GHz/V). The
VCO inside the macro has a gain about 5 % lower. Its secant between pass 1's mean vctrl and the
vctrl at which the closed loop ends was 1.76 GHz/V at 2x and 1.83 at 1x. It also runs further
below the curve at 2x (pass 1: 3.57726 GHz at the preset, 16.5 MHz short; 1x: 4.1 MHz short).
So the correction falls 0.57 mV short at 2x and 0.06 mV at 1x. On top of that, vctrl at the
enable sits 0.15 to 0.2 mV below the target at both (its drift in the open loop): -0.75 mV in
all at 2x (-365 ppm at the macro's gain) and -0.20 mV at 1x (-100 ppm).

Left over, not diagnosed: with the start offsets put into the model, the transistors run
+3.5 to +3.9 ps above the model at both 1x and 2x. This appears in the first cycle after the
first compared edge (the first pulse: 1.4 ps of motion in the transistors, 4.8 ps in the
model). Giving the model the bench's real enable time (3.985 ns before the first compared edge,
in place of its default half period) changes nothing (under 0.02 ps). At 1x it cancels the
-100 ppm start, which is why 1x agreed. A ±1.5 ps pattern every two cycles in the difference
comes from the fractional ripple: the model's ripple is one cycle off the transistors'.

## Fix proposed and tried in a study copy (not in the repository)

The change below was tried in a study copy of benches/loop.py, with a test of its own. That copy
was not kept: neither the change, nor its test, nor its switch is in the repository, and
benches/loop.py is unchanged (runs of the change at tt and ff_cold were not made). What follows is
a study whose code is not kept; its figures are those of the trial runs. The analysis scripts of
this note were side scripts of the study and are not part of the project either.

Start the closed loop at the macro's own frequency. The study copy of benches/loop.py had a
second open-loop pass (pass 1b): the same deck, started at pass 1's corrected vctrl. The secant
between the two passes gave the macro's VCO gain and the start vctrl; the placement of the
reference, the reset pulse and clk_to_div then came from pass 1b. This cost one more open-loop
pass (about 2.2 CPU-minutes).
In the trial runs the secant was 1.7615 GHz/V (2x) and 1.8087 GHz/V (1x). Pass 1b ran at
3.59270 GHz (-292 ppm) at 2x and 3.59358 GHz (-46 ppm) at 1x, and the start vctrl moved
from 0.3906 to 0.3911 V (2x) and from 0.3781 to 0.3782 V (1x).

Trial, `signoff sim signoff/rudi.toml loop --corner ss_hot` (schematic), once at each wire load,
with pass 1b:

| wires | initial error | transistors / model, last-50 mean | phase_error_ps | freq_error_ppm | step_mismatch_pct | bench CPU / wall min |
|---|---|---|---|---|---|---|
| 1x, before | 57.25 ps | -3.46 / -4.10 | 5.10 | 20.9 | 6.57 | 23.8 / 24.9 |
| 1x, pass 1b | 58.55 ps | -2.22 / -4.20 | 3.92 | 26.2 | 9.04 | 38.6 / 41.4 |
| 2x, before | 49.99 ps | -11.46 / -3.51 | 13.50 | 5.9 | 21.45 | 22.7 / 24.4 |
| 2x, pass 1b | 58.19 ps | -2.39 / -4.13 | 4.30 | 31.5 | 9.99 | 35.4 / 37.6 |

With pass 1b the 1x and 2x trajectories agree within 1 ps at every fifth cycle, so the 8 ps shift
is gone and model_agreement passes at 2x. 1x went from 6.57 to 9.04 %: the cancellation is gone
and the common gap shows. It is +4 ps in cycles 5 to 30 and +2 ps at the end, with the worst
cycle at 11 in both runs. freq_error_ppm rose (5.9 to 31.5 at 2x, 20.9 to 26.2 at 1x) but stays
within its 100 ppm limit. The "before" rows are the diagnosis runs, which gave the same figures
as the earlier runs. The trial's pass 2 had the same number of time points as before (109 660 at
2x). Its extra CPU (28.2 against 19.3 CPU-minutes of pass 2 at 2x) came with a load average of
8.5 on the 8 cores while it ran, not from the bench. Pass 1b adds one open-loop pass: pass1_cpu
went from 2.1 to 5.5 CPU-minutes under that load.

Next: find the common +3.5 ps that shows from the first pulse on (the VCO's response to the first
kicks against the model's curve), at tt and ff_cold too. ff_cold's 4 to 7 ps gap at both wire
loads may be the same thing. tt and ff_cold were not run with pass 1b.

Not proposed alone: giving the model the measured start offset. In the model only it brings 2x to
14.51 % but 1x to 12.35 %, because the common +3.5 ps then shows.

# Mismatch bench: a drawn PFD powers up with dn high

## What failed

Bench mismatch at ff_cold (`taskset -c 4 signoff sim signoff/rudi.toml mismatch --corner ff_cold
--out build/mm_ff_cold`, commit 2691c6d, schematic) stopped in its first early run of seed 1:
"mm_early_s1_0 die s1: not settled at the first edge (39.00 ns): pb 172.076 mV and xj - vctrl
226.102 mV from the DC levels (at most 1.00 and 2.00 mV)". The same die's settle run (bias cell
and pump alone, up and dn held low) had settled: pb 0.562 V, xj 0.379 V at 39 ns.

## Cause

The early runs start from a supply ramp with ref and fb low until the first edge and the pump's
en high. Seed 1's PFD came up with dn high (its drawn flops take one state or the other from the
ramp); once the bias cell was up (about 15 ns) the pump sank its current into the filter until the
first edge: in that run vctrl fell from 0.369 V at 2 ns to 0.251 V at 39 ns, pb rose to 0.734 V
(0.562 V in the settle run) and xj to 0.481 V. The nominal die's PFD comes up with up and dn low
at every corner (bench blocks' pfd_cp_p0 runs: up and dn at most 0.030 V before the first edge),
and so did every die at tt and ss_hot (the runs of commit b56f806). The check that the early runs now make (settle_check) caught it; with
the first edge at 24 ns the same die would have started its cycles from a pulled filter.

In the macro the reference runs and the pump's en is low until the logic enables it, so a PFD state
from power-up is cleared by the first reference edges before the pump can act on it; no row reads
the PFD's power-up state, and the PFD (circuits/pfd.sp) was not changed.

## Fix (benches/mismatch.py)

One pulse on ref and every die's fb together from 1.0 to 1.5 ns (PFD_RESET_T: after the supply's
ramp, long before the bias cell is up, so that the PFD's pulses carry no charge), with the
breakpoints of a measured cycle after both of its edges, resets every PFD, and each
early run fails when its up or dn is above vdd / 2 over the 2 ns before its first edge
(pfd_idle_check). The settle runs hold up and dn low through lg_drv as before. A first try, an
edge at 1.5 ns falling half a period later on the 40 ps start grid, stopped the nominal die's
first early run at ss_hot and ff_cold with "timestep too small" (at 3.53 ns, node xen.mid as
ngspice names it; commit 56c1bda).

## Runs

ff_cold and ss_hot with the fix: the figures in the note "Mismatch bench: early runs before the
pump had settled".

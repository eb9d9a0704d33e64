# cp: an up/down balance trim on the replica-biased pump

Status: not adopted, and superseded: the product's pump is now the self-balanced pump
(cp-self-balanced.md), which carries its own balance trim bal0..bal5. The study patch of this
note, docs/studies/cp-balance-trim.patch (git diff against commit 39ad4d7), left docs/studies/ in
commit da1ddd6 (git keeps it). At the time the product's pump was the one without the trim. Why: at the mid code the trim
moved the pump's lock point by about +2 ps at every corner (+2.73 / +1.81 / +1.83 ps against
+0.31 / -0.46 / -0.38) and raised its up/down mismatch at every code (still under the 1.8 %
block limit), for causes not isolated; the loop bench at ss_hot and ff_cold with it passed its
50 minutes on a shared machine and gave no figure, and at tt it was stopped unfinished; the
model, power and noise benches were not run with it. Below: the note of the work as it was run.

What was built: a 6-bit up/down balance trim bal0..bal5 (bal5 the MSB) on the landed
replica-biased pump (circuits/cp.sp), so that a later logic calibration can steer each die's
up/down balance; the self-balanced pump of docs/studies/cp-self-balanced.patch was not taken.
The logic does not drive the trim yet: every bench holds it at its mid code 32.

## The circuit

- Six binary-weighted pmos segments at pd beside the up source mpsrc, gate-switched as the code
  segments mpx0/mpx1 are: segment k is a stack of seven pmos_slvt l=20n gates of 2^k fins
  (mtka..mtkg) from vdd to pd, its gates on the node pbtk, which an nmos_slvt pass mbnk (gate
  bal_k) joins to pb when bal_k = 1 and a pmos_rvt clamp mbyk (gate bal_k) pulls to vdd when
  bal_k = 0. No device stands in series with the output.
- The replica does not see the segments, so each unit on adds its current to the up current
  alone, and the replica loop cannot undo it. The replica holds a fixed copy of the mid code's
  segment at 1/4 (mtra..mtrg: bal5's 32 units as seven gates of 8 fins, gates at pb, into rp),
  so that at code 32 the main branch is four times the replica at every current code, as the
  replica's 1/4 scaling intends, and up = dn as without the trim. Up at code K is up at 32 plus
  (K - 32) units.
- Sizes (circuits/cp.sp header, with the device tables' rows): the unit must be about 0.5 % of
  up at code 1, about a fifth of one l=40n fin of the sources. DC points of an own deck (one
  l=40n fin against stacks of l=20n fins at vsg 0.24 to 0.28 V, each corner): seven gates in
  series carry 0.220 to 0.233 of the l=40n fin, eight 0.192 to 0.204; with the mid code's
  40 fins + 32 units in the main branch seven gates give about 0.48 % a code, eight 0.43 % (a
  reach of only about -13.7 / +13.2 %). Every gate of a segment has its 2^k fins, so the
  segments scale by fins alone (exactly binary in the model) and the step 31 -> 32, where every
  segment changes over, is one unit.
- One nmos pass and a clamp a bit, no inverter and no pmos pass (the code segments'
  transmission gates): a gate node carries no current, and every device costs the loop bench's
  CPU. Gate-switched, not steered: the off segments draw nothing, and their seven off gates in
  series keep their leakage into pd low (one off l=20n gate leaks 15.5 nA a fin at ss_hot,
  0.48 uA for the 31 off fins at code 32).
- The trim stands last in the cell: bench mismatch draws each cell's devices in their order, one
  stream a cell, so the pump's other 65 devices keep their draws (tests/test_mismatch.py).
- Devices: 126 (65 before; the trim 61: 42 segment gates, 7 in the replica copy, 12 switches).

## A design failure met on the way: the pump's DC operating point

- What broke: with the trim the blocks bench's pump DC decks found no operating point at
  ff_cold (cp_dc_0: dynamic and true gmin stepping and source stepping failed, then ngspice's
  transient op stopped on 'timestep too small'; the solution went to NaN), and at tt the sweep
  of code 0 from 0.15 V stalled in gmin stepping. Own copies of the deck at ff_cold: stacks of
  two gates converged, stacks of seven did not, and the failing trim codes were those with small
  segments off (0, 32, 33; 31 and 63 converged).
- Cause: an off segment is seven off devices in series; its inner nodes only leakage defines.
- Fix (bench): the pump's DC decks (benches/blocks.py DC_OPTIONS, used by pump_currents,
  hold_level, hold_settle, benches/noise_cp.py, benches/loop.py pump_deck and the mismatch
  bench's DC deck) take rshunt = 1 Gohm, at most 0.74 nA a node against the pump's 40 to 70 uA.
  At ff_cold, code 1, trim code 32, 0.375 V it moved up by +0.07 % (3 Gohm: +0.03 %, but the tt
  sweep of code 0 still failed; 10 Gohm did not converge at ff_cold; 0.1 Gohm moved up by 0.7 %).
  The transients start from a dead supply (uic or a supply at 0 V) and need no operating point.
  Not tried (no time): a circuit in which an off segment's inner nodes are held (steered
  segments, or off stacks with a defined node), which would need no option.

## Figures (schematic)

Trim reach and step at code 1, vctrl 0.375 V (bench blocks cp_trim_*: the up current at trim
codes 0 and 63 against code 32's, the mean step a code, the steps 31 -> 32 and 32 -> 33, up/dn
at code 32):

| corner (run) | code 0 | code 63 | mean step | 31 -> 32 | 32 -> 33 | up/dn at 32 |
|---|---|---|---|---|---|---|
| tt (a commit since rewritten (its hash is not in the history), rshunt 1 Gohm) | -15.34 % | +14.76 % | 0.478 % | 0.517 % | 0.469 % | +0.118 % |
| ss_hot (a commit since rewritten (its hash is not in the history), rshunt 1 Gohm) | -14.77 % | +13.82 % | 0.454 % | 0.456 % | 0.450 % | +0.239 % |
| ss_hot (a commit since rewritten (its hash is not in the history), rshunt 3 Gohm) | -14.76 % | +13.81 % | 0.454 % | 0.453 % | 0.454 % | +0.221 % |
| ff_cold (a commit since rewritten (its hash is not in the history), rshunt 1 Gohm) | -15.25 % | +14.69 % | 0.475 % | 0.515 % | 0.466 % | +0.105 % |
| ff_cold (a commit since rewritten (its hash is not in the history), rshunt 3 Gohm) | -15.25 % | +14.72 % | 0.476 % | 0.489 % | 0.473 % | +0.067 % |

The dn current does not move with the trim code (cp_trim_dn_change_pct 0.000 at each). The
reach is -14.8 to -15.3 % and +13.8 to +14.8 %, short of the +-16 % aimed at by 0.7 to 2.2
points; seven gates a unit is the shortest stack whose step stays near 0.5 % (six would give
about 0.58 %). The step 31 -> 32 misses 0.5 % by 0.017 % at tt and ff_cold with the 1 Gohm
shunt, which moved it by +0.026 % at ff_cold against 3 Gohm: the step of the circuit itself is
about 0.49 %, the bench's figure carries the shunt.

The pump's block rows with the trim at code 32 (bench blocks, a commit since rewritten (its hash is not in the history); before: the landed
cp.sp header's figures and docs/notes/cp-zero-error-charge.md, pfd-early-threshold.md; the
landed header's 1.43 us and 0.80 us hold settling):

| figure | tt with trim | tt before | ff_cold with trim | ff_cold before |
|---|---|---|---|---|
| cp_mismatch_pct codes 0 / 1 / 2 / 3 (row: 1.8 %) | 0.321 / 0.461 / 0.480 / 0.662 | 0.249 / 0.282 / 0.321 / 0.365 | 0.657 / 0.848 / 0.878 / 1.092 | 0.155 / 0.162 / 0.172 / 0.182 |
| up / dn at 0.35 V, code 1 (uA) | 54.07 / 54.02 | | 58.83 / 58.77 | |
| pfd_q0_fc (zero-error charge a cycle) | -0.134 fC | -0.022 fC | -0.073 fC | +0.035 fC |
| pfd_lock_ps (fb - ref) | +2.73 ps | +0.31 ps | +1.83 ps | -0.38 ps |
| early_minus_lock_ps | +1.95 ps | -0.48 ps | +1.46 ps | -0.77 ps |
| cp_first_pulse_pct_p100 / _m100 | +0.01 / +0.12 % | about 0.1 % | +0.02 / +0.11 % | about 0.1 % |
| cp_hold_v, cp_hold_settle_ns | 0.3589 V, 1425 ns | 0.359 V, 1430 ns | 0.3785 V, 804 ns | 0.379 V, 800 ns |
| pfd_pulse_ps, pfd_min_pulse_ps | 39.94, 39.87 | 39.9 | 31.40, 31.31 | 31.4 |

At ss_hot (a commit since rewritten (its hash is not in the history)): cp_mismatch_pct 1.471 / 1.292 / 0.933 / 0.680 % (0.50, 0.50, 0.475,
0.45 V; before 0.899 / 0.714 / 0.770 / 0.711), up / dn 56.34 / 56.24 uA at 0.35 V code 1,
pfd_q0_fc -0.100 fC (+0.012 before), pfd_lock_ps +1.81 ps (-0.46), early_minus_lock_ps +0.61
ps (-1.74), first pulse -0.03 / +0.10 %, hold 0.3410 V (0.341) settling in 2520 ns (2.52 us),
pulse 53.42 ps (shortest 53.27).

Every row of the pump holds (the mismatch at every code under 1.8 %, the pulses inside their
bounds), and the first pulse and the hold level are as before. Two things moved by more than a
run's scatter, and are not fixed here:
- The zero-error charge: -0.11 fC a cycle at both corners, which moves the lock point by +2.4
  (tt) and +2.2 ps (ff_cold) and early - lock by the same (the sign-LMS reads it). Likely cause
  (not isolated by a run): the segments' 63 unit fins of drain on pd, the node whose level
  changes between the idle and the up path at every pulse (pd held 72 fins of drain and source
  before, so its capacitance about doubles); the steering gates were trimmed against the pd of
  the pump before (docs/notes/cp-zero-error-charge.md). At about 0.0104 fC a trim code (0.48 %
  of 54 uA over a 40 ps pulse) the trim itself can take it back with about 11 codes, a third
  of its reach below the mid code; retrimming the steering gates, or a topology with fewer fins
  on pd (a subtract segment in the replica in place of the copy: 31 unit fins on pd, but a step
  of about 0.57 % above the mid code with seven gates), was not tried.
- The up/dn mismatch at 0.20 V, up to 0.85 % at code 1 at ff_cold against 0.16 %: the trim or
  the DC decks' shunt, not run apart.

## Runs and CPU

- Bench loop, a commit since rewritten (its hash is not in the history) (the trim as committed; the loop's pump DC deck then with rshunt
  3 Gohm, 1 Gohm since a commit since rewritten (its hash is not in the history)), `taskset -c 3 signoff sim signoff/rudi.toml loop --corner
  ss_hot --out build/loop_ss_hot` and `taskset -c 4 ... --corner ff_cold --out
  build/loop_ff_cold`, started 06:07 UTC beside the tt run on core 2: **both stopped at the
  bench's 50-minute limit in pass 2** (no figure), 36.6 (ss_hot) and 35.5 (ff_cold) minutes
  into pass 2, which began 13.2 and 14.4 minutes after the bench (presets 5.73 and 6.77
  minutes, pass 1 12 822 and 12 835 points). For the first 10 to 13 minutes the three loop runs
  shared their cores with the blocks and mismatch benches of this work (started at nice 19, but
  each in its own autogroup, so at an equal share until their autogroups were set to
  19 at 06:16 and 06:24), which cost them some 5 minutes each; the same benches of the landed
  pump took 37.0 (ss_hot, CI run of 4c4b9bc) and 41.58 minutes (ff_cold, commit 993f18e) in
  all. How much of the overrun is the trim's 61 devices (about 13 % more devices in the macro
  deck, whose CPU goes with devices x points x iterations) and how much the sharing was not
  measured apart; with ff_cold at 41.58 of its 50 minutes before, 13 % alone leaves under a
  minute of margin. The first tt run (same start) was stopped at 06:28 and started again
  alone on core 2 (`taskset -c 2 signoff sim signoff/rudi.toml loop --corner tt --out
  build/loop_tt`, a commit since rewritten (its hash is not in the history)): still in pass 2 when this note was written (pass 2 began 9.5
  minutes after the bench); its figures are not in this note.
- Bench blocks, a commit since rewritten (its hash is not in the history), `taskset -c C signoff sim signoff/rudi.toml blocks --corner X
  --out build/blk_X`, one corner a core after the loop runs: tt 7.0 CPU-minutes
  (418.0 s user + 2.3 s system, /usr/bin/time; 7.0 minutes of wall time) and ff_cold 7.0
  (418.9 + 2.1 s), against 5.26 (tt) of ngspice CPU for the pump before the trim
  (docs/notes/pfd-mismatch.md): about +33 %, as the pump decks hold 61 more devices (and two
  more drivers); ss_hot after them on core 4. The ss_hot run of a commit since rewritten (its hash is not in the history) (rshunt 3 Gohm) was
  killed in its pulse runs by a restart; its trim figures are kept in the table.
- Bench mismatch, a commit since rewritten (its hash is not in the history), `taskset -c 3 signoff sim signoff/rudi.toml mismatch
  --corner tt --out build/mm_tt`, after the tt blocks run, one core: 7.48 ngspice CPU-minutes
  (7.59 of wall time; 5.24 before the trim, docs/notes/pfd-mismatch.md). Devices drawn 185 a die
  (124 before). Nominal die: up / dn 54.42 / 54.35 uA at 0.375 V (+0.118 %), over 0.20..0.50 V
  0.461 %, lock +2.75 ps, early - lock +1.77 ps (the zero-error charge above). Over the 8 seeds,
  before any trim: worst up/down 34.41 % (seed 2; over the range 35.02 %), worst icp change
  79.7 %, worst early - lock 15.54 ps (seed 3), early's threshold sigma 1.45 ps and the PFD
  offset's 0.98 ps (1.46 and 0.99 before: the PFD's draws are unchanged, as intended),
  early - balance sigma 1.24 ps. The landed figures on signoff/pending (trim_mismatch: +40.3 %
  at seed 2, the lock 24.1 ps from early's threshold) come from an older run of the bench, so
  those two are not compared here; the trim's reach (about -15 / +14 % of up) covers seed 2's
  34 % only in part.

## Not done

- The loop bench at ss_hot and ff_cold: both runs stopped at the 50-minute limit (above); not
  run again (no time was left). Whether the macro with the trim still runs inside the limit at
  ff_cold on an unshared core is open, and it is the first thing to run next: before the trim
  ff_cold took 41.58 of its 50 minutes.
- The loop bench's CPU with the trim against without it, on the same machine and load: not
  measured apart.
- The mismatch bench at ss_hot and ff_cold, bench model, bench power, the noise benches and
  the whole CI: not run with the trim.
- The logic does not drive bal0..bal5 (no register, no calibration yet): every bench holds code
  32.
- A circuit in which the pump's DC operating point converges without the DC decks' shunt (the
  off stacks' inner nodes held), and the cause of the larger up/dn mismatch at 0.20 V with the
  trim (the trim itself or the shunt): not found.
- The reach is about +-15 %, not +-16 %; a seventh bit or a smaller step at the same reach was
  not tried.
- docs/datasheet.md (the area estimate from the schematics) was not made again.

# Charge pump: self-balanced current steering (per-fin mismatch)

**Adopted in commit da1ddd6** (circuits/cp.sp, with its balance trim bal0..bal5 as a port of the
macro, circuits/rudi.sp), together with the bias cell for per-fin mismatch (bias-mismatch.md) and
the PFD for per-fin mismatch (pfd-mismatch.md; the PFD taken back out in commit b8c956a): the three
study patches against commit bd59a5f
(cp-self-balanced.patch, bias-per-fin.patch, pfd-per-fin.patch), merged by `git apply -3` on
commit 3171822, left docs/studies/ in that commit (git keeps them). The paragraphs below are the
note of the work as it was run while the pump was a study patch. Before adoption: on drawn dies
of the bias cell before, the pump's balance loop was not settled when bench mismatch's early
runs started (24 ns after the supply), and two dies whose bias cell gave a fifth of the current
rang (attempt 2 below); with the matched bias cell the drawn dies settle.

**Attempt 2 (the whole loop, and why the drawn dies do not settle).** On commit 2ed2992 with
the patch applied (a work tree, not committed): `signoff sim signoff/rudi.toml loop blocks
--corner tt,ss_hot,ff_cold`, beside the study runs below and bench model at tt and ff_cold.

- Bench loop ran whole at the three corners on the nominal die (tt / ss_hot / ff_cold; the
  clean-clone CI run of 411a474 on today's pump beside it): phase_error_ps 7.029 / 7.523 / 7.600
  (13.122 / 6.068 / 10.832), freq_error_ppm 32.559 / 38.551 / 67.994 (30.085 / 39.793 / 56.460),
  step_mismatch_pct 3.47 / 18.52 / 12.13 (13.04 / 7.62 / 4.22; model_agreement's limit is 20).
  Every row is met, but ss_hot's model agreement keeps 7 % of its limit, and the bench took
  46.16 / 42.69 / 46.73 of its 50 minutes (pass 2 37.14 / 34.20 / 37.56 CPU-minutes, about 12 %
  more than today's pump's): too near the limit for CI on a slower day.
- Bench blocks at the three corners: every row met; early_minus_lock_ps -1.749 / -1.888 /
  -1.466 (today's pump -0.476 / -1.659 / -0.754), since the zero-error charge pfd_q_fc_p0 is
  +0.055 / +0.042 / +0.097 fC (-0.022 / +0.012 / +0.035): the lock point pfd_lock_ps moves to
  -0.966 / -0.688 / -1.094 ps (+0.307 / -0.460 / -0.382), farther from early's threshold, where
  the LMS reads its sign. cp_first_pulse_pct_p100 +2.285 / -6.219 / +5.112 % as before.
- Bench model stopped at tt and ff_cold in the pump's noise run: "white + flicker / f fits the
  spectrum only within 59 %" (tt; 50 % at ff_cold; benches/noise_cp.py refuses beyond 35 %).
  With up and dn both on, the output noise is white-and-flicker up to about 10 MHz and then
  rises, 1.7 times the white level at 160 to 200 MHz (tt), where the balance loop crosses over:
  the idle copy's loop noise reaches pb. The noise model of the pump (white + flicker / f,
  benches/noise_cp.py) would need that band, not a wider tolerance.
- Why the drawn dies do not settle (a study deck, not committed: benches/mismatch.py
  early_deck at zero advance for 30 cycles from the bench's T0 = 24 ns, every die of the bench
  in one run, the filter's charge a cycle from i(vm)): every die settles within two cycles
  except seeds 2 and 3, which ring at every corner with a period of about 16 cycles (64 ns,
  15.6 MHz), +-0.3 to +-0.6 fC a cycle, slowly damped (tt, seed 3: +0.752 fC at the first
  cycle, -0.598 at cycle 13, +0.259 at cycle 23). Those two dies are the ones whose
  bias cell gives little current: the DC deck of the same run gives 13.74 and 10.68 uA of pump
  current at 0.375 V (the nominal die 54.37; the others 29.3 to 80.5 uA), with up/down within
  0.67 % on every die. Cause: the balance loop's gain goes as gm of the amplifier's pair times
  gm of the pmos sources, both in weak inversion and both fed from the die's bias current, so at
  a fifth of the current the product is a twenty-fifth; the crossover (gm(mna) rz gm(mpsrc) / cxj,
  about 255 MHz on the nominal die by the ringing's own figures) falls below the zero of rz and ccomp (24 MHz), and
  with two integrators left the loop rings near sqrt(gm gm / (ccomp cxj)), 15.6 MHz as seen.
- Variant, ccomp 300 fF -> 1.5 pF (1185 fF to vdd, 315 fF to vss; the same deck at tt, the
  nominal die and seeds 2, 3, 7): no ringing, but seeds 2 and 3 start at +1.23 and +2.04 fC a
  cycle and creep to zero over 90 ns and more (seed 3 still +0.29 fC at 120 ns): the amplifier's
  tail, a fifth on those dies, slews the larger ccomp. Not taken.

So the pump's balance loop wants its die's current near the nominal one: with the bias cell's
outputs within +-10 % (signoff/pending bias_mismatch) the loop's gain stays within about +-20 %
and the drawn dies would settle as the nominal one does. Until then the pump stays as it was;
this attempt's figures are in signoff/pending trim_mismatch.

## Cause

Under the specification's mismatch, read per fin (delvtrand sigma 20 mV / sqrt(fins) an
instance; longer gates not credited), the pump of commit bb7427e lost its up/down balance:
bench mismatch (8 fixed seeds, per-fin draws on the pump, its bias cell and the PFD) gave
up/down up to +40.3 % at tt (seed 2), 21.1 % at ss_hot and 55.5 % at ff_cold, and lock points
up to 24.1 / 13.4 / 36.8 ps from early's threshold. Its up/down was (mnr/mnsrc)(mpsrc/mpr):
four independent mirror devices in weak inversion (gm/Id 17.2 / 13.1 / 20.2 /V), the
quarter-scale replica alone giving 18 of the 21 % sigma at tt; its replica loop cancels only the
systematic part. With the current fixed near 54 uA by the filter, matching by area alone would
need about 10^4 fins a device.

## Fix

circuits/cp.sp is now a self-balanced pump: the drains of the idle steering switches (mpupb and
mndnb) join at a node xj (4 pF, half to each rail), so that idle the pmos and nmos currents run
in series through it; an amplifier (pair xj / vctrl) sets the pmos sources' gate pb so that the
idle current through xj is zero and xj sits at vctrl. The replica is gone. What is left of the
balance is the amplifier's offset (xj - vctrl) through the sources' output conductance, and the
differences between the idle and pulsing paths. A 6-bit trim bal0..bal5 (mid code 32) acts on
the up current alone (add segments idle into vss, a subtract segment up into vss), which the
balance loop does not see and cannot undo.

## Attempts (each a schematic run named; study decks in the run folders, not committed)

1. Amplifier of the old design (rvt pair, lvt load) scaled to 256 / 192 fins, 1 uA tail, DC
   study of 8 seeds with the up pump's pb held at an idle copy's: ss_hot worst 5.75 % over the
   range, nominal -2.8 % at 0.50 V with xj 25 mV below vctrl: the 192-fin lvt load at 2.5 nA a
   fin was in its leakage at ss_hot. Fix: an rvt load (about 0.12 V above slvt at the same
   density) at 5 nA a fin, an lvt pair, 4 uA tail: xj within about 2 mV of vctrl at every
   corner.
2. The trim's idle path had one more device (its static pass device) than its up path: ff_cold
   nominal +1.4 % at 0.20 V. Dummies (same pmos, gate vss) in the paths with fewer devices:
   still +1.66 %. The cause was elsewhere: the pmos switches' gate nets. The NOR gate's 2-fin
   pull-down held upg (idle) 23 mV up at ff_cold (the switches' gate current), against upbg's
   6 mV (up), so at vctrl 0.20 V, where the pmos switch has little gate drive, its drop
   differed by 14 mV between idle and up and the sources' drain with it (+1.6 % of current).
   Fix: upg's pull-down 8 fins (9.1 / 9.5 mV): nominal 0.24 %.
3. First transient (blocks pfd_cp runs, ccomp 100 fF on pb, 1 pF on xj, no zero): the loop
   rang with a 16 ns period, 5 fC a cycle into the filter at zero phase error. The loop has two
   integrators (pb on ccomp, xj on its capacitor): fix, rz 22 kohm in series with ccomp
   (300 fF), xj 4 pF.
4. Then it settled only by about the 5th cycle from the supply: pb started at vdd (ccomp to
   vdd) and xj at vss, and the first pulse after en (13 ns) missed the settled charge by 55 to
   130 %. Fix: both capacitors split between the rails in the ratio of their working levels
   (ccomp 237 / 63 fF, pb near 0.79 vdd; xj 2 / 2 pF, vdd/2), so that the supply's ramp starts
   them near their levels: settled by the 2nd cycle.
5. Steering gates: the pmos switches' gate nets carry the trim switches too (15 fins against
   8). NAND and NOR twice as strong (a commit since rewritten (its hash is not in the history)) put the zero-error charge at +0.025 fC
   (tt) but loaded the PFD's up and upb: early's threshold moved from -1.20 to -2.85 ps at
   ss_hot and to about -1.8 ps at tt and ff_cold, where the blocks bench's early search failed
   ("early does not flip between -6.36 and -1.82 ps": its first measured cycle read 1 at
   -1.82 ps, the later ones 0). Fix (a commit since rewritten (its hash is not in the history)): the PFD-facing inputs back to their
   sizes, the charge set with the pon-side devices only (mua4 8, mda1 16, mdb4 8): early's
   threshold -0.784 / -0.372 ps at tt / ff_cold (today's), +0.055 fC at tt (own transient).

## Figures (schematic)

Old structure (commit bb7427e, bench mismatch): worst up/down 40.3 / 21.1 / 55.5 % (tt /
ss_hot / ff_cold), lock point up to 24.1 / 13.4 / 36.8 ps from early's threshold.

New structure, bench mismatch's DC deck (8 seeds, the loop's code, before any trim) on
a commit since rewritten (its hash is not in the history) (`signoff sim signoff/rudi.toml mismatch --corner C`; its early runs were stopped to
free the cores for the loop bench, so only its DC part ran): worst up/down at 0.375 V 0.67 /
0.75 / 0.81 %, over 0.20..0.50 V 1.63 / 1.29 / 2.24 %; the seeds' pump current runs from 10.7 to
80.5 uA (tt), 23.4 to 77.1 (ss_hot) and 8.2 to 94.9 uA (ff_cold), set mostly by the bias cell's
draws (not changed here).

Bench blocks on a commit since rewritten (its hash is not in the history) (tt / ss_hot / ff_cold): cp_mismatch_pct codes 0..3 at most
0.280 / 0.322 / 0.438 %; code 1 up 54.02 / 59.89 / 58.12 uA at 0.35 V; the trim's reach at code 1
and 0.375 V -14.96 / +14.65 % at codes 0 / 63 (tt; the other corners within 0.06 %), 0.470 % a
code on average, 0.29 to 0.45 % next to the mid code; hold level 0.357 / 0.339 / 0.376 V;
pfd_q0_fc +0.025 / -0.033 / +0.062 fC; pulse 40.7 / 54.4 / 32.0 ps (shortest 40.0 / 53.2 /
31.5); the early search failed at tt and ff_cold (attempt 5). A commit since rewritten (its hash is not in the history) changes the
steering gates only; on it the loop bench's own pump deck (benches/loop.py pump_deck, the blocks
bench's balanced_pumps, code 1, vctrl 0.15..0.55 V in 50 mV steps, run of
`signoff sim signoff/rudi.toml loop --corner tt,ss_hot,ff_cold`) gives up/down at most
+0.229 % over 0.20..0.50 V at tt and +0.368 % at ff_cold (54.02 / 58.12 uA at 0.35 V): the
weaker upg pull-down (mub3 2 fins) did not bring back the 0.20 V shift of attempt 2. Its
blocks and mismatch benches were not rerun before the loop bench took the cores.

## Not met: the first pulse at a steady one-sided error

cp_first_pulse_pct_p100 (first pulse after en against the settled ones, +100 ps): +2.3 / -6.1 /
+5.1 % (a commit since rewritten (its hash is not in the history)), against about 0.1 % before. The balance loop holds the mean current
through xj at zero: under a steady one-sided error of t_e a cycle (T = 4 ns) the pmos current
settles at In T / (T - t_e), 2.5 % above In for 100 ps, so the settled pulses at +100 ps carry
more than the first; the loop's own response over the cycles adds to it. At zero error (lock)
the up and dn pulses overlap and there is no such shift. Not tried: a slower loop, or a second
joined node per side.

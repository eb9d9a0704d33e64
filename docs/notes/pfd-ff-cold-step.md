# pfd: the loop bench stopped at ff_cold on 'timestep too small' with the PFD for per-fin mismatch

(The PFD for per-fin mismatch with this fix is the study patch docs/studies/pfd-per-fin.patch since
commit b8c956a, not the product's: docs/notes/pfd-mismatch.md says why.)

- The stop: with the PFD resized for per-fin mismatch (229 fins on its 49 devices, commit
  the study's base: a work tree of commit 3171822 with docs/studies/pfd-per-fin.patch of commit
  d6cb568 applied, the bias cell and pump before; the note 'pfd: early's threshold and the PFD's offset under per-fin mismatch') the loop bench at ff_cold stopped on 'timestep too small'.
  Reproduced on that commit (`taskset -c 3 signoff sim signoff/rudi.toml loop --corner ff_cold
  --out build/ff`, schematic): pass 1 stopped at 1.43276 ns at the 3 ps maximum step (495 points)
  and ran through at the bench's 2.5 ps rerun (15 379 points, 3.58236 GHz); pass 2 stopped at
  20.4744 ns at 3 ps (6 866 points) and at 23.8332 ns at 2.5 ps, so the bench failed: the same
  times as the run that note gives. Before each stop ngspice wrote "singular
  matrix: check node xrudi.xpfd.dni" and "... xrudi.xpfd.upi" and then "cause unrecorded"; as
  the known facts (section 'Simulation cost') say, a node ngspice names then is stale.

## How it was found

All in a scratch copy of the run folder (its .spiceinit, compiled logic and stimulus), with the
run's own decks; ngspice-45 as installed, `taskset -c 3`. Not kept in the tree.

1. The pass-2 deck cut to 20.6 ns with a .save of the PFD's internal nodes stopped at the same
   20.4744 ns (87 s); the pass-1 deck cut to 1.6 ns at the same 1.43276 ns (12 s). Both stops are
   the same event: the end of a reset after a cycle with a large phase error (pass 1: ref first;
   pass 2: fb first, in the reference's phase shift before the pump's enable). rst rises, x
   falls, y and z rise, upi and dni fall, and the element's low output rises (o1 at 1.43 ns, o2
   at 20.47 ns). That output turns on the 8-fin cross-coupled nmos of the other NAND (my2n,
   mx2n), which empties that NAND's stack node (ya at 1.43 ns, xa at 20.47 ns): the node has held
   about o - vt (0.53 to 0.55 V) since the later input rose (its input device on, its
   cross-coupled one off), and it carries only its {cwire} and the two devices' gate overlap (the
   kit's card has cfs = cfd = 0 and no junction area). At the last accepted point of pass 1, o1
   was at 0.334 V (-0.009 V one step before) and ya at 0.276 V; of pass 2, o2 at 0.367 V (0.003 V
   before) and xa at 0.188 V (0.414 V).
2. A discriminating test: the pass-1 cut to 6 ns at four maximum steps. The resized PFD stopped
   at 3, 3.5 and 4 ps; the PFD before (91 fins, the same deck with its cells swapped in) ran at
   all four:

   | PFD in the pass-1 deck (to 6 ns) | 2.5 ps | 3 ps | 3.5 ps | 4 ps |
   |---|---|---|---|---|
   | before (91 fins) | ran | ran | ran | ran |
   | resized (229 fins) | ran | 1.433 ns | 5.089 ns | 1.403 ns |

3. A study capacitor of 1 fF (not a fix: to find where) on each group of the resized PFD's nodes,
   same deck, 3 / 3.5 / 4 ps:

   | 1 fF on | 3 ps | 3.5 ps | 4 ps |
   |---|---|---|---|
   | z (both halves) | 5.09 ns | 1.434 ns | 3.918 ns |
   | x | ran | ran | ran |
   | x, 0.3 fF | ran | 1.434 ns | 1.434 ns |
   | y | ran | 1.438 ns | 1.438 ns |
   | qi | ran | ran | 1.051 ns |
   | ra, rx, r1, r2, rst | 1.469 ns | 1.469 ns | 1.403 ns |
   | la, lb, earlyb (latch) | 1.433 ns | 5.089 ns | 1.403 ns |
   | o1, o2 | 5.09 ns | ran | 1.403 ns |
   | xa, ya | ran | ran | ran |
   | xa | ran | ran | 1.403 ns |
   | ya | ran | ran | ran |

   The element's stack nodes cure it where they are the node emptied (ya in pass 1's event); x
   does by slowing the whole reset's end behind it; the z node of the known facts does not.
4. Sizes, the same deck: the element's pmos at 4 fins: ran at 3 ps, stopped at 3.5 and 4 ps
   (1.434 ns); at 2 fins: ran at all three. The reset's last inverter mi3 back at 2 fins: stopped
   at 3 and 4 ps.
5. The edges at that reset's end, the same pass-1 cut at a 0.25 ps maximum step from 1.3 to 1.5
   ns (20-80 %):

   | PFD | o1 rise | upi fall | upb rise | o1 change in 3 ps |
   |---|---|---|---|---|
   | before (91 fins) | 4.68 ps | 9.34 ps | 3.19 ps | 0.30 V |
   | resized, element pmos 8 | 2.99 ps | 4.61 ps | 1.72 ps | 0.46 V |
   | resized, element pmos 2 | 6.49 ps | 4.09 ps | 1.64 ps | 0.29 V |

   With 8-fin pmos the element's output rose within one 3 ps step while the 8-fin nmos behind
   it emptied a stack node of a few tenths of a fF: Newton failed in that step, and ngspice-45's
   retry from the diverged values ended the run. The faster upb and upi edges alone do not stop
   it (the pmos-2 element has them too).

## The fix

circuits/pfd.sp: the element's four pmos (mx1p, mx2p, my1p, my2p) 2 fins a device (8 before);
its nmos stay at 8. The pmos time no edge of the decision: the winner's input pmos turns off as
its input rises and its cross-coupled pmos is off while the other output is high; study 9 of
the mismatch note measured my1p's share of early's threshold at 0.000 ps a mV. They only
pull o1 and o2 back up at the reset's end, which no figure reads (the latch holds early). 205
fins on the 49 devices. The header gives the reason.

    -mx1p o1 upi vdd vdd pmos_lvt l=20n nfin=8
    -mx2p o1 o2 vdd vdd pmos_lvt l=20n nfin=8
    +mx1p o1 upi vdd vdd pmos_lvt l=20n nfin=2
    +mx2p o1 o2 vdd vdd pmos_lvt l=20n nfin=2
    -my1p o2 dni vdd vdd pmos_lvt l=20n nfin=8
    -my2p o2 o1 vdd vdd pmos_lvt l=20n nfin=8
    +my1p o2 dni vdd vdd pmos_lvt l=20n nfin=2
    +my2p o2 o1 vdd vdd pmos_lvt l=20n nfin=2

## Figures after (schematic)

- The failing run's pass-2 deck with only the element's pmos at 2 fins, 3 ps, cut to 27 ns (past
  both stops and the end of the reference's phase shift at 26.6 ns): ran (9 047 points).
- Bench loop at ff_cold, whole (`taskset -c 3 signoff sim signoff/rudi.toml loop --corner ff_cold
  --out build/ff_fix`, the study's work tree with the 2-fin element pmos (the change that commit 623ed01 made on the
  matched core)): pass 1 ran at 3 ps (12 835 points, 3.58214 GHz); pass 2
  ran past 20.47 and 23.83 ns at 3 ps but stopped at 159.588 ns (53 459 points) and ran through
  at the 2.5 ps rerun (133 316 points). Every row met: phase_error_ps 8.531, freq_error_ppm
  69.683, step_mismatch_pct 10.53; logic_mismatches 0; bench 34.49 minutes, 32.62 CPU-minutes.
- Bench blocks (`taskset -c 3 signoff sim signoff/rudi.toml blocks --corner C --out build/blk_C`,
  the study's work tree with the 2-fin element pmos (the change that commit 623ed01 made on the
  matched core); the 9 rows met at each corner), tt / ss_hot / ff_cold, in brackets the 8-fin
  pmos from the mismatch note: pfd_pulse_ps 34.22 / 45.08 / 27.35 (34.67 / 45.71 / 27.69),
  pfd_min_pulse_ps 34.10 / 44.88 / 27.24 (34.56 / 45.55 / 27.59), pfd_skew_ps 1.95 / 2.66 /
  1.52 (2.03 / 2.76 / 1.57), pfd_q0_fc +0.032 / +0.042 / +0.071 (+0.030 / +0.040 / +0.069),
  pfd_lock_ps -0.70 / -0.96 / -1.26 (-0.67 / -0.94 / -1.22), early_threshold_ps -0.37 at each
  (-0.37), early_minus_lock_ps -1.07 / -1.33 / -1.63 (-1.03 / -1.32 / -1.59).
- Bench mismatch (`taskset -c 3 signoff sim signoff/rudi.toml mismatch --corner C --out
  build/mm_C`, the study's work tree with the 2-fin element pmos (the change that commit 623ed01 made on the
  matched core), 8 seeds; sigma of seed - nominal die / worst |seed - nominal|),
  tt / ss_hot / ff_cold, in brackets the 8-fin pmos from the mismatch note: early's threshold
  0.57 / 0.97 (0.54 / 0.97), 0.77 / 1.45 (0.77 / 1.45), 0.44 / 0.94 ps (0.37 / 0.94); the PFD
  offset 0.37 / 0.54 (0.38 / 0.56), 0.54 / 0.84 (0.53 / 0.79), 0.28 / 0.40 ps (0.28 / 0.39);
  threshold - offset 0.56 / 0.90 (0.50 / 0.82), 0.72 / 1.42 (0.73 / 1.40), 0.42 / 0.78 ps
  (0.37 / 0.77). The bench reads the threshold in steps of 0.48 ps (two search runs a die), and
  the changes are of that order or less: the 2-fin pmos cost little of the mismatch that the
  8-fin nmos bought (2.41 ps of seed 7 at tt with the 2-fin element). The aims of the mismatch
  note (0.75 and 0.5 ps) are met at tt and ff_cold and missed at ss_hot as before (0.77, 0.54).
  Bench CPU: 1.80 / 1.87 / 2.33 minutes.

## Still open

- Pass 2 at 3 ps still stopped once, at 159.588 ns (the bench's 2.5 ps rerun carried it; a
  second whole run at 3 ps was not made). It is another event: the first flip of early in the
  lock's approach. ref - fb at the pins fell from +60 ps at 27.6 ns through +0.4 and -1.5 ps to
  -2.73 ps at 159.57 ns, and early had read fb first at every edge before. The fix run's pass-2
  deck cut to 159.6 ns with the PFD's nodes saved (3 ps, a scratch folder) stopped at the same
  time: upi and dni rose within about 1 ps of each other (0.557 / 0.497 V at 159.582 ns), the
  element went through its metastable region (o1 0.518 -> 0.188 -> 0.076 V, o2 0.614 -> 0.412 ->
  0.479 V over the last three steps), the loser's stack node ya charged from 0.07 to 0.48 V
  through my1n from o2, and the latch flipped (earlyb 0.11 -> 0.50 V, la 0.68 -> 0.36 V, early
  kicked to 0.802 V) in the same two steps. The logic's word change on that edge (n0, code5,
  code6) came 10 ps before and had settled. Near lock the element decides near coincidence at
  most edges (the rest of pass 2 ran them at 2.5 ps); the PFD before (2-fin element and latch)
  ran the bench's passes at 3 ps. A block deck did not reproduce it (the blocks bench's PFD,
  pump and filter with the fix, fb advances from -3 to +3 ps around the threshold, 3 ps with no
  forced breakpoints: ran). The same cut with a study capacitor of 1 fF on xa and ya (not a fix)
  ran through that point to 160.5 ns at 3 ps: the same near-coincident decision (o1 won after
  about 9 ps in the metastable region) and the same latch flip, with ya charging from o2 over
  four steps in place of two. So both stops point at the element's stack nodes xa and ya: nodes
  between two 8-fin nmos with only {cwire} and gate overlap, which the loser's input charges
  from the other output and the winner's output empties at the reset's end. The 2-fin pmos
  take away the reset's end (the fast output edge that empties them); the charge drawn from an
  undecided output near coincidence is left. Tried once, not taken: the cross-coupled nmos
  (my2n, mx2n) at 4 fins on top of the 2-fin pmos (their share of early's threshold, -0.016 ps
  a mV, is half my1n's), so that the stack node empties more slowly: the pass-1 cut ran at 3,
  3.5 and 4 ps and the failing run's pass-2 deck to 27 ns at 3 ps, but the fix run's pass-2
  deck to 165 ns stopped at 147.583 ns at 3 ps (5.1 CPU-minutes), near the lock again. Not
  settled: a circuit that keeps the stack nodes from taking charge off an undecided output
  (or gives them their layout's capacitance, which the project's {cwire} reading does not
  carry), and a second whole run at 3 ps.

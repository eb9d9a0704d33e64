* pfd: tri-state phase-frequency detector with a delayed reset, plus the `early` detector.
*
* Topology:
*
*   ref --> [pfd_half xu] --upi--+--> TG  --> up          rst = AND(upi, dni) delayed:
*              ^ rst             +--> INV --> upb          NAND(upi, dni) -> INV -> INV -> INV
*   fb  --> [pfd_half xd] --dni--+--> TG  --> dn
*              ^ rst             +--> INV --> dnb
*   upi, dni --> mutual-exclusion element (o1, o2) --> NAND set-reset latch --> early
*
*   pfd_half: a dynamic D = 1 flop. x is precharged by mp1 while ck = 0 and pulled down by rst
*   (mn1); at the rising edge of ck, y (mn2 over mn3) falls and qi = NOT y rises. rst pulls x low,
*   y rises, qi falls. Both outputs come from qi through one stage each (a transmission gate for q,
*   an inverter for qb) so that q and qb switch at nearly the same time.
*   The reset path (the NAND and three inverters) sets the width of the up and dn pulses at zero
*   phase error, long enough for the pump's switches to turn fully on: no dead zone.
*
* Ports: vdd vss ref fb up upb dn dnb early
*   up = 1 while ref is ahead, dn = 1 while fb is ahead; upb and dnb are their complements.
*   early = 1 when the fb edge came before the ref edge, 0 when after. Two cross-coupled NAND
*   gates take upi and dni: the first to rise pulls its own output low (o1 for upi, o2 for dni),
*   which holds the other high, so the later edge cannot undo the decision. A NAND set-reset latch
*   holds it: early rises when o2 falls and falls when o1 falls, and keeps its level while both
*   are high (between decisions and after the reset). No clock: the decision is the order of the
*   two flops' own outputs, so their clock-to-q delays cancel and no setup time offsets it; both
*   sides are the same circuit with the same load. early settles a few gate delays after the
*   earlier edge of the pair and holds for the rest of the cycle (the logic takes it on the
*   falling reference edge). The first cut sampled dni on ref's rising edge with a TSPC flop and
*   flipped at fb 9.6 ps early (tt); a TSPC flop taking the element's output on the reset's
*   rising edge flipped at fb 8.6 ps late (its setup time). Threshold now (the fb advance at which
*   early flips, benches/blocks.py early_threshold, measured at the pins): -0.37 ps (tt), -0.37
*   (ss_hot), -0.37 (ff_cold), each +-0.21 ps
*   (-0.78 / -1.20 / -0.37 ps with the 2-fin design before).
*
* Figures below come from benches/blocks.py (schematic, pfd driving cp driving the loop filter)
* and benches/mismatch.py (per-fin threshold mismatch, 8 seeds).
* Sizes (device tables: characterise/tables/{tt,ss_hot,ff_cold}.md):
*   lvt l=20n everywhere: "tt inv_lvt nfin=2 load=fo1" 3.5 ps a stage against 4.3 ps for
*   "tt inv_rvt nfin=2 load=fo1", and Ioff 0.13 nA a fin ("tt nmos_lvt l=20n vgs=0.70
*   vds=0.70"), 1.3 nA at ss_hot ("ss_hot nmos_lvt l=20n vgs=0.665 vds=0.665"): an estimate from
*   those rows (not a simulation) puts the droop of x (about 1 fF: the gates of mp3 and mn3) through
*   mn1's 6 fins at about 2 mV (tt) and 16 mV (ss_hot) over a 2 ns half period (x floats high from
*   ck's rise to the reset: tens of ps at lock, up to a period at large phase errors); slvt would
*   give ten times that.
*   Mismatch (the project's reading of the specification's 20 mV: sigma 20 mV / sqrt(fins) an
*   instance, benches/mismatch.py) sets most sizes. What moves early's threshold: everything from
*   a pin to the element's decision (mn2 and mn3, mp4 and mn4, the element's four nmos); what
*   moves the PFD's offset (up width - dn width at zero phase error): the rising path (mn2, mn3,
*   mp4, mtp) against the falling one (mn1, mp3, mn4, mtn) of each half. The reset chain is shared
*   by both halves (one rst), so its own offsets move up and dn alike and it stays small. A delay
*   before qi moves early's threshold and the lock point together (both read qi); the element's
*   and the output stages' offsets do not.
*   pfd_half, the clock pin: mn2 4 fins and mp1 1 fin, so that the pin keeps about the load that
*   the benches give the PFD's input (pfd_in_load of benches/drivers.sp, 2 fins a side: the DTC's
*   and the reference receiver's benches). mp1 only precharges x while ck is low (2 ns) and
*   times no edge; mn2's threshold against the clock's edge and its drive time y's fall. A study
*   deck (ref from the reference receiver ref_rx, fb from a 3-fin rvt inverter as the DTC's output
*   stage mop/mon, tt; not a bench) gives a charge of 0.167 fC an edge into the pin with its
*   {cwire} (the 2 + 2 fin design before: 0.204 fC; pfd_in_load 0.257 fC) and rising edges of 3.71
*   ps (ref) and 2.99 ps (fb), 20-80 %, against 3.57 and 2.83 ps into pfd_in_load (3.48 and 2.75
*   with the design before); with mn2 6 fins they were 4.09 and 3.46 ps (docs/notes/pfd-mismatch.md).
*   mn3 8 fins (under mn2, its gate x steady high, costs the pin nothing); mp4/mn4 8 fins: qi
*   drives the transmission gate into up (the pump's steering gates), the qb inverter (6 + 6),
*   the element's inputs (8 nmos + 2 pmos) and the reset NAND (1 + 2): about a fanout of 3 to 4, where "tt
*   inv_lvt nfin=4 load=fo4" is 5.8 ps. mn1 and mp3 6 fins (the pulse's end; mn1 against mp1's 1
*   fin so that rst wins when ck = 0, a reset that comes after ck fell, |phase error| > half a
*   period). Output stages (mp5/mn5, mtn/mtp) 6 fins: each output drives the pump's steering
*   gates (2 to 8 fins).
*   Reset NAND: nmos 2 fins in series, pmos 1 fin; the inverters 1, 1 and 4 fins (rst drives the
*   two mn1 gates, 12 fins). The chain gives up/dn pulses of 34.2 ps (tt), 45.1 ps (ss_hot),
*   27.4 ps (ff_cold) at zero phase error (pfd_pulse_ps; 39.9 / 53.4 / 31.4 ps with the design
*   before), each output within 2.0 / 2.7 / 1.5 ps of its complement (pfd_skew_ps; 3.7 ps at tt
*   before).
*   Mutual-exclusion element: nmos 8 fins a device: the thresholds of its input devices
*   against upi's and dni's edges and the offset of its cross-coupled pair are early's own
*   offset (seed 7 of benches/mismatch.py, whose largest draws are my1n and my2n: early's
*   threshold 2.41 ps from the nominal die's with 2 fins, 1.45 with 6, 0.97 with 8, tt). pmos 2
*   fins a device: they time no edge of the decision (the winner's input pmos turns off, its
*   cross-coupled pmos is off while the other output is high; my1p's share of early's threshold
*   measured 0.000 ps a mV, docs/notes/pfd-mismatch.md study 9) and only pull o1 and o2 back up
*   at the reset's end. With 8-fin pmos that edge took one time step of the loop bench at
*   ff_cold (o1 20-80 % in 3.0 ps, a study cut of the bench's pass-1 deck at a 0.25 ps step),
*   while the 8-fin my2n it turns on empties ya, which holds about o2 - vt on only {cwire} and
*   gate overlap: the bench stopped there on 'timestep too small' (pass 1 at 1.433 ns, pass 2 at
*   20.474 ns, 3 ps). With 2 fins o1 rises in 6.5 ps (4.7 ps with the 2-fin design before), pass
*   1 runs at 3 ps and pass 2 past those points; pass 2 still stopped at 3 ps at 159.588 ns, the
*   element's first near-coincident flip, and ran at the bench's 2.5 ps rerun
*   (docs/notes/pfd-ff-cold-step.md). The latch 2 fins a device, as it only drives the logic and
*   follows the element.
*   mdq nmos_lvt l=20n 1 fin (a gate on dni, source and drain at vss): the pump's steering NAND
*   on up has 4 nmos fins more than the one on dn, which makes upi rise later; without mdq early
*   flipped 0.6 to 1.3 ps late against the lock point (pump code 0), 3 fins moved it by 1.3 to
*   3.4 ps, 1 fin put it within 0.9 ps of the lock point at code 0 (with the 2-fin design
*   before: docs/notes/pfd-early-threshold.md). At the loop's code 1 now
*   (benches/blocks.py early_minus_lock_ps): -1.07 ps (tt), -1.33 (ss_hot), -1.63
*   (ff_cold), with the lock point (pfd_lock_ps) at -0.70, -0.96 and -1.26 ps and the zero-error
*   charge (pfd_q0_fc) +0.032, +0.042 and +0.071 fC; with the 2-fin design before -0.48 ps,
*   +0.31 ps and -0.022 fC at tt (its blocks run beside this one), -1.74 / -0.77 ps of early - lock
*   at ss_hot / ff_cold (its header) and +0.012 / +0.035 fC. The stronger outputs
*   switch the pump's steering gates faster and move its zero-error charge. Not trimmed again
*   for the larger devices (the lock calibration of the pump's up/down balance takes it out).
*   Mismatch (benches/mismatch.py, 8 seeds, the sigma of seed - nominal die and the largest
*   |seed - nominal|; schematic; tt / ss_hot / ff_cold): early's threshold
*   0.57 / 0.97 ps (tt), 0.77 / 1.45 (ss_hot), 0.44 / 0.94 (ff_cold); the PFD offset 0.37 / 0.54,
*   0.54 / 0.84, 0.28 / 0.40 ps; early's threshold - the offset (early - lock with a matched pump)
*   0.56 / 0.90, 0.72 / 1.42, 0.42 / 0.78 ps (sigma / worst; with the element's pmos at 8 fins
*   0.54 / 0.97, 0.77 / 1.45, 0.37 / 0.94; 0.38 / 0.56, 0.53 / 0.79, 0.28 / 0.39; 0.50 / 0.82,
*   0.73 / 1.40, 0.37 / 0.77; the bench reads the threshold in steps of 0.48 ps); with
*   the 2-fin design before, at tt,
*   1.46 / 2.41, 0.99 / 1.43 and 1.27 / 2.24 ps (ss_hot 1.77 / 2.88, 1.39 / 1.95, 1.75 / 3.41;
*   ff_cold 1.01 / 1.90, 0.74 / 1.02, 0.90 / 1.71). ss_hot is just over the 0.75 and 0.5 ps aimed at:
*   the clock pin's mn2 and the nodes y and x, whose edges meet the next gate slowly, set most of
*   it (docs/notes/pfd-mismatch.md, each device's share).
* Every internal net carries {cwire}. Devices: 49 (2 x 11 in pfd_half, 10 in the reset, 8 in the
* element, 8 in the latch, mdq); 205 fins (91 before).

.subckt pfd vdd vss ref fb up upb dn dnb early
xu vdd vss ref rst up upb upi pfd_half
xd vdd vss fb rst dn dnb dni pfd_half
* reset: rst = AND(upi, dni), through a NAND and three inverters (the delay that removes the dead zone)
mnap ra upi vdd vdd pmos_lvt l=20n nfin=1
mnbp ra dni vdd vdd pmos_lvt l=20n nfin=1
mnan ra upi rx vss nmos_lvt l=20n nfin=2
mnbn rx dni vss vss nmos_lvt l=20n nfin=2
mi1p r1 ra vdd vdd pmos_lvt l=20n nfin=1
mi1n r1 ra vss vss nmos_lvt l=20n nfin=1
mi2p r2 r1 vdd vdd pmos_lvt l=20n nfin=1
mi2n r2 r1 vss vss nmos_lvt l=20n nfin=1
mi3p rst r2 vdd vdd pmos_lvt l=20n nfin=4
mi3n rst r2 vss vss nmos_lvt l=20n nfin=4
* mdq: a gate on dni that balances the heavier load that the pump's steering gates put on up
* (its NAND has 4 nmos fins more than dn's): on dni itself, so that dn and dnb move together
mdq vss dni vss vss nmos_lvt l=20n nfin=1
* early: a mutual-exclusion element (two cross-coupled NAND gates) on upi and dni decides which
* rose first: o2 falls when dni did, o1 when upi did, and the later one cannot undo it. A NAND
* set-reset latch keeps the decision until the next one: early = 1 after o2 fell (fb first), 0
* after o1 fell (ref first); with both requests low (o1 = o2 = 1) it holds. No clock, so no
* setup time shifts the threshold: the two sides are the same circuit with the same loads.
mx1p o1 upi vdd vdd pmos_lvt l=20n nfin=2
mx2p o1 o2 vdd vdd pmos_lvt l=20n nfin=2
mx1n o1 upi xa vss nmos_lvt l=20n nfin=8
mx2n xa o2 vss vss nmos_lvt l=20n nfin=8
my1p o2 dni vdd vdd pmos_lvt l=20n nfin=2
my2p o2 o1 vdd vdd pmos_lvt l=20n nfin=2
my1n o2 dni ya vss nmos_lvt l=20n nfin=8
my2n ya o1 vss vss nmos_lvt l=20n nfin=8
ml1p early o2 vdd vdd pmos_lvt l=20n nfin=2
ml2p early earlyb vdd vdd pmos_lvt l=20n nfin=2
ml1n early o2 la vss nmos_lvt l=20n nfin=2
ml2n la earlyb vss vss nmos_lvt l=20n nfin=2
mm1p earlyb o1 vdd vdd pmos_lvt l=20n nfin=2
mm2p earlyb early vdd vdd pmos_lvt l=20n nfin=2
mm1n earlyb o1 lb vss nmos_lvt l=20n nfin=2
mm2n lb early vss vss nmos_lvt l=20n nfin=2
co1 o1 vss {cwire}
co2 o2 vss {cwire}
cxa xa vss {cwire}
cya ya vss {cwire}
cla la vss {cwire}
clb lb vss {cwire}
cearlyb earlyb vss {cwire}
cra ra vss {cwire}
crx rx vss {cwire}
cr1 r1 vss {cwire}
cr2 r2 vss {cwire}
crst rst vss {cwire}
.ends pfd

* one half: a dynamic D = 1 flop clocked by ck, reset by rst; q = qi buffered, qb its complement
.subckt pfd_half vdd vss ck rst q qb qi
mp1 x ck vdd vdd pmos_lvt l=20n nfin=1
mn1 x rst vss vss nmos_lvt l=20n nfin=6
mp3 y x vdd vdd pmos_lvt l=20n nfin=6
mn2 y ck z vss nmos_lvt l=20n nfin=4
mn3 z x vss vss nmos_lvt l=20n nfin=8
mp4 qi y vdd vdd pmos_lvt l=20n nfin=8
mn4 qi y vss vss nmos_lvt l=20n nfin=8
mp5 qb qi vdd vdd pmos_lvt l=20n nfin=6
mn5 qb qi vss vss nmos_lvt l=20n nfin=6
mtn qi vdd q vss nmos_lvt l=20n nfin=6
mtp qi vss q vdd pmos_lvt l=20n nfin=6
cx x vss {cwire}
cy y vss {cwire}
cz z vss {cwire}
cqi qi vss {cwire}
.ends pfd_half

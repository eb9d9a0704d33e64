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
*   early flips, benches/blocks.py early_threshold, measured at the pins): -0.78 ps (tt), -1.20
*   (ss_hot), -0.37 (ff_cold), each +-0.21 ps.
*
* Figures below come from benches/blocks.py (schematic, pfd driving cp driving the loop filter).
* Sizes (device tables: characterise/tables/{tt,ss_hot,ff_cold}.md):
*   lvt l=20n everywhere: "tt inv_lvt nfin=2 load=fo1" 3.5 ps a stage against 4.3 ps for
*   "tt inv_rvt nfin=2 load=fo1", and Ioff 0.13 nA a fin ("tt nmos_lvt l=20n vgs=0.70
*   vds=0.70"): an estimate from that row (not a simulation) puts the droop of a 1 fF dynamic node
*   at about 0.3 mV over a 2 ns half period; slvt (1.4 nA a fin) would give ten times that.
*   pfd_half: 2 fins for the flop devices; mn1 2 fins against mp1 2 fins so rst wins when ck = 0
*   (a reset that comes after ck fell, |phase error| > half a period). Output stages 3 fins: each
*   output drives the pump's steering gates (2 to 8 fins).
*   Reset NAND: nmos 2 fins in series, pmos 1 fin; the inverters 1, 1 and 2 fins (rst drives the
*   two mn1 gates). The chain gives up/dn pulses of 39.9 ps (tt), 53.4 ps (ss_hot), 31.4 ps
*   (ff_cold) at zero phase error (pfd_pulse_ps).
*   Mutual-exclusion element: NAND gates of 2 fins a device (its decision is the fastest gate on
*   the path, and its regeneration gets the cross-coupled pair's full gain); the latch 1 fin a
*   device, as it only drives the logic.
*   mdq nmos_lvt l=20n 1 fin (a gate on dni, source and drain at vss): the pump's steering NAND
*   on up has 4 nmos fins more than the one on dn, which makes upi rise later; without mdq early
*   flipped 0.6 to 1.3 ps late against the lock point (pump code 0), 3 fins moved it by 1.3 to
*   3.4 ps, 1 fin put it within 0.9 ps of the lock point at code 0. At the loop's code 1
*   (benches/blocks.py early_minus_lock_ps): -0.50 ps (tt), -1.74 (ss_hot), -0.77 (ff_cold):
*   ss_hot is outside the 1 ps aimed at (docs/notes/pfd-early-threshold.md).
* Every internal net carries {cwire}. Devices: 49 (2 x 11 in pfd_half, 10 in the reset, 8 in the
* element, 8 in the latch, mdq).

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
mi3p rst r2 vdd vdd pmos_lvt l=20n nfin=2
mi3n rst r2 vss vss nmos_lvt l=20n nfin=2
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
mx1n o1 upi xa vss nmos_lvt l=20n nfin=2
mx2n xa o2 vss vss nmos_lvt l=20n nfin=2
my1p o2 dni vdd vdd pmos_lvt l=20n nfin=2
my2p o2 o1 vdd vdd pmos_lvt l=20n nfin=2
my1n o2 dni ya vss nmos_lvt l=20n nfin=2
my2n ya o1 vss vss nmos_lvt l=20n nfin=2
ml1p early o2 vdd vdd pmos_lvt l=20n nfin=1
ml2p early earlyb vdd vdd pmos_lvt l=20n nfin=1
ml1n early o2 la vss nmos_lvt l=20n nfin=1
ml2n la earlyb vss vss nmos_lvt l=20n nfin=1
mm1p earlyb o1 vdd vdd pmos_lvt l=20n nfin=1
mm2p earlyb early vdd vdd pmos_lvt l=20n nfin=1
mm1n earlyb o1 lb vss nmos_lvt l=20n nfin=1
mm2n lb early vss vss nmos_lvt l=20n nfin=1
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
mp1 x ck vdd vdd pmos_lvt l=20n nfin=2
mn1 x rst vss vss nmos_lvt l=20n nfin=2
mp3 y x vdd vdd pmos_lvt l=20n nfin=2
mn2 y ck z vss nmos_lvt l=20n nfin=2
mn3 z x vss vss nmos_lvt l=20n nfin=2
mp4 qi y vdd vdd pmos_lvt l=20n nfin=2
mn4 qi y vss vss nmos_lvt l=20n nfin=2
mp5 qb qi vdd vdd pmos_lvt l=20n nfin=3
mn5 qb qi vss vss nmos_lvt l=20n nfin=3
mtn qi vdd q vss nmos_lvt l=20n nfin=3
mtp qi vss q vdd pmos_lvt l=20n nfin=3
cx x vss {cwire}
cy y vss {cwire}
cz z vss {cwire}
cqi qi vss {cwire}
.ends pfd_half

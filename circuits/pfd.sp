* pfd: tri-state phase-frequency detector with a delayed reset, plus the `early` sampler.
*
* Topology:
*
*   ref --> [pfd_half xu] --upi--+--> TG  --> up          rst = AND(upi, dni) delayed:
*              ^ rst             +--> INV --> upb          NAND(upi, dni) -> INV -> INV -> INV
*   fb  --> [pfd_half xd] --dni--+--> TG  --> dn
*              ^ rst             +--> INV --> dnb
*   ref --> [pfd_tspc xs] d = dni --> early
*
*   pfd_half: a dynamic D = 1 flop. x is precharged by mp1 while ck = 0 and pulled down by rst
*   (mn1); at the rising edge of ck, y (mn2 over mn3) falls and qi = NOT y rises. rst pulls x low,
*   y rises, qi falls. Both outputs come from qi through one stage each (a transmission gate for q,
*   an inverter for qb) so that q and qb switch at the same time.
*   The reset path (the NAND and three inverters) sets the width of the up and dn pulses at zero
*   phase error, long enough for the pump's switches to turn fully on: no dead zone.
*
* Ports: vdd vss ref fb up upb dn dnb early
*   up = 1 while ref leads, dn = 1 while fb leads; upb and dnb are their complements.
*   early: dni (the internal dn) sampled on the rising edge of ref by a TSPC flop, held for one
*   ref period. fb before ref => dn is high at ref's edge => early = 1; fb after ref => early = 0.
*   At zero phase error it reads 0 at tt, ss_hot and ff_cold (the sampler sees dn only once fb leads
*   ref by more than the half-flop's clock-to-q); it reads 1 at fb 20 ps early and 0 at fb 20 ps
*   late at all three corners (benches/blocks.py). The exact threshold is not yet measured.
*
* Figures below come from benches/blocks.py (schematic, pfd driving cp driving the loop filter).
* Sizes (device tables: characterise/tables/{tt,ss_hot,ff_cold}.md):
*   lvt l=20n everywhere: "tt inv_lvt nfin=2 load=fo1" 3.5 ps a stage against 4.3 ps for
*   "tt inv_rvt nfin=2 load=fo1", and Ioff 0.13 nA a fin ("tt nmos_lvt l=20n vgs=0.70
*   vds=0.70"): an estimate from that row (not a simulation) puts the droop of a 1 fF dynamic node
*   at about 0.3 mV over a 2 ns half period; slvt (1.4 nA a fin) would give ten times that.
*   pfd_half: 2 fins for the flop devices; mn1 2 fins against mp1 2 fins so rst wins when ck = 0
*   (a reset that comes after ck fell, |phase error| > half a period). Output stages 3 fins: each
*   output drives 4 to 8 switch fins of the cp.
*   Reset NAND: nmos 2 fins in series, pmos 1 fin; the inverters 1, 1 and 2 fins (rst drives the
*   two mn1 gates). The chain gives up/dn pulses of 37 ps (tt), 49 ps (ss_hot), 29 ps
*   (ff_cold) at zero phase error.
*   pfd_tspc: 1 fin each, it only drives the lock logic.
* Every internal net carries {cwire}. Devices: 43 (2 x 11 in pfd_half, 11 in pfd_tspc, 10 in reset).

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
* early: the level of dni sampled on the rising edge of ref
xs vdd vss ref dni early pfd_tspc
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

* true-single-phase positive-edge D flop; q = d at the rising edge of ck
.subckt pfd_tspc vdd vss ck d q
ms1p a1 d vdd vdd pmos_lvt l=20n nfin=1
ms2p n1 ck a1 vdd pmos_lvt l=20n nfin=1
ms1n n1 d vss vss nmos_lvt l=20n nfin=1
ms3p n2 ck vdd vdd pmos_lvt l=20n nfin=1
ms2n n2 n1 b2 vss nmos_lvt l=20n nfin=1
ms3n b2 ck vss vss nmos_lvt l=20n nfin=1
ms4p n3 n2 vdd vdd pmos_lvt l=20n nfin=1
ms4n n3 ck b3 vss nmos_lvt l=20n nfin=1
ms5n b3 n2 vss vss nmos_lvt l=20n nfin=1
ms6p q n3 vdd vdd pmos_lvt l=20n nfin=1
ms6n q n3 vss vss nmos_lvt l=20n nfin=1
ca1 a1 vss {cwire}
cn1 n1 vss {cwire}
cn2 n2 vss {cwire}
cb2 b2 vss {cwire}
cn3 n3 vss {cwire}
cb3 b3 vss {cwire}
.ends pfd_tspc

* cp: current-steered charge pump with a replica-bias loop, enable and hold.
*
* Topology:
*
*   vdd ---mpsrc(pb)---pd---+--mpup (gate upb)--+          mpr(pb)--rp--mprs(on)--rep
*                           +--mpupb(gate up)-- vss       |                        |
*                                                  vctrl --+-- loop filter      mnrs(on)
*   vss ---mnsrc(nb)---nd---+--mndn (gate dn)---+              (outside)           |
*                           +--mndnb(gate dnb)-- vdd                         rn--mnr(nb)--vss
*
*   error amplifier (5 devices): mna(rep) mnb(vctrl), tail mnt(nb), pmos mirror load mpla/mplb;
*   its output pb drives mpsrc and mpr, so that the replica's midpoint rep equals vctrl: the pmos
*   source then gives the current that the nmos source sinks at that same vctrl.
*   ib -> mnen (pass switch, gate en) -> diode mn0 (nb): the nmos sources mirror the 10 uA of ib.
*   hold: mht (follower from vdd, gate hold) over the diode mhd and the switch mhs park vctrl at
*   about vdd/2 - Vds(mhs)/2.
*
* Ports: vdd vss up upb dn dnb en hold ic0 ic1 ib vctrl
*   up = 1 (upb = 0) steers the pmos current into vctrl, dn = 1 (dnb = 0) steers the nmos current
*   out of vctrl; otherwise each current is steered to the opposite rail, so the sources never turn
*   off while pumping. Icp / ib = 4 (mnsrc 16 fins against mn0 4 fins; the pmos current follows the
*   nmos one through the replica loop). To change the ratio, change the nfin of mnsrc alone.
*   en = 0: mnen opens the ib path (nb falls, nmos sources and amplifier off) and mpen lifts pb to
*   vdd (pmos sources off): no current into or out of vctrl, which is left on the filter.
*   hold = 1: mnh grounds nb (nmos sources and amplifier off), mnhp lifts pb to vdd - Vth, and the
*   hold stack drives vctrl to its preset level; so hold also stops the pumping.
*
* Figures below come from benches/blocks.py (schematic) at the three corners unless said otherwise.
* Sizes (device tables: characterise/tables/{tt,ss_hot,ff_cold}.md):
*   mn0 nmos_slvt l=40n 4 fins: 2.5 uA a fin at 10 uA; "tt nmos_slvt l=40n id=3u vds=0.35" gives
*     vgs = 0.270 V and gm/Id 16.5, so nb stays low and the sources' Vdsat small for the 0.15 V
*     headroom at the bottom of the vctrl range.
*   mnsrc nmos_slvt l=40n 16 fins: 4 x mn0, the same 2.5 uA a fin (Icp about 40 uA).
*   mpsrc pmos_slvt l=40n 32 fins: 1.25 uA a fin, so that it stays a source down to
*     vdd - vctrl = 0.115 V (ss_hot, vctrl 0.55 V); "ss_hot pmos_slvt l=40n id=1u vds=0.3325" gives
*     vgs = 0.210 V. 16 fins or lvt left the replica unable to follow vctrl above 0.45 V at ss_hot.
*   mndn, mndnb nmos_slvt l=20n 4 fins, mpup, mpupb pmos_slvt l=20n 8 fins: switches at 10 and
*     5 uA a fin with the full gate swing; at the top of the range the nmos switch, and at the bottom
*     the pmos switch, acts as a cascode rather than dropping out.
*   mnr 4 fins, mnrs 1 fin, mpr 8 fins, mprs 2 fins: the replica at 1/4 of the main branch, same
*     flavour, length and current density, switches always on (gates at vdd and vss).
*   mna, mnb nmos_rvt l=40n 4 fins: rvt keeps the tail node low at vctrl = 0.55 V so that pb can go
*     low enough. In the DC sweeps made while sizing, lvt and slvt pairs gave 7 % and 28 % up/dn
*     mismatch at ss_hot 0.55 V; with rvt the bench gives at most 1.1 % (tt), 2.9 % (ss_hot, at
*     0.525 V) and 0.7 % (ff_cold) over vctrl 0.15..0.55 V.
*     mnt nmos_slvt l=40n 4 fins: a 10 uA tail from nb. mpla, mplb pmos_lvt l=40n 2 fins.
*   ccomp 100 fF ({cscale}) on pb: the amplifier's dominant pole, and it holds pb against the
*     switching kicks through mpsrc's gate-drain capacitance.
*   mnen nmos_slvt l=20n 2 fins: passes 10 uA at nb ~0.27 V with a gate drive of 0.43 V.
*   mpen pmos_rvt l=20n, mnh nmos_rvt l=20n, mnhp nmos_slvt l=20n, 1 fin each: switches that only
*     hold a gate node; rvt where the device must not leak in normal operation ("tt pmos_rvt l=20n
*     vgs=0.70 vds=0.70": Ioff 0.018 nA a fin).
*   mht, mhd nmos_lvt l=40n 4 fins, mhs nmos_lvt l=20n 4 fins: the hold stack; it parks vctrl at
*     0.359 V (tt), 0.341 V (ss_hot), 0.379 V (ff_cold) and settles to 10 mV from 0.15 or 0.55 V
*     on the filter in 0.57, 1.02 and 0.33 us.
* Every internal net carries {cwire}. Devices: 23.

.subckt cp vdd vss up upb dn dnb en hold ic0 ic1 ib vctrl
* ---- bias input: ib -> diode mn0 (nb), always on while the bias runs
mn0 ib ib vss vss nmos_slvt l=40n nfin=4
* ---- main current sources, always on, steered by the four switches
mnsrc nd ib vss vss nmos_slvt l=40n nfin=16
mpsrc pd pb vdd vdd pmos_slvt l=40n nfin=32
mndn vctrl dng nd vss nmos_slvt l=20n nfin=8
mndnb vdd dnbg nd vss nmos_slvt l=20n nfin=8
mpup vctrl upbg pd vdd pmos_slvt l=20n nfin=8
mpupb vss upg pd vdd pmos_slvt l=20n nfin=8
* ---- pump-current code ic1 ic0: switched source segments, gate-switched (no series device, so
*      no headroom is lost); on, a segment's gates join ib (nb) and pb, off, they sit at the rail
mi0p ic0b ic0 vdd vdd pmos_rvt l=20n nfin=1
mi0n ic0b ic0 vss vss nmos_rvt l=20n nfin=1
mi1p ic1b ic1 vdd vdd pmos_rvt l=20n nfin=1
mi1n ic1b ic1 vss vss nmos_rvt l=20n nfin=1
mnx0 nd nbx0 vss vss nmos_slvt l=40n nfin=4
mpx0 pd pbx0 vdd vdd pmos_slvt l=40n nfin=8
mnx1 nd nbx1 vss vss nmos_slvt l=40n nfin=8
mpx1 pd pbx1 vdd vdd pmos_slvt l=40n nfin=16
mgn0 ib ic0 nbx0 vss nmos_lvt l=20n nfin=1
mgz0 nbx0 ic0b vss vss nmos_rvt l=20n nfin=1
mgp0 pb ic0b pbx0 vdd pmos_lvt l=20n nfin=1
mgq0 pb ic0 pbx0 vss nmos_lvt l=20n nfin=1
mgy0 pbx0 ic0 vdd vdd pmos_rvt l=20n nfin=1
mgn1 ib ic1 nbx1 vss nmos_lvt l=20n nfin=1
mgz1 nbx1 ic1b vss vss nmos_rvt l=20n nfin=1
mgp1 pb ic1b pbx1 vdd pmos_lvt l=20n nfin=1
mgq1 pb ic1 pbx1 vss nmos_lvt l=20n nfin=1
mgy1 pbx1 ic1 vdd vdd pmos_rvt l=20n nfin=1
* ---- replica branch (1/4 of the base segment) and its error amplifier: pb such that rep = vctrl
mnr rn ib vss vss nmos_slvt l=40n nfin=4
mnrx0 rn nbx0 vss vss nmos_slvt l=40n nfin=1
mnrx1 rn nbx1 vss vss nmos_slvt l=40n nfin=2
mnrs rep vdd rn vss nmos_slvt l=20n nfin=2
mprs rep vss rp vdd pmos_slvt l=20n nfin=2
mpr rp pb vdd vdd pmos_slvt l=40n nfin=8
mprx0 rp pbx0 vdd vdd pmos_slvt l=40n nfin=2
mprx1 rp pbx1 vdd vdd pmos_slvt l=40n nfin=4
mna oa rep ot vss nmos_rvt l=40n nfin=4
mnb pb vctrl ot vss nmos_rvt l=40n nfin=4
mnt ot ib vss vss nmos_slvt l=40n nfin=4
mpla oa oa vdd vdd pmos_lvt l=40n nfin=2
mplb pb oa vdd vdd pmos_lvt l=40n nfin=2
ccomp pb vdd {100f*cscale}
* ---- pump on: pon = en AND NOT hold = NOR(NOT en, hold)
mep enb en vdd vdd pmos_rvt l=20n nfin=1
men enb en vss vss nmos_rvt l=20n nfin=1
mop1 ox enb vdd vdd pmos_rvt l=20n nfin=2
mop2 pon hold ox vdd pmos_rvt l=20n nfin=2
mon1 pon enb vss vss nmos_rvt l=20n nfin=1
mon2 pon hold vss vss nmos_rvt l=20n nfin=1
mpbp ponb pon vdd vdd pmos_rvt l=20n nfin=1
mpbn ponb pon vss vss nmos_rvt l=20n nfin=1
* ---- steering gates: the four switch gates come from NAND and NOR gates of the pfd's outputs
*      and pon, so that pon = 0 parks them with both currents into the opposite rail:
*      upbg = NAND(up, pon), upg = NOR(upb, ponb), dng = NOR(dnb, ponb), dnbg = NAND(dn, pon)
mua1 upbg up vdd vdd pmos_lvt l=20n nfin=2
mua2 upbg pon vdd vdd pmos_lvt l=20n nfin=2
mua3 upbg up ua vss nmos_lvt l=20n nfin=8
mua4 ua pon vss vss nmos_lvt l=20n nfin=8
mub1 ub ponb vdd vdd pmos_lvt l=20n nfin=4
mub2 upg upb ub vdd pmos_lvt l=20n nfin=4
mub3 upg upb vss vss nmos_lvt l=20n nfin=2
mub4 upg ponb vss vss nmos_lvt l=20n nfin=2
mda1 da ponb vdd vdd pmos_lvt l=20n nfin=2
mda2 dng dnb da vdd pmos_lvt l=20n nfin=2
mda3 dng dnb vss vss nmos_lvt l=20n nfin=4
mda4 dng ponb vss vss nmos_lvt l=20n nfin=2
mdb1 dnbg dn vdd vdd pmos_lvt l=20n nfin=2
mdb2 dnbg pon vdd vdd pmos_lvt l=20n nfin=2
mdb3 dnbg dn db vss nmos_lvt l=20n nfin=4
mdb4 db pon vss vss nmos_lvt l=20n nfin=4
* ---- hold divider: follower from vdd over a diode, both switched by hold
mht vdd hold vctrl vss nmos_lvt l=40n nfin=4
mhd vctrl vctrl hx vss nmos_lvt l=40n nfin=4
mhs hx hold vss vss nmos_lvt l=20n nfin=4
cnd nd vss {cwire}
cpd pd vss {cwire}
cpb pb vss {cwire}
crep rep vss {cwire}
crn rn vss {cwire}
crp rp vss {cwire}
coa oa vss {cwire}
cot ot vss {cwire}
chx hx vss {cwire}
cic0b ic0b vss {cwire}
cic1b ic1b vss {cwire}
cnbx0 nbx0 vss {cwire}
cnbx1 nbx1 vss {cwire}
cpbx0 pbx0 vss {cwire}
cpbx1 pbx1 vss {cwire}
cenb enb vss {cwire}
cox ox vss {cwire}
cpon pon vss {cwire}
cponb ponb vss {cwire}
cua ua vss {cwire}
cub ub vss {cwire}
cda da vss {cwire}
cdb db vss {cwire}
cupg upg vss {cwire}
cupbg upbg vss {cwire}
cdng dng vss {cwire}
cdnbg dnbg vss {cwire}
.ends cp

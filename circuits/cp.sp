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
* Ports: vdd vss up upb dn dnb en hold ib vctrl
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

.subckt cp vdd vss up upb dn dnb en hold ib vctrl
* ---- bias input: ib -> enable pass switch -> diode mn0 (nb)
mnen ib en nb vss nmos_slvt l=20n nfin=2
mn0 nb nb vss vss nmos_slvt l=40n nfin=4
* ---- main current sources, always on, steered by the four switches
mnsrc nd nb vss vss nmos_slvt l=40n nfin=16
mpsrc pd pb vdd vdd pmos_slvt l=40n nfin=32
mndn vctrl dn nd vss nmos_slvt l=20n nfin=4
mndnb vdd dnb nd vss nmos_slvt l=20n nfin=4
mpup vctrl upb pd vdd pmos_slvt l=20n nfin=8
mpupb vss up pd vdd pmos_slvt l=20n nfin=8
* ---- replica branch (1/4 scale) and its error amplifier, which sets pb so that rep = vctrl
mnr rn nb vss vss nmos_slvt l=40n nfin=4
mnrs rep vdd rn vss nmos_slvt l=20n nfin=1
mprs rep vss rp vdd pmos_slvt l=20n nfin=2
mpr rp pb vdd vdd pmos_slvt l=40n nfin=8
mna oa rep ot vss nmos_rvt l=40n nfin=4
mnb pb vctrl ot vss nmos_rvt l=40n nfin=4
mnt ot nb vss vss nmos_slvt l=40n nfin=4
mpla oa oa vdd vdd pmos_lvt l=40n nfin=2
mplb pb oa vdd vdd pmos_lvt l=40n nfin=2
ccomp pb vdd {100f*cscale}
* ---- disable: en = 0 cuts ib and lifts pb; hold = 1 grounds nb and lifts pb
mpen pb en vdd vdd pmos_rvt l=20n nfin=1
mnh nb hold vss vss nmos_rvt l=20n nfin=1
mnhp vdd hold pb vss nmos_slvt l=20n nfin=1
* ---- hold divider: follower from vdd over a diode, both switched by hold
mht vdd hold vctrl vss nmos_lvt l=40n nfin=4
mhd vctrl vctrl hx vss nmos_lvt l=40n nfin=4
mhs hx hold vss vss nmos_lvt l=20n nfin=4
cnb nb vss {cwire}
cnd nd vss {cwire}
cpd pd vss {cwire}
cpb pb vss {cwire}
crep rep vss {cwire}
crn rn vss {cwire}
crp rp vss {cwire}
coa oa vss {cwire}
cot ot vss {cwire}
chx hx vss {cwire}
.ends cp

* cp: current-steered charge pump with a replica-bias loop, a 2-bit current code, enable and hold.
*
* Topology:
*
*   vdd --mpsrc+mpx0+mpx1 (pb, pbx0, pbx1)-- pd --+-- mpup  (gate upbg) -- vctrl
*                                                 +-- mpupb (gate upg)  -- vss
*   vss --mnsrc+mnx0+mnx1 (ib, nbx0, nbx1)-- nd --+-- mndn  (gate dng)  -- vctrl
*                                                 +-- mndnb (gate dnbg) -- vdd
*   replica (1/4 of every segment): mpr+mprx0+mprx1 -- rp -- mprs (on) -- rep -- mnrs (on) -- rn
*     -- mnr+mnrx0+mnrx1 -- vss
*   error amplifier (5 devices): pair mna (rep) / mnb (vctrl), tail mnt (ib), pmos mirror load
*   mpla/mplb; its output pb drives the pmos sources and the replica's, so that rep = vctrl: the
*   pmos sources then give the current that the nmos sources sink at that same vctrl.
*   ib -> diode mn0: the nmos sources mirror the bias current (10 uA) at 4 x (code 0).
*   hold: mht (follower from vdd, gate hold) over the diode mhd and the switch mhs park vctrl at
*   about vdd/2 - Vds(mhs)/2.
*
* Ports: vdd vss up upb dn dnb en hold ic0 ic1 ib vctrl
*   up = 1 (upb = 0) steers the pmos current into vctrl, dn = 1 (dnb = 0) steers the nmos current
*   out of vctrl; otherwise each current is steered into the opposite rail, so the sources never
*   turn off.
*   ic1 ic0: the pump-current code. Each code bit adds a gate-switched segment to both sources and
*   to the replica: Icp = I0 x (16 + 4 ic0 + 8 ic1) / 16 = I0 x {1, 1.25, 1.5, 1.75}, I0 = 4 ib
*   (about 42 uA at vctrl 0.35 V, tt). Off, a segment's gates sit at the rail (nbx at vss, pbx
*   at vdd); on, they join ib and pb through pass gates, so no device is added in series with
*   the output (no headroom lost) and every segment runs at the same current density as the
*   replica, which scales with it. The loop uses code 1 (docs/loop_design.md).
*   en, hold: pon = en AND NOT hold. pon = 0 parks the four switch gates so that both currents
*   flow into the opposite rails; the bias, the sources and the replica loop keep running, so the
*   first pulse after en rises carries the settled charge (benches/blocks.py cp_first_pulse_pct).
*   hold = 1 also turns the hold stack on, which drives vctrl to its preset level.
*
* Figures below come from benches/blocks.py (schematic) at tt, ss_hot and ff_cold unless said
* otherwise. Sizes (device tables: characterise/tables/{tt,ss_hot,ff_cold}.md):
*   mn0 nmos_slvt l=40n 4 fins: 2.5 uA a fin at 10 uA; "tt nmos_slvt l=40n id=3u vds=0.35" gives
*     vgs = 0.270 V and gm/Id 16.5, so ib stays low and the sources' Vdsat small for the 0.15 V
*     headroom at the bottom of the vctrl range.
*   mnsrc nmos_slvt l=40n 16 fins (code 0), mnx0 4 and mnx1 8 fins (the code segments): the same
*     2.5 uA a fin as mn0.
*   mpsrc pmos_slvt l=40n 32 fins, mpx0 8, mpx1 16 fins: 1.25 uA a fin, so that the source stays
*     a source down to vdd - vctrl = 0.165 V (ss_hot, vctrl 0.50 V); "ss_hot pmos_slvt l=40n
*     id=1u vds=0.3325" gives vgs = 0.210 V. 16 fins or lvt left the replica unable to follow
*     vctrl above 0.45 V at ss_hot (docs/notes/cp-replica-headroom.md). At code 3 and ss_hot the
*     pmos side leaves saturation above 0.50 V (up falls 17 % below dn at 0.55 V): the loop's
*     range ends at 0.50 V.
*   mndn, mndnb nmos_slvt l=20n 8 fins, mpup, mpupb pmos_slvt l=20n 8 fins: the switches, at 5 uA
*     a fin (code 0) with the full gate swing; at the top of the range the nmos switch, and at
*     the bottom the pmos switch, acts as a cascode rather than dropping out. 8 nmos fins (4 in
*     the first cut): the same density as the pmos switches, which the replica copies at 1/4.
*   mnr 4 fins, mnrx0 1, mnrx1 2, mnrs 2 fins; mpr 8, mprx0 2, mprx1 4, mprs 2 fins: the replica
*     at 1/4 of the main branch at every code, same flavour, length and current density,
*     switches always on (gates at vdd and vss). Worst up/dn mismatch over vctrl 0.20 .. 0.50 V
*     (cp_mismatch_pct, _c1, _c2, _c3), codes 0 / 1 / 2 / 3: 0.249 / 0.282 / 0.321 / 0.365 % (tt,
*     each at 0.50 V), 0.899 / 0.714 / 0.770 / 0.711 % (ss_hot; 0.50, 0.50, 0.20, 0.20 V),
*     0.155 / 0.162 / 0.172 / 0.182 % (ff_cold, each at 0.20 V); with the 2-fin mirror load
*     below: 0.577 % (tt), 2.051 % (ss_hot, code 0 at 0.50 V), 0.171 % (ff_cold)
*     (docs/notes/cp-code-replica.md, cp-mismatch-ss-hot.md).
*   mna, mnb nmos_rvt l=40n 4 fins: rvt keeps the tail node low at the top of the range so that
*     pb can go low enough; in the sizing sweeps lvt and slvt pairs gave 7 % and 28 % up/dn
*     mismatch at ss_hot 0.55 V. mnt nmos_slvt l=40n 4 fins, gate ib (10 uA in saturation): the
*     rvt pair leaves it little drain voltage (ot), so the amplifier's current follows vctrl
*     (DC points of an own copy of the bench's DC deck, ss_hot, code 1: ot 1 / 36 / 143 mV and
*     0.19 / 4.5 / 10.1 uA at vctrl 0.20 / 0.35 / 0.50 V; the pb, oa and gain figures below too).
*     mpla, mplb pmos_lvt l=40n 3 fins: the mirror load's diode node oa must sit near the output
*     pb, whose level the pmos sources set (0.438 / 0.425 / 0.383 V at vctrl 0.20 / 0.35 / 0.50 V,
*     ss_hot, code 1), because the amplifier's systematic offset (rep - vctrl) is about
*     (pb - oa) over its gain (gm/(gds(mnb) + gds(mplb)): 31 at 0.35 V, 18 at 0.50 V), and each mV
*     of it at 0.50 V, where the pmos source is near the end of its headroom, puts up about 0.4 %
*     above dn. 2 fins (the earlier size, about 2.5 uA a fin at the top, near "ss_hot pmos_lvt
*     l=40n id=3u vds=0.3325": vgs 0.369 V) held oa at 0.314 V against pb 0.380 V at 0.50 V:
*     rep 4.4 mV above vctrl, mismatch 2.05 % (code 0) and 1.92 % (code 1) at ss_hot. 3 fins
*     (1.7 uA a fin) lift oa to 0.352 V there (rep 1.7 mV above vctrl), and the offset at 0.20 V
*     (rep below vctrl, where the starved amplifier's oa sits high) stays near -4 mV. In the
*     sizing sweeps (docs/notes/cp-mismatch-ss-hot.md) 4, 5, 6 fins gave 1.15, 1.44, 1.66 %
*     worst at ss_hot (the offset at 0.20 V grows), slvt 4 fins 2.8 %, and 48-fin pmos sources
*     (lower density, pb higher) 3.2 % with 2 fins.
*   ccomp 100 fF ({cscale}) on pb: the amplifier's dominant pole, and it holds pb against the
*     switching kicks through the sources' gate-drain capacitance.
*   Code pass gates mgn*, mgp*/mgq* (lvt l=20n 1 fin) and clamps mgz*, mgy* (rvt l=20n 1 fin):
*     they only move gate charge when the code changes; rvt clamps leak 0.01 to 0.02 nA a fin
*     ("tt nmos_rvt l=20n vgs=0.70 vds=0.70": Ioff 0.0103 nA) into ib and pb. Code inverters
*     mi0*, mi1* rvt 1 fin.
*   pon logic (mep/men inverter, NOR mop1/mop2/mon1/mon2, mpbp/mpbn inverter): rvt l=20n, 1 fin
*     (2 in the NOR's series pmos); it drives only the steering gates' pon/ponb inputs.
*   Steering gates (lvt l=20n): upbg = NAND(up, pon) with nmos 8 fins in series (mua3/mua4) and
*     pmos 2 fins, dnbg = NAND(dn, pon) nmos 4 / pmos 2, upg = NOR(upb, ponb) pmos 4 in series /
*     nmos 2, dng = NOR(dnb, ponb) pmos 4 in series / nmos 4 (mda3) and 2. The strengths set
*     when each output switch turns on and off against its gate's mid-supply crossing; they were
*     trimmed (in steps of one or two fins, with the pfd of this commit) so that the up and dn
*     charges of a zero-error pulse match: the net charge a cycle into the filter at code 1 is
*     -0.022 fC (tt), +0.012 (ss_hot), +0.035 (ff_cold), lock points of +0.31, -0.46 and -0.38
*     ps (benches/blocks.py pfd_q0_fc, pfd_lock_ps; -0.022, +0.014, +0.036 fC and +0.29, -0.54,
*     -0.39 ps with the 2-fin mirror load); the first cut's transmission gates gave +0.23 fC
*     (docs/notes/cp-zero-error-charge.md).
*   mht, mhd nmos_lvt l=40n 4 fins, mhs nmos_lvt l=20n 4 fins: the hold stack; it parks vctrl at
*     0.359 V (tt), 0.341 V (ss_hot), 0.379 V (ff_cold) and settles to 10 mV from 0.15 or
*     0.55 V on the 118 pF filter in 1.43, 2.52 and 0.80 us (cp_hold_settle_ns). Idle, it
*     leaks 0.4 nA (tt) and 4 nA (ss_hot) out of vctrl (a DC point of an own diagnostic).
* Every internal net carries {cwire}. Devices: 65.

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
mpla oa oa vdd vdd pmos_lvt l=40n nfin=3
mplb pb oa vdd vdd pmos_lvt l=40n nfin=3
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
mda1 da ponb vdd vdd pmos_lvt l=20n nfin=4
mda2 dng dnb da vdd pmos_lvt l=20n nfin=4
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

* cp: self-balanced current-steered charge pump: the pmos and nmos currents run in series
* through a joined node while idle, a balance amplifier sets the pmos sources' gate so that the
* idle current through that node is zero; a 2-bit current code, a 6-bit up/down balance trim,
* enable and hold.
*
* Topology:
*
*   vdd --mpsrc (+ trim segments mt0..mt5, all gate pb)-- pd --+-- mpup  (gate upbg) -- vctrl
*                                                             +-- mpupb (gate upg)  -- xj
*   vss --mnsb/mnsa (+ code segments mx0*, mx1*, gate ib)-- nd --+-- mndn  (gate dng)  -- vctrl
*                                                               +-- mndnb (gate dnbg) -- xj
*   xj: the joined node, cxj 4 pF to vss. Idle (up = dn = 0) the pmos current flows into xj
*   and the nmos current out of it: they run in series, so at DC the current into xj is zero
*   and Ip = In, at xj's own voltage.
*   balance amplifier (6 devices): pair mna (xj) / mnb (vctrl), tail mnta/mntb (a stack from
*   ib), pmos mirror load mpla/mplb; its output pb drives every pmos source, so that xj settles
*   at vctrl (plus the amplifier's offset): the pmos sources then give, at the output's own
*   voltage, the current that the nmos sources sink. Compensation rz + ccomp from pb to vdd
*   (a PI: the zero cancels the second integrator, xj on cxj).
*   The up/down balance thus rests on no matched pair of mirror devices: the sources' own
*   mismatch is taken out by the loop, and what is left is the amplifier's offset (xj - vctrl)
*   times the sources' output conductance, and the paths' differences (below).
*   ib -> diode stack mn0a/mn0b: the nmos sources mirror the bias current (9.7 uA at tt, 8.1 to
*   12.2 uA over the corners and crossings: circuits/bias.sp) at about 4 x
*   (code 0).
*   hold: mhta/mhtb (follower from vdd, gate hold) over the diode stack mhda/mhdb and the switch
*   mhs park vctrl at its preset level.
*
* Ports: vdd vss up upb dn dnb en hold ic0 ic1 bal0 bal1 bal2 bal3 bal4 bal5 ib vctrl
*   up = 1 (upb = 0) steers the pmos current into vctrl, dn = 1 (dnb = 0) steers the nmos
*   current out of vctrl; otherwise each current flows through xj. With both pulses on (the
*   zero-error part of a cycle) xj floats on cxj; during a one-sided part it loses or gains one
*   current (54 uA x 100 ps on 4 pF: 1.4 mV), which the loop restores over the next cycles.
*   ic1 ic0: the pump-current code. Each code bit adds a gate-switched segment to the nmos
*   sources (Icp = I0 x (16 + 4 ic0 + 8 ic1) / 16 = I0 x {1, 1.25, 1.5, 1.75}, I0 about 44 uA at
*   tt); off, a segment's gates sit at vss, on, they join ib through a pass gate. The pmos side
*   has no code segments: the balance loop raises its current to the nmos side's. The loop uses
*   code 1 (docs/loop_design.md).
*   bal5..bal0: the balance trim (bal5 the MSB), code 32 (bal5 = 1, the rest 0) the nominal
*   balance. Up/down = (code - 32) units, a unit 1 fin of the 231 pmos source fins at code 32
*   (0.43 % of the current a code below 32, up to 0.5 % above). Five add segments mt0..mt4
*   (1, 2, 4, 8, 16 fins): bal_k = 0 neutral (idle into xj, as the main source), bal_k = 1 add
*   (idle into vss, so that the balance loop does not see them: their current is added to up
*   alone). One subtract segment mt5 (32 fins): bal5 = 1 neutral (up into vctrl), bal5 = 0
*   subtract (up into vss while the loop still sees it idle: taken from up alone). So the trim
*   acts on the output current only, which the balance loop cannot undo. The logic does not
*   drive bal0..bal5 yet: the macro's benches hold them at 32 (circuits/rudi.sp).
*   en, hold: pon = en AND NOT hold. pon = 0 parks the four steering gates in the idle state:
*   both currents flow through xj from rail to rail, the bias, the sources and the balance
*   loop keep running, so the first pulse after en rises carries the settled charge
*   (benches/blocks.py cp_first_pulse_pct). hold = 1 also turns the hold stack on.
*
* Every gate is 20 nm (ASAP7 draws one gate length): where a longer device is wanted it is two
* l=20n devices of the same fins in series (characterise/tables section 5 compares them with
* l=40n). Figures below: benches/blocks.py and benches/mismatch.py (schematic) at tt, ss_hot and
* ff_cold unless said otherwise (docs/notes/cp-self-balanced.md).
* Sizes (device tables: characterise/tables/{tt,ss_hot,ff_cold}.md):
*   mn0a/mn0b nmos_slvt 2 x 175 fins (stack), mnsa/mnsb 2 x 640, mx0a/mx0b 2 x 160, mx1a/mx1b
*     2 x 320: the pump's current is the bias output times the mn0-to-source mirror, and the
*     loop cannot balance that ratio away (it sets the loop's gain): at about 0.06 uA a fin the
*     sources sit in weak inversion (gm/Id about 33, "tt nmos_slvt l=20n id=0.1u vds=0.35": 36),
*     so the mirror's sigma is gm/Id x 20 mV x sqrt(1/Fd + 1/Fs), with Fd, Fs the two stacks'
*     draws; the stacks (two draws each) and 175 fins give about 3 %. The stack keeps the
*     sources' output resistance of the l=40n devices before (section 5a: "tt nmos_slvt
*     l=40n/stack id=0.3u": gm/gds 115 / 108): Icp moves little with vctrl. 175 (not 160)
*     diode fins put code 1 at 54.8 uA at tt, the loop's 54 uA before.
*   mpsrc pmos_slvt l=20n 168 fins and the trim segments (63 fins): 231 fins at 0.24 uA a fin
*     (code 1): weak inversion ("tt pmos_slvt l=20n id=0.1u vds=0.35": vgs 0.120 V, 0.3u:
*     0.155 V), so pb sits near vdd - 0.15 V and the source keeps its headroom to vctrl 0.50 V
*     at every code (1.75 x at code 3 moves vgs by about 20 mV). A single l=20n device: its
*     output conductance (gm/gds 33) enters only through xj - vctrl.
*   mndn, mndnb nmos_slvt 8 fins, mpup, mpupb pmos_slvt 8 fins: the switches, at 5 uA a fin, as
*     before. The trim segments' switches 1 fin (mt0..mt4) and 2 (mt5): the same current a fin
*     or less.
*   Trim paths: an add segment's idle path is its switch, then a pass device to xj (pmos, gate
*     bal_k, as many fins as the segment) or an nmos to vss (gate bal_k); its up path carries a
*     dummy of the same pmos (gate vss) after its switch, and the subtract segment's idle path
*     one after its own, so that every segment sees the same drain drop in both states (without
*     the dummies the idle path's extra device moved the sources' drain and gave +1.4 % at
*     0.20 V, ff_cold). mi5p/mi5n make bal5b for the subtract segment's pass gates.
*   mna, mnb nmos_lvt l=20n 256 fins; mpla, mplb pmos_rvt l=20n 192 fins; tail 2 x 70 fins
*     (4 uA): the amplifier's offset is the balance error that remains (xj - vctrl, through the
*     sources' output conductance, about 1.1 %/V a side), so its pair and load are large:
*     20 mV / sqrt(256) = 1.25 mV a device. The load's density (5 nA a fin) and flavour (rvt,
*     about 0.12 V above slvt at the same current, "tt pmos_rvt l=20n id=0.1u": 0.242 V
*     against slvt's 0.120) put its diode node oa near pb, where the sources' density sets pb,
*     so the amplifier's systematic offset ((pb - oa) over its gain) stays near 2 mV at the
*     three corners; an lvt load of 192 fins at 1 uA a side was in its leakage at ss_hot and
*     gave xj 25 mV below vctrl and -2.8 % at 0.50 V. An lvt pair (not rvt) leaves the tail
*     room at vctrl 0.20 V.
*   rz 22 kohm, ccomp 300 fF (237 fF to vdd, 63 fF to vss), cxj 4 pF (2 pF to each rail): the
*     balance loop is pb's integrator (ccomp) and xj's (cxj); rz puts the zero below the
*     crossover (about gm(mna) rz gm(mpsrc) / cxj). Without rz (100 fF, 1 pF) the loop rang with
*     a 16 ns period and 5 fC a cycle into the filter at zero phase error. cxj sets how far a
*     one-sided pulse moves xj (1.4 mV for 100 ps at 54 uA), ccomp pb's slew at start-up
*     (4 uA / 300 fF) and with rz the zero. Each capacitor is split between the rails in the
*     ratio of its node's working level (pb near 0.79 vdd, xj near vdd / 2), so that the
*     supply's ramp starts both near their levels: with both to one rail pb started at vdd, xj
*     at vss, the loop settled only by the 5th reference cycle of the blocks bench's runs and the
*     first pulse after en (13 ns) missed the settled charge by -55 to +130 %; split, the
*     zero-error charge is settled by the 2nd cycle (own transients of the blocks deck, tt).
*   Code pass gates mgn*, clamps mgz*, code inverters mi0*, mi1*: as before (lvt / rvt 1 fin).
*   pon logic: as before. Steering gates (lvt): the pmos switches' gate nets upbg and upg now
*     carry the trim segments' switches too (15 fins against 8). Their inputs from the PFD keep
*     their sizes of before (upbg = NAND(up, pon): mua1 2, mua3 8; upg = NOR(upb, ponb): mub2 4,
*     mub3 2; dng, dnbg as before): with those inputs doubled (NAND nmos 16 + 16, NOR 8 / 8) the
*     PFD's heavier outputs moved early's threshold from -1.20 to -2.85 ps at ss_hot and to about
*     -1.8 ps at tt and ff_cold, where the blocks bench's early search then failed (its first
*     measured cycle read differently from the later ones); with the inputs as before the
*     search gives -0.784 / -0.372 ps at tt / ff_cold (own runs of the blocks bench's
*     early_search), today's -0.784 / -0.373. The zero-error charge is set with the devices on
*     the pon side, which load no PFD output: mua4 8 (up's turn-on), mda1 16 (dng's rise: dn's
*     turn-on) and mdb4 8 (dnbg's fall): +0.130, +0.080 and +0.055 fC a cycle at tt for
*     (mua4 16, mda1 4, mdb4 4), (8, 8, 4) and (8, 16, 8) in own transients of the blocks
*     deck (today -0.022 fC). mub3 stays 2 fins: at ff_cold the switches' gate current holds
*     upg some mV above vss (23 mV with 27 fins of switch gates on it, 9 mV with 8 fins), which
*     at vctrl 0.20 V moves the pmos switch's drop between idle and up (with 27 fins: +1.6 %
*     of current); with 15 fins the effect is about half of that (not yet measured alone).
*   mhta/mhtb, mhda/mhdb nmos_lvt 2 x 4 fins (stacks for the l=40n devices of before), mhs
*     nmos_lvt 4 fins: the hold stack.
* Figures (schematic; bench blocks at each corner on a commit since rewritten (510ff70, not in
* the history), whose cell differs from this one in the steering gates' sizes alone (NAND nmos
* 16 + 16 and pmos 4, NOR pmos 8 + 8 and nmos
* 8 and 4, mda1 4, mdb4 4): `signoff sim signoff/rudi.toml blocks --corner C`; tt / ss_hot /
* ff_cold):
*   up/down over vctrl 0.20..0.50 V, codes 0 / 1 / 2 / 3 (cp_mismatch_pct, _c1.._c3): 0.280 /
*     0.229 / 0.189 / 0.156 % (tt), 0.322 / 0.198 / 0.081 / 0.162 % (ss_hot), 0.438 / 0.368 /
*     0.313 / 0.268 % (ff_cold); code 1 at 0.35 V: 54.02 / 59.89 / 58.12 uA up.
*   over 8 per-fin mismatch seeds before any trim (bench mismatch's DC deck on that commit, the
*     loop's code): worst up/down 0.67 / 0.75 / 0.81 % at 0.375 V and 1.63 / 1.29 / 2.24 % over
*     0.20..0.50 V (commit bb7427e: 40.3 / 21.1 / 55.5 %).
*   the trim at code 1, 0.375 V (cp_trim_*): -14.96 / -14.98 / -14.97 % at code 0, +14.65 /
*     +14.71 / +14.66 % at code 63, 0.470 % a code on average, 0.29 to 0.32 % at 31 -> 32.
*   hold level 0.357 / 0.339 / 0.376 V (0.359 / 0.341 / 0.379 before), settling 1.78 / 3.02 /
*     1.03 us; pulse 40.7 / 54.4 / 32.0 ps, shortest 40.0 / 53.2 / 31.5 ps.
*   first pulse after en against the settled ones at +100 ps (cp_first_pulse_pct_p100): +2.3 /
*     -6.1 / +5.1 % (0.1 % before): the balance holds the mean current through xj at zero, so a
*     steady one-sided error of t_e a cycle settles the pmos current at In T / (T - t_e), 2.5 %
*     more for 100 ps at 4 ns; the first pulse comes before that (docs/notes/cp-self-balanced.md).
*     At zero phase error no such shift.
* Idle current: the nmos current (54 uA at code 1, tt) through both sources in series, the
* amplifier's 4 uA and mn0's 10 uA: about 68 uA from vdd (the design before: both currents into
* the rails and the replica and amplifier, about 135 uA).
* Every internal net carries {cwire} (xj its 4 pF). Devices: 94.

.subckt cp vdd vss up upb dn dnb en hold ic0 ic1 bal0 bal1 bal2 bal3 bal4 bal5 ib vctrl
* bias input diode (stack)
mn0a ib ib n0m vss nmos_slvt l=20n nfin=175
mn0b n0m ib vss vss nmos_slvt l=20n nfin=175
* nmos sources (stacks), code 0 and the two code segments
mnsa nd ib ns vss nmos_slvt l=20n nfin=640
mnsb ns ib vss vss nmos_slvt l=20n nfin=640
mi0p ic0b ic0 vdd vdd pmos_rvt l=20n nfin=1
mi0n ic0b ic0 vss vss nmos_rvt l=20n nfin=1
mi1p ic1b ic1 vdd vdd pmos_rvt l=20n nfin=1
mi1n ic1b ic1 vss vss nmos_rvt l=20n nfin=1
mx0a nd nbx0 nx0 vss nmos_slvt l=20n nfin=160
mx0b nx0 nbx0 vss vss nmos_slvt l=20n nfin=160
mx1a nd nbx1 nx1 vss nmos_slvt l=20n nfin=320
mx1b nx1 nbx1 vss vss nmos_slvt l=20n nfin=320
mgn0 ib ic0 nbx0 vss nmos_lvt l=20n nfin=1
mgz0 nbx0 ic0b vss vss nmos_rvt l=20n nfin=1
mgn1 ib ic1 nbx1 vss nmos_lvt l=20n nfin=1
mgz1 nbx1 ic1b vss vss nmos_rvt l=20n nfin=1
* nmos steering: dn -> vctrl, else -> the joined node xj
mndn vctrl dng nd vss nmos_slvt l=20n nfin=8
mndnb xj dnbg nd vss nmos_slvt l=20n nfin=8
* pmos main source and steering: up -> vctrl, else -> xj
mpsrc pd pb vdd vdd pmos_slvt l=20n nfin=168
mpup vctrl upbg pd vdd pmos_slvt l=20n nfin=8
mpupb xj upg pd vdd pmos_slvt l=20n nfin=8
* balance trim: add segments k = 0..4 (2^k units): bal_k = 0 neutral (idle -> xj), 1 add (idle -> vss)
mt0 t0 pb vdd vdd pmos_slvt l=20n nfin=1
mt0u u0 upbg t0 vdd pmos_slvt l=20n nfin=1
mt0d vctrl vss u0 vdd pmos_slvt l=20n nfin=1
mt0i i0 upg t0 vdd pmos_slvt l=20n nfin=1
mt0x xj bal0 i0 vdd pmos_slvt l=20n nfin=1
mt0v vss bal0 i0 vss nmos_lvt l=20n nfin=1
mt1 t1 pb vdd vdd pmos_slvt l=20n nfin=2
mt1u u1 upbg t1 vdd pmos_slvt l=20n nfin=1
mt1d vctrl vss u1 vdd pmos_slvt l=20n nfin=2
mt1i i1 upg t1 vdd pmos_slvt l=20n nfin=1
mt1x xj bal1 i1 vdd pmos_slvt l=20n nfin=2
mt1v vss bal1 i1 vss nmos_lvt l=20n nfin=1
mt2 t2 pb vdd vdd pmos_slvt l=20n nfin=4
mt2u u2 upbg t2 vdd pmos_slvt l=20n nfin=1
mt2d vctrl vss u2 vdd pmos_slvt l=20n nfin=4
mt2i i2 upg t2 vdd pmos_slvt l=20n nfin=1
mt2x xj bal2 i2 vdd pmos_slvt l=20n nfin=4
mt2v vss bal2 i2 vss nmos_lvt l=20n nfin=1
mt3 t3 pb vdd vdd pmos_slvt l=20n nfin=8
mt3u u3 upbg t3 vdd pmos_slvt l=20n nfin=1
mt3d vctrl vss u3 vdd pmos_slvt l=20n nfin=8
mt3i i3 upg t3 vdd pmos_slvt l=20n nfin=1
mt3x xj bal3 i3 vdd pmos_slvt l=20n nfin=8
mt3v vss bal3 i3 vss nmos_lvt l=20n nfin=1
mt4 t4 pb vdd vdd pmos_slvt l=20n nfin=16
mt4u u4 upbg t4 vdd pmos_slvt l=20n nfin=1
mt4d vctrl vss u4 vdd pmos_slvt l=20n nfin=16
mt4i i4 upg t4 vdd pmos_slvt l=20n nfin=1
mt4x xj bal4 i4 vdd pmos_slvt l=20n nfin=16
mt4v vss bal4 i4 vss nmos_lvt l=20n nfin=1
* subtract segment (32 units): bal5 = 1 neutral (up -> vctrl), 0 subtract (up -> vss)
mi5p bal5b bal5 vdd vdd pmos_rvt l=20n nfin=1
mi5n bal5b bal5 vss vss nmos_rvt l=20n nfin=1
mt5 t5 pb vdd vdd pmos_slvt l=20n nfin=32
mt5u o5 upbg t5 vdd pmos_slvt l=20n nfin=2
mt5o vctrl bal5b o5 vdd pmos_slvt l=20n nfin=32
mt5v vss bal5b o5 vss nmos_lvt l=20n nfin=2
mt5i i5 upg t5 vdd pmos_slvt l=20n nfin=2
mt5d xj vss i5 vdd pmos_slvt l=20n nfin=32
* balance amplifier: pair mna (xj) / mnb (vctrl), tail mnt, pmos mirror load; out pb
mna oa xj ot vss nmos_lvt l=20n nfin=256
mnb pb vctrl ot vss nmos_lvt l=20n nfin=256
mnta ot ib nt vss nmos_slvt l=20n nfin=70
mntb nt ib vss vss nmos_slvt l=20n nfin=70
mpla oa oa vdd vdd pmos_rvt l=20n nfin=192
mplb pb oa vdd vdd pmos_rvt l=20n nfin=192
rz pb pz {22k*rscale}
ccomp pz vdd {237f*cscale}
ccompn pz vss {63f*cscale}
cxj xj vss {2p*cscale}
cxjp xj vdd {2p*cscale}
* pon = en AND NOT hold
mep enb en vdd vdd pmos_rvt l=20n nfin=1
men enb en vss vss nmos_rvt l=20n nfin=1
mop1 ox enb vdd vdd pmos_rvt l=20n nfin=2
mop2 pon hold ox vdd pmos_rvt l=20n nfin=2
mon1 pon enb vss vss nmos_rvt l=20n nfin=1
mon2 pon hold vss vss nmos_rvt l=20n nfin=1
mpbp ponb pon vdd vdd pmos_rvt l=20n nfin=1
mpbn ponb pon vss vss nmos_rvt l=20n nfin=1
* steering gates
mua1 upbg up vdd vdd pmos_lvt l=20n nfin=2
mua2 upbg pon vdd vdd pmos_lvt l=20n nfin=4
mua3 upbg up ua vss nmos_lvt l=20n nfin=8
mua4 ua pon vss vss nmos_lvt l=20n nfin=8
mub1 ub ponb vdd vdd pmos_lvt l=20n nfin=8
mub2 upg upb ub vdd pmos_lvt l=20n nfin=4
mub3 upg upb vss vss nmos_lvt l=20n nfin=2
mub4 upg ponb vss vss nmos_lvt l=20n nfin=4
mda1 da ponb vdd vdd pmos_lvt l=20n nfin=16
mda2 dng dnb da vdd pmos_lvt l=20n nfin=4
mda3 dng dnb vss vss nmos_lvt l=20n nfin=4
mda4 dng ponb vss vss nmos_lvt l=20n nfin=2
mdb1 dnbg dn vdd vdd pmos_lvt l=20n nfin=2
mdb2 dnbg pon vdd vdd pmos_lvt l=20n nfin=2
mdb3 dnbg dn db vss nmos_lvt l=20n nfin=4
mdb4 db pon vss vss nmos_lvt l=20n nfin=8
* hold
mhta vdd hold ht vss nmos_lvt l=20n nfin=4
mhtb ht hold vctrl vss nmos_lvt l=20n nfin=4
mhda vctrl vctrl hd vss nmos_lvt l=20n nfin=4
mhdb hd vctrl hx vss nmos_lvt l=20n nfin=4
mhs hx hold vss vss nmos_lvt l=20n nfin=4
cbal5b bal5b vss {cwire}
cda da vss {cwire}
cdb db vss {cwire}
cdnbg dnbg vss {cwire}
cdng dng vss {cwire}
cenb enb vss {cwire}
chd hd vss {cwire}
cht ht vss {cwire}
chx hx vss {cwire}
ci0 i0 vss {cwire}
ci1 i1 vss {cwire}
ci2 i2 vss {cwire}
ci3 i3 vss {cwire}
ci4 i4 vss {cwire}
ci5 i5 vss {cwire}
cic0b ic0b vss {cwire}
cic1b ic1b vss {cwire}
cn0m n0m vss {cwire}
cnbx0 nbx0 vss {cwire}
cnbx1 nbx1 vss {cwire}
cnd nd vss {cwire}
cns ns vss {cwire}
cnt nt vss {cwire}
cnx0 nx0 vss {cwire}
cnx1 nx1 vss {cwire}
co5 o5 vss {cwire}
coa oa vss {cwire}
cot ot vss {cwire}
cox ox vss {cwire}
cpb pb vss {cwire}
cpd pd vss {cwire}
cpon pon vss {cwire}
cponb ponb vss {cwire}
ct0 t0 vss {cwire}
ct1 t1 vss {cwire}
ct2 t2 vss {cwire}
ct3 t3 vss {cwire}
ct4 t4 vss {cwire}
ct5 t5 vss {cwire}
cu0 u0 vss {cwire}
cu1 u1 vss {cwire}
cu2 u2 vss {cwire}
cu3 u3 vss {cwire}
cu4 u4 vss {cwire}
cua ua vss {cwire}
cub ub vss {cwire}
cupbg upbg vss {cwire}
cupg upg vss {cwire}
cpz pz vss {cwire}
.ends cp

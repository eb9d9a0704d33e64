* dtc: retiming flop and 8-bit constant-slope digital-to-time converter (55 devices).
*
* The technique is the constant-slope charging DTC of "A High-Linearity Digital-to-Time Converter
* Technique: Constant-Slope Charging" (Sections II and III): one current ramps one capacitor node,
* the code sets only the ramp's start voltage, so the inverter comparator always sees the same
* ramp shape and its own nonlinearity adds a fixed delay, not INL. Here the start voltage is set by
* charge sharing in a binary-weighted capacitor array (in place of the paper's current DAC and
* resistor): the array's bottom plates are set from the code during reset and all pulled to vss
* when the ramp starts, which steps the ramp node down by vdd*Cu*(number of code-0 units)/Ctot.
*
*            clk
*             |
*   div --> [TSPC flop] --qb--> [inv] --q--+            mrst (gate ob), mbx1/mbx2 (en, out)
*                          |                |              |
*                          +--rpk--pk--+  mseta(q)          |
*                                      +- msetb(pk) ------ sb --> [inv] --> s   (s = 1: ramp runs)
*
*   vdd --mpr(s)--+ t (ramp node, Ctot ~ 165 fF)     t --[inv]-- cmp --[nor(cmp,sb)]-- ob --[inv]-- out
*                 +-- cr (122 fF)
*                 +-- cb_k (2^k Cu) -- b_k     b_k: vdd in reset when c_k = 0 (from rail rp, mp0),
*                 |                            vss in reset when c_k = 1 (mbn_k), vss while the
*                mic (gate s: switch and        ramp runs (mbs_k)
*                 |   cascode)
*                 m -- mim (5 x 10 uA mirror) ; ib -- mid (diode)
*
* Sequence: div rises; the next clk rising edge makes qb fall and q rise; while pk (qb delayed by
* rpk/cpk) is still high, mseta/msetb pull sb low against the weak mrst: a one-shot, so a div held
* high for several clk periods starts one ramp only. sb low makes s high: mic conducts the mirror
* current out of t, mpr and the plate rail mp0 turn off, and every plate that was at vdd is pulled
* to vss (mbs_k), stepping t down by the code's share. t ramps down at I/Ctot; the comparator
* inverter trips, cmp rises, ob falls and `out` rises. ob low turns mrst on: sb returns high, s
* falls, the ramp resets (mpr pulls t to vdd, the plates take the code present now) and `out` stays
* high until the next ramp starts (ob = nor(cmp, sb)): the reset is held statically and `out` is
* low only from the ramp start to the trip.
*
* Delay of code k: t has to lose the charge Ctot*(vdd - Vtrip) - vdd*Cu*(255 - k) before it trips,
* so delay = offset + k*vdd*Cu/I: the step per code rests on Cu, vdd and I only, not on Ctot or on
* the nonlinear parasitic capacitance of t (the charge is counted, whatever the node's C(V)), so
* cwire and doubled wire loads move the offset, not the slope. Full scale = 255*vdd*Cu/I. Ctot is
* large to keep the code range of t small (vdd down to about vdd - 0.16 V), where the cascoded
* current stays constant (the constant-slope part of the ramp), and the trip point well below it.
*
* The code may change any time after `out` rises and before the next div edge: the plates follow
* c_k while mpr holds t at vdd, and the array is static while the ramp runs.
* en = 0 (integer mode, bypass): once the latch is set and `out` has fallen, mbx1/mbx2 reset the
* latch as soon as the one-shot ends, so `out` rises a fixed ~140 ps (tt) after the retiming edge
* without the comparator, whatever c is (the ramp starts and is reset before it trips).
*
* Ports: vdd vss div clk en c0..c7 (c0 the LSB) ib (10 uA sourced in by the bias cell) out.
*
* Sizes (device rows from characterise/tables/{tt,ss_hot,ff_cold}.md; delays from benches/dtc.py):
*   mf1..mf9  TSPC positive-edge flop (Yuan-Svensson, qb = not div). Stage 2 (mf5, mf6) 3 fins and
*             stage 3 (mf7..mf9) 1 fin: stage 2 must discharge fy before stage 3 pulls qb, or qb
*             glitches low on every clk edge with div low (2-fin stage 3 with 1-fin stage 2 gave
*             qb down to 0.14 V at tt, docs/notes/dtc-tspc-glitch.md; now it stays above 0.5 V).
*   mq1/mq2   3 fins: q drives the 4-fin mseta (tt inv_rvt nfin=4 load=1f: about 5 ps).
*   rpk/cpk   100 kOhm, 1 fF: pk follows qb with ~100 ps (spread 0.64..1.44 over corners), long
*             enough for the 4+4-fin stack to beat mrst (1 fin, l=40n: tt pmos_rvt l=40n 21 uA/fin)
*             and flip the latch, short against the 235 ps clk period at 4.25 GHz
*             (docs/notes/dtc-latch-set.md).
*   msp/msn   6/4 fins: s drives about 50 fins of gates (mic, mpr, mp0, mbs_k).
*   mid       diode, nmos_rvt l=40n 2 fins: 5 uA/fin, between the rows tt nmos_rvt l=40n id=3u
*             (gm/Id 15.8, gm/gds 56.7) and id=10u (gm/Id 7.9, gm/gds 21.9).
*   mim       10 fins, same rows: 5 x ib = 50 uA; l=40n for output resistance.
*   mic       nmos_lvt l=20n 10 fins (tt nmos_lvt l=20n id=3u: vgs 0.31 V): lvt keeps m at 0.36 V
*             (tt) so mim stays saturated, while t over the code range leaves mic 0.15 V or more.
*             DC sweep of mim+mic against v(t) with an ideal 10 uA into mid: the current moves by
*             0.18 % (tt), 0.31 % (ss_hot), 0.13 % (ff_cold) across the code range.
*   mpr       pmos_lvt 16 fins (tt pmos_lvt l=20n 38.9 uA/fin): resets ~165 fF to vdd well inside
*             the reset; with 8 rvt fins the previous code moved the delay by up to 2.1 ps at tt
*             (docs/notes/dtc-reset-settling.md), with 16 lvt fins by under 0.01 ps at tt and
*             0.25 ps at ss_hot. Its off current (ss_hot pmos_lvt l=20n 3.3 nA/fin, 53 nA) is
*             0.1 % of the ramp current.
*   mp0       8 fins: the plate rail, vdd in reset.
*   mbp_k, mbn_k, mbs_k: from 4 fins at bit 7 (18.8 fF) halving down to 1 fin, so the plates settle
*             with about the same time constant (about 50 ps for mbs_k at the ramp start).
*   Cu        0.147 fF (x cscale): full scale 255*vdd*Cu/I = 525 ps at tt with I = 50 uA.
*   cr        122 fF: with the array (37.5 fF) and parasitics Ctot ~ 165 fF, code range 0.16 V.
*   mcp/mcn   comparator, 1-fin inverter; mo1..mo4 nor2 (lvt pmos 4 fins; the falling ob on mo3
*             is the timed edge); mop/mon 3 fins drive the PFD input.
*   mbx1/mbx2 rvt 2 fins (rvt: off current into the floating-low sb during the ramp, ss_hot
*             pmos_rvt l=20n 0.53 nA/fin).
* Every internal net carries {cwire}.
* Figures of benches/dtc.py on this schematic (all 256 codes, bias cell feeding ib): tt (signoff sim):
* full scale 534.4 ps, INL 0.30 ps, DNL 0.12 LSB, code-0 delay 785 ps; ss_hot: 626.9 ps, 0.59 ps,
* 0.18 LSB, 899 ps; ff_cold: 403.1 ps, 0.17 ps, 0.10 LSB, 608 ps (ss_hot and ff_cold run with the
* same script outside signoff, with signoff's corner parameters). Doubled wire loads: not run yet.

.subckt dtc vdd vss div clk en c0 c1 c2 c3 c4 c5 c6 c7 ib out
* retiming flop (TSPC), qb = not(div) sampled on the rising edge of clk
mf1 fa div vdd vdd pmos_rvt l=20n nfin=1
mf2 fx clk fa vdd pmos_rvt l=20n nfin=1
mf3 fx div vss vss nmos_rvt l=20n nfin=1
mf4 fy clk vdd vdd pmos_rvt l=20n nfin=1
mf5 fy fx fb vss nmos_rvt l=20n nfin=3
mf6 fb clk vss vss nmos_rvt l=20n nfin=3
mf7 qb fy vdd vdd pmos_rvt l=20n nfin=1
mf8 qb fy fc vss nmos_rvt l=20n nfin=1
mf9 fc clk vss vss nmos_rvt l=20n nfin=1
mq1 q qb vdd vdd pmos_rvt l=20n nfin=3
mq2 q qb vss vss nmos_rvt l=20n nfin=3
* one-shot set of the ramp latch: q high while pk (qb delayed by rpk/cpk) is still high
rpk qb pk {100k*rscale}
cpk pk vss {1f*cscale}
mseta sb q sn vss nmos_rvt l=20n nfin=4
msetb sn pk vss vss nmos_rvt l=20n nfin=4
* latch reset while out is high (ob low); s = not sb drives the ramp
mrst sb ob vdd vdd pmos_rvt l=40n nfin=1
msp s sb vdd vdd pmos_rvt l=20n nfin=6
msn s sb vss vss nmos_rvt l=20n nfin=4
* ramp current: 5 x ib, switched and cascoded by mic
mid ib ib vss vss nmos_rvt l=40n nfin=2
mim m ib vss vss nmos_rvt l=40n nfin=10
mic t s m vss nmos_lvt l=20n nfin=10
* ramp node: reset switch and fixed capacitor
mpr t s vdd vdd pmos_lvt l=20n nfin=16
cr t vss {122f*cscale}
* bottom-plate rail: vdd in reset (s = 0), off while the ramp runs
mp0 rp s vdd vdd pmos_rvt l=20n nfin=8
* binary-weighted array: plate k at vdd in reset when c_k = 0, at vss when c_k = 1 and in the ramp
cb0 t b0 {0.147f*cscale}
mbp0 b0 c0 rp vdd pmos_rvt l=20n nfin=1
mbn0 b0 c0 vss vss nmos_rvt l=20n nfin=1
mbs0 b0 s vss vss nmos_rvt l=20n nfin=1
cb1 t b1 {0.294f*cscale}
mbp1 b1 c1 rp vdd pmos_rvt l=20n nfin=1
mbn1 b1 c1 vss vss nmos_rvt l=20n nfin=1
mbs1 b1 s vss vss nmos_rvt l=20n nfin=1
cb2 t b2 {0.588f*cscale}
mbp2 b2 c2 rp vdd pmos_rvt l=20n nfin=1
mbn2 b2 c2 vss vss nmos_rvt l=20n nfin=1
mbs2 b2 s vss vss nmos_rvt l=20n nfin=1
cb3 t b3 {1.176f*cscale}
mbp3 b3 c3 rp vdd pmos_rvt l=20n nfin=1
mbn3 b3 c3 vss vss nmos_rvt l=20n nfin=1
mbs3 b3 s vss vss nmos_rvt l=20n nfin=1
cb4 t b4 {2.352f*cscale}
mbp4 b4 c4 rp vdd pmos_rvt l=20n nfin=1
mbn4 b4 c4 vss vss nmos_rvt l=20n nfin=1
mbs4 b4 s vss vss nmos_rvt l=20n nfin=1
cb5 t b5 {4.704f*cscale}
mbp5 b5 c5 rp vdd pmos_rvt l=20n nfin=1
mbn5 b5 c5 vss vss nmos_rvt l=20n nfin=1
mbs5 b5 s vss vss nmos_rvt l=20n nfin=1
cb6 t b6 {9.408f*cscale}
mbp6 b6 c6 rp vdd pmos_rvt l=20n nfin=2
mbn6 b6 c6 vss vss nmos_rvt l=20n nfin=2
mbs6 b6 s vss vss nmos_rvt l=20n nfin=2
cb7 t b7 {18.816f*cscale}
mbp7 b7 c7 rp vdd pmos_rvt l=20n nfin=4
mbn7 b7 c7 vss vss nmos_rvt l=20n nfin=4
mbs7 b7 s vss vss nmos_rvt l=20n nfin=4
* comparator, latch-aware nor and output buffer
mcp cmp t vdd vdd pmos_rvt l=20n nfin=1
mcn cmp t vss vss nmos_rvt l=20n nfin=1
* integer mode (en = 0): as soon as out has fallen (the ramp latch was set), mbx1/mbx2 reset the
* latch again, once the one-shot has ended; out rises without the comparator (bypass), whatever c is
mbx1 nx en vdd vdd pmos_rvt l=20n nfin=2
mbx2 sb out nx vdd pmos_rvt l=20n nfin=2
* ob = nor(cmp, sb): out rises at the comparator's trip and stays high through the reset
mo1 no sb vdd vdd pmos_lvt l=20n nfin=4
mo2 ob cmp no vdd pmos_lvt l=20n nfin=4
mo3 ob cmp vss vss nmos_rvt l=20n nfin=2
mo4 ob sb vss vss nmos_rvt l=20n nfin=1
mop out ob vdd vdd pmos_rvt l=20n nfin=3
mon out ob vss vss nmos_rvt l=20n nfin=3
* wire load on every internal net
cw_fa fa vss {cwire}
cw_fx fx vss {cwire}
cw_fy fy vss {cwire}
cw_fb fb vss {cwire}
cw_fc fc vss {cwire}
cw_qb qb vss {cwire}
cw_q q vss {cwire}
cw_pk pk vss {cwire}
cw_sn sn vss {cwire}
cw_sb sb vss {cwire}
cw_s s vss {cwire}
cw_m m vss {cwire}
cw_t t vss {cwire}
cw_rp rp vss {cwire}
cw_b0 b0 vss {cwire}
cw_b1 b1 vss {cwire}
cw_b2 b2 vss {cwire}
cw_b3 b3 vss {cwire}
cw_b4 b4 vss {cwire}
cw_b5 b5 vss {cwire}
cw_b6 b6 vss {cwire}
cw_b7 b7 vss {cwire}
cw_cmp cmp vss {cwire}
cw_no no vss {cwire}
cw_nx nx vss {cwire}
cw_ob ob vss {cwire}
.ends dtc

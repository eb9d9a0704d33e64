* dtc: retiming flop and 8-bit constant-slope digital-to-time converter (66 devices).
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
*   div --> [TSPC flop] --qb--> [inv] --q--+            mrst (gate ob)
*                          |                |              |
*                          +--rpk--pk--+  mseta(q)          |
*                                      +- msetb(pk) ------ sb --> [inv] --> s   (s = 1: ramp runs)
*
*   vdd --mpr(s)--+ t (ramp node, Ctot ~ 105 fF)     t --[inv]-- cmp --[nor(cmp,sb)]-- ob --[inv]-- out
*                 +-- cr (66 fF)
*                 +-- cb_k (2^k Cu) -- b_k     b_k: vdd in reset when c_k = 0 or en = 0 (from rail
*                 |                            rp: mp0, mbp_k, mbe_k), vss in reset when c_k = 1 and
*                mic (gate s: switch and        en = 1 (mbn_k, mbg), vss while the ramp runs (mbs_k;
*                 |   cascode)                  mpn takes the rail rp to vss)
*                 m -- mim (5 x 10 uA mirror, gate ibf) ; ib -- mid (diode) -- rf -- ibf -- cf
*
* Sequence: div rises; the next clk rising edge makes qb fall and q rise; while pk (qb delayed by
* rpk/cpk) is still high, mseta/msetb pull sb low against the weak mrst: a one-shot, so a div held
* high for several clk periods starts one ramp only. sb low makes s high: mic conducts the mirror
* current out of t, mpr and the plate rail mp0 turn off, mpn pulls the rail to vss, and every plate
* that was at vdd is pulled to vss (mbs_k), stepping t down by the code's share. t ramps down at
* I/Ctot; the comparator inverter trips, cmp rises, ob falls and `out` rises. ob low turns mrst on:
* sb returns high, s falls, the ramp resets (mpr pulls t to vdd, the plates take the code present
* now) and `out` stays high until the next ramp starts (ob = nor(cmp, sb)): the reset is held
* statically and `out` is low only from the ramp start to the trip.
*
* Delay of code k: t has to lose the charge Ctot*(vdd - Vtrip) - vdd*Cu*(255 - k) before it trips,
* so delay = offset + k*vdd*Cu/I: the step per code rests on Cu, vdd and I only, not on Ctot or on
* the nonlinear parasitic capacitance of t (the charge is counted, whatever the node's C(V)), so
* cwire and doubled wire loads move the offset, not the slope. Full scale = 255*vdd*Cu/I. The code
* range of t runs from vdd (code 255) down to about 0.64*vdd (code 0), where the cascoded current
* is still constant (the constant-slope part of the ramp); below it only the comparator's window
* remains (trip near 0.32 V at tt), so the ramp before the code range is as short as the
* comparator allows: it is all noise and no delay range (the "dead ramp").
* Delay noise of one edge (benches/noise_dtc.py, an estimate from simulated sensitivities and device
* noise): the ramp current's noise integrated over the ramp time, over the ramp current, plus the
* comparator's input noise over the ramp's slope.
*
* The code may change any time after `out` rises and before the next div edge: the plates follow
* c_k while mpr holds t at vdd, and the array is static while the ramp runs.
* en = 0 (integer mode): mbe_k hold every plate at vdd in reset and mbg cuts the pull-downs, so the
* DTC runs its code-0 ramp whatever c is: the feedback edge comes at the code-0 delay, and switching
* modes at code 0 moves it by under 0.03 ps (int_mode_step_ps of benches/dtc.py). The c_k = 1
* plates' pull-downs leave nv floating in this mode, which moves the delay by up to 0.15 ps with c
* (int_mode_spread_ps): a fixed offset while the code is held.
*
* Ports: vdd vss div clk en c0..c7 (c0 the LSB) ib (10 uA sourced in by the bias cell) out.
* The mirror's gate filter (rf, cf) has a 0.5 us time constant: a deck that powers up from zero must
* start it at its dc level (the dc operating point, or .ic on xdtc.ibf at v(ib)); benches/dtc.py
* starts from the dc operating point.
*
* Sizes (device rows from characterise/tables/{tt,ss_hot,ff_cold}.md; delays from benches/dtc.py,
* noise from benches/noise_dtc.py, both on this schematic):
*   mf1..mf9  TSPC positive-edge flop (Yuan-Svensson, qb = not div). Stage 2 (mf5, mf6) 3 fins and
*             stage 3 (mf7..mf9) 1 fin: stage 2 must discharge fy before stage 3 pulls qb, or qb
*             glitches low on every clk edge with div low (2-fin stage 3 with 1-fin stage 2 gave
*             qb down to 0.14 V at tt, docs/notes/dtc-tspc-glitch.md; now it stays above 0.5 V).
*   mq1/mq2   3 fins: q drives the 4-fin mseta (tt inv_rvt nfin=4 load=1f: about 5 ps).
*   rpk/cpk   100 kOhm, 1 fF: pk follows qb with ~100 ps (spread 0.64..1.44 over corners), long
*             enough for the 4+4-fin stack to beat mrst (1 fin a gate, two gates in series:
*             tables section 5c "tt pmos_rvt l=40n/stack" Ion 15.5 uA/fin) and flip the latch, short against the 250 ps clk period at 4.0 GHz, where the dtc
*             bench runs at every corner (docs/notes/dtc-latch-set.md).
*   msp/msn   12/8 fins: s drives about 80 fins of gates (mic, mpr, mp0, mpn, mbs_k).
*   mid       diode, nmos_rvt 2 fins, two l=20n gates in series (mid1 over mid2): 5 uA/fin, tables
*             section 5a "tt nmos_rvt l=40n/stack id=5u vds=0.35": vgs 0.468 V, gm/Id 9.7, gm/gds
*             46.7 (the single l=40n device of the first cut: 0.441 V, 12.3, 41.7).
*   rf, cf    250 kOhm ({rscale}), 2 pF ({cscale}): a 0.32 MHz low-pass on the mirror's gate, as the
*             VCO filters its own mirror. Unfiltered, the mirror copied the bias cell's white noise
*             five times into the ramp (2.1e-11 A/rtHz at tt, 9.6 ps rms an edge over the old
*             0.7..1.2 ns ramp); filtered, the ramp's white floor is the mirror's own, 2.6e-12 A/rtHz.
*             Below the corner the resistor's noise reaches the ramp (kT/C on cf: 45 uV rms); with
*             500 kOhm and 1 pF the ramp's 10 kHz..100 MHz low-frequency term was 1.4 times larger.
*   mim       10 fins, two l=20n gates in series (mim1 over mim2) like mid, same rows: 5 x ib =
*             50 uA; the longer gate for output resistance. 20 fins (with a 4-fin mid) raised the ramp's low-frequency noise 1.8 times (noise bench, tt, development
*             run: more gm on the same filter noise).
*   mic       nmos_rvt l=20n 10 fins (tt nmos_rvt l=20n id=3u: vgs 0.375 V, id=10u: 0.469 V): rvt,
*             not lvt, puts m lower (about 0.29 V at tt), so the cascode holds the current down to
*             0.64*vdd: DC sweep of mim+mic against v(t), fed by the bias cell: the current moves by
*             0.36 % (tt), 0.70 % (ss_hot), 0.25 % (ff_cold) over the code range (lvt: 0.51 % at tt).
*   mpr       pmos_lvt 16 fins (tt pmos_lvt l=20n 38.9 uA/fin): resets ~105 fF to vdd well inside
*             the reset (docs/notes/dtc-reset-settling.md). Its off current (ss_hot pmos_lvt l=20n
*             3.3 nA/fin, 53 nA) is 0.1 % of the ramp current.
*   mp0, mpn  8 fins each: the plate rail, vdd in reset; mpn takes it to vss at the ramp start, so
*             that its charge does not pass through the small plates' switches
*             (docs/notes/dtc-plate-settling.md).
*   mbp_k, mbn_k, mbe_k: from 4 fins at bit 7 halving down to 1 fin (the reset has nanoseconds).
*   mbs_k     1, 1, 1, 1, 2, 4, 8, 16 fins for bits 0..7: about 1.2 fF of plate a fin, so every plate
*             settles within ~15 ps of the ramp start, long before the trip; 4.7 fF a fin on bits
*             5..7 gave DNL steps of 0.35 to 0.70 ps at the bit-6 and bit-7 transitions (tt, ss_hot),
*             once the ramp before the code range was short (docs/notes/dtc-plate-settling.md).
*   mbg       12 fins, the sum of the mbn_k.
*   Cu        0.147 fF (x cscale): full scale 255*vdd*Cu/I = 525 ps at tt with I = 50 uA.
*   cr        66 fF: with the array (37.5 fF) and parasitics Ctot ~ 105 fF, code range 0.36*vdd.
*   mcp/mcn   comparator, 2-fin inverter. Its input-referred noise is set by its output node, not
*             by its size (noise bench, tt, development runs: 0.32, 0.32, 0.30 mV rms for 1, 2 and
*             4 fins), so its timing noise falls with the ramp's slope (0.45 mV/ps here at tt,
*             0.30 mV/ps before): 0.7 ps an edge against 1.1 ps; 2 fins keep its kick on t small.
*             mo1..mo4 nor2 (lvt pmos 4 fins; the falling ob on mo3 is the timed edge); mop/mon
*             3 fins drive the PFD input.
*   Stacks: ASAP7 draws one gate length (20 nm), so a longer gate is gates in series, and its model
*             card is fitted near 21 nm: a single l=40n device is an extrapolation. mrst, mid and
*             mim were l=40n devices; each is now two l=20n devices of the same fins in series
*             (inner nodes xrst, xmid, xmim), as the stack differs from the single device by more
*             than 10 % in what each rests on: mrst's drive (Ion 0.68 to 0.77 times), mid's and
*             mim's gm/Id (0.78 to 0.81 times at 5 uA/fin) and mim's output resistance (gm/gds
*             1.06 to 1.12 times) (tables section 5, docs/notes/l40-stack.md).
* Every internal net carries {cwire}, the stacks' inner nodes too.
*
* Figures (schematic, this circuit; `signoff sim signoff/rudi.toml dtc --corner C`, 256 codes at
* 4.0 GHz and 19 at 3.0 GHz, bias cell feeding ib; the rows are the worse of the two frequencies):
*   corner    full scale   INL (end-point)   DNL (4 GHz)   code-0 delay   integer mode   edge noise
*   tt        547.3 ps     0.21 ps           0.08 LSB      346.4 ps       346.4 ps       1.14 ps rms
*   ss_hot    662.0 ps     0.64 ps           0.04 LSB      402.8 ps       402.8 ps       1.50 ps rms
*   ff_cold   411.2 ps     0.24 ps           0.16 LSB      272.6 ps       272.6 ps       0.87 ps rms
* With mrst, mid and mim as stacks; the edge noise is of the circuit with single l=40n devices
* there (543.5 / 644.3 / 408.7 ps full scale, INL 0.34 / 0.68 / 0.30 ps, code-0 delay 345.7 /
* 395.9 / 272.4 ps), not rerun since. (The circuit before that: 534.4 / 626.9 / 403.1 ps, INL 0.30 /
* 0.59 / 0.17 ps, code-0 delay 785 ps at tt and an integer-mode bypass at 136 ps; 9.6 ps rms an
* edge at tt). Edge noise: the white
* delay noise of one edge from benches/noise_dtc.py, an estimate from simulated sensitivities and
* device noise; its flicker term is 0.020 / 0.016 / 0.016 ps^2 (S_t(f) = value / f).
* Doubled wire loads: not run yet.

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
mrst1 sb ob xrst vdd pmos_rvt l=20n nfin=1
mrst2 xrst ob vdd vdd pmos_rvt l=20n nfin=1
msp s sb vdd vdd pmos_rvt l=20n nfin=12
msn s sb vss vss nmos_rvt l=20n nfin=8
* ramp current: 5 x ib through the filtered mirror, switched and cascoded by mic
mid1 ib ib xmid vss nmos_rvt l=20n nfin=2
mid2 xmid ib vss vss nmos_rvt l=20n nfin=2
rf ib ibf {250k*rscale}
cf ibf vss {2p*cscale}
mim1 m ibf xmim vss nmos_rvt l=20n nfin=10
mim2 xmim ibf vss vss nmos_rvt l=20n nfin=10
mic t s m vss nmos_rvt l=20n nfin=10
* ramp node: reset switch and fixed capacitor
mpr t s vdd vdd pmos_lvt l=20n nfin=16
cr t vss {66f*cscale}
* bottom-plate rail: vdd in reset (s = 0), pulled to vss by mpn when the ramp starts
mp0 rp s vdd vdd pmos_rvt l=20n nfin=8
mpn rp s vss vss nmos_rvt l=20n nfin=8
* the plates' reset pull-downs share nv, cut by mbg in integer mode (en = 0)
mbg nv en vss vss nmos_rvt l=20n nfin=12
* binary-weighted array: plate k at vdd in reset when c_k = 0 or en = 0, at vss when c_k = 1
* (en = 1); every plate at vss while the ramp runs (mbs_k)
cb0 t b0 {0.147f*cscale}
mbp0 b0 c0 rp vdd pmos_rvt l=20n nfin=1
mbn0 b0 c0 nv vss nmos_rvt l=20n nfin=1
mbe0 b0 en rp vdd pmos_rvt l=20n nfin=1
mbs0 b0 s vss vss nmos_rvt l=20n nfin=1
cb1 t b1 {0.294f*cscale}
mbp1 b1 c1 rp vdd pmos_rvt l=20n nfin=1
mbn1 b1 c1 nv vss nmos_rvt l=20n nfin=1
mbe1 b1 en rp vdd pmos_rvt l=20n nfin=1
mbs1 b1 s vss vss nmos_rvt l=20n nfin=1
cb2 t b2 {0.588f*cscale}
mbp2 b2 c2 rp vdd pmos_rvt l=20n nfin=1
mbn2 b2 c2 nv vss nmos_rvt l=20n nfin=1
mbe2 b2 en rp vdd pmos_rvt l=20n nfin=1
mbs2 b2 s vss vss nmos_rvt l=20n nfin=1
cb3 t b3 {1.176f*cscale}
mbp3 b3 c3 rp vdd pmos_rvt l=20n nfin=1
mbn3 b3 c3 nv vss nmos_rvt l=20n nfin=1
mbe3 b3 en rp vdd pmos_rvt l=20n nfin=1
mbs3 b3 s vss vss nmos_rvt l=20n nfin=1
cb4 t b4 {2.352f*cscale}
mbp4 b4 c4 rp vdd pmos_rvt l=20n nfin=1
mbn4 b4 c4 nv vss nmos_rvt l=20n nfin=1
mbe4 b4 en rp vdd pmos_rvt l=20n nfin=1
mbs4 b4 s vss vss nmos_rvt l=20n nfin=2
cb5 t b5 {4.704f*cscale}
mbp5 b5 c5 rp vdd pmos_rvt l=20n nfin=1
mbn5 b5 c5 nv vss nmos_rvt l=20n nfin=1
mbe5 b5 en rp vdd pmos_rvt l=20n nfin=1
mbs5 b5 s vss vss nmos_rvt l=20n nfin=4
cb6 t b6 {9.408f*cscale}
mbp6 b6 c6 rp vdd pmos_rvt l=20n nfin=2
mbn6 b6 c6 nv vss nmos_rvt l=20n nfin=2
mbe6 b6 en rp vdd pmos_rvt l=20n nfin=2
mbs6 b6 s vss vss nmos_rvt l=20n nfin=8
cb7 t b7 {18.816f*cscale}
mbp7 b7 c7 rp vdd pmos_rvt l=20n nfin=4
mbn7 b7 c7 nv vss nmos_rvt l=20n nfin=4
mbe7 b7 en rp vdd pmos_rvt l=20n nfin=4
mbs7 b7 s vss vss nmos_rvt l=20n nfin=16
* comparator, latch-aware nor and output buffer
mcp cmp t vdd vdd pmos_rvt l=20n nfin=2
mcn cmp t vss vss nmos_rvt l=20n nfin=2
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
cw_nv nv vss {cwire}
cw_ibf ibf vss {cwire}
cw_ob ob vss {cwire}
cw_xrst xrst vss {cwire}
cw_xmid xmid vss {cwire}
cw_xmim xmim vss {cwire}
.ends dtc

* dtc: retiming flop and 8-bit constant-slope digital-to-time converter (89 devices).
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
*                 +-- cr (63.45 fF)
*                 +-- cb_k (2^k Cu) -- b_k     b_k: vdd in reset when c_k = 0 or en = 0 (from rail
*                 |                            rp: mp0, mbp_k, mbe_k), vss in reset when c_k = 1 and
*                mic (gate s: switch and        en = 1 (mbn_k, mbg), vss while the ramp runs (mbs_k;
*                 |   cascode)     vdd          mpn takes the rail rp to vss)
*                 |                 |
*                 +------ m ------ mdm (gate sd = not s: the mirror's current in reset)
*                         |
*                        mim (4.58 x ib mirror, gate ibf) ; ib -- mid (diode) -- rf -- ibf -- cf
*                        (mid and mim: stacks of twelve l=20n gates, 12 and 55 fins)
*
* Sequence: div rises; the next clk rising edge makes qb fall and q rise; while pk (qb delayed by
* rpk/cpk) is still high, mseta/msetb pull sb low against the weak mrst: a one-shot, so a div held
* high for several clk periods starts one ramp only. sb low makes s high: mic conducts the mirror
* current out of t (and sd low turns mdm off: the current steers from vdd to t), mpr and the
* plate rail mp0 turn off, mpn pulls the rail to vss, and every plate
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
* range of t runs from vdd (code 255) down to about 0.62*vdd (code 0), where the cascoded current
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
* Ports: vdd vss div clk en c0..c7 (c0 the LSB) ib (the bias cell's output, 8.1 to 12.3 uA over the
* corners and crossings, sourced in) out.
* The mirror's gate filter (rf, cf) has a 0.5 us time constant: a deck that powers up from zero must
* start it at its dc level (the dc operating point, or .ic on xdtc.ibf at v(ib)); benches/dtc.py
* starts from the dc operating point. A deck that starts from its dc operating point must find the
* latch in reset: with sb floating (ob high) the loop sb, s, t, cmp, ob has a balance point (s near
* 0.43 V, t at the comparator's trip, m near vss, at every corner), which gmin stepping finds when
* Newton from the nodesets does not converge (the dtc bench's deck, with this cell or the one
* before); benches/dtc.py holds sb at vdd by .ic for the operating point.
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
*   msp/msn   12/8 fins: s drives about 86 fins of gates (mic, mpr, mp0, mpn, mbs_k, msdp/msdn).
*   The input mirror (mid, mim) is sized for mismatch (docs/notes/dtc-input-mirror.md). Under the
*             project's per-fin reading (delvtrand sigma vt_sigma / sqrt(fins) an instance) the
*             mirror of 2 and 10 fins in two-gate stacks moved the ramp current with a linearised
*             sigma of 11.1 / 8.4 / 12.8 % (tt / ss_hot / ff_cold; characterise/dtc_mirror.py),
*             and with the bias cell's own 2.7 / 2.1 / 3.1 % the 8 seeds of bench mismatch would
*             take ff_cold's full scale 10.6 % under its nominal (seed 6; a linear estimate from
*             the same script's sensitivities and the bench's draws, characterise/
*             dtc_mirror_seeds.py), near 367 ps. At one W/L,
*             more fins and more gates in series keep the inversion level, and so gm/Id, while the
*             independent offsets average (in a stack the drain-side device weighs most: mid1 0.22
*             %/mV against mid12 0.05 %/mV at ff_cold, so twelve gates average like about eight):
*             at W/L = 1 (fins = gates) eight gates gave 3.0 / 3.5 % (tt / ff_cold), twelve 2.1 /
*             1.6 / 2.4 % (tt / ss_hot / ff_cold); 8, 12 and 16 fins a gate at eight gates all
*             gave 2.9 to 3.0 % at tt (more fins a gate only lower the inversion level: gm/Id
*             10.1, 12.4, 14.2). Fewer fins a gate (8 fins, 12 gates) matched as well but raised the
*             diode's vgs to 0.49 V at ff_cold (0.46 at W/L = 1), less headroom for the bias cell's
*             output stack.
*   mid       diode, nmos_rvt 12 fins, twelve l=20n gates in series (mid1 on the drain side over
*             mid12; inner nodes xmid1..xmid11): 10 uA, the W/L of the two-gate 2-fin diode before,
*             so the same vgs: 0.468 / 0.489 / 0.456 V at tt / ss_hot / ff_cold (0.465 / 0.487 /
*             0.452 before), gm/Id 10.0 / 7.7 / 11.5 (characterise/dtc_mirror.py).
*   rf, cf    250 kOhm ({rscale}), 2 pF ({cscale}): a 0.32 MHz low-pass on the mirror's gate, as the
*             VCO filters its own mirror. Unfiltered, the mirror copied the bias cell's white noise
*             five times into the ramp (2.1e-11 A/rtHz at tt, 9.6 ps rms an edge over the old
*             0.7..1.2 ns ramp); filtered, the ramp's white floor is the mirror's own, 2.6e-12 A/rtHz.
*             Below the corner the resistor's noise reaches the ramp (kT/C on cf: 45 uV rms); with
*             500 kOhm and 1 pF the ramp's 10 kHz..100 MHz low-frequency term was 1.4 times larger.
*   mim       55 fins, twelve l=20n gates in series (mim1 at m over mim12; inner nodes xmim1..
*             xmim11) like mid: 55 / 12 = 4.58 x ib. It was 60 fins (5 x ib) with the bias cell
*             before, whose current rose with temperature; the cell of today holds its current over
*             temperature and supply and follows 1 / R alone, so its fast process gives 11.7 to
*             12.2 uA at every crossing, where the cell before gave 10.9 uA at ff_cold and 14.8 to
*             17.1 uA at 105 C. The full scale goes as cscale vdd / (ratio x ib), R C as the cell
*             follows 1 / R: 55 fins is the largest ramp current that keeps it 10 % over the
*             specification's 360 ps at the fast process's 0.665 V crossings (the least of every
*             crossing: 408 ps with 54 fins in bench dtc, so some 400 ps with 55), where 60 would
*             give some 367 ps. The largest current because the slow process has the smallest:
*             there the LSB is largest (3.5 ps at ss_hot with 54 fins), and at the fractions that
*             use two codes the sign-LMS holds the gain word only to about a code of r G
*             (signoff/pending lms_two_code_fractions), so the trimmed gain error grows with the
*             LSB: with 54 fins it was 0.712 % at ss_hot (14 + 128/256, the model's row
*             dtc_gain_error, limit 0.5 %; docs/notes/bias-crossings.md). With 60 fins the ramp current was 48.8 / 46.9 / 54.1
*             uA at tt / ss_hot / ff_cold (ratio 4.96 / 4.88 / 4.97 to the bias cell's output; the
*             two-gate mirror 4.84 / 4.72 / 4.89), gm/Id 10.1 / 7.8 / 11.5, the two-gate mirror's 9.7 / 7.3 / 11.3,
*             so the same gm on the filter's noise (a 20-fin two-gate mim with a 4-fin mid raised
*             the ramp's low-frequency noise 1.8 times: noise bench, tt, development run, more gm
*             on the same filter noise). Op Cgg of the stack 35 fF at tt, against cf's 2 pF.
*   mdm       nmos_rvt 10 fins (as mic), vdd to m, gate sd: in reset the mirror's current flows
*             through it, so the mirror never leaves saturation and m stays near its ramp level.
*             Without it m fell to vss in every reset and the stack's gate charge moved with the
*             share of time the ramp ran: the filter node, which only rf resets (0.5 us), then
*             drifted over a run from the dc operating point. Mirror, rf and cf fed by the bias
*             cell, mic's gate pulsed 1 ns every 2.75 ns (ff_cold,
*             characterise/dtc_mirror_drift.py): the ramp current over 128 ramps moved by -0.44 %
*             without mdm, +0.014 % with it (the two-gate 2/10 mirror -0.015 %; the weak-inversion
*             256/1088 mirror of docs/notes/bias-mismatch.md -2.9 %, whose dtc_inl at ff_cold
*             followed the codes' place in each run). The same holds for the state a run starts in:
*             from the latch's balance point (above, after Ports) m sits near vss, the stack's gate
*             charge steps once the DTC runs, and the filter drifts back over the run: bench dtc at
*             ff_cold gave an INL of 3.11 ps (DNL 1.92 LSB), following each code's place in its run
*             of 128, until the bench's operating point held the latch in reset (0.26 ps after).
*   msdp/msdn 4/2 fins: sd = not s, from s (not from the weak latch node sb), so that mdm turns off
*             after mic turns on at the ramp start (the current never stops) and on soon after s
*             falls in the reset.
*   mic       nmos_rvt l=20n 10 fins (tt nmos_rvt l=20n id=3u: vgs 0.375 V, id=10u: 0.469 V): rvt,
*             not lvt, puts m lower (about 0.29 V at tt), so the cascode holds the current down to
*             0.62*vdd: DC sweep of mim+mic against v(t), fed by the bias cell
*             (characterise/dtc_mirror.py): from vdd to 0.62*vdd the current moves by 0.08 % (tt),
*             0.52 % (ss_hot), 0.06 % (ff_cold) with the twelve-gate mirror (0.29 / 0.72 / 0.24 %
*             with the two-gate mirror; to 0.64*vdd, the code range before, 0.25 / 0.61 / 0.20 %).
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
*   Cu        0.157 fF (x cscale; 0.147 before): full scale 255*vdd*Cu/I = 561 ps at tt with
*             I = 50 uA. Raised by 6.8 %, with cr lowered by the array's 2.55 fF rise, so Ctot
*             (and with it the delay of code 255, which is Ctot*(vdd - Vtrip)/I plus the logic's, whatever Cu) stays:
*             the full scale rises and the code-0 delay falls by the same time. The bias cell's own
*             mismatch alone moves the ramp current by up to +4.7 % over the 8 seeds at ff_cold
*             (seed 3), so no mirror keeps ff_cold's nominal of about 405 ps (Cu 0.147 fF, the
*             twelve-gate mirror) 10 % above 360 ps; at 0.157 fF the linear estimate of the worst
*             seed at ff_cold was 5.2 % under the nominal (seed 3). Bench mismatch's DTC dies (its
*             own functions bias_measure and dtc_measure, codes 0 and 255 at 4.0 GHz, the bias cell
*             and all 24 mirror devices drawn; characterise/dtc_mismatch_dies.py): worst
*             410.1 ps at ff_cold (seed 3, nominal 435.4 ps, -5.8 %), 548.7 ps at tt (seed 3,
*             nominal 575.1), 663.7 ps at ss_hot (seed 3, nominal 682.6), with the bias cell
*             before and 60 fins of mim; with the cell of today and 55 fins, bench mismatch in the
*             clean-clone CI run of commit 8bac80a: worst 399.9 / 601.6 / 833.9 ps at ff_cold / tt
*             / ss_hot (row mm_dtc_full_scale, at least 360 ps).
*   cr        63.45 fF: with the array (40.0 fF) and parasitics Ctot ~ 105 fF as before, code
*             range 0.38*vdd.
*   mcp/mcn   comparator, 2-fin inverter. Its input-referred noise is set by its output node, not
*             by its size (noise bench, tt, development runs: 0.32, 0.32, 0.30 mV rms for 1, 2 and
*             4 fins), so its timing noise falls with the ramp's slope (0.45 mV/ps here at tt,
*             0.30 mV/ps before): 0.7 ps an edge against 1.1 ps; 2 fins keep its kick on t small.
*             mo1..mo4 nor2 (lvt pmos 4 fins; the falling ob on mo3 is the timed edge); mop/mon
*             3 fins drive the PFD input.
*   Stacks: ASAP7 draws one gate length (20 nm), so a longer gate is gates in series, and its model
*             card is fitted near 21 nm: a single l=40n device is an extrapolation. mrst, mid and
*             mim were l=40n devices; each became two l=20n devices of the same fins in series
*             (mid and mim are now twelve, above; mrst's inner node xrst), as the stack differs
*             from the single device by more
*             than 10 % in what each rests on: mrst's drive (Ion 0.68 to 0.77 times), mid's and
*             mim's gm/Id (0.78 to 0.81 times at 5 uA/fin) and mim's output resistance (gm/gds
*             1.06 to 1.12 times) (tables section 5, docs/notes/l40-stack.md).
* Every internal net carries {cwire}, the stacks' inner nodes too.
*
* Figures (schematic, this circuit with the bias cell of circuits/bias.sp feeding ib; bench dtc in
* the clean-clone CI run of commit 8bac80a, 256 codes at 4.0 GHz and 19 at 3.0 GHz; the rows are
* the worse of the two frequencies; ngspice CPU of the bench's runs):
*   corner    full scale   INL (end-point)   DNL (4 GHz)   code-0 delay   integer mode   code 255   CPU
*   tt        637.42 ps    0.149 ps          0.042 LSB     331.42 ps      331.44 ps      968.8 ps   10.3 min
*   ss_hot    873.36 ps    0.500 ps          0.047 LSB     415.93 ps      415.96 ps     1289.3 ps   10.3 min
*   ff_cold   427.39 ps    0.243 ps          0.158 LSB     242.26 ps      242.26 ps      669.6 ps   10.4 min
* (integer-mode step 0.018 / 0.032 / 0.006 ps, spread 0.103 / 0.180 / 0.081 ps at tt / ss_hot /
* ff_cold, the worse frequency.) At the twelve crossings of -20 and 105 C with 0.665 and 0.735 V
* (rows x_dtc_full_scale and x_dtc_inl, the same run): full scale 615.3 to 657.8 ps at the
* typical process, 865.3 to 932.0 ps slow, 400.5 to 427.4 ps fast (the least at 0.665 V, -20 and
* 105 C alike), INL at most 0.500 ps (slow, 105 C, 0.665 V). With the bias cell before and 60 fins
* of mim (the clean-clone CI run of commit ebfa6a3 and the crossings on commit d46c42b):
*   574.99 / 682.52 / 435.29 ps full scale, INL 0.187 / 0.630 / 0.257 ps, code 255 at 883.3 /
*   1035.8 / 680.8 ps, and at the fast process's 105 C crossings 294.67 ps (0.665 V) and 278.88 ps
*   (0.735 V) (docs/notes/bias-crossings.md). The circuit before this mirror (2/10 fins, two-gate stacks, Cu
* 0.147 fF, cr 66 fF; the bias cell before the one for per-fin mismatch): 547.3 / 662.0 / 411.2 ps
* full scale, INL 0.21 / 0.64 / 0.24 ps, DNL 0.08 / 0.04 / 0.16 LSB, code-0 delay 346.4 / 402.8 /
* 272.6 ps, edge noise 1.14 / 1.50 / 0.87 ps rms (benches/noise_dtc.py, an estimate from simulated
* sensitivities and device noise, of the circuit with single l=40n devices in mrst, mid and mim;
* flicker term 0.020 / 0.016 / 0.016 ps^2, S_t(f) = value / f). The noise bench was not rerun with
* this mirror (its gm is the same, its area 36 times larger, its ramp the same slope and its
* ramp before the code range shorter). (Earlier: 534.4 / 626.9 / 403.1 ps, INL 0.30 / 0.59 / 0.17
* ps, code-0 delay 785 ps at tt and an integer-mode bypass at 136 ps; 9.6 ps rms an edge at tt.)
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
* ramp current: 4.58 x ib through the filtered mirror (two stacks of twelve l=20n gates, 12 and
* 55 fins), switched and cascoded by mic during the ramp, steered into vdd by mdm in reset
mid1 ib ib xmid1 vss nmos_rvt l=20n nfin=12
mid2 xmid1 ib xmid2 vss nmos_rvt l=20n nfin=12
mid3 xmid2 ib xmid3 vss nmos_rvt l=20n nfin=12
mid4 xmid3 ib xmid4 vss nmos_rvt l=20n nfin=12
mid5 xmid4 ib xmid5 vss nmos_rvt l=20n nfin=12
mid6 xmid5 ib xmid6 vss nmos_rvt l=20n nfin=12
mid7 xmid6 ib xmid7 vss nmos_rvt l=20n nfin=12
mid8 xmid7 ib xmid8 vss nmos_rvt l=20n nfin=12
mid9 xmid8 ib xmid9 vss nmos_rvt l=20n nfin=12
mid10 xmid9 ib xmid10 vss nmos_rvt l=20n nfin=12
mid11 xmid10 ib xmid11 vss nmos_rvt l=20n nfin=12
mid12 xmid11 ib vss vss nmos_rvt l=20n nfin=12
rf ib ibf {250k*rscale}
cf ibf vss {2p*cscale}
mim1 m ibf xmim1 vss nmos_rvt l=20n nfin=55
mim2 xmim1 ibf xmim2 vss nmos_rvt l=20n nfin=55
mim3 xmim2 ibf xmim3 vss nmos_rvt l=20n nfin=55
mim4 xmim3 ibf xmim4 vss nmos_rvt l=20n nfin=55
mim5 xmim4 ibf xmim5 vss nmos_rvt l=20n nfin=55
mim6 xmim5 ibf xmim6 vss nmos_rvt l=20n nfin=55
mim7 xmim6 ibf xmim7 vss nmos_rvt l=20n nfin=55
mim8 xmim7 ibf xmim8 vss nmos_rvt l=20n nfin=55
mim9 xmim8 ibf xmim9 vss nmos_rvt l=20n nfin=55
mim10 xmim9 ibf xmim10 vss nmos_rvt l=20n nfin=55
mim11 xmim10 ibf xmim11 vss nmos_rvt l=20n nfin=55
mim12 xmim11 ibf vss vss nmos_rvt l=20n nfin=55
mic t s m vss nmos_rvt l=20n nfin=10
* in reset the mirror's current flows through mdm (gate sd = not s), so m and the mirror's
* gate charge stay put whether the ramp runs or not
mdm vdd sd m vss nmos_rvt l=20n nfin=10
msdp sd s vdd vdd pmos_rvt l=20n nfin=4
msdn sd s vss vss nmos_rvt l=20n nfin=2
* ramp node: reset switch and fixed capacitor
mpr t s vdd vdd pmos_lvt l=20n nfin=16
cr t vss {63.45f*cscale}
* bottom-plate rail: vdd in reset (s = 0), pulled to vss by mpn when the ramp starts
mp0 rp s vdd vdd pmos_rvt l=20n nfin=8
mpn rp s vss vss nmos_rvt l=20n nfin=8
* the plates' reset pull-downs share nv, cut by mbg in integer mode (en = 0)
mbg nv en vss vss nmos_rvt l=20n nfin=12
* binary-weighted array: plate k at vdd in reset when c_k = 0 or en = 0, at vss when c_k = 1
* (en = 1); every plate at vss while the ramp runs (mbs_k)
cb0 t b0 {0.157f*cscale}
mbp0 b0 c0 rp vdd pmos_rvt l=20n nfin=1
mbn0 b0 c0 nv vss nmos_rvt l=20n nfin=1
mbe0 b0 en rp vdd pmos_rvt l=20n nfin=1
mbs0 b0 s vss vss nmos_rvt l=20n nfin=1
cb1 t b1 {0.314f*cscale}
mbp1 b1 c1 rp vdd pmos_rvt l=20n nfin=1
mbn1 b1 c1 nv vss nmos_rvt l=20n nfin=1
mbe1 b1 en rp vdd pmos_rvt l=20n nfin=1
mbs1 b1 s vss vss nmos_rvt l=20n nfin=1
cb2 t b2 {0.628f*cscale}
mbp2 b2 c2 rp vdd pmos_rvt l=20n nfin=1
mbn2 b2 c2 nv vss nmos_rvt l=20n nfin=1
mbe2 b2 en rp vdd pmos_rvt l=20n nfin=1
mbs2 b2 s vss vss nmos_rvt l=20n nfin=1
cb3 t b3 {1.256f*cscale}
mbp3 b3 c3 rp vdd pmos_rvt l=20n nfin=1
mbn3 b3 c3 nv vss nmos_rvt l=20n nfin=1
mbe3 b3 en rp vdd pmos_rvt l=20n nfin=1
mbs3 b3 s vss vss nmos_rvt l=20n nfin=1
cb4 t b4 {2.512f*cscale}
mbp4 b4 c4 rp vdd pmos_rvt l=20n nfin=1
mbn4 b4 c4 nv vss nmos_rvt l=20n nfin=1
mbe4 b4 en rp vdd pmos_rvt l=20n nfin=1
mbs4 b4 s vss vss nmos_rvt l=20n nfin=2
cb5 t b5 {5.024f*cscale}
mbp5 b5 c5 rp vdd pmos_rvt l=20n nfin=1
mbn5 b5 c5 nv vss nmos_rvt l=20n nfin=1
mbe5 b5 en rp vdd pmos_rvt l=20n nfin=1
mbs5 b5 s vss vss nmos_rvt l=20n nfin=4
cb6 t b6 {10.048f*cscale}
mbp6 b6 c6 rp vdd pmos_rvt l=20n nfin=2
mbn6 b6 c6 nv vss nmos_rvt l=20n nfin=2
mbe6 b6 en rp vdd pmos_rvt l=20n nfin=2
mbs6 b6 s vss vss nmos_rvt l=20n nfin=8
cb7 t b7 {20.096f*cscale}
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
cw_xmid1 xmid1 vss {cwire}
cw_xmid2 xmid2 vss {cwire}
cw_xmid3 xmid3 vss {cwire}
cw_xmid4 xmid4 vss {cwire}
cw_xmid5 xmid5 vss {cwire}
cw_xmid6 xmid6 vss {cwire}
cw_xmid7 xmid7 vss {cwire}
cw_xmid8 xmid8 vss {cwire}
cw_xmid9 xmid9 vss {cwire}
cw_xmid10 xmid10 vss {cwire}
cw_xmid11 xmid11 vss {cwire}
cw_xmim1 xmim1 vss {cwire}
cw_xmim2 xmim2 vss {cwire}
cw_xmim3 xmim3 vss {cwire}
cw_xmim4 xmim4 vss {cwire}
cw_xmim5 xmim5 vss {cwire}
cw_xmim6 xmim6 vss {cwire}
cw_xmim7 xmim7 vss {cwire}
cw_xmim8 xmim8 vss {cwire}
cw_xmim9 xmim9 vss {cwire}
cw_xmim10 xmim10 vss {cwire}
cw_xmim11 xmim11 vss {cwire}
cw_sd sd vss {cwire}
.ends dtc

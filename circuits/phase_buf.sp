* phase_buf: eight identical two-inverter chains from the ring's phases to the lanes (o_k in phase
* with i_k), and a ninth, smaller chain from i0 for the divider's and the DTC's clock (od).
*
* Topology (lane chain k = 0..7, and the clock chain):
*
*   i_k --|>o-- m_k --|>o-- o_k --> lane_in (clock wire + lane input inverter)
*         mp1/mn1      mp2/mn2
*         16 fins      32 fins
*
*   i0 ---|>o-- md ---|>o-- od  --> the divider's and the DTC's clock inputs (circuits/rudi.sp)
*         mpd1/mnd1    mpd2/mnd2
*          4 fins       16 fins
*
* Ports: vdd vss i0 i1 i2 i3 i4 i5 i6 i7 o0 o1 o2 o3 o4 o5 o6 o7 od
*   i0..i7: the ring nodes p0..p7 of vco; o0..o7: ck0..ck7, to the lanes; od: the divider's and
*   the DTC's clock (ckd in the macro), in phase with o0.
*
* Device count: 8 lane chains x 2 inverters x 2 + the clock chain's 4 = 36.
*
* Why a ninth chain. The lanes' eight chains are identical, each with one lane_in as its load, so
* no chain needs its own size and no lane clock carries the divider's TSPC input, whose gate
* capacitance changes with the flops' state from cycle to cycle. Earlier, o0 carried the clock
* inputs besides its lane and chain 0 was scaled 1.6 times to keep its delay; that scaling had to
* be retuned at each resize of the lane chains (at 16/32 fins a chain 0 of 22/46 left ck0 0.5 to
* 0.6 degrees late at tt, bench phases). The clock chain puts 8 fins of gate on p0 that the other
* ring nodes lack, about 0.3 fF against the ring node's 40 to 130 fF (the phases bench gives the
* systematic part as spacing_nominal_*).
*
* Sizes. Device tables: characterise/tables/{tt,ss_hot,ff_cold}.md, section 4 (inverter delay
* against load, rvt, l=20n, equal nmos and pmos fins) and section 3 (Cgg). Mismatch as the project
* reads the specification's (a 20 mV sigma threshold offset for one fin, sigma 20 mV / sqrt(fins)
* an instance; benches/phases.py).
*   mp1_k/mn1_k (first stage): pmos_rvt / nmos_rvt l=20n nfin=16. The ring node's edge is slow (the
*     band's capacitance), so an offset of this stage's switching threshold becomes a delay of its
*     phase. In the phases bench at tt (8 seeds, per-fin draws, 4.0 GHz, band 5 held at the lock
*     point), with 4 fins the first stage alone gave 3.5 to 3.9 degrees of spacing error on the
*     three worst seeds, against 0.7 to 1.6 for the ring's inverters and 0.3 to 0.7 for the output
*     stage (docs/notes/phases-spacing-mismatch.md). Four times the fins halve its offset (10 to
*     5 mV a device). Its gate load on each ring node is 16 + 16 fins: "tt nmos_rvt l=20n vgs=0.35
*     vds=0.35" Cgg 34.4 aF/fin and "tt pmos_rvt l=20n vgs=0.35 vds=0.35" 39.4 aF/fin, about
*     1.2 fF, 1 to 3 % of the node's 40 to 130 fF; the vco bench's range rows follow it.
*   mp2_k/mn2_k (output stage): pmos_rvt / nmos_rvt l=20n nfin=32, a fanout of 2 from the first
*     stage. Its load is one lane input (5 fF of wire at cscale, 6 fF at ss_hot, plus a 4-fin
*     inverter): "ss_hot inv_rvt nfin=4 load=4f" is 28 ps of rising slew, and eight times those
*     fins on about 1.5 times that load bring the lane's edge to a few per cent of the 250 ps
*     period at 4 GHz (the vco bench prints ck_rise_ps and ck_fall_ps). Equal nmos and pmos fins:
*     the tables' tpLH and tpHL of equal-fin rvt inverters agree within 20 % ("ss_hot inv_rvt nfin=4
*     load=4f" 21.7 and 18.4 ps), so rising and falling edges stay alike.
*   mpd1/mnd1, mpd2/mnd2 (clock chain): pmos_rvt / nmos_rvt l=20n nfin=4 and 16, the lane chains'
*     earlier sizes: the 16-fin stage drives the divider's and the DTC's clock inputs (13 fins of
*     gate, circuits/mmd.sp and circuits/dtc.sp) and 2 fF of route (circuits/rudi.sp), about the
*     load that a lane's 5 fF was for it. Its threshold offset moves od against the lanes by a
*     fixed time on each die, which the loop takes out (the divider's clock only times the
*     feedback edge); its small gate keeps p0's extra load small.
* Every internal net m0..m7, md carries {cwire}.

.subckt phase_buf vdd vss i0 i1 i2 i3 i4 i5 i6 i7 o0 o1 o2 o3 o4 o5 o6 o7 od
mp1_0 m0 i0 vdd vdd pmos_rvt l=20n nfin=16
mn1_0 m0 i0 vss vss nmos_rvt l=20n nfin=16
mp2_0 o0 m0 vdd vdd pmos_rvt l=20n nfin=32
mn2_0 o0 m0 vss vss nmos_rvt l=20n nfin=32
cm0 m0 vss {cwire}
mp1_1 m1 i1 vdd vdd pmos_rvt l=20n nfin=16
mn1_1 m1 i1 vss vss nmos_rvt l=20n nfin=16
mp2_1 o1 m1 vdd vdd pmos_rvt l=20n nfin=32
mn2_1 o1 m1 vss vss nmos_rvt l=20n nfin=32
cm1 m1 vss {cwire}
mp1_2 m2 i2 vdd vdd pmos_rvt l=20n nfin=16
mn1_2 m2 i2 vss vss nmos_rvt l=20n nfin=16
mp2_2 o2 m2 vdd vdd pmos_rvt l=20n nfin=32
mn2_2 o2 m2 vss vss nmos_rvt l=20n nfin=32
cm2 m2 vss {cwire}
mp1_3 m3 i3 vdd vdd pmos_rvt l=20n nfin=16
mn1_3 m3 i3 vss vss nmos_rvt l=20n nfin=16
mp2_3 o3 m3 vdd vdd pmos_rvt l=20n nfin=32
mn2_3 o3 m3 vss vss nmos_rvt l=20n nfin=32
cm3 m3 vss {cwire}
mp1_4 m4 i4 vdd vdd pmos_rvt l=20n nfin=16
mn1_4 m4 i4 vss vss nmos_rvt l=20n nfin=16
mp2_4 o4 m4 vdd vdd pmos_rvt l=20n nfin=32
mn2_4 o4 m4 vss vss nmos_rvt l=20n nfin=32
cm4 m4 vss {cwire}
mp1_5 m5 i5 vdd vdd pmos_rvt l=20n nfin=16
mn1_5 m5 i5 vss vss nmos_rvt l=20n nfin=16
mp2_5 o5 m5 vdd vdd pmos_rvt l=20n nfin=32
mn2_5 o5 m5 vss vss nmos_rvt l=20n nfin=32
cm5 m5 vss {cwire}
mp1_6 m6 i6 vdd vdd pmos_rvt l=20n nfin=16
mn1_6 m6 i6 vss vss nmos_rvt l=20n nfin=16
mp2_6 o6 m6 vdd vdd pmos_rvt l=20n nfin=32
mn2_6 o6 m6 vss vss nmos_rvt l=20n nfin=32
cm6 m6 vss {cwire}
mp1_7 m7 i7 vdd vdd pmos_rvt l=20n nfin=16
mn1_7 m7 i7 vss vss nmos_rvt l=20n nfin=16
mp2_7 o7 m7 vdd vdd pmos_rvt l=20n nfin=32
mn2_7 o7 m7 vss vss nmos_rvt l=20n nfin=32
cm7 m7 vss {cwire}
* the divider's and the DTC's clock
mpd1 md i0 vdd vdd pmos_rvt l=20n nfin=4
mnd1 md i0 vss vss nmos_rvt l=20n nfin=4
mpd2 od md vdd vdd pmos_rvt l=20n nfin=16
mnd2 od md vss vss nmos_rvt l=20n nfin=16
cmd md vss {cwire}
.ends phase_buf

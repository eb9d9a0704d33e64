* phase_buf: eight matched two-inverter chains from the ring's phases to the lanes (o_k in phase
* with i_k).
*
* Topology (one chain of eight, k = 0..7):
*
*   i_k --|>o-- m_k --|>o-- o_k --> lane_in (clock wire + lane input inverter); o0 also --> clk_in_load
*         mp1/mn1      mp2/mn2
*          4 fins       16 fins     (chain 0: 6 and 26 fins, for its extra load)
*
* Ports: vdd vss i0 i1 i2 i3 i4 i5 i6 i7 o0 o1 o2 o3 o4 o5 o6 o7
*   i0..i7: the ring nodes p0..p7 of vco; o0..o7: ck0..ck7.
*
* Device count: 8 chains x 2 inverters x 2 = 32.
*
* Sizes. Device tables: characterise/tables/{tt,ss_hot,ff_cold}.md, section 4 (inverter delay
* against load, rvt, l=20n, equal nmos and pmos fins) and section 3 (Cgg).
*   mp1*/mn1* (first stage): pmos_rvt / nmos_rvt l=20n nfin=4. It is the only load this block puts
*     on a ring node: 8 fins of gate (12 on p0), well under 1 fF against the ring node's 40 to
*     130 fF of band and inverter capacitance (estimated from the Cgg rows; the ring was doubled
*     after these chains were sized, which only makes this load weigh less: the ring's edges into
*     the first stage stay as fast, and the vco bench's ck_rise_ps / ck_fall_ps at tt went from
*     8.28 / 9.13 to 8.39 / 9.88 ps). It drives the 16-fin
*     second stage at a fanout of 4: "ss_hot inv_rvt nfin=4 load=fo4" 8.8 ps.
*   mp2*/mn2* (output stage): pmos_rvt / nmos_rvt l=20n nfin=16. Its load is one lane input (5 fF of
*     wire at cscale, 6 fF at ss_hot, plus a 4-fin inverter). With 2 and 8 fins the vco bench gave
*     a slowest 20-80 % rising edge of 34 ps at ss_hot (ck0, which also carries clk_in_load); "ss_hot
*     inv_rvt nfin=4 load=4f" is 28 ps of rising slew, so four times those fins bring the edge to
*     about a tenth of the 250 ps period at 4 GHz (the bench prints ck_rise_ps and ck_fall_ps).
*     With 4 and 16 fins (and chain 0 as below) the bench gave a slowest edge of 13.6 ps rising
*     and 13.3 ps falling at ss_hot (ck_rise_ps, ck_fall_ps over ck0 and ck1). Equal nmos and pmos
*     fins: the tables' tpLH and tpHL of equal-fin rvt inverters agree within 20 % ("ss_hot inv_rvt
*     nfin=4 load=4f" 21.7 and 18.4 ps), so rising and falling edges stay alike.
*   Chain 0 (mp1_0/mn1_0 6 fins, mp2_0/mn2_0 26 fins): o0 carries clk_in_load (the divider's and
*   the DTC's clock inputs, 13 fins of gate and 2 fF of wire) besides its lane. With chain 0 equal
*   to the others, an earlier vco bench's lock-point run at tt gave ck0 2.7 degrees late (worst
*   step error without mismatch 2.69 degrees); scaling chain 0 by about 1.6 makes its delay match.
*   Lock-point runs of the first sized ring (tt band 7, vctrl 0.377 V; the same deck at ss_hot and
*   ff_cold): worst step error 0.14, 0.25 and 0.31 degrees with 6/26 fins, against 4.74 degrees at
*   tt with 4/24 fins (a stronger output stage alone loads its first stage more). The phase
*   spacing (with and without mismatch) is now the phases bench's figure, benches/phases.py.
*   The other seven chains are identical and each of their outputs sees one lane_in.
* Every internal net m0..m7 carries {cwire}.

.subckt phase_buf vdd vss i0 i1 i2 i3 i4 i5 i6 i7 o0 o1 o2 o3 o4 o5 o6 o7
mp1_0 m0 i0 vdd vdd pmos_rvt l=20n nfin=6
mn1_0 m0 i0 vss vss nmos_rvt l=20n nfin=6
mp2_0 o0 m0 vdd vdd pmos_rvt l=20n nfin=26
mn2_0 o0 m0 vss vss nmos_rvt l=20n nfin=26
cm0 m0 vss {cwire}
mp1_1 m1 i1 vdd vdd pmos_rvt l=20n nfin=4
mn1_1 m1 i1 vss vss nmos_rvt l=20n nfin=4
mp2_1 o1 m1 vdd vdd pmos_rvt l=20n nfin=16
mn2_1 o1 m1 vss vss nmos_rvt l=20n nfin=16
cm1 m1 vss {cwire}
mp1_2 m2 i2 vdd vdd pmos_rvt l=20n nfin=4
mn1_2 m2 i2 vss vss nmos_rvt l=20n nfin=4
mp2_2 o2 m2 vdd vdd pmos_rvt l=20n nfin=16
mn2_2 o2 m2 vss vss nmos_rvt l=20n nfin=16
cm2 m2 vss {cwire}
mp1_3 m3 i3 vdd vdd pmos_rvt l=20n nfin=4
mn1_3 m3 i3 vss vss nmos_rvt l=20n nfin=4
mp2_3 o3 m3 vdd vdd pmos_rvt l=20n nfin=16
mn2_3 o3 m3 vss vss nmos_rvt l=20n nfin=16
cm3 m3 vss {cwire}
mp1_4 m4 i4 vdd vdd pmos_rvt l=20n nfin=4
mn1_4 m4 i4 vss vss nmos_rvt l=20n nfin=4
mp2_4 o4 m4 vdd vdd pmos_rvt l=20n nfin=16
mn2_4 o4 m4 vss vss nmos_rvt l=20n nfin=16
cm4 m4 vss {cwire}
mp1_5 m5 i5 vdd vdd pmos_rvt l=20n nfin=4
mn1_5 m5 i5 vss vss nmos_rvt l=20n nfin=4
mp2_5 o5 m5 vdd vdd pmos_rvt l=20n nfin=16
mn2_5 o5 m5 vss vss nmos_rvt l=20n nfin=16
cm5 m5 vss {cwire}
mp1_6 m6 i6 vdd vdd pmos_rvt l=20n nfin=4
mn1_6 m6 i6 vss vss nmos_rvt l=20n nfin=4
mp2_6 o6 m6 vdd vdd pmos_rvt l=20n nfin=16
mn2_6 o6 m6 vss vss nmos_rvt l=20n nfin=16
cm6 m6 vss {cwire}
mp1_7 m7 i7 vdd vdd pmos_rvt l=20n nfin=4
mn1_7 m7 i7 vss vss nmos_rvt l=20n nfin=4
mp2_7 o7 m7 vdd vdd pmos_rvt l=20n nfin=16
mn2_7 o7 m7 vss vss nmos_rvt l=20n nfin=16
cm7 m7 vss {cwire}
.ends phase_buf

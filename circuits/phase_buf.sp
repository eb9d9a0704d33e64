* phase_buf: eight matched two-inverter chains from the ring's phases to the lanes (o_k in phase
* with i_k).
*
* Topology (one chain of eight, k = 0..7):
*
*   i_k --|>o-- m_k --|>o-- o_k --> lane_in (clock wire + lane input inverter); o0 also --> clk_in_load
*         mp1/mn1      mp2/mn2
*         16 fins       16 fins     (chain 0: 24 and 26 fins, for its extra load)
*         16 x 1 fin    8 x 2 fins  (unit transistors in parallel; chain 0: 24 x 1, 13 x 2)
*
* Ports: vdd vss i0 i1 i2 i3 i4 i5 i6 i7 o0 o1 o2 o3 o4 o5 o6 o7
*   i0..i7: the ring nodes p0..p7 of vco; o0..o7: ck0..ck7.
*
* Device count: 8 chains x 2 inverters x 2 = 32 devices, written as 410 unit transistor instances
* (7 chains x (2 x 16 + 2 x 8) + chain 0's 2 x 24 + 2 x 13).
*
* Mismatch (the phases bench, benches/phases.py): the specification's 20 mV sigma threshold offset
*   is applied to every transistor instance, one independent draw each, whatever its size. Each
*   device is written as k unit transistors in parallel with the same total fins (first stage
*   units of 1 fin, output stage units of 2 fins), as its layout builds it from fingers: by
*   Pelgrom's law (offset sigma inversely proportional to the square root of the gate area) the
*   fingers' independent offsets average, so a device of k units has 20 mV / sqrt(k). A single
*   instance would give a 16-fin device the 20 mV of a 1-fin one. The first stage sets most of
*   this block's spacing error: its input is the ring node, whose slow edge turns an offset of
*   the stage's switching threshold into a delay (a diagnostic at tt, 4 GHz, with 4-fin first
*   stages of 4 x 1 fin: the buffers alone gave 3.3 to 4.4 degrees on three seeds,
*   docs/notes/phases-spacing-mismatch.md, "Attempt 2"), so it has 16 units (offset 5 mV).
*
* Sizes. Device tables: characterise/tables/{tt,ss_hot,ff_cold}.md, section 4 (inverter delay
* against load, rvt, l=20n, equal nmos and pmos fins) and section 3 (Cgg).
*   mp1*/mn1* (first stage): pmos_rvt / nmos_rvt l=20n nfin=16 as 16 units of nfin=1 (chain 0:
*     24 units). The units are set by the mismatch (above): the threshold offset of the stage's
*     switching point falls as one over the square root of the units' count, so 16 units give a
*     quarter of a single instance's 20 mV. It was 4 fins (6 on chain 0), the size
*     that follows; 16 fins is four times the gate load on the ring node. It is the only load this
*     block puts on a ring node: then 8 fins of gate (12 on p0), well under 1 fF against the ring
*     node's 40 to 130 fF of band and inverter capacitance (estimated from the Cgg rows; the ring was doubled
*     after these chains were sized, which only makes this load weigh less: the ring's edges into
*     the first stage stay as fast, and the vco bench's ck_rise_ps / ck_fall_ps at tt went from
*     8.28 / 9.13 to 8.39 / 9.88 ps). With 16 fins it puts 32 fins of gate on a ring node (48 on
*     p0), four times as much, which lowers the ring's frequency in every band (the vco bench's
*     figures with these chains are in docs/notes/phases-spacing-mismatch.md, "Attempt 2"). It
*     drove the 16-fin second stage at a fanout of 4 ("ss_hot inv_rvt nfin=4 load=fo4" 8.8 ps);
*     at 16 fins the fanout is 1, so the output stage's input edge is faster and its own
*     threshold offsets weigh less.
*   mp2*/mn2* (output stage): pmos_rvt / nmos_rvt l=20n nfin=16 as 8 units of nfin=2. Its load is one lane input (5 fF of
*     wire at cscale, 6 fF at ss_hot, plus a 4-fin inverter). With 2 and 8 fins the vco bench gave
*     a slowest 20-80 % rising edge of 34 ps at ss_hot (ck0, which also carries clk_in_load); "ss_hot
*     inv_rvt nfin=4 load=4f" is 28 ps of rising slew, so four times those fins bring the edge to
*     about a tenth of the 250 ps period at 4 GHz (the bench prints ck_rise_ps and ck_fall_ps).
*     With 4 and 16 fins (and chain 0 as below) the bench gave a slowest edge of 13.6 ps rising
*     and 13.3 ps falling at ss_hot (ck_rise_ps, ck_fall_ps over ck0 and ck1). Equal nmos and pmos
*     fins: the tables' tpLH and tpHL of equal-fin rvt inverters agree within 20 % ("ss_hot inv_rvt
*     nfin=4 load=4f" 21.7 and 18.4 ps), so rising and falling edges stay alike.
*   Chain 0 (mp1_0/mn1_0 6 fins, now 24 as 24 units of 1 fin, four times as the other chains';
*   mp2_0/mn2_0 26 fins as 13 units of 2 fins): o0 carries clk_in_load (the divider's and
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
mp1_0_u0 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u1 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u2 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u3 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u4 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u5 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u6 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u7 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u8 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u9 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u10 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u11 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u12 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u13 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u14 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u15 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u16 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u17 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u18 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u19 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u20 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u21 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u22 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mp1_0_u23 m0 i0 vdd vdd pmos_rvt l=20n nfin=1
mn1_0_u0 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u1 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u2 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u3 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u4 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u5 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u6 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u7 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u8 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u9 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u10 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u11 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u12 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u13 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u14 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u15 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u16 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u17 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u18 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u19 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u20 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u21 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u22 m0 i0 vss vss nmos_rvt l=20n nfin=1
mn1_0_u23 m0 i0 vss vss nmos_rvt l=20n nfin=1
mp2_0_u0 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u1 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u2 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u3 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u4 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u5 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u6 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u7 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u8 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u9 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u10 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u11 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mp2_0_u12 o0 m0 vdd vdd pmos_rvt l=20n nfin=2
mn2_0_u0 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u1 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u2 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u3 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u4 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u5 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u6 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u7 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u8 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u9 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u10 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u11 o0 m0 vss vss nmos_rvt l=20n nfin=2
mn2_0_u12 o0 m0 vss vss nmos_rvt l=20n nfin=2
cm0 m0 vss {cwire}
mp1_1_u0 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u1 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u2 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u3 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u4 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u5 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u6 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u7 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u8 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u9 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u10 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u11 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u12 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u13 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u14 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mp1_1_u15 m1 i1 vdd vdd pmos_rvt l=20n nfin=1
mn1_1_u0 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u1 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u2 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u3 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u4 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u5 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u6 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u7 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u8 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u9 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u10 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u11 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u12 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u13 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u14 m1 i1 vss vss nmos_rvt l=20n nfin=1
mn1_1_u15 m1 i1 vss vss nmos_rvt l=20n nfin=1
mp2_1_u0 o1 m1 vdd vdd pmos_rvt l=20n nfin=2
mp2_1_u1 o1 m1 vdd vdd pmos_rvt l=20n nfin=2
mp2_1_u2 o1 m1 vdd vdd pmos_rvt l=20n nfin=2
mp2_1_u3 o1 m1 vdd vdd pmos_rvt l=20n nfin=2
mp2_1_u4 o1 m1 vdd vdd pmos_rvt l=20n nfin=2
mp2_1_u5 o1 m1 vdd vdd pmos_rvt l=20n nfin=2
mp2_1_u6 o1 m1 vdd vdd pmos_rvt l=20n nfin=2
mp2_1_u7 o1 m1 vdd vdd pmos_rvt l=20n nfin=2
mn2_1_u0 o1 m1 vss vss nmos_rvt l=20n nfin=2
mn2_1_u1 o1 m1 vss vss nmos_rvt l=20n nfin=2
mn2_1_u2 o1 m1 vss vss nmos_rvt l=20n nfin=2
mn2_1_u3 o1 m1 vss vss nmos_rvt l=20n nfin=2
mn2_1_u4 o1 m1 vss vss nmos_rvt l=20n nfin=2
mn2_1_u5 o1 m1 vss vss nmos_rvt l=20n nfin=2
mn2_1_u6 o1 m1 vss vss nmos_rvt l=20n nfin=2
mn2_1_u7 o1 m1 vss vss nmos_rvt l=20n nfin=2
cm1 m1 vss {cwire}
mp1_2_u0 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u1 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u2 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u3 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u4 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u5 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u6 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u7 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u8 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u9 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u10 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u11 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u12 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u13 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u14 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mp1_2_u15 m2 i2 vdd vdd pmos_rvt l=20n nfin=1
mn1_2_u0 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u1 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u2 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u3 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u4 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u5 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u6 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u7 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u8 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u9 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u10 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u11 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u12 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u13 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u14 m2 i2 vss vss nmos_rvt l=20n nfin=1
mn1_2_u15 m2 i2 vss vss nmos_rvt l=20n nfin=1
mp2_2_u0 o2 m2 vdd vdd pmos_rvt l=20n nfin=2
mp2_2_u1 o2 m2 vdd vdd pmos_rvt l=20n nfin=2
mp2_2_u2 o2 m2 vdd vdd pmos_rvt l=20n nfin=2
mp2_2_u3 o2 m2 vdd vdd pmos_rvt l=20n nfin=2
mp2_2_u4 o2 m2 vdd vdd pmos_rvt l=20n nfin=2
mp2_2_u5 o2 m2 vdd vdd pmos_rvt l=20n nfin=2
mp2_2_u6 o2 m2 vdd vdd pmos_rvt l=20n nfin=2
mp2_2_u7 o2 m2 vdd vdd pmos_rvt l=20n nfin=2
mn2_2_u0 o2 m2 vss vss nmos_rvt l=20n nfin=2
mn2_2_u1 o2 m2 vss vss nmos_rvt l=20n nfin=2
mn2_2_u2 o2 m2 vss vss nmos_rvt l=20n nfin=2
mn2_2_u3 o2 m2 vss vss nmos_rvt l=20n nfin=2
mn2_2_u4 o2 m2 vss vss nmos_rvt l=20n nfin=2
mn2_2_u5 o2 m2 vss vss nmos_rvt l=20n nfin=2
mn2_2_u6 o2 m2 vss vss nmos_rvt l=20n nfin=2
mn2_2_u7 o2 m2 vss vss nmos_rvt l=20n nfin=2
cm2 m2 vss {cwire}
mp1_3_u0 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u1 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u2 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u3 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u4 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u5 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u6 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u7 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u8 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u9 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u10 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u11 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u12 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u13 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u14 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mp1_3_u15 m3 i3 vdd vdd pmos_rvt l=20n nfin=1
mn1_3_u0 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u1 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u2 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u3 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u4 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u5 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u6 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u7 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u8 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u9 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u10 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u11 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u12 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u13 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u14 m3 i3 vss vss nmos_rvt l=20n nfin=1
mn1_3_u15 m3 i3 vss vss nmos_rvt l=20n nfin=1
mp2_3_u0 o3 m3 vdd vdd pmos_rvt l=20n nfin=2
mp2_3_u1 o3 m3 vdd vdd pmos_rvt l=20n nfin=2
mp2_3_u2 o3 m3 vdd vdd pmos_rvt l=20n nfin=2
mp2_3_u3 o3 m3 vdd vdd pmos_rvt l=20n nfin=2
mp2_3_u4 o3 m3 vdd vdd pmos_rvt l=20n nfin=2
mp2_3_u5 o3 m3 vdd vdd pmos_rvt l=20n nfin=2
mp2_3_u6 o3 m3 vdd vdd pmos_rvt l=20n nfin=2
mp2_3_u7 o3 m3 vdd vdd pmos_rvt l=20n nfin=2
mn2_3_u0 o3 m3 vss vss nmos_rvt l=20n nfin=2
mn2_3_u1 o3 m3 vss vss nmos_rvt l=20n nfin=2
mn2_3_u2 o3 m3 vss vss nmos_rvt l=20n nfin=2
mn2_3_u3 o3 m3 vss vss nmos_rvt l=20n nfin=2
mn2_3_u4 o3 m3 vss vss nmos_rvt l=20n nfin=2
mn2_3_u5 o3 m3 vss vss nmos_rvt l=20n nfin=2
mn2_3_u6 o3 m3 vss vss nmos_rvt l=20n nfin=2
mn2_3_u7 o3 m3 vss vss nmos_rvt l=20n nfin=2
cm3 m3 vss {cwire}
mp1_4_u0 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u1 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u2 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u3 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u4 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u5 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u6 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u7 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u8 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u9 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u10 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u11 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u12 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u13 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u14 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mp1_4_u15 m4 i4 vdd vdd pmos_rvt l=20n nfin=1
mn1_4_u0 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u1 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u2 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u3 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u4 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u5 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u6 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u7 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u8 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u9 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u10 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u11 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u12 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u13 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u14 m4 i4 vss vss nmos_rvt l=20n nfin=1
mn1_4_u15 m4 i4 vss vss nmos_rvt l=20n nfin=1
mp2_4_u0 o4 m4 vdd vdd pmos_rvt l=20n nfin=2
mp2_4_u1 o4 m4 vdd vdd pmos_rvt l=20n nfin=2
mp2_4_u2 o4 m4 vdd vdd pmos_rvt l=20n nfin=2
mp2_4_u3 o4 m4 vdd vdd pmos_rvt l=20n nfin=2
mp2_4_u4 o4 m4 vdd vdd pmos_rvt l=20n nfin=2
mp2_4_u5 o4 m4 vdd vdd pmos_rvt l=20n nfin=2
mp2_4_u6 o4 m4 vdd vdd pmos_rvt l=20n nfin=2
mp2_4_u7 o4 m4 vdd vdd pmos_rvt l=20n nfin=2
mn2_4_u0 o4 m4 vss vss nmos_rvt l=20n nfin=2
mn2_4_u1 o4 m4 vss vss nmos_rvt l=20n nfin=2
mn2_4_u2 o4 m4 vss vss nmos_rvt l=20n nfin=2
mn2_4_u3 o4 m4 vss vss nmos_rvt l=20n nfin=2
mn2_4_u4 o4 m4 vss vss nmos_rvt l=20n nfin=2
mn2_4_u5 o4 m4 vss vss nmos_rvt l=20n nfin=2
mn2_4_u6 o4 m4 vss vss nmos_rvt l=20n nfin=2
mn2_4_u7 o4 m4 vss vss nmos_rvt l=20n nfin=2
cm4 m4 vss {cwire}
mp1_5_u0 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u1 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u2 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u3 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u4 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u5 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u6 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u7 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u8 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u9 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u10 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u11 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u12 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u13 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u14 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mp1_5_u15 m5 i5 vdd vdd pmos_rvt l=20n nfin=1
mn1_5_u0 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u1 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u2 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u3 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u4 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u5 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u6 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u7 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u8 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u9 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u10 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u11 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u12 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u13 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u14 m5 i5 vss vss nmos_rvt l=20n nfin=1
mn1_5_u15 m5 i5 vss vss nmos_rvt l=20n nfin=1
mp2_5_u0 o5 m5 vdd vdd pmos_rvt l=20n nfin=2
mp2_5_u1 o5 m5 vdd vdd pmos_rvt l=20n nfin=2
mp2_5_u2 o5 m5 vdd vdd pmos_rvt l=20n nfin=2
mp2_5_u3 o5 m5 vdd vdd pmos_rvt l=20n nfin=2
mp2_5_u4 o5 m5 vdd vdd pmos_rvt l=20n nfin=2
mp2_5_u5 o5 m5 vdd vdd pmos_rvt l=20n nfin=2
mp2_5_u6 o5 m5 vdd vdd pmos_rvt l=20n nfin=2
mp2_5_u7 o5 m5 vdd vdd pmos_rvt l=20n nfin=2
mn2_5_u0 o5 m5 vss vss nmos_rvt l=20n nfin=2
mn2_5_u1 o5 m5 vss vss nmos_rvt l=20n nfin=2
mn2_5_u2 o5 m5 vss vss nmos_rvt l=20n nfin=2
mn2_5_u3 o5 m5 vss vss nmos_rvt l=20n nfin=2
mn2_5_u4 o5 m5 vss vss nmos_rvt l=20n nfin=2
mn2_5_u5 o5 m5 vss vss nmos_rvt l=20n nfin=2
mn2_5_u6 o5 m5 vss vss nmos_rvt l=20n nfin=2
mn2_5_u7 o5 m5 vss vss nmos_rvt l=20n nfin=2
cm5 m5 vss {cwire}
mp1_6_u0 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u1 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u2 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u3 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u4 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u5 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u6 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u7 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u8 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u9 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u10 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u11 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u12 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u13 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u14 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mp1_6_u15 m6 i6 vdd vdd pmos_rvt l=20n nfin=1
mn1_6_u0 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u1 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u2 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u3 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u4 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u5 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u6 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u7 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u8 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u9 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u10 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u11 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u12 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u13 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u14 m6 i6 vss vss nmos_rvt l=20n nfin=1
mn1_6_u15 m6 i6 vss vss nmos_rvt l=20n nfin=1
mp2_6_u0 o6 m6 vdd vdd pmos_rvt l=20n nfin=2
mp2_6_u1 o6 m6 vdd vdd pmos_rvt l=20n nfin=2
mp2_6_u2 o6 m6 vdd vdd pmos_rvt l=20n nfin=2
mp2_6_u3 o6 m6 vdd vdd pmos_rvt l=20n nfin=2
mp2_6_u4 o6 m6 vdd vdd pmos_rvt l=20n nfin=2
mp2_6_u5 o6 m6 vdd vdd pmos_rvt l=20n nfin=2
mp2_6_u6 o6 m6 vdd vdd pmos_rvt l=20n nfin=2
mp2_6_u7 o6 m6 vdd vdd pmos_rvt l=20n nfin=2
mn2_6_u0 o6 m6 vss vss nmos_rvt l=20n nfin=2
mn2_6_u1 o6 m6 vss vss nmos_rvt l=20n nfin=2
mn2_6_u2 o6 m6 vss vss nmos_rvt l=20n nfin=2
mn2_6_u3 o6 m6 vss vss nmos_rvt l=20n nfin=2
mn2_6_u4 o6 m6 vss vss nmos_rvt l=20n nfin=2
mn2_6_u5 o6 m6 vss vss nmos_rvt l=20n nfin=2
mn2_6_u6 o6 m6 vss vss nmos_rvt l=20n nfin=2
mn2_6_u7 o6 m6 vss vss nmos_rvt l=20n nfin=2
cm6 m6 vss {cwire}
mp1_7_u0 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u1 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u2 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u3 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u4 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u5 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u6 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u7 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u8 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u9 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u10 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u11 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u12 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u13 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u14 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mp1_7_u15 m7 i7 vdd vdd pmos_rvt l=20n nfin=1
mn1_7_u0 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u1 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u2 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u3 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u4 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u5 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u6 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u7 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u8 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u9 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u10 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u11 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u12 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u13 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u14 m7 i7 vss vss nmos_rvt l=20n nfin=1
mn1_7_u15 m7 i7 vss vss nmos_rvt l=20n nfin=1
mp2_7_u0 o7 m7 vdd vdd pmos_rvt l=20n nfin=2
mp2_7_u1 o7 m7 vdd vdd pmos_rvt l=20n nfin=2
mp2_7_u2 o7 m7 vdd vdd pmos_rvt l=20n nfin=2
mp2_7_u3 o7 m7 vdd vdd pmos_rvt l=20n nfin=2
mp2_7_u4 o7 m7 vdd vdd pmos_rvt l=20n nfin=2
mp2_7_u5 o7 m7 vdd vdd pmos_rvt l=20n nfin=2
mp2_7_u6 o7 m7 vdd vdd pmos_rvt l=20n nfin=2
mp2_7_u7 o7 m7 vdd vdd pmos_rvt l=20n nfin=2
mn2_7_u0 o7 m7 vss vss nmos_rvt l=20n nfin=2
mn2_7_u1 o7 m7 vss vss nmos_rvt l=20n nfin=2
mn2_7_u2 o7 m7 vss vss nmos_rvt l=20n nfin=2
mn2_7_u3 o7 m7 vss vss nmos_rvt l=20n nfin=2
mn2_7_u4 o7 m7 vss vss nmos_rvt l=20n nfin=2
mn2_7_u5 o7 m7 vss vss nmos_rvt l=20n nfin=2
mn2_7_u6 o7 m7 vss vss nmos_rvt l=20n nfin=2
mn2_7_u7 o7 m7 vss vss nmos_rvt l=20n nfin=2
cm7 m7 vss {cwire}
.ends phase_buf

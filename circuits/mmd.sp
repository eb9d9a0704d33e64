* mmd: TSPC multi-modulus divider, N = 12 .. 17 (N = n4..n0, binary, n0 the least significant bit)
*
* A 2/3 prescaler at the clock rate feeds a 4-bit Johnson counter at the half rate, with a load
* at its terminal count. N = 2 P + S: P = 6, 7 or 8 counter states (set by n4 and n1), S = n0 adds one
* clock cycle to the first counter state of the output cycle. True single-phase-clock flip-flops:
* every flop is the 9-transistor TSPC (p-latch, n-precharge, n-hold stage) with its logic in the
* first stage; its output is the complement of the first stage's function, sampled at the rising edge.
*
*            +---------------- mcb = nand(tc, n0) <------------------------------+
*            v                                                                   |
*   clk --> [F1: q1' = not(q1 or (q2 and mc))] --z1--> [F2: q2' = q1] --z2--> inv --> ckh
*                 ^ z1, ckh                                                          |
*   ckh --> [A] --j1--> [B] --j2b--> [C] --j3--> [D] --j4b--> inv --j4--> inv --> div
*            ^ j4,j3,n4  ^ j1,tc,nb,j3,j4b                |                      |
*            +-----------+--------------------------------+---- tc = nor(j3, j4b)
*                        nb = nor(n1, n4)
*
* Prescaler (clock rate): z1 = not q1, z2 = q2, ckh = not q2. It divides by 2, or by 3 when mc = 1
* at the clock edge that ends its state (q1, q2) = (0, 1). ckh rises at every such edge (q2 falls),
* so the counter steps at the very edge at which the prescaler takes mc: the extra clock cycle
* falls in the counter state that begins at that edge.
* Counter (ckh): Johnson bits j1..j4 (flops A, B, C, D hold j1, not j2, j3, not j4), main sequence
* 0000 1000 1100 1110 1111 0111 0011 0001; tc = (j3 = 0 and j4 = 1) marks the last state 0001.
*   j1' = not(j4 and (j3 or n4))           at tc: loads j1 = not n4
*   j2' = j1 or (tc and nb) or (j3 and not j4)   at tc: loads j2 = nb = (N < 14); the last term
*                                            changes nothing in the main sequence and breaks the
*                                            Johnson counter's parasitic cycle (self-starting)
*   j3' = j2, j4' = j3
* So after tc the counter starts at 0000 (N = 16, 17: 8 states), 1000 (N = 14, 15: 7) or 1100
* (N = 12, 13: 6), and the state it starts in lasts 3 clock cycles when n0 = 1 (mc = tc and n0).
*
* Timing: div = not j4 rises when the counter leaves tc, i.e. a fixed delay after the clock's rising
* edge that ends tc (benches/mmd.py: 39 ps at ff_cold, 50 ps at tt, 67 ps at ss_hot; 91 ps at ss_hot
* with cwire set to 0.3 fF in the header, every wire load doubled). div is high for 2 (P - 4)
* + S clock cycles (4 at N = 12 .. 9 at N = 17) and low for 8.
* n is taken once an output cycle, at that same clock edge, just before div rises: F1 takes n0
* (through mcb) at the edge, A and B take n4 and nb at the ckh edge that it launches through F2 and
* one inverter.
* No other state reads n, so n may change anywhere else in the cycle; the value present at that edge
* sets the length of the output cycle that starts with the following div rising edge. The logic
* changes n 0.3 to 0.8 ns after div rises: far from the edge on both sides.
* n2 and n3 are not used (for N = 12 .. 17, n4, n1 and n0 decide N). Other values of N are not
* supported: n4 = 1 gives 16 + n0, else n1 = 1 gives 14 + n0, else 12 + n0.
* Start-up: no reset is needed. benches/mmd.py starts the transistors from an all-zero power-up and
* (at N = 17) from eight set flop states, six of them in the plain Johnson counter's parasitic cycle;
* every run divides right from the third output cycle on, at tt, ss_hot and ff_cold
* (mmd_settle_cycles = 2).
* The dynamic nodes have no DC operating point of their own: simulate from uic (or add .ic).
*
* Ports: vdd vss; clk (ck0, full swing, 3.0 .. 4.0 GHz, checked at 3.0 and 4.4 GHz); n0 .. n4 (N, full
* swing logic); div (output, drives the DTC's retiming flop).
* Clock load: 8 fins of lvt gate (F1 and F2: 4 devices of 1 fin each), about 0.5 fF
* (tt nmos_lvt l=20n vgs=0.70 vds=0.70: Cgg 61.9 aF/fin; tt pmos_lvt: 55.8 aF/fin).
*
* Devices: 88. All l=20n (speed), lvt: the slvt leakage is six times higher (ss_hot pmos_slvt l=20n
* vgs=0.665 vds=0.665: Ioff 20.5 nA/fin, against ss_hot pmos_lvt: 3.33 nA/fin) and the flops hold
* charge for up to two clock cycles; with lvt a held node of about 0.3 fF moves about 7 mV in 0.67 ns
* at ss_hot (3.33 nA x 0.67 ns / 0.3 fF). Sizes:
* - F1, F2 (clock rate) nfin=1: each stage is about an inverter driving two to four fins
*   (ss_hot inv_lvt nfin=1 load=fo4: 9.78 ps), so the loop F2 -> inv -> F1 stage 1 settles well
*   inside the 114 ps half period at 4.4 GHz. benches/mmd.py with MMD_FREQS_GHZ=6.5 at ss_hot
*   counts every cycle right: 1.48 times the 4.4 GHz design point; nfin=2 buys speed that is not
*   needed for twice the clock load.
* - ckh inverter nfin=2: it clocks the four counter flops (16 gates of 1 fin) and F1 (2 gates),
*   about 1.1 fF with wire loads (ss_hot inv_lvt nfin=2 load=1f: 9.59 ps).
* - Counter A, B, C, D, gates tc, nb, mcb and inverter j4 nfin=1: they run at half the clock rate or
*   slower with one or two gate loads each (ss_hot inv_lvt nfin=1 load=fo4: 9.78 ps); B's 4-high
*   pull-up has the time that ckh is low (one clock cycle: 227 ps at 4.4 GHz; the divider still
*   counts right at 6.5 GHz at ss_hot, 154 ps).
* - div inverter nfin=2: drives the DTC flop's input (2 fins) and its wire
*   (ss_hot inv_lvt nfin=2 load=fo1: 4.64 ps).
* Every local net carries {cwire}. Figures without a table row come from benches/mmd.py (schematic).
*
.subckt mmd vdd vss clk n0 n1 n2 n3 n4 div
* F1 prescaler flop 1, z1 = Q1b, G1 = z1 & (ckh | mcb)
mf1n1 x1 z1 f1a vss nmos_lvt l=20n nfin=1
mf1n2 f1a ckh vss vss nmos_lvt l=20n nfin=1
mf1n3 f1a mcb vss vss nmos_lvt l=20n nfin=1
mf1p1 f1b z1 vdd vdd pmos_lvt l=20n nfin=1
mf1p2 f1c ckh vdd vdd pmos_lvt l=20n nfin=1
mf1p3 f1b mcb f1c vdd pmos_lvt l=20n nfin=1
mf1p4 x1 clk f1b vdd pmos_lvt l=20n nfin=1
mf1p5 y1 clk vdd vdd pmos_lvt l=20n nfin=1
mf1n4 y1 x1 f1d vss nmos_lvt l=20n nfin=1
mf1n5 f1d clk vss vss nmos_lvt l=20n nfin=1
mf1p6 z1 y1 vdd vdd pmos_lvt l=20n nfin=1
mf1n6 z1 clk f1e vss nmos_lvt l=20n nfin=1
mf1n7 f1e y1 vss vss nmos_lvt l=20n nfin=1
* F2 prescaler flop 2, z2 = Q2, G2 = z1
mf2p1 f2a z1 vdd vdd pmos_lvt l=20n nfin=1
mf2p2 x2 clk f2a vdd pmos_lvt l=20n nfin=1
mf2n1 x2 z1 vss vss nmos_lvt l=20n nfin=1
mf2p3 y2 clk vdd vdd pmos_lvt l=20n nfin=1
mf2n2 y2 x2 f2b vss nmos_lvt l=20n nfin=1
mf2n3 f2b clk vss vss nmos_lvt l=20n nfin=1
mf2p4 z2 y2 vdd vdd pmos_lvt l=20n nfin=1
mf2n4 z2 clk f2c vss nmos_lvt l=20n nfin=1
mf2n5 f2c y2 vss vss nmos_lvt l=20n nfin=1
* ckh = Q2b, the half-rate clock
mhp ckh z2 vdd vdd pmos_lvt l=20n nfin=2
mhn ckh z2 vss vss nmos_lvt l=20n nfin=2
* A: za = j1, G = j4 & (j3 | n4)
man1 xa j4 aa vss nmos_lvt l=20n nfin=1
man2 aa j3 vss vss nmos_lvt l=20n nfin=1
man3 aa n4 vss vss nmos_lvt l=20n nfin=1
map1 ab j4 vdd vdd pmos_lvt l=20n nfin=1
map2 ac j3 vdd vdd pmos_lvt l=20n nfin=1
map3 ab n4 ac vdd pmos_lvt l=20n nfin=1
map4 xa ckh ab vdd pmos_lvt l=20n nfin=1
map5 ya ckh vdd vdd pmos_lvt l=20n nfin=1
man4 ya xa ad vss nmos_lvt l=20n nfin=1
man5 ad ckh vss vss nmos_lvt l=20n nfin=1
map6 j1 ya vdd vdd pmos_lvt l=20n nfin=1
man6 j1 ckh ae vss nmos_lvt l=20n nfin=1
man7 ae ya vss vss nmos_lvt l=20n nfin=1
* B: zb = j2b, G = j1 | (tc & nb) | (j3 & j4b)
mbn1 xb j1 vss vss nmos_lvt l=20n nfin=1
mbn2 xb tc ba vss nmos_lvt l=20n nfin=1
mbn3 ba nb vss vss nmos_lvt l=20n nfin=1
mbn4 xb j3 bb vss nmos_lvt l=20n nfin=1
mbn5 bb j4b vss vss nmos_lvt l=20n nfin=1
mbp1 bc j1 vdd vdd pmos_lvt l=20n nfin=1
mbp2 bd tc bc vdd pmos_lvt l=20n nfin=1
mbp3 bd nb bc vdd pmos_lvt l=20n nfin=1
mbp4 be j3 bd vdd pmos_lvt l=20n nfin=1
mbp5 be j4b bd vdd pmos_lvt l=20n nfin=1
mbp6 xb ckh be vdd pmos_lvt l=20n nfin=1
mbp7 yb ckh vdd vdd pmos_lvt l=20n nfin=1
mbn6 yb xb bf vss nmos_lvt l=20n nfin=1
mbn7 bf ckh vss vss nmos_lvt l=20n nfin=1
mbp8 j2b yb vdd vdd pmos_lvt l=20n nfin=1
mbn8 j2b ckh bg vss nmos_lvt l=20n nfin=1
mbn9 bg yb vss vss nmos_lvt l=20n nfin=1
* C: j3 = sampled j2 (G = j2b)
mcp1 ca j2b vdd vdd pmos_lvt l=20n nfin=1
mcp2 xc ckh ca vdd pmos_lvt l=20n nfin=1
mcn1 xc j2b vss vss nmos_lvt l=20n nfin=1
mcp3 yc ckh vdd vdd pmos_lvt l=20n nfin=1
mcn2 yc xc cb vss nmos_lvt l=20n nfin=1
mcn3 cb ckh vss vss nmos_lvt l=20n nfin=1
mcp4 j3 yc vdd vdd pmos_lvt l=20n nfin=1
mcn4 j3 ckh cc vss nmos_lvt l=20n nfin=1
mcn5 cc yc vss vss nmos_lvt l=20n nfin=1
* D: j4b = sampled j3b (G = j3)
mdp1 da j3 vdd vdd pmos_lvt l=20n nfin=1
mdp2 xd ckh da vdd pmos_lvt l=20n nfin=1
mdn1 xd j3 vss vss nmos_lvt l=20n nfin=1
mdp3 yd ckh vdd vdd pmos_lvt l=20n nfin=1
mdn2 yd xd db vss nmos_lvt l=20n nfin=1
mdn3 db ckh vss vss nmos_lvt l=20n nfin=1
mdp4 j4b yd vdd vdd pmos_lvt l=20n nfin=1
mdn4 j4b ckh dc vss nmos_lvt l=20n nfin=1
mdn5 dc yd vss vss nmos_lvt l=20n nfin=1
* j4 = not j4b
mjp j4 j4b vdd vdd pmos_lvt l=20n nfin=1
mjn j4 j4b vss vss nmos_lvt l=20n nfin=1
* tc = nor(j3, j4b)
mtp1 ta j3 vdd vdd pmos_lvt l=20n nfin=1
mtp2 tc j4b ta vdd pmos_lvt l=20n nfin=1
mtn1 tc j3 vss vss nmos_lvt l=20n nfin=1
mtn2 tc j4b vss vss nmos_lvt l=20n nfin=1
* nb = nor(n1, n4)
mnp1 na n1 vdd vdd pmos_lvt l=20n nfin=1
mnp2 nb n4 na vdd pmos_lvt l=20n nfin=1
mnn1 nb n1 vss vss nmos_lvt l=20n nfin=1
mnn2 nb n4 vss vss nmos_lvt l=20n nfin=1
* mcb = nand(tc, n0)
mmp1 mcb tc vdd vdd pmos_lvt l=20n nfin=1
mmp2 mcb n0 vdd vdd pmos_lvt l=20n nfin=1
mmn1 mcb tc ma vss nmos_lvt l=20n nfin=1
mmn2 ma n0 vss vss nmos_lvt l=20n nfin=1
* div = not j4
mop div j4 vdd vdd pmos_lvt l=20n nfin=2
mon div j4 vss vss nmos_lvt l=20n nfin=2
* wire load on every local net
caa aa vss {cwire}
cab ab vss {cwire}
cac ac vss {cwire}
cad ad vss {cwire}
cae ae vss {cwire}
cba ba vss {cwire}
cbb bb vss {cwire}
cbc bc vss {cwire}
cbd bd vss {cwire}
cbe be vss {cwire}
cbf bf vss {cwire}
cbg bg vss {cwire}
cca ca vss {cwire}
ccb cb vss {cwire}
ccc cc vss {cwire}
cckh ckh vss {cwire}
cda da vss {cwire}
cdb db vss {cwire}
cdc dc vss {cwire}
cf1a f1a vss {cwire}
cf1b f1b vss {cwire}
cf1c f1c vss {cwire}
cf1d f1d vss {cwire}
cf1e f1e vss {cwire}
cf2a f2a vss {cwire}
cf2b f2b vss {cwire}
cf2c f2c vss {cwire}
cj1 j1 vss {cwire}
cj2b j2b vss {cwire}
cj3 j3 vss {cwire}
cj4 j4 vss {cwire}
cj4b j4b vss {cwire}
cma ma vss {cwire}
cmcb mcb vss {cwire}
cna na vss {cwire}
cnb nb vss {cwire}
cta ta vss {cwire}
ctc tc vss {cwire}
cx1 x1 vss {cwire}
cx2 x2 vss {cwire}
cxa xa vss {cwire}
cxb xb vss {cwire}
cxc xc vss {cwire}
cxd xd vss {cwire}
cy1 y1 vss {cwire}
cy2 y2 vss {cwire}
cya ya vss {cwire}
cyb yb vss {cwire}
cyc yc vss {cwire}
cyd yd vss {cwire}
cz1 z1 vss {cwire}
cz2 z2 vss {cwire}
.ends mmd

* bias: beta-multiplier current reference with a diode under its reference device, with start-up
* and enable. The diode adds a falling Vgs to the multiplier's rising n Vt ln K across R, so that
* the current is nearly flat over temperature and supply and follows the resistor.
*
* Topology (every gate 20 nm; mn1 and mn2 are each a stack of two l=20n devices of the same fins,
* mp3..mp7 each a stack of four, "a" on the drain side, then b, c, d; inner nodes x...; ms1 and
* ms2 one device each):
*
*     vdd ---+-----------+-----------+----------+----------+------+
*            |           |           |          |          |      |
*          mpoff(en)   mp3 (diode) mp4        mp5        mp6    mp7      PMOS mirror, gates on pg
*            |           |           |          |          |      |
*            +--- pg ----+           n1       ib_cp     ib_dtc  ib_vco   (each sources the output current)
*                 |   \              |
*                mn2   ms2 (en)     mn1 (diode)
*                 |     xs           |
*                nr    ms1 (gate pg)-n1
*                 |                  nd
*                 R                  |
*                vss                md0 (diode)
*                                   vss
*
*   mn1 (2 x 64 fins) and mn2 (2 x 2048 fins, K = 32) share the gate n1. mn1's source sits on the
*   diode md0, mn2's on R, so the loop sets Vgs(mn1) + Vgs(md0) = Vgs(mn2) + I*R:
*       I*R = n Vt ln K + Vgs(md0)
*   (the pair in weak inversion). n Vt ln K rises with absolute temperature (about +0.2 mV/K at
*   K = 32), Vgs(md0) falls (about -0.3 mV/K at its current density), so I*R holds over
*   temperature, and I follows 1/R: the current no longer rests on R's spread against the
*   temperature's, which the corners pair two ways (slow, hot and R x 1.2; fast, cold and R x 0.8)
*   but the crossings do not (fast, hot and R x 0.8 added up). The core runs twice an output's
*   current in each branch (mp3, mp4: 4 x 1024 fins; each output 4 x 512).
*   Start-up: the switch ms2 (gate en) from pg to xs, then ms1 (gate pg) from xs to n1: a diode
*   from pg to n1. In the zero-current state pg sits at vdd and n1 at vss, so ms1 conducts and
*   lifts n1 until the loop runs; in operation pg - n1 is -0.07 V (slow, -20 C, 0.665 V) to
*   +0.23 V (fast, 105 C, 0.735 V), where ms1 passes little: its leakage into n1 raises the
*   outputs by at most 1.2 % at tt (105 C, 0.735 V) and 1.9 % at the fast process there, 0.3 %
*   or less at 0.665 V and nothing measurable at -20 C (DC operating points of the cell with and
*   without the start-up). ms2 sits on the pg side and is on in operation, so xs is held at pg:
*   no node of the cell is left between two devices that are off. The cell before had ms1 as
*   three devices in series under ms2: in operation their inner nodes were held by leakage alone,
*   which at -20 C left Newton's matrix near singular, and the held operating points of bench vco
*   and bench dtc failed at ff_cold and at the -20 C crossings (docs/notes/bias-startup-nodes.md).
*   characterise/bias_sizing.py gives ms1's and ms2's offsets no weight at the three corners.
*   Enable: en = 1 runs. en = 0 turns mpoff on (pg to vdd, every PMOS off, all three outputs at zero
*   current) and ms2 off (start-up disconnected, so nothing flows from vdd to vss).
*
* Ports: vdd vss en ib_cp ib_dtc ib_vco
*   ib_cp, ib_dtc, ib_vco: PMOS mirror drains, each sourcing the reference current into the
*   receiving block's diode-connected NMOS.
*
* Why these sizes. The project reads the specification's 20 mV as the sigma of one fin (delvtrand
* sigma vt_sigma / sqrt(fins) an instance; a longer gate is not credited), so only fins buy
* matching, and the PMOS mirror (mp3..mp7) keeps the fins, the four-gate stacks and the 19.5 nA a
* fin (tt) of the cell before, whose reasons hold as they were: weak inversion, where an offset
* moves a mirror's current by gm/Id x dVt and more fins keep lowering it; mp3 twice an output's
* fins at the same current a fin; four gates in series, so that an output follows its load's
* voltage little (the loads differ: the pump's, the DTC's and the VCO's diodes, ib_sink).
* Choices, each with its figure (characterise/bias_sizing.py: a linearised per-device run on the
* kit's BSIM-CMG at each corner; "%/mV" is an output's change per mV of that device's offset):
*   - The diode md0 (the cause, above): the cell before ran I*R = n Vt ln K alone through R and
*     a triode NMOS (K = 8, 1.52k and mnr), and its outputs went from 6.76 uA (slow, 0.665 V,
*     -20 C) to 17.08 uA (fast, 0.735 V, 105 C), a ratio of 2.53 over the twelve crossings of the
*     supply's and the temperature's ends with the three processes; at the fast hot end the DTC's
*     full scale fell to 279 ps and the top bands' overlap to 0.3 % (docs/notes/bias-crossings.md).
*     With md0 the same crossings span 8.11 to 12.22 uA, a ratio of 1.51: 9.49 .. 9.85 uA at the
*     typical process, 8.11 .. 8.41 slow, 11.72 .. 12.22 fast (a transient from the supply's ramp,
*     400 ns, outputs into ib_sink). What is left is the resistor's own spread (x1.2, x0.8), which
*     the process's Vgs offsets (some 15 mV of the 0.32 V across R) reduce a little, and the
*     supply's 0.4 to 0.6 % per 10 mV (the PMOS stacks' drain conductance, and at 105 C the
*     start-up's leakage, below).
*   - md0: nmos_lvt, 64 fins, one 20 nm gate, at 0.3 uA a fin (tt): the current density at which
*     its Vgs falls with temperature as fast as n Vt ln 32 rises. The change of an output from -20
*     to 105 C at each process and supply end: -0.9 to +0.8 % with this cell; in study runs of the
*     cell alone with R at 14 to 15k, md0 of 48 fins +0.3 to +1.4 %, of 80 fins -1.4 to +0.3 %,
*     slvt of 64 fins -1.5 to +7.3 % (a tilt that follows the supply), rvt of 128 fins -1.7 to
*     +2.6 % with n1 at 0.52 V. Its own offset adds straight to the 0.32 V across R: -0.81 %/mV at
*     tt (2.5 mV a sigma, 0.8 % of the output).
*   - K = 32 (8 before): n Vt ln K sets the rising half of I*R, so K follows from md0's slope;
*     the pair's offset now moves the current by its share of 0.32 V, not of the 60 mV before
*     (mn1 0.4 %/mV a device at tt against 0.7 to 0.9 before), so mn1 could shrink to 64 fins a
*     gate while mn2 keeps its 2048.
*   - slvt for mn1 and mn2 (rvt before): n1 is Vgs(mn1) + Vgs(md0) and mp4 needs headroom under it;
*     with rvt n1 reached 0.59 V at 0.665 V (mp4 left 72 mV), with slvt 0.46 V at most.
*   - R = 16.4k ({rscale}): 9.69 / 8.11 / 12.11 uA at tt / ss_hot / ff_cold (DC, outputs into
*     ib_sink). The level sits between two bounds the blocks set: the DTC, whose full scale goes as
*     1 / ib (its mirror 4.58 x, circuits/dtc.sp), at the fast process and the low supply, and the
*     loop's bandwidth, which goes with the pump's current (5.5 x ib at the loop's code 1), between 2 and 6 MHz
*     with the VCO's gain at every band at the three corners (docs/notes/bias-crossings.md gives the
*     figures); at the slow process's -20 C, 0.665 V crossing it reaches 6.57 MHz, where the VCO's
*     gain is highest (docs/notes/loop-bandwidth-cold-crossing.md; signoff/pending).
* Linearised sigma of each output (the three alike), characterise/bias_sizing.py on this circuit:
*   2.18 % (tt), 1.85 % (ss_hot), 2.46 % (ff_cold) (2.68 / 2.10 / 3.14 % before); the largest terms
*   are mp3's, the output's own stack and md0's (tt: mp3 0.59 to 0.66 % a device, mp5 0.70 to 0.79
*   %, md0 0.81 %, mn1 0.38 to 0.43 %).
* Sizes (device tables: characterise/tables/{tt,ss_hot,ff_cold}.md, and the operating points of
* characterise/bias_sizing.py below their lowest rows):
*   mn1a/b: nmos_slvt 64 fins each (0.3 uA/fin at tt); mn2a/b: 2048 fins each (K = 32).
*   md0: nmos_lvt 64 fins, the core current (2 x the output's).
*   mp3a..d, mp4a..d: pmos_rvt 1024 fins each; mp5a..d, mp6a..d, mp7a..d: 512 fins each: each
*     output is half of mp3's current.
*   R = 16.4k ({R*rscale}); about 0.32 V across it at every corner.
*   Operating point (tt): pg 0.460 V, n1 0.401 V, nr 0.318 V, the outputs about 0.23 V into
*   ib_sink; over the crossings pg sits 0.18 (105 C) to 0.28 V (-20 C) under vdd and n1 at 0.33 to
*   0.46 V.
*   ms1: nmos_rvt 1 fin (the least leakage into n1 at 105 C); ms2: nmos_rvt 4 fins; mpoff:
*     pmos_rvt 8 fins, holds pg (about 0.35 pF of gates) at vdd.
* Cost: 18 637 fins (18 976 before), op Cgg summed over the devices 459 / 427 / 493 fF (tt / ss_hot /
*   ff_cold). Bench blocks (the clean-clone CI run of commit 8bac80a, tt / ss_hot / ff_cold): the
*   start from a supply ramp, bias_start_ns 9.63 / 8.77 / 9.15 ns (13.61 ns at tt before); 10 ns
*   after en rises again an output is 1.35 / 1.76 / 0.17 % from its level (bias_reon_err_pct;
*   14.9 % at tt and 27.7 % at ff_cold before); the off current (en = 0, the PMOS stacks' leakage
*   at vgs = 0) 58.1 / 97.2 / 52.6 nA (bias_off_na; 56.6 nA at tt before).
* Every internal net (pg, n1, nd, nr, xs and each stack's inner node) carries {cwire}.

.subckt bias vdd vss en ib_cp ib_dtc ib_vco
mn1a n1 n1 xn1 vss nmos_slvt l=20n nfin=64
mn1b xn1 n1 nd vss nmos_slvt l=20n nfin=64
mn2a pg n1 xn2 vss nmos_slvt l=20n nfin=2048
mn2b xn2 n1 nr vss nmos_slvt l=20n nfin=2048
rr nr vss {16.4k*rscale}
md0 nd nd vss vss nmos_lvt l=20n nfin=64
cnd nd vss {cwire}
mp3a pg pg xmp31 vdd pmos_rvt l=20n nfin=1024
mp3b xmp31 pg xmp32 vdd pmos_rvt l=20n nfin=1024
mp3c xmp32 pg xmp33 vdd pmos_rvt l=20n nfin=1024
mp3d xmp33 pg vdd vdd pmos_rvt l=20n nfin=1024
cxmp31 xmp31 vss {cwire}
cxmp32 xmp32 vss {cwire}
cxmp33 xmp33 vss {cwire}
mp4a n1 pg xmp41 vdd pmos_rvt l=20n nfin=1024
mp4b xmp41 pg xmp42 vdd pmos_rvt l=20n nfin=1024
mp4c xmp42 pg xmp43 vdd pmos_rvt l=20n nfin=1024
mp4d xmp43 pg vdd vdd pmos_rvt l=20n nfin=1024
cxmp41 xmp41 vss {cwire}
cxmp42 xmp42 vss {cwire}
cxmp43 xmp43 vss {cwire}
mp5a ib_cp pg xmp51 vdd pmos_rvt l=20n nfin=512
mp5b xmp51 pg xmp52 vdd pmos_rvt l=20n nfin=512
mp5c xmp52 pg xmp53 vdd pmos_rvt l=20n nfin=512
mp5d xmp53 pg vdd vdd pmos_rvt l=20n nfin=512
cxmp51 xmp51 vss {cwire}
cxmp52 xmp52 vss {cwire}
cxmp53 xmp53 vss {cwire}
mp6a ib_dtc pg xmp61 vdd pmos_rvt l=20n nfin=512
mp6b xmp61 pg xmp62 vdd pmos_rvt l=20n nfin=512
mp6c xmp62 pg xmp63 vdd pmos_rvt l=20n nfin=512
mp6d xmp63 pg vdd vdd pmos_rvt l=20n nfin=512
cxmp61 xmp61 vss {cwire}
cxmp62 xmp62 vss {cwire}
cxmp63 xmp63 vss {cwire}
mp7a ib_vco pg xmp71 vdd pmos_rvt l=20n nfin=512
mp7b xmp71 pg xmp72 vdd pmos_rvt l=20n nfin=512
mp7c xmp72 pg xmp73 vdd pmos_rvt l=20n nfin=512
mp7d xmp73 pg vdd vdd pmos_rvt l=20n nfin=512
cxmp71 xmp71 vss {cwire}
cxmp72 xmp72 vss {cwire}
cxmp73 xmp73 vss {cwire}
ms2 xs en pg vss nmos_rvt l=20n nfin=4
ms1 xs pg n1 vss nmos_rvt l=20n nfin=1
mpoff pg en vdd vdd pmos_rvt l=20n nfin=8
cpg pg vss {cwire}
cxs xs vss {cwire}
cn1 n1 vss {cwire}
cnr nr vss {cwire}
cxn1 xn1 vss {cwire}
cxn2 xn2 vss {cwire}
.ends bias

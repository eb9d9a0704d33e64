* bias: beta-multiplier (constant-gm) current reference with start-up and enable.
*
* Topology (every gate 20 nm; mn1 and mn2 are each a stack of two l=20n devices of the same fins,
* mp3..mp7 each a stack of four, "a" on the drain side, then b, c, d; inner nodes x...; ms1 a
* stack of three, ms2 of two):
*
*     vdd ---+-----------+-----------+----------+----------+------+
*            |           |           |          |          |      |
*          mpoff(en)   mp3 (diode) mp4        mp5        mp6    mp7      PMOS mirror, gates on pg
*            |           |           |          |          |      |
*            +--- pg ----+           n1       ib_cp     ib_dtc  ib_vco   (each sources 10 uA)
*                 |   \              |
*                mn2   ms1 (diode)  mn1 (diode)
*                 |     |            |
*                nr    sx--ms2(en)--n1
*                 |
*                 R
*                nrm
*                 |
*                mnr (gate en: a triode resistor)
*                vss
*
*   mn1 (2 x 256 fins) and mn2 (2 x 2048 fins, K = 8) share the gate n1; the loop sets
*   Vgs(mn1) = Vgs(mn2) + I*R, so I rests on R (with mnr) and the device law, not on vdd. The core
*   runs 20 uA in each branch (mp3, mp4: 4 x 1024 fins), and each output (4 x 512 fins) at the same
*   current a fin, so each output sources 10 uA.
*   Start-up: ms1 is a diode from pg to n1 through the switch ms2. In the zero-current state pg
*   sits at vdd and n1 at vss, so ms1 conducts and lifts n1 until the loop runs; in operation
*   pg - n1 is 0.19 to 0.24 V, where three 20 nm gates in series pass little (at ss_hot, the
*   hottest, 1 mV on one of them moves the outputs 0.013 %).
*   Enable: en = 1 runs. en = 0 turns mpoff on (pg to vdd, every PMOS off, all three outputs at zero
*   current) and ms2 off (start-up disconnected, so nothing flows from vdd to vss).
*
* Ports: vdd vss en ib_cp ib_dtc ib_vco
*   ib_cp, ib_dtc, ib_vco: PMOS mirror drains, each sourcing the reference current into the
*   receiving block's diode-connected NMOS.
*
* Why these sizes: mismatch. The project reads the specification's 20 mV as the sigma of one fin
* (delvtrand sigma vt_sigma / sqrt(fins) an instance; a longer gate is not credited), so only fins
* buy matching. The cell before (mn1 2, mn2 8, mp3..mp7 4 fins, l=40n) moved its outputs with a
* linearised sigma of 44 / 24 / 57 % (tt / ss_hot / ff_cold; characterise/bias_sizing.py, below):
* 1 mV on mp3 moved the outputs 2.9 %, on mn1 or mn2 1.6 to 1.7 %, on an output device 1.2 %.
* Choices, each with its figure from characterise/bias_sizing.py (linearised per-device run, the
* kit's BSIM-CMG at each corner; "%/mV" is an output's change per mV of that device's offset):
*   - Weak inversion everywhere (10 nA a fin in mp3..mp7 and mn2, 78 nA a fin in mn1): for a fixed
*     current an offset moves a mirror's current by gm/Id x dVt, and gm/Id x vt_sigma / sqrt(fins)
*     keeps falling with more fins only while the device goes deeper into weak inversion, where
*     gm/Id stops rising (the tables' lowest rows: "tt pmos_rvt l=20n id=0.1u vds=0.35" gm/Id 33.5,
*     "tt nmos_rvt l=20n id=0.1u" 35.9; ff_cold 39.8 and 42.4, the corner that needs most fins).
*     A higher current a fin (the overdrive) lowers gm/Id, but at a fixed current it needs fewer
*     fins, and in strong inversion at one gate length gm/Id x sigma_Vt does not fall with fins at
*     all: only the fin count at weak inversion lowers it. The outputs stay at 10 uA (the blocks
*     they feed were sized for it); the core runs 20 uA a branch, so that mp3 has twice an
*     output's fins at the same current a fin.
*   - K = 8 (4 before): in weak inversion I*R = n Vt ln K, so K = 8 raises I*R (across R and mnr) to
*     about 60 mV at tt (76 at ss_hot) and an offset between mn1 and mn2 moves the current 0.7 to
*     0.9 %/mV (1.6 to 1.7 before); a mirror error between mp3 and mp4 is divided by about ln K (mp4
*     0.6 to 0.9 %/mV). (K + 1) / (sqrt K ln K) is near its least for K = 8 to 16, so 8 costs
*     the fewest fins of mn2 for a given offset of the pair.
*   - mp3 is the largest device: its offset moves pg, which every output copies at gm/Id, and the
*     core corrects only part of it (2.3 to 2.6 %/mV at tt); mp5..mp7 (1.6 to 1.9 %/mV) come next.
*   - rvt for every core device (slvt before): in weak inversion the flavour does not change gm/Id,
*     and rvt's higher thresholds put pg - n1 in operation at 0.23 V (tt; 0.37 V with lvt), which
*     keeps the diode start-up ms1 off (with lvt its leakage moved the outputs 2 % a sigma).
*   - Stacks: ASAP7 draws one gate length (20 nm); where a longer device is wanted each device is
*     l=20n devices of the same fins in series, each drawing its own offset: two for mn1 and mn2
*     (the ratio mn2 : mn1; characterise/tables section 5a: at 0.3 uA/fin a two-gate stack's
*     gm/gds is 1.0 to 1.1 times an l=40n device's for nmos_rvt, its gm/Id 0.93 times), four for
*     mp3..mp7: at 10 nA/fin the PMOS outputs' drain conductance sets how each output follows its
*     load's voltage, and the loads differ (ib_sink, the pump's, the DTC's and the VCO's diodes;
*     a weak-inversion DTC mirror tried with this cell put its port near 0.25 V). An output's
*     current from 0.2 to 0.5 V at its port (DC sweep, outputs of the other two into ib_sink):
*     two-gate stacks of 1024 fins 11.38 to 9.80 uA (tt), four-gate stacks of 512 fins 9.98 to
*     9.30 uA (tt) and 10.74 to 9.91 uA (ff_cold), with the same fins a device in all and the
*     same linearised sigma (2.6 % at tt).
* Linearised sigma of each output (the three alike), characterise/bias_sizing.py on this circuit:
*   2.68 % (tt), 2.10 % (ss_hot), 3.14 % (ff_cold; with R alone, 2.63 / 1.95 / 3.13 %); the
*   largest terms are mp3's, the output's own
*   stack and mn1's (at ff_cold with two-gate stacks of the same fins: mp3 1.11 + 1.41 %, mp5
*   1.07 + 1.43 %, mn1 1.01 + 1.14 %). Over the 8 seeds of bench mismatch (`signoff sim
*   signoff/rudi.toml mismatch --corner C`): the largest change of an output from the nominal
*   die's 4.15 / 3.36 / 5.47 % (tt / ss_hot / ff_cold; ib_vco, seed 2; ib_cp -3.73 / -3.36 /
*   -3.99 %, ib_dtc +3.67 / +2.24 / +4.68 %), row mm_bias_spread (max 10 %)
*   (docs/notes/bias-mismatch.md).
* Sizes (device tables: characterise/tables/{tt,ss_hot,ff_cold}.md, and the operating points of
* characterise/bias_sizing.py below their lowest rows; currents from benches/blocks.py):
*   mn1a/b: nmos_rvt 256 fins each, 20 uA (78 nA/fin); mn2a/b: 2048 fins each (K = 8), 9.8 nA/fin.
*   mp3a..d, mp4a..d: pmos_rvt 1024 fins each, 20 uA; mp5a..d, mp6a..d, mp7a..d: 512 fins each,
*     10 uA: 19.5 nA a fin in every PMOS device, so each output is half of mp3's current.
*   R = 1.52k (ideal, {R*rscale}) in series with mnr, nmos_rvt 4 fins in triode (gate en, at vdd
*     in operation; about 0.4 of the series resistance at tt): 9.85 / 9.61 / 10.90 uA at tt /
*     ss_hot / ff_cold (DC, outputs into ib_sink), against 9.92 / 9.60 / 10.96 of the cell before,
*     whose shape over the corners the loop was designed on (the model's bandwidth rows: 5.785 MHz
*     at ss_hot against the 6 MHz limit, 2.028 MHz at ff_cold against 2; README results table).
*     Why mnr: in weak inversion I = n Vt ln K / R, so with R alone (2.95k) the cell gave 10.02 /
*     10.67 / 10.75 uA, the ratio ff_cold / ss_hot 1.007 (the rscale spread against the
*     temperature), where the cell before had 1.142; a triode MOS's resistance rises with
*     temperature and the slow process and falls with the supply, which restores the ratio: 1.134
*     with 1.52k and 4 fins (1.068 with 2.2k and 8 fins). Cost: the supply moves the current
*     1.2 % per 10 mV at tt (0.5 % with R alone; DC, vdd 0.68 and 0.70 V); mnr's own offset
*     (10 mV a sigma) adds little (linearised sigma 2.68 % against 2.63 % at tt).
*   Operating point (tt): pg about 0.46 V, n1 0.27 V, the outputs 0.23 V into ib_sink.
*   ms1a/c/b: nmos_rvt 4 fins, three in series (0.7 V across them from the zero state, 0.23 V in
*     operation); ms2a/b: nmos_rvt 4 fins, two in series; mpoff: pmos_rvt 8 fins, holds pg (about
*     0.4 pF of gates) at vdd.
* Cost: 18 976 fins (the cell before: 33), op Cgg summed over the devices 468 / 444 / 497 fF (tt /
*   ss_hot / ff_cold; about 0.35 pF of it on pg, 0.1 pF on n1). The start from a supply ramp is
*   slower, as those gates sit on nodes that a few uA charge and in weak inversion the last 50 mV
*   carry most of the current: bench blocks' bias_start_ns 13.61 ns at tt (1.03 before), and its
*   deck run alone 9.19 ns at ss_hot, 16.87 ns at ff_cold; the re-enable 10 ns after en rises is
*   still 14.9 % (tt) and 27.7 % (ff_cold) short (bias_reon_err_pct; 0.002 % before). The off
*   current (en = 0) is the PMOS stacks' leakage at vgs = 0: bias_off_na 56.6 nA at tt (2.2
*   before), 84 nA at ss_hot. The figures: docs/notes/bias-mismatch.md.
* Every internal net (pg, n1, nr, nrm, sx and each stack's inner node) carries {cwire}.

.subckt bias vdd vss en ib_cp ib_dtc ib_vco
mn1a n1 n1 xn1 vss nmos_rvt l=20n nfin=256
mn1b xn1 n1 vss vss nmos_rvt l=20n nfin=256
mn2a pg n1 xn2 vss nmos_rvt l=20n nfin=2048
mn2b xn2 n1 nr vss nmos_rvt l=20n nfin=2048
rr nr nrm {1.52k*rscale}
mnr nrm en vss vss nmos_rvt l=20n nfin=4
cnrm nrm vss {cwire}
mp3a pg pg xmp31 vdd pmos_rvt l=20n nfin=1024
mp3b xmp31 pg xmp32 vdd pmos_rvt l=20n nfin=1024
mp3c xmp32 pg xmp33 vdd pmos_rvt l=20n nfin=1024
mp3d xmp33 pg vdd vdd pmos_rvt l=20n nfin=1024
mp4a n1 pg xmp41 vdd pmos_rvt l=20n nfin=1024
mp4b xmp41 pg xmp42 vdd pmos_rvt l=20n nfin=1024
mp4c xmp42 pg xmp43 vdd pmos_rvt l=20n nfin=1024
mp4d xmp43 pg vdd vdd pmos_rvt l=20n nfin=1024
mp5a ib_cp pg xmp51 vdd pmos_rvt l=20n nfin=512
mp5b xmp51 pg xmp52 vdd pmos_rvt l=20n nfin=512
mp5c xmp52 pg xmp53 vdd pmos_rvt l=20n nfin=512
mp5d xmp53 pg vdd vdd pmos_rvt l=20n nfin=512
mp6a ib_dtc pg xmp61 vdd pmos_rvt l=20n nfin=512
mp6b xmp61 pg xmp62 vdd pmos_rvt l=20n nfin=512
mp6c xmp62 pg xmp63 vdd pmos_rvt l=20n nfin=512
mp6d xmp63 pg vdd vdd pmos_rvt l=20n nfin=512
mp7a ib_vco pg xmp71 vdd pmos_rvt l=20n nfin=512
mp7b xmp71 pg xmp72 vdd pmos_rvt l=20n nfin=512
mp7c xmp72 pg xmp73 vdd pmos_rvt l=20n nfin=512
mp7d xmp73 pg vdd vdd pmos_rvt l=20n nfin=512
ms1a pg pg xs1 vss nmos_rvt l=20n nfin=4
ms1c xs1 pg xs3 vss nmos_rvt l=20n nfin=4
ms1b xs3 pg sx vss nmos_rvt l=20n nfin=4
ms2a sx en xs2 vss nmos_rvt l=20n nfin=4
ms2b xs2 en n1 vss nmos_rvt l=20n nfin=4
mpoff pg en vdd vdd pmos_rvt l=20n nfin=8
cpg pg vss {cwire}
cn1 n1 vss {cwire}
cnr nr vss {cwire}
csx sx vss {cwire}
cxn1 xn1 vss {cwire}
cxn2 xn2 vss {cwire}
cxmp31 xmp31 vss {cwire}
cxmp32 xmp32 vss {cwire}
cxmp33 xmp33 vss {cwire}
cxmp41 xmp41 vss {cwire}
cxmp42 xmp42 vss {cwire}
cxmp43 xmp43 vss {cwire}
cxmp51 xmp51 vss {cwire}
cxmp52 xmp52 vss {cwire}
cxmp53 xmp53 vss {cwire}
cxmp61 xmp61 vss {cwire}
cxmp62 xmp62 vss {cwire}
cxmp63 xmp63 vss {cwire}
cxmp71 xmp71 vss {cwire}
cxmp72 xmp72 vss {cwire}
cxmp73 xmp73 vss {cwire}
cxs1 xs1 vss {cwire}
cxs2 xs2 vss {cwire}
cxs3 xs3 vss {cwire}
.ends bias

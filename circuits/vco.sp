* vco: four-stage pseudo-differential ring oscillator, eight phases 45 degrees apart, tuned by an
* NMOS current-starving footer on vctrl beside two fixed footers (a mirror of ib and an always-on
* device), with a 4-bit binary-weighted band of PMOS (MOS) capacitors on every ring node and
* resistors between adjacent phases.
*
* Topology:
*
*   Eight ring inverters, each p(j) -> p(j+5 mod 8), sources of the NMOS on the virtual ground vsn:
*     p0->p5  p1->p6  p2->p7  p3->p0  p4->p1  p5->p2  p6->p3  p7->p4
*   Stage k (k = 1..4) is the pair of inverters that drives p(k-1) and p(k+3). Each inverter adds one
*   inversion and one stage delay, so p(j+5) = p(j) + 180 + 45 degrees and the ring closes with
*   8 stage delays a period: p(k) lags p0 by k x 45 degrees.
*
*   One ring inverter (eight alike), one latch pair (four alike), one phase resistor (eight alike):
*
*            vdd                               vdd        vdd
*             |                                 |          |
*           mp(j)                            mlp(j)a    mlp(j)b      gate of a: p(j), drain p(j+4)
*   p(j) --+  |--- p(j+5 mod 8)                 |          |         gate of b: p(j+4), drain p(j)
*           mn(j)                             p(j+4)      p(j)
*             |                                                      p(k) --rph(k)-- p(k+1 mod 8)
*            vsn  (shared by the eight mn; cvsn to vss)
*             |
*      +------+------+---------+
*      |             |         |
*     mft           mfm       mfo          ib --+-- mfd (diode to vss)
*   gate vctrl    gate ibf   gate vdd           +-- rib -- ibf -- cibf to vss
*      |             |         |
*     vss           vss       vss
*
*   The latch pair between p(j) and p(j+4), j = 0..3, keeps the complementary nodes of a stage
*   apart. The differential loop (d(k) = p(k) - p(k+4)) has an odd number of inversions and
*   oscillates; the common-mode loop (p(k) + p(k+4)) has four and can latch: p0 p2 p4 p6 low,
*   p1 p3 p5 p7 high, a stable dc state, which a start from rest reached at band 15
*   (docs/notes/vco-start-common-mode.md). The resistors rph between adjacent phases pull every
*   node of that state towards its two opposite neighbours, across the next stage's threshold;
*   in the eight-phase mode they only average neighbouring edges (all eight alike).
*
*   Band: on every ring node p(k), four PMOS capacitors mvp<k>b<i> (gate on the node, source and drain
*   on band bit b<i>, bulk vdd), 1:2:4:8 in fins. b<i> = 1 (vdd) lets a channel form while the node is
*   low; b<i> = 0 leaves only overlap and fringe capacitance. A higher code is more capacitance and a
*   lower frequency. The eight nodes of a band line swing 45 degrees apart, so the displacement
*   currents into a band line cancel but for the line's ripple at eight times the oscillation
*   frequency (benches/drivers.sp, lg_drv_band, gives it with its driver).
*
* Ports: vdd vss vctrl b0 b1 b2 b3 ib p0 p1 p2 p3 p4 p5 p6 p7
*   vctrl: control voltage; the loop runs it over 0.25 .. 0.50 V (the vco bench's range, where the
*     gain is within about 2:1 of its peak); the frequency rises with vctrl.
*   b3..b0: band, full-swing logic through lg_drv_band, b0 the least significant bit; a higher
*     code is a lower frequency.
*   ib: the bias block's output (9.7 uA at tt, 8.1 to 12.2 uA over the corners and crossings:
*     circuits/bias.sp) sourced into the port; ends in the diode mfd.
*   p0..p7: 0, 45, ..., 315 degrees; p(k) and p(k+4) complementary. They are the ring nodes; the
*     phase buffers isolate them from the lanes.
*
* Device count: 16 (ring inverters) + 8 (latch) + 32 (band) + 8 (footers and ib diode: four
* stacks of two) = 64 transistors; 8 phase resistors, rib and two capacitors.
*
* Sizes. Device tables: characterise/tables/{tt,ss_hot,ff_cold}.md (written by characterise/sweep.py).
* Frequencies, powers and noise quoted are from the vco bench (benches/vco.py) and the phase-noise
* estimate (benches/noise_vco.py) on this schematic.
*   Scale: every ring, latch, band and tuning-footer device and cvsn are twice the first sized
*     ring (docs/notes/vco-power.md): the phase-noise estimate halves the ring's own noise PSD
*     at twice its power (0.75 mW at the tt lock point, against 0.37 mW).
*   mp*, mn* (ring inverters): pmos_lvt / nmos_lvt l=40n nfin=64. l=40n: twice the minimum length,
*     for lower flicker noise. lvt: tables section 3 rows "tt nmos_lvt l=40n vgs=0.70 vds=0.35"
*     30.6 uA/fin and "tt pmos_lvt l=40n vgs=0.70 vds=0.35" 21.7 uA/fin; in the sizing runs (a
*     4-fin version of this ring) an slvt ring left the ff_cold band-15 bottom at 2.76 GHz, over the
*     2.7 GHz aimed at, and lvt gave 2.13 GHz.
*   mlp* (latch): pmos_lvt l=40n nfin=32, half the inverter's PMOS: holds p(j) and p(j+4)
*     complementary yet lets the ring run at the lowest current (band 15 at the bottom of vctrl,
*     ss_hot: 1.88 GHz in the vco bench).
*   rph* (phase resistors): 2 kOhm ({rscale}). In the first sized ring (half these fins) preset
*     into the common-mode state at tt, band 0, vctrl 0.50 V (the strongest footer): 10 kOhm stayed
*     latched, 6 kOhm and 4 kOhm broke out into the eight-phase mode; 4 kOhm there, halved with the
*     ring, leaves 1.5 times margin to 6 kOhm, and still 1.25 times at ss_hot's rscale (1.2). Cost
*     in the first ring at the tt lock point: +0.4 % frequency, +3 % VCO power, +11 % gain.
*   mvp* (band): pmos_slvt l=40n nfin = 72, 144, 288, 576 for b0..b3 (binary). slvt: the channel
*     forms over most of the swing (tables section 1 vth 0.204 V for "tt pmos_slvt l=40n", 0.264 V for
*     lvt); section 3 "tt pmos_slvt l=40n" Cgg 22.6 aF/fin at vgs = 0 and 97.9 aF/fin at vgs = 0.70.
*     MOS capacitors do not follow cscale, which keeps the corners together
*     (docs/notes/vco-corner-spread.md). The unit (36 fins in the first ring) put the ff_cold
*     band-15 bottom at 2.62 GHz.
*   Stacks: ASAP7 draws one gate length (20 nm); a longer gate is gates in series, and the model
*     card is fitted near 21 nm, so a single l=40n device is an extrapolation of it. The four
*     footer devices mft, mfm, mfd, mfo are each two l=20n devices of the same fins in series
*     (mft1 over mft2 and so on; inner nodes xft, xfm, xfd, xfo), as the stack differs from the
*     single l=40n device by more than 10 % in what each rests on (tables section 5: Ion 0.69 to
*     0.74 times, gm/Id 0.73 to 0.75 times at 10 uA/fin, vgs +12 to +15 % there;
*     docs/notes/l40-stack.md). The ring inverters, the latch and the band capacitors differ too
*     (drive 0.69 to 0.78 times; a capacitor of two 20 nm gates has twice the off capacitance),
*     but stay single l=40n devices: as stacks, with the band at l=20n and twice the fins, the
*     ss_hot band-0 top fell from 4.75 to 2.07 GHz (the ff_cold band-15 bottom from 2.82 to 1.59
*     GHz) in study runs of the vco bench's deck, and no resize tried kept both range rows
*     (docs/notes/l40-stack.md). Their sizes below rest on the extrapolated device.
*   mft (tuning footer): nmos_slvt nfin=40, two l=20n gates in series, gate vctrl. slvt because
*     vctrl spans the loop's range (tables section 3 "tt nmos_slvt l=40n vgs=0.35 vds=0.35" 8.15
*     uA/fin and "vgs=0.55" 24.9 uA/fin for the single device of the first cut), so the footer's
*     share changes over the whole range. 37 fins: the single device's 24 fins set the gain, and
*     at the lock point's gate voltage (about 0.38 V) a stacked fin carries about 0.72 times the
*     current and 0.7 times the gm (tables section 5a "tt nmos_slvt l=40n/stack": vgs 0.333
*     against 0.305 V at 5 uA/fin, 0.422 against 0.373 V at 10 uA/fin, gm/Id 10.0 and 6.1 against
*     12.7 and 8.2), so about 35 fins, rounded up as the study below showed.
*     33 fins (the current matched instead) left the gain at the lock point 6.8 % (tt) to 16 %
*     (ff_cold) under the single device's in the vco bench; in study runs of band 11 at ff_cold
*     (vctrl 0.38, 0.42, 0.46 V) 37 fins gave 1.95 and 1.53 GHz/V between the levels against
*     1.93 and 1.53 for the single device (33 fins: 1.80 and 1.40).
*     40 fins, with mfo at 53 (below): the top bands' overlap at the fast process, 105 C and
*     0.735 V. There the fixed footers carry 92 % of the ring's current at vctrl = 0.25 V (band 0,
*     mft 105 uA, mfm 194, mfo 1018 with 37 / 56 fins and circuits/bias.sp at a first R of 14.8k,
*     13.6 uA), so each band tunes over 10 to 12 % against a top band step of 10.6 %: bands 0 / 1
*     overlapped 4.5 % (6.5 % with R = 16.4k, 12.2 uA). Three more fins of mft and three fewer of mfo give
*     17.4 % there; 39 / 52 gave 18.0 % and 41 / 52 20.7 %, with the highest frequency at ss_hot
*     4.55 to 4.59 GHz, and 44 / 48 gave 31.4 % but a gain at the ss_hot lock point of 2.71 GHz/V
*     against 1.46 with 37 / 56 (vco bench study runs at ff_cold 105 C 0.735 V, ss_hot, ff_cold
*     and tt; docs/notes/bias-crossings.md). The gain rises with the tuning share at every corner,
*     and the loop's bandwidth with it; the share was taken on the bandwidths at the three
*     corners (model rows, the same note). At the crossings the loop's bandwidth reaches 6.57
*     MHz at the slow process's -20 C, 0.665 V, past the specification's 6 (bench loopgain, rows
*     x_loop_*; signoff/pending; docs/notes/loop-bandwidth-cold-crossing.md).
*   mfm (fixed footer, mirror): nmos_slvt nfin=16, two l=20n gates in series like its diode mfd
*     (so the mirror copies the same current a fin as before), gate ibf = the diode's gate voltage
*     through rib/cibf: the bias-defined part of the fixed footer. It was 64 fins (twice the first ring's
*     32); at 64 the bias cell's noise it copies into the ring was most of the VCO's 1/f^3 noise,
*     and a mirror passes noise as its transconductance squared, so a quarter of the fins cuts that
*     path by 16 (docs/notes/vco-bias-noise.md).
*   mfo (fixed footer, always on): nmos_rvt nfin=53, two l=20n gates in series, gate vdd (a quiet
*     gate): the rest of the fixed footer. 53 fins: three fewer than the 56 below, for the top
*     bands' overlap at the fast hot end (mft, above). 56 fins: the single l=40n device's 40 over the stack's
*     current at vgs = vdd, 0.69 to 0.73 times (tables section 5c "nmos_rvt l=40n/stack" Ion). The
*     40 fins of the single device were sized to give back the 48 fins taken from mfm: tables section 3 at vds = 0.35 V,
*     "tt nmos_rvt l=40n vgs=0.70" 25.1 uA/fin against "tt nmos_slvt l=40n vgs=0.35" 8.15 and
*     "vgs=0.40" 12.2 uA/fin (the mirror's gate sits at about 0.37 V), about 2.5 times, so 48 fins
*     of mfm are about 20 of mfo; 24 were added (16 to 40), and the vco bench checked the range
*     rows at the three corners with them. It makes the
*     fixed footer follow the devices rather than the bias, which lowers the gain at the fast
*     corner (in the first ring's sizing runs the ff_cold gain at the lock point fell from 3.76 to
*     2.31 GHz/V with 8 fins of it).
*   mfd (ib diode): nmos_slvt nfin=1, two l=20n gates in series: tables section 5a "tt nmos_slvt
*     l=40n/stack id=10u vds=0.35" vgs 0.422 V (ss_hot 0.473 V), leaving the bias block's PMOS
*     mirror 0.28 V (ss_hot 0.19 V) of headroom.
*   rib, cibf: 500 kOhm ({rscale}) and 1 pF ({cscale}), a 0.32 MHz low-pass on the mirror's gate (no
*     dc current flows in rib), 0.5 us of settling after the bias block starts. With 64 fins of
*     mfm, 1 MOhm and 2 pF (80 kHz) were tried first: the estimate still gave 3.4 ps of jitter from
*     the VCO in a 2 MHz loop, its plateau below the pole leaking through the loop
*     (docs/notes/vco-bias-noise.md); the smaller mirror does more at a quarter of the settling.
*   cvsn: 1.6 pF ({cscale}) on vsn, so that the virtual ground is quiet within a cycle.
* Every ring node p0..p7, the internal nets vsn, ibf and the stacks' inner nodes carry {cwire}.
*
* Bench figures (vco bench, schematic, vctrl 0.25..0.50 V; the clean-clone CI run of commit 8bac80a,
* mft 40 and mfo 53 fins, the bias cell of circuits/bias.sp):
*   corner   f_min   f_max   least band overlap   lock band, vctrl   gain at lock   VCO power at lock
*   tt       2.29    6.06    48.0 %               7, 0.399 V         2.02 GHz/V     0.78 mW
*   ss_hot   1.82    4.59    46.0 %               2, 0.323 V         2.38 GHz/V     0.47 mW
*   ff_cold  2.71    7.80    40.4 %               10, 0.350 V        2.29 GHz/V     1.11 mW
*   (GHz.) At the twelve crossings of -20 and 105 C with 0.665 and 0.735 V (rows x_vco_*, the same
*   run): f_min at most 2.71 GHz (ff_cold itself), f_max at least 4.59 GHz (ss_hot itself), the
*   least overlap 17.4 % (fast, 105 C, 0.735 V; 25.7 % at 0.665 V there, 30.9 % at tt's 105 C,
*   0.735 V). With mft 37 / mfo 56 and the bias cell before (the clean-clone CI run of commit
*   3c4ab0c, with the phase buffers at 16/32 fins and their clock chain, circuits/phase_buf.sp):
*   2.33 / 1.86 / 2.75 GHz f_min, 6.07 / 4.61 / 7.80 f_max, 40.4 / 36.5 / 33.2 % overlap, lock in
*   band 7 / 3 / 10 at 0.387 / 0.414 / 0.340 V, 1.89 / 1.51 / 2.06 GHz/V there, 0.78 / 0.52 / 1.12
*   mW, and -0.17 % overlap at the fast process's 105 C, 0.735 V crossing (commit d46c42b).
*   Before the phase buffers' resize, with the footers already stacks (mft 37 fins):
*   2.37 / 1.89 / 2.79 GHz f_min, 6.28 / 4.77 / 8.07 f_max, 2.09 / 1.86 / 1.84 GHz/V at lock; the
*   buffers' larger first stage slows the ring about 2 % at a given vctrl, so the 3.59 GHz lock
*   point sits higher in vctrl (docs/notes/phases-spacing-mismatch.md). With the single l=40n
*   footers (and the earlier buffers): 2.37 / 1.88 / 2.82 GHz f_min, 6.28 / 4.73 / 8.16 f_max,
*   36.9 / 32.1 / 27.2 % overlap, 2.01 / 1.75 / 1.87 GHz/V at lock. Every band's curve rises at
*   every sweep step (nonmonotonic_steps = 0); both starts from rest (the lock point, and band 15
*   at 0.25 V) end in the eight-phase mode at every corner (start_worst_deg 0.14 / 0.22 / 0.14
*   with this circuit, 0.14 / 0.19 / 0.14 before; falling edges 9.0 to 19.7 degrees early on
*   every node alike, before).
*   Phase noise, an estimate from simulated sensitivities and device noise (benches/noise_vco.py
*   in bench model at each corner's 3.59 GHz lock point; model/params, the runs of today's
*   circuits): s_phi_white 1.0e3 / 2.3e3 / 6.1e2 rad^2 Hz and s_phi_flicker 8.0e8 / 5.9e8 / 1.6e9
*   rad^2 Hz^2 (tt / ss_hot / ff_cold), -90.4 / -88.5 / -89.6 dBc/Hz at 1 MHz from 3.6 GHz
*   (before, the clean-clone CI run of 3c4ab0c: 1.0e3 / 1.9e3 / 6.1e2 and 9.9e8 / 4.8e8 / 2.2e9,
*   -90.0 / -89.3 / -88.5 dBc/Hz); bench model also measures it at both ends
*   of the lock band's vctrl range (docs/notes/jitter-estimate-sources.md). With the single
*   footers the same estimate gave 2.3e9 / 9.1e8 / 3.2e9 rad^2 Hz^2 of flicker (-87.7 / -88.4 /
*   -87.3 dBc/Hz): the stacks have less gm a fin, so the mirror mfm copies less of the bias
*   cell's noise.

.subckt vco vdd vss vctrl b0 b1 b2 b3 ib p0 p1 p2 p3 p4 p5 p6 p7
* ring inverters p(j) -> p(j+5 mod 8)
mp0 p5 p0 vdd vdd pmos_lvt l=40n nfin=64
mn0 p5 p0 vsn vss nmos_lvt l=40n nfin=64
mp1 p6 p1 vdd vdd pmos_lvt l=40n nfin=64
mn1 p6 p1 vsn vss nmos_lvt l=40n nfin=64
mp2 p7 p2 vdd vdd pmos_lvt l=40n nfin=64
mn2 p7 p2 vsn vss nmos_lvt l=40n nfin=64
mp3 p0 p3 vdd vdd pmos_lvt l=40n nfin=64
mn3 p0 p3 vsn vss nmos_lvt l=40n nfin=64
mp4 p1 p4 vdd vdd pmos_lvt l=40n nfin=64
mn4 p1 p4 vsn vss nmos_lvt l=40n nfin=64
mp5 p2 p5 vdd vdd pmos_lvt l=40n nfin=64
mn5 p2 p5 vsn vss nmos_lvt l=40n nfin=64
mp6 p3 p6 vdd vdd pmos_lvt l=40n nfin=64
mn6 p3 p6 vsn vss nmos_lvt l=40n nfin=64
mp7 p4 p7 vdd vdd pmos_lvt l=40n nfin=64
mn7 p4 p7 vsn vss nmos_lvt l=40n nfin=64
* cross-coupled PMOS latch between p(j) and p(j+4)
mlp0a p4 p0 vdd vdd pmos_lvt l=40n nfin=32
mlp0b p0 p4 vdd vdd pmos_lvt l=40n nfin=32
mlp1a p5 p1 vdd vdd pmos_lvt l=40n nfin=32
mlp1b p1 p5 vdd vdd pmos_lvt l=40n nfin=32
mlp2a p6 p2 vdd vdd pmos_lvt l=40n nfin=32
mlp2b p2 p6 vdd vdd pmos_lvt l=40n nfin=32
mlp3a p7 p3 vdd vdd pmos_lvt l=40n nfin=32
mlp3b p3 p7 vdd vdd pmos_lvt l=40n nfin=32
* band: PMOS capacitors, gate on the ring node, source and drain on the band bit
mvp0b0 b0 p0 b0 vdd pmos_slvt l=40n nfin=72
mvp0b1 b1 p0 b1 vdd pmos_slvt l=40n nfin=144
mvp0b2 b2 p0 b2 vdd pmos_slvt l=40n nfin=288
mvp0b3 b3 p0 b3 vdd pmos_slvt l=40n nfin=576
mvp1b0 b0 p1 b0 vdd pmos_slvt l=40n nfin=72
mvp1b1 b1 p1 b1 vdd pmos_slvt l=40n nfin=144
mvp1b2 b2 p1 b2 vdd pmos_slvt l=40n nfin=288
mvp1b3 b3 p1 b3 vdd pmos_slvt l=40n nfin=576
mvp2b0 b0 p2 b0 vdd pmos_slvt l=40n nfin=72
mvp2b1 b1 p2 b1 vdd pmos_slvt l=40n nfin=144
mvp2b2 b2 p2 b2 vdd pmos_slvt l=40n nfin=288
mvp2b3 b3 p2 b3 vdd pmos_slvt l=40n nfin=576
mvp3b0 b0 p3 b0 vdd pmos_slvt l=40n nfin=72
mvp3b1 b1 p3 b1 vdd pmos_slvt l=40n nfin=144
mvp3b2 b2 p3 b2 vdd pmos_slvt l=40n nfin=288
mvp3b3 b3 p3 b3 vdd pmos_slvt l=40n nfin=576
mvp4b0 b0 p4 b0 vdd pmos_slvt l=40n nfin=72
mvp4b1 b1 p4 b1 vdd pmos_slvt l=40n nfin=144
mvp4b2 b2 p4 b2 vdd pmos_slvt l=40n nfin=288
mvp4b3 b3 p4 b3 vdd pmos_slvt l=40n nfin=576
mvp5b0 b0 p5 b0 vdd pmos_slvt l=40n nfin=72
mvp5b1 b1 p5 b1 vdd pmos_slvt l=40n nfin=144
mvp5b2 b2 p5 b2 vdd pmos_slvt l=40n nfin=288
mvp5b3 b3 p5 b3 vdd pmos_slvt l=40n nfin=576
mvp6b0 b0 p6 b0 vdd pmos_slvt l=40n nfin=72
mvp6b1 b1 p6 b1 vdd pmos_slvt l=40n nfin=144
mvp6b2 b2 p6 b2 vdd pmos_slvt l=40n nfin=288
mvp6b3 b3 p6 b3 vdd pmos_slvt l=40n nfin=576
mvp7b0 b0 p7 b0 vdd pmos_slvt l=40n nfin=72
mvp7b1 b1 p7 b1 vdd pmos_slvt l=40n nfin=144
mvp7b2 b2 p7 b2 vdd pmos_slvt l=40n nfin=288
mvp7b3 b3 p7 b3 vdd pmos_slvt l=40n nfin=576
* footer: tuning device on vctrl, fixed parts mirrored from ib (filtered) and always on
mft1 vsn vctrl xft vss nmos_slvt l=20n nfin=40
mft2 xft vctrl vss vss nmos_slvt l=20n nfin=40
mfm1 vsn ibf xfm vss nmos_slvt l=20n nfin=16
mfm2 xfm ibf vss vss nmos_slvt l=20n nfin=16
mfd1 ib ib xfd vss nmos_slvt l=20n nfin=1
mfd2 xfd ib vss vss nmos_slvt l=20n nfin=1
rib ib ibf {500k*rscale}
cibf ibf vss {1p*cscale}
mfo1 vsn vdd xfo vss nmos_rvt l=20n nfin=53
mfo2 xfo vdd vss vss nmos_rvt l=20n nfin=53
cvsn vsn vss {1600f*cscale}
* adjacent-phase resistors: they break the common-mode latch (see the header)
rph0 p0 p1 {2k*rscale}
rph1 p1 p2 {2k*rscale}
rph2 p2 p3 {2k*rscale}
rph3 p3 p4 {2k*rscale}
rph4 p4 p5 {2k*rscale}
rph5 p5 p6 {2k*rscale}
rph6 p6 p7 {2k*rscale}
rph7 p7 p0 {2k*rscale}
* wire load on every ring node and the virtual ground
cp0 p0 vss {cwire}
cp1 p1 vss {cwire}
cp2 p2 vss {cwire}
cp3 p3 vss {cwire}
cp4 p4 vss {cwire}
cp5 p5 vss {cwire}
cp6 p6 vss {cwire}
cp7 p7 vss {cwire}
cvsn_w vsn vss {cwire}
cibf_w ibf vss {cwire}
cw_xft xft vss {cwire}
cw_xfm xfm vss {cwire}
cw_xfd xfd vss {cwire}
cw_xfo xfo vss {cwire}
.ends vco

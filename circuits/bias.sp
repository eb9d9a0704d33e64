* bias: beta-multiplier (constant-gm) current reference with start-up and enable.
*
* Topology:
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
*                vss
*
*   mn1 (2 fins) and mn2 (8 fins, ratio K = 4) share the gate n1; the loop sets
*   Vgs(mn1) = Vgs(mn2) + I*R, so I rests on R alone (and on the device law), not on vdd.
*   Start-up: ms1 is a diode from pg to n1 through the switch ms2. In the zero-current state pg
*   sits at vdd and n1 at vss, so ms1 conducts and lifts n1 until the loop runs; in operation
*   pg - n1 is under 0.1 V and ms1 is off.
*   Enable: en = 1 runs. en = 0 turns mpoff on (pg to vdd, every PMOS off, all three outputs at zero
*   current) and ms2 off (start-up disconnected, so nothing flows from vdd to vss).
*
* Ports: vdd vss en ib_cp ib_dtc ib_vco
*   ib_cp, ib_dtc, ib_vco: PMOS mirror drains, each sourcing the reference current into the
*   receiving block's diode-connected NMOS.
*
* Sizes (device tables: characterise/tables/{tt,ss_hot,ff_cold}.md; currents from benches/blocks.py,
* schematic):
*   mn1, mn2: nmos_slvt l=40n, 2 and 8 fins (K = 4). mn1 runs at 5 uA a fin: between
*     "tt nmos_slvt l=40n id=3u vds=0.35" (vgs 0.270 V) and "... id=10u" (0.373 V); slvt so that
*     Vgs(mn1) + Vsg(mp3) (0.31 + 0.30 V at tt in the DC check) fits under the 0.665 V of ss_hot.
*     l=40n for the output resistance ("tt nmos_slvt l=40n id=3u": gm/gds 60, against 44 at l=20n).
*   mp3..mp7: pmos_slvt l=40n, 4 fins each, 2.5 uA a fin ("tt pmos_slvt l=40n id=3u vds=0.35":
*     vgs 0.303 V); 1:1 mirrors, each output equal to the core current.
*   R = 8.2k (ideal, {R*rscale}): a DC sweep of R gave 10.4 uA at 8k and 9.5 uA at 8.5k (tt).
*   ms1, ms2: nmos_rvt l=40n 1 fin. ms1 sees pg - n1 < 0.1 V in operation, where nmos_rvt l=40n
*     passes well under 1 nA a fin ("tt nmos_rvt l=40n id=0.1u": vgs 0.273 V), and 0.7 V from the
*     zero state ("tt nmos_rvt l=40n vgs=0.70": 28 uA), enough to start the loop.
*   mpoff: pmos_rvt l=40n 1 fin, a switch that only holds pg at vdd.
* Every internal net (pg, n1, nr, sx) carries {cwire}.

.subckt bias vdd vss en ib_cp ib_dtc ib_vco
mn1 n1 n1 vss vss nmos_slvt l=40n nfin=2
mn2 pg n1 nr vss nmos_slvt l=40n nfin=8
rr nr vss {8.2k*rscale}
mp3 pg pg vdd vdd pmos_slvt l=40n nfin=4
mp4 n1 pg vdd vdd pmos_slvt l=40n nfin=4
mp5 ib_cp pg vdd vdd pmos_slvt l=40n nfin=4
mp6 ib_dtc pg vdd vdd pmos_slvt l=40n nfin=4
mp7 ib_vco pg vdd vdd pmos_slvt l=40n nfin=4
ms1 pg pg sx vss nmos_rvt l=40n nfin=1
ms2 sx en n1 vss nmos_rvt l=40n nfin=1
mpoff pg en vdd vdd pmos_rvt l=40n nfin=1
cpg pg vss {cwire}
cn1 n1 vss {cwire}
cnr nr vss {cwire}
csx sx vss {cwire}
.ends bias

# characterise: ASAP7 device tables

`sweep.py` runs ngspice (batch, one thread a run, three runs at once) on the kit's BSIM-CMG models
($PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm through the OSDI bsimcmg.osdi) at the corners it reads
from signoff/rudi.limits.toml, and writes one generated table file a corner: `tables/tt.md`,
`tables/ss_hot.md`, `tables/ff_cold.md`. Do not edit the tables by hand; rerun the script.

Run from the project root: `python3 characterise/sweep.py` (three ngspice runs at once; 45 s of wall
time were measured with one run at a time on a loaded machine; run decks and logs go to
build/characterise/run/). It exits non-zero and leaves the tables untouched if any ngspice run fails,
any log reports a failure, or any value or .meas is missing.

Each table file holds, per fin, for nmos/pmos rvt/lvt/slvt at l=20n and 40n:
1. DC saturation: Ion at |vgs| = |vds| = vdd, Ioff at vgs = 0, the model's vth;
2. the gm/Id design view at |vds| = vdd/2: vgs, gm/Id, gm/gds, ft at Id = 0.1 .. 30 uA/fin;
3. |vgs| sweeps 0 .. vdd in 50 mV rows at |vds| = vdd/2 and vdd: Id, gm, gm/Id, gds, gm/gds, Cgg, ft
   (operating-point parameters of the device along a 5 mV DC sweep);
4. inverter delay (l=20n, nfin 1, 2, 4, each flavour) driven by a same-size inverter, against loads of
   cwire, 1, 2, 4 fF, fo1 and fo4: tpLH, tpHL, mean, 20-80 % output slews;
5. l=40n against two l=20n gates in series (ASAP7 draws one gate length, 20 nm, and its model card
   is fitted near 21 nm, so a single l=40n device is an extrapolation): each flavour's l=40n nfin=1
   device beside a stack of two l=20n nfin=1 devices with a common gate, with the ratio stack /
   single: gm/Id and gm/gds at |vds| = vdd/2 and 0.3, 1, 2.5, 5, 10 uA/fin (5a); the drain current
   noise per fin from .noise at 100 kHz, its flicker part (from 100 kHz and 1 MHz) and its
   gate-referred root (5b); the constant-current threshold (|vgs| at 0.1 uA/fin, |vds| = vdd/2 and
   vdd) and Ion (5c); MOS capacitors (source and drain tied) of l=40n nfin=1 against l=20n nfin=2,
   channel on and off (5d). One DC deck, one small-signal deck (.op, .ac, .noise at the DC deck's
   bias points) and one capacitor deck a model and corner.
It also checks, in the same run, op Cgg against an .ac gate current, that l=40n changes the device
and that current scales with nfin (nfin=4 against nfin=1); in section 5, that each bias point's op
current is within 1 % of it, that .ac gm/Id is within 2 % of the DC sweep's, that the single device's
.ac gm and gds and its numeric gm/Id are within 1, 1 and 2 % of its op values, and that every stack's
inner node lies between source and drain.
Cite a row by its label, e.g. "tt nmos_rvt l=20n vgs=0.70 vds=0.70", "tt inv_rvt nfin=2 load=fo4" or
"tt nmos_lvt l=40n/stack id=5u vds=0.35".

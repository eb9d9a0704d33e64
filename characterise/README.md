# characterise: ASAP7 device tables

`sweep.py` runs ngspice (batch, one thread a run, three runs at once) on the kit's BSIM-CMG models
($PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm through the OSDI bsimcmg.osdi) at the corners it reads
from signoff/rudi.limits.toml, and writes one generated table file a corner: `tables/tt.md`,
`tables/ss_hot.md`, `tables/ff_cold.md`. Do not edit the tables by hand; rerun the script.

Run from the project root: `python3 characterise/sweep.py` (about 6 s; run decks and logs go to
build/characterise/run/). It exits non-zero and leaves the tables untouched if any ngspice run fails,
any log reports a failure, or any value or .meas is missing.

Each table file holds, per fin, for nmos/pmos rvt/lvt/slvt at l=20n and 40n:
1. DC saturation: Ion at |vgs| = |vds| = vdd, Ioff at vgs = 0, the model's vth;
2. the gm/Id design view at |vds| = vdd/2: vgs, gm/Id, gm/gds, ft at Id = 0.1 .. 30 uA/fin;
3. |vgs| sweeps 0 .. vdd in 50 mV rows at |vds| = vdd/2 and vdd: Id, gm, gm/Id, gds, gm/gds, Cgg, ft
   (operating-point parameters of the device along a 5 mV DC sweep);
4. inverter delay (l=20n, nfin 1, 2, 4, each flavour) driven by a same-size inverter, against loads of
   cwire, 1, 2, 4 fF, fo1 and fo4: tpLH, tpHL, mean, 20-80 % output slews.
It also checks, in the same run, op Cgg against an .ac gate current, that l=40n changes the device
and that current scales with nfin (nfin=4 against nfin=1).
Cite a row by its label, e.g. "tt nmos_rvt l=20n vgs=0.70 vds=0.70" or "tt inv_rvt nfin=2 load=fo4".

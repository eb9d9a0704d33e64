#!/usr/bin/env python3
"""A linear estimate of bench mismatch's DTC full scale on each seed, for a candidate input mirror.

A development script, not a bench. For each mirror DFINSxDGATES:OFINSxOGATES (as
characterise/dtc_mirror.py takes it) at one corner: each die's bias output ib_dtc against the
nominal die's (one DC run of the bias cell's dies, benches/mismatch.py die_cells, seeds 1..8, each
output into ib_sink), each mirror device's sensitivity (characterise/dtc_mirror.py run_corner), and
the draw bench mismatch gives each mirror device (benches/mismatch.py draw() over the dtc cell's
transistors, the candidate mirror in place of circuits/dtc.sp's mid*/mim*): the ramp current's
change (1 + bias)(1 + sum S_i dv_i) - 1 and the full scale's, 1 / that - 1, per seed.
    python3 characterise/dtc_mirror_seeds.py CORNER 12x12:60x12 [...]
Schematic (ngspice 45, the kit's BSIM-CMG).
"""
import sys, pathlib, re, math, subprocess, tempfile
ROOT = pathlib.Path(__file__).resolve().parents[1]; sys.path[:0] = [str(ROOT), str(ROOT / 'characterise')]
from benches import mismatch as mm, spice
import dtc_mirror as dm
import numpy as np

def ntext(path):
    out=[]
    for ln in pathlib.Path(path).read_text().splitlines():
        s=ln.strip()
        out.append("N"+s if s[:1] in "mM" else ln)
    return "\n".join(out)+"\n"

def bias_seeds(corner, folder):
    c = dm.corners()[corner]
    text = ntext(ROOT/'circuits/bias.sp')
    L = ["* bias seeds", dm.header(c), ".include %s" % dm.DRIVERS, "vdd vdd 0 {vdd}"]
    vec=[]
    for tag, seed in mm.dies(mm.SEEDS):
        t,_ = mm.die_cells(text, seed, float(c['params']['vt_sigma']), tag, cells=("bias",))
        L.append(t)
        L += ["xb%s vdd 0 vdd c%s d%s v%s bias_%s" % (tag,tag,tag,tag,tag),
              "xl1%s c%s 0 ib_sink" % (tag,tag), "xl2%s v%s 0 ib_sink" % (tag,tag),
              "vd%s d%s dx%s 0" % (tag,tag,tag), "xl3%s dx%s 0 ib_sink" % (tag,tag),
              ".nodeset v(xb%s.pg)=%g v(xb%s.n1)=0.27" % (tag, float(c['vdd'])-0.23, tag)]
        vec.append("i(vd%s)" % tag)
    L += [".option rshunt=1e10", ".control", "op", "print %s" % " ".join(vec), ".endc", ".end", ""]
    v = dm.ngspice(folder, "bseeds.sp", "\n".join(L))
    i = {tag: v["i(vd%s)" % tag] for tag,_ in mm.dies(mm.SEEDS)}
    return {t: i[t]/i["nom"]-1 for t in i if t!="nom"}

def mirror_z(nd, gd, no, go, vt):
    # the dtc cell as the new circuit would list its transistors: mirror devices in place of mid1..mim2
    text = ntext(ROOT/'circuits/dtc.sp')
    lines = text.splitlines()
    mir = [k for k, l in enumerate(lines) if re.match(r"Nmi[dm]\d+ ", l)]
    if not mir:
        raise SystemExit("no mid*/mim* devices in circuits/dtc.sp")
    i0, i1 = mir[0], mir[-1]
    devs = dm.mirror_devices(nd, gd, no, go)
    new = ["N%s %s x %s vss nmos_rvt l=20n nfin=%d" % (n, d, s, f) for n,d,s,f in devs]
    keep = [l for l in lines[i0:i1+1] if not l.startswith("N")]
    lines = lines[:i0] + new + keep + lines[i1+1:]
    t = "\n".join(lines)+"\n"
    dv = mm.devices(t, "dtc")
    names = [d["name"].lower() if "name" in d else None for d in dv]
    out = {}
    for seed in mm.SEEDS:
        z = mm.draw(dv, seed, vt, "dtc")
        out["s%d"%seed] = {n: z[k] for k,n in enumerate(names)}
    return out, dv

if __name__ == "__main__":
    corner = sys.argv[1]; specs = sys.argv[2:]
    c = dm.corners()[corner]; vt=float(c['params']['vt_sigma'])
    with tempfile.TemporaryDirectory() as td:
        spice.write_spiceinit(td)
        b = bias_seeds(corner, td)
        print(corner, "bias ib_dtc change %:", " ".join("%s %+.2f" % (t, 100*x) for t,x in b.items()))
        for spec in specs:
            mir = dm.parse(spec)
            devs, i, *_ = dm.run_corner(c, mir, td)
            S = {d[0]: (ii/i[0]-1)/1e-3 for ii,d in zip(i[1:], devs)}   # fraction per V
            zz, dv = mirror_z(*mir, vt)
            res=[]
            for t in b:
                dvs = zz[t]
                m = sum(S[n]*dvs["n"+n] for n in S)
                tot = (1+b[t])*(1+m)-1
                res.append((t, 100*m, 100*tot, 100*(1/(1+tot)-1)))
            print(spec, " | ".join("%s mir %+.2f tot %+.2f fs %+.2f" % r for r in res))
            print("  worst fs change %+.2f %%" % min(r[3] for r in res))

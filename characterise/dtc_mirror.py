#!/usr/bin/env python3
"""Sizing sweep of the DTC's input mirror (circuits/dtc.sp mid*, mim*, mic): current, gm/Id,
linearised mismatch, compliance over the code range and gate capacitance.

A development script, not a bench. For each mirror given as DIODE_FINSxDIODE_GATES:OUT_FINSxOUT_GATES
(each side a stack of that many l=20n nmos_rvt devices of that many fins, with a common gate, as
circuits/dtc.sp draws its stacks), at each corner of signoff/rudi.limits.toml (the kit's model card
of the corner's process, its .temp and .param vdd, rscale, cscale, cwire), one DC deck holds:
  - the nominal mirror and one copy a device with delvtrand = +1 mV on that device alone, each fed
    by its own copy of the bias cell (circuits/bias.sp, en at vdd; ib_cp and ib_vco into ib_sink,
    benches/drivers.sp), ib_dtc into the diode stack through the filter resistor rf
    (250 kOhm x rscale; at DC it carries no current), the output stack's drain m under the
    cascode mic (nmos_rvt l=20n, MIC_FINS fins, gate at vdd: the ramp running), mic's drain t
    held by one voltage source;
  - a DC sweep of t from 0.35 V to vdd in 5 mV steps.
From it, at t = T_READ x vdd (inside the code range, which runs from vdd down to about 0.64 vdd):
the ramp current (the output's, nominal), the diode's vgs (v(ib)), v(m), each device's
sensitivity (%/mV) and the linearised sigma of the ramp current from the mirror alone,
sqrt(sum (S_i vt_sigma / sqrt(fins_i))^2) (the project's per-fin mismatch: delvtrand sigma
vt_sigma / sqrt(fins) an instance); gm/Id of each stack (the sum of its devices' sensitivities);
the current's change over t = LOW_READS x vdd .. vdd against its value at vdd (the compliance of
the cascoded output over the code range); the sum of the op Cgg of the output stack's devices,
and of its drain-side device (whose gate-drain capacitance couples m to the filter node ibf).

Usage (from the project root; needs $PDK_ROOT):
    python3 characterise/dtc_mirror.py 2x2:10x2 8x8:40x8 [--corners tt,ss_hot,ff_cold]
Prints one table a corner; schematic (ngspice 45 with the kit's BSIM-CMG through OSDI). Exits
non-zero when ngspice fails, its log reports a failure, or a value is missing.
"""
import argparse
import math
import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import spice  # noqa: E402

DRIVERS = ROOT / "benches" / "drivers.sp"
LIMITS = ROOT / "signoff" / "rudi.limits.toml"
BIAS = ROOT / "circuits" / "bias.sp"
MIC_FINS = 10
T_READ = 0.82            # the middle of the code range (vdd .. 0.64 vdd)
LOW_READS = (0.64, 0.62, 0.60, 0.58)
DV = 1e-3
FAIL = re.compile(r"timestep too small|aborted|error|fatal|stepping failed|no convergence"
                  r"|could not find|not found|interrupted", re.IGNORECASE)


def corners():
    with open(LIMITS, "rb") as f:
        data = tomllib.load(f)
    return {c["name"]: c for c in data["corner"]}


def header(c):
    import os
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is unset")
    model = pathlib.Path(pdk) / "asap7" / "models" / "ngspice" / (
        "7nm_%s.pm" % c["process"].upper())
    p = c["params"]
    return "\n".join([".include %s" % model, ".temp %g" % c["temp"],
                      ".param vdd=%g rscale=%g cscale=%g cwire=%g vt_sigma=%g" % (
                          c["vdd"], p["rscale"], p["cscale"], p["cwire"], p["vt_sigma"])])


def subckt_text(path, name):
    """Subckt NAME of PATH with its transistors as N lines (OSDI)."""
    out, inside = [], False
    for ln in pathlib.Path(path).read_text().splitlines():
        s = ln.strip()
        if s.lower().startswith(".subckt %s " % name):
            inside = True
        if inside and s and not s.startswith("*"):
            out.append("N" + s[1:] if s[0] in "mM" else s)
        if inside and s.lower().startswith(".ends"):
            break
    if not out:
        raise SystemExit("no subckt %s in %s" % (name, path))
    return "\n".join(out) + "\n"


def parse(spec):
    m = re.fullmatch(r"(\d+)x(\d+):(\d+)x(\d+)", spec)
    if not m:
        raise SystemExit("mirror %r: want DFINSxDGATES:OFINSxOGATES" % spec)
    return tuple(int(x) for x in m.groups())


def mirror_devices(nd, gd, no, go):
    """[(name, drain, source, fins)] of the two stacks: mid1 on the drain side of the diode,
    mim1 on the drain side of the output (m), as circuits/dtc.sp names them."""
    devs = []
    for pre, top, n, g, inner in (("mid", "ib", nd, gd, "xmid"), ("mim", "m", no, go, "xmim")):
        nodes = [top] + ["%s%d" % (inner, k) for k in range(1, g)] + ["vss"]
        for k in range(g):
            devs.append(("%s%d" % (pre, k + 1), nodes[k], nodes[k + 1], n))
    return devs


def cell(name, devs, shifted):
    gate = {"mid": "ib", "mim": "ibf"}
    b = [".subckt %s vdd vss ib t" % name, "rf ib ibf {250k*rscale}", "cw_ibf ibf vss {cwire}",
         "cw_m m vss {cwire}", "Nmic t vdd m vss nmos_rvt l=20n nfin=%d" % MIC_FINS]
    inner = set()
    for nm, d, s, n in devs:
        b.append("N%s %s %s %s vss nmos_rvt l=20n nfin=%d%s" % (
            nm, d, gate[nm[:3]], s, n, " delvtrand=%g" % DV if nm == shifted else ""))
        inner |= {x for x in (d, s) if x.startswith("x")}
    b += ["cw_%s %s vss {cwire}" % (x, x) for x in sorted(inner)]
    b.append(".ends %s" % name)
    return "\n".join(b)


def ngspice(folder, name, text):
    deck = pathlib.Path(folder) / name
    deck.write_text(text)
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = r.stdout + r.stderr
    bad = [x for x in log.splitlines() if FAIL.search(x)]
    if r.returncode != 0 or bad:
        raise SystemExit("ngspice failed on %s: %s" % (name, "; ".join(bad[:3]) or r.returncode))
    vals = {}
    for m in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def run_corner(c, mirror, folder):
    """Two decks: the nominal mirror fed by the bias cell (its current, levels, Cgg and the sweep
    of t), then the nominal mirror and one copy a shifted device, each fed by a DC current equal
    to the bias cell's output into the nominal mirror (the bias cell's own output resistance
    moves it by under 0.1 % over 0.3 V, circuits/bias.sp), at tight tolerances: with a bias cell
    a copy, the operating point's own tolerance (reltol 1e-3) moved a copy's current by up to
    0.7 %, more than a 1 mV shift does."""
    nd, gd, no, go = mirror
    devs = mirror_devices(nd, gd, no, go)
    names = [None] + [d[0] for d in devs]
    vdd = float(c["vdd"])
    head = ["* dtc mirror sizing %s %s" % (c["name"], mirror), header(c), "vdd vdd 0 {vdd}",
            "vtt tt 0 %g" % (T_READ * vdd)]
    cgg = ["@n.xm0.n%s[cgg]" % d[0] for d in devs]
    a = head + [".include %s" % DRIVERS, subckt_text(BIAS, "bias"), cell("mir0", devs, None),
                "xb0 vdd 0 vdd bcp0 ibs bvco0 bias", "xlc0 bcp0 0 ib_sink",
                "xlv0 bvco0 0 ib_sink", "vib ibs ib0 0", "xm0 vdd 0 ib0 t0 mir0", "vm0 tt t0 0",
                ".option rshunt=1e10", ".control", "op", "print i(vm0) i(vib)",
                "print v(ib0) v(xm0.m) v(xm0.ibf)", "print %s" % " ".join(cgg),
                "dc vtt 0.35 %g 0.005" % vdd, "set wr_singlescale", "set wr_vecnames",
                "wrdata sweep.txt i(vm0)", ".endc", ".end", ""]
    va = ngspice(folder, "mir_a.sp", "\n".join(a))
    try:
        i0, iib = va["i(vm0)"], va["i(vib)"]
        vib, vm, vibf = va["v(ib0)"], va["v(xm0.m)"], va["v(xm0.ibf)"]
        cg = [va["@n.xm0.n%s[cgg]" % d[0]] for d in devs]
    except KeyError as e:
        raise SystemExit("%s: %s not in the log" % (c["name"], e))
    rows = [ln.split() for ln in (pathlib.Path(folder) / "sweep.txt").read_text().splitlines()]
    sweep = [(float(x), float(y)) for x, y in rows[1:]]
    b = list(head)
    for k, sh in enumerate(names):
        b += [cell("mir%d" % k, devs, sh), "iib%d vdd ib%d dc %.9e" % (k, k, iib),
              "xm%d vdd 0 ib%d t%d mir%d" % (k, k, k, k), "vm%d tt t%d 0" % (k, k)]
    b += [".option reltol=1e-7 abstol=1e-16 vntol=1e-10", ".control", "op",
          "print %s" % " ".join("i(vm%d)" % k for k in range(len(names))), ".endc", ".end", ""]
    vb = ngspice(folder, "mir_b.sp", "\n".join(b))
    try:
        i = [vb["i(vm%d)" % k] for k in range(len(names))]
    except KeyError as e:
        raise SystemExit("%s: %s not in the log" % (c["name"], e))
    if not (sweep and all(math.isfinite(x) for x in i + [i0, iib])):
        raise SystemExit("%s: no sweep or a current not finite" % c["name"])
    if abs(i[0] / i0 - 1) > 2e-3:
        raise SystemExit("%s: the current-fed mirror gives %.4g A, the bias-fed one %.4g A" % (
            c["name"], i[0], i0))
    return devs, i, vib, vm, vibf, cg, sweep, i0, iib


def at(sweep, t):
    best = min(sweep, key=lambda p: abs(p[0] - t))
    if abs(best[0] - t) > 0.003:
        raise SystemExit("sweep has no point near t = %.3f V" % t)
    return best[1]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mirrors", nargs="+")
    ap.add_argument("--corners", default="tt,ss_hot,ff_cold")
    ap.add_argument("--devices", action="store_true", help="each device's sensitivity and term")
    a = ap.parse_args()
    cs = corners()
    with tempfile.TemporaryDirectory() as td:
        spice.write_spiceinit(td)
        for name in a.corners.split(","):
            c = cs[name]
            vdd = float(c["vdd"])
            sig = float(c["params"]["vt_sigma"])
            print("## %s (vdd %g V, %g C); t held at %.2f vdd = %.4f V" % (
                name, vdd, c["temp"], T_READ, T_READ * vdd))
            print("| mirror | I (uA) | ratio | vgs diode (V) | v(m) (V) | gm/Id diode | gm/Id out "
                  "| sigma mirror (%) | worst device (%) | dI over code range (%) "
                  "| Cgg out (fF) | Cgg mim1 (fF) |")
            print("|---|---|---|---|---|---|---|---|---|---|---|---|")
            for spec in a.mirrors:
                mir = parse(spec)
                devs, i, vib, vm, vibf, cg, sweep, i0, iib = run_corner(c, mir, td)
                s = [(ii / i[0] - 1) * 100 / (DV * 1e3) for ii in i[1:]]
                terms = [sk * sig * 1e3 / math.sqrt(d[3]) for sk, d in zip(s, devs)]
                sg = math.sqrt(sum(x * x for x in terms))
                gd = abs(sum(sk for sk, d in zip(s, devs) if d[0].startswith("mid"))) * 10
                go = abs(sum(sk for sk, d in zip(s, devs) if d[0].startswith("mim"))) * 10
                worst = max(zip(terms, devs), key=lambda p: abs(p[0]))
                itop = at(sweep, vdd)
                dr = " / ".join("%.2f@%.2f" % ((at(sweep, f * vdd) / itop - 1) * 100, f)
                                for f in LOW_READS)
                # ratio against the bias cell's output: the diode's current is ib
                print("| %s | %.3f | %.3f | %.4f | %.4f | %.1f | %.1f | %.2f | %s %.2f | %s | %.1f | %.1f |"
                      % (spec, i0 * 1e6, i0 / iib, vib, vm, gd, go, sg, worst[1][0], worst[0], dr,
                         sum(cg[k] for k, d in enumerate(devs) if d[0].startswith("mim")) * 1e15,
                         cg[[d[0] for d in devs].index("mim1")] * 1e15))
                for pre in ("mid", "mim"):
                    sg_ = {math.copysign(1, sk) for sk, d in zip(s, devs) if d[0].startswith(pre)}
                    if len(sg_) != 1:
                        raise SystemExit("%s %s: the %s devices' sensitivities differ in sign"
                                         % (name, spec, pre))
                if a.devices:
                    print("|  | " + ", ".join("%s %+.3f %%/mV (%.2f %%)" % (d[0], sk, tm)
                                              for sk, tm, d in zip(s, terms, devs)) + " |")
                if abs(vibf - vib) > 1e-4:
                    raise SystemExit("filter node %.5f V against ib %.5f V" % (vibf, vib))
            print()


if __name__ == "__main__":
    main()

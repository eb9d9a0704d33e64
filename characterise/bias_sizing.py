#!/usr/bin/env python3
"""Sizing sweep of the bias cell (circuits/bias.sp): the linearised mismatch of each output.

A development script, not a bench: for a bias circuit (--circuit) it takes the cell's devices as
the circuit draws them and writes one DC operating point deck
that holds the nominal cell and one copy a device with delvtrand = +1 mV on that device alone,
each output into the bench load ib_sink (benches/drivers.sp). From it: each output's current
(nominal), its change per mV of each device (the sensitivity), and the linearised sigma of each
output under the project's per-fin mismatch (delvtrand sigma vt_sigma / sqrt(fins) an instance):
sqrt(sum (S_i sigma_i)^2). Also the sum of the devices' op Cgg (gate capacitance) at the nominal
point. Run with a corner's header (the kit's model card, .temp and the corner's .param vdd, rscale,
cscale, cwire, as signoff writes it for a bench) and a circuit file holding subckt bias:
    python3 characterise/bias_sizing.py --header H.spice [--circuit circuits/bias.sp]
Prints a table; schematic (ngspice with the kit's BSIM-CMG through OSDI). The figures in the
header of circuits/bias.sp come from it.
"""
import argparse
import math
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
DRIVERS = ROOT / "benches" / "drivers.sp"


def cell_text(name, devs, extra=""):
    out = [".subckt %s vdd vss en ib_cp ib_dtc ib_vco" % name]
    for d in devs:
        out.append(d)
    out.append(extra)
    out.append(".ends %s" % name)
    return "\n".join(out) + "\n"


def circuit_devices(path):
    """The device and element lines of subckt bias in PATH (m lines as N lines for OSDI)."""
    lines, inside = [], False
    for ln in pathlib.Path(path).read_text().splitlines():
        s = ln.strip()
        if s.lower().startswith(".subckt bias "):
            inside = True
            continue
        if s.lower().startswith(".ends"):
            inside = False
            continue
        if inside and s and not s.startswith("*"):
            if s[0] in "mM":
                s = "N" + s[1:]
            lines.append(s)
    return lines


def fins_of(line):
    m = re.search(r"nfin=(\d+)", line)
    return int(m.group(1)) if m else 1


def run(deck, folder):
    p = pathlib.Path(folder) / "sz.sp"
    p.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(p)], cwd=folder, capture_output=True, text=True)
    log = r.stdout + r.stderr
    if "error" in log.lower() and "no error" not in log.lower():
        bad = [x for x in log.splitlines() if "error" in x.lower()]
        if bad:
            sys.stderr.write("\n".join(bad[:5]) + "\n")
    return log


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--header", required=True)
    ap.add_argument("--circuit", default=str(ROOT / "circuits" / "bias.sp"))
    ap.add_argument("--sigma", type=float, default=0.02)
    ap.add_argument("--dv", type=float, default=1e-3)
    a = ap.parse_args()
    lines = circuit_devices(a.circuit)
    devs = [x for x in lines if x[0] in "N"]
    others = [x for x in lines if x[0] not in "N"]
    names = [x.split()[0] for x in devs]
    cells, inst = [], []
    for k in range(-1, len(devs)):
        body = []
        for j, d in enumerate(devs):
            body.append(d + (" delvtrand=%g" % a.dv if j == k else ""))
        nm = "bz%d" % (k + 1)
        cells.append(cell_text(nm, body + others))
        t = str(k + 1)
        inst += ["xb%s vdd 0 vdd a%s b%s c%s %s" % (t, t, t, t, nm),
                 "vma%s a%s a%sx 0" % (t, t, t), "vmb%s b%s b%sx 0" % (t, t, t),
                 "vmc%s c%s c%sx 0" % (t, t, t),
                 "xla%s a%sx 0 ib_sink" % (t, t), "xlb%s b%sx 0 ib_sink" % (t, t),
                 "xlc%s c%sx 0 ib_sink" % (t, t)]
    cgg = " ".join("@n.xb0.%s[cgg]" % n.lower() for n in names)
    vec = " ".join("i(vm%s%d)" % (o, k) for k in range(len(devs) + 1) for o in "abc")
    deck = "\n".join(["* bias sizing", ".include %s" % pathlib.Path(a.header).resolve(), ".include %s" % DRIVERS]
                     + cells + ["vdd vdd 0 {vdd}"] + inst +
                     [".control", "op", "print %s" % vec,
                      "print v(xb0.pg) v(xb0.n1) v(xb0.nr)",
                      "print %s" % cgg, ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as td:
        sys.path.insert(0, str(ROOT))
        from benches import spice
        spice.write_spiceinit(td)           # one thread, the kit's BSIM-CMG (PDK_ROOT)
        log = run(deck, td)
    vals = {}
    for m in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    try:
        i0 = [vals["i(vm%s0)" % o] for o in "abc"]
    except KeyError:
        print(log[-3000:])
        raise SystemExit("no currents")
    print("nominal: ib_cp %.3f uA, ib_dtc %.3f, ib_vco %.3f; pg %.4f V, n1 %.4f, nr %.4f" % (
        i0[0] * 1e6, i0[1] * 1e6, i0[2] * 1e6, vals.get("v(xb0.pg)", float("nan")),
        vals.get("v(xb0.n1)", float("nan")), vals.get("v(xb0.nr)", float("nan"))))
    tot = [0.0, 0.0, 0.0]
    ctot = 0.0
    print("%-8s %6s %8s %9s %9s %9s %9s" % ("device", "fins", "sig_mV", "cp_%/mV", "cp_sig%",
                                             "vco_sig%", "cgg_fF"))
    for k, (n, d) in enumerate(zip(names, devs), 1):
        f = fins_of(d)
        sg = a.sigma / math.sqrt(f)
        s = [(vals["i(vm%s%d)" % (o, k)] / i0[j] - 1) * 100 / (a.dv * 1e3)
             for j, o in enumerate("abc")]
        for j in range(3):
            tot[j] += (s[j] * sg * 1e3) ** 2
        cg = vals.get("@n.xb0.%s[cgg]" % n.lower(), float("nan"))
        ctot += cg if math.isfinite(cg) else 0
        print("%-8s %6d %8.2f %9.3f %9.2f %9.2f %9.2f" % (n, f, sg * 1e3, s[0], s[0] * sg * 1e3,
                                                           s[2] * sg * 1e3, cg * 1e15))
    print("sigma (linearised): ib_cp %.2f %%, ib_dtc %.2f %%, ib_vco %.2f %%; fins %d; "
          "sum of op Cgg %.1f fF" % (math.sqrt(tot[0]), math.sqrt(tot[1]), math.sqrt(tot[2]),
                                     sum(fins_of(d) for d in devs), ctot * 1e15))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The loop's design table: bandwidth and phase margin of the linear loop at every corner,
output frequency and serving band, from measured tuning curves and pump currents (the design
arithmetic of docs/loop_design.md; not the specification's model rows, which bench `model`
computes from its own runs).

    python3 docs/loop_table.py --tuning tt=RUN/tuning.csv --pump tt=RUN/cp_currents.csv ...
        [--by-nint 1,1,1,1,1 | --by-band c0,..,c15] [--r1 .. --c1 .. --c2 ..]
        [--dtc-delay 0.8e-9] [--per-band] [--optimise]

--tuning: a vco run's tuning.csv (corner, band, vctrl, f_ghz); --pump: a blocks run's
cp_currents.csv (corner, code, vctrl_v, i_up_a, i_dn_a); one of each for every corner named.
The filter's nominal R1, C1, C2 (default: those of circuits/lpf.sp) are scaled by the corner's
rscale and cscale (read from the project's locked corner list). The pump code of each
frequency comes from --by-nint (the logic's ICP_BY_NINT, nint = 12 .. 16), or from --by-band (a
code for each band 0 .. 15, a rule the logic does not have); --per-band prints each band's
bandwidths at every code. For every frequency
of model/rows.py's grid (3.0 to 4.0 GHz in 10 MHz steps) and every band that gives it within
the loop's vctrl range (rows.serving_bands), model/linear.py design_point gives the sampled
loop's -3 dB bandwidth and phase margin. --optimise searches R1, C1, C2 (Nelder-Mead, from the
given values) for the largest least margin min(bw_lo / 2 MHz, 6 MHz / bw_hi, pm / 50 deg).
A band whose curve lacks a point (a level the vco bench could not measure) is left out, and
said so, unless it could serve a frequency of the grid.
"""
import argparse
import csv
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import linear, rows  # noqa: E402

BW = (2e6, 6e6)
PM_MIN = 50.0


def corner_scales():
    """{corner: (rscale, cscale)} from the locked corner list."""
    import tomllib
    with open(ROOT / "signoff" / "rudi.limits.toml", "rb") as fh:
        t = tomllib.load(fh)
    return {c["name"]: (c["params"]["rscale"], c["params"]["cscale"]) for c in t["corner"]}


def lpf_values():
    """Nominal R1, C1, C2 of circuits/lpf.sp (the numbers before *rscale / *cscale)."""
    text = (ROOT / "circuits" / "lpf.sp").read_text()
    out = {}
    units = {"k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9}
    for name in ("r1", "c1", "c2"):
        m = re.search(r"^%s\s+\S+\s+\S+\s+\{([0-9.]+)([kpfn]?)\*" % name, text, re.M)
        if not m:
            raise SystemExit("circuits/lpf.sp: no value of %s" % name)
        out[name] = float(m.group(1)) * units.get(m.group(2), 1.0)
    return out


def read_tuning(path, corner):
    f = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            if r["corner"] == corner:
                f.setdefault(int(r["band"]), {})[round(float(r["vctrl"]), 4)] = float(r["f_ghz"]) * 1e9
    if not f:
        raise SystemExit("%s: no rows of corner %s" % (path, corner))
    grid = sorted({v for d in f.values() for v in d})
    curves, left_out = [], []
    for b in range(16):
        d = f.get(b, {})
        if all(v in d for v in grid):
            curves.append([d[v] for v in grid])
        else:
            if d and max(d.values()) >= 2.9e9:
                raise SystemExit("%s: band %d lacks points and reaches %.2f GHz" % (
                    path, b, max(d.values()) / 1e9))
            left_out.append(b)
            curves.append([1e9 * (1 + 0.01 * k) for k in range(len(grid))])   # never serves
    return grid, curves, left_out


def read_pump(path, corner):
    data = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            if r["corner"] == corner:
                data.setdefault(int(r["code"]), []).append(
                    (float(r["vctrl_v"]), float(r["i_up_a"]), float(r["i_dn_a"])))
    if sorted(data) != [0, 1, 2, 3]:
        raise SystemExit("%s: corner %s needs codes 0..3" % (path, corner))
    v = [x[0] for x in sorted(data[0])]
    return {"vctrl_v": v, "i_up_a": [[x[1] for x in sorted(data[k])] for k in range(4)],
            "i_dn_a": [[x[2] for x in sorted(data[k])] for k in range(4)]}


def params_for(corner, tuning, pump, filt, scales, dtc_delay):
    grid, curves, left = read_tuning(tuning, corner)
    rs, cs = scales[corner]
    return {"corner": corner, "fref_hz": 2.5e8,
            "vco": {"vctrl_v": grid, "f_hz": curves, "loop_vctrl_v": list(rows.LOOP_VCTRL_V)},
            "cp": read_pump(pump, corner),
            "lpf": {"r1_ohm": filt["r1"] * rs, "c1_f": filt["c1"] * cs, "c2_f": filt["c2"] * cs},
            "dtc": {"delay_s": [dtc_delay]}}, left


def points(params, by_nint, grid=rows.F_GRID_HZ, by_band=None):
    """(f, band, nint, code) of every grid frequency and serving band; the code from by_band
    (a code a band) when given, else from by_nint."""
    out = []
    for f in grid:
        nint, _ = rows.program(f, params["fref_hz"])
        for b in rows.serving_bands(params, f):
            out.append((f, b, nint, by_band[b] if by_band else by_nint[nint - 12]))
    return out


def evaluate(plist, filt=None, scales=None):
    res = []
    for p, pts in plist:
        kw = {}
        if filt is not None:
            rs, cs = scales[p["corner"]]
            kw = {"r1": filt["r1"] * rs, "c1": filt["c1"] * cs, "c2": filt["c2"] * cs}
        for f, b, nint, code in pts:
            d = linear.design_point(p, b, f, code, **kw)
            res.append((p["corner"], d))
    return res


def margin(res):
    bw = [d["bandwidth_hz"] for _, d in res]
    pm = [d["phase_margin_deg"] for _, d in res]
    return min(min(bw) / BW[0], BW[1] / max(bw), min(pm) / PM_MIN)


def where(d):
    return "band %d, %.2f GHz, vctrl %.3f V, Kvco %.2f GHz/V, Icp %.1f uA (code %d)" % (
        d["band"], d["f_out_hz"] / 1e9, d["vctrl_v"], d["kvco_hz_per_v"] / 1e9,
        d["icp_a"] * 1e6, d["icp_code"])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--tuning", action="append", default=[], help="corner=path of tuning.csv")
    ap.add_argument("--pump", action="append", default=[], help="corner=path of cp_currents.csv")
    ap.add_argument("--by-nint", default="1,1,1,1,1", help="pump code for nint 12..16")
    ap.add_argument("--by-band", help="pump code for band 0..15 (instead of --by-nint)")
    ap.add_argument("--per-band", action="store_true",
                    help="also print each band's bandwidths at every code")
    ap.add_argument("--r1", type=float)
    ap.add_argument("--c1", type=float)
    ap.add_argument("--c2", type=float)
    ap.add_argument("--dtc-delay", type=float, default=0.8e-9,
                    help="the DTC's code-0 delay (s) in the loop's delay")
    ap.add_argument("--optimise", action="store_true")
    a = ap.parse_args(argv)
    tun = dict(x.split("=", 1) for x in a.tuning)
    pmp = dict(x.split("=", 1) for x in a.pump)
    if not tun or set(tun) != set(pmp):
        raise SystemExit("give --tuning and --pump for the same corners")
    by_nint = [int(x) for x in a.by_nint.split(",")]
    if len(by_nint) != 5 or not all(0 <= x <= 3 for x in by_nint):
        raise SystemExit("--by-nint needs five codes 0..3")
    by_band = None
    if a.by_band:
        by_band = [int(x) for x in a.by_band.split(",")]
        if len(by_band) != 16 or not all(0 <= x <= 3 for x in by_band):
            raise SystemExit("--by-band needs sixteen codes 0..3")
    filt = lpf_values()
    for k in ("r1", "c1", "c2"):
        if getattr(a, k) is not None:
            filt[k] = getattr(a, k)
    scales = corner_scales()
    plist = []
    for cn in tun:
        p, left = params_for(cn, tun[cn], pmp[cn], filt, scales, a.dtc_delay)
        if left:
            print("%s: bands %s lack tuning points and give no frequency of 3 .. 4 GHz: left out"
                  % (cn, left))
        plist.append((p, points(p, by_nint, by_band=by_band)))
    if a.optimise:
        from scipy.optimize import minimize

        # the search on every fifth frequency of the grid; the table below on all of them
        coarse = [(p, [x for x in pts if round((x[0] - 3.0e9) / 1e7) % 5 == 0]) for p, pts in plist]

        def obj(x):
            fx = dict(zip(("r1", "c1", "c2"), np.exp(x)))
            try:
                return -margin(evaluate(coarse, fx, scales))
            except ValueError:
                return 10.0
        x0 = np.log([filt["r1"], filt["c1"], filt["c2"]])
        r = minimize(obj, x0, method="Nelder-Mead",
                     options={"maxiter": 200, "xatol": 2e-3, "fatol": 1e-4})
        filt = dict(zip(("r1", "c1", "c2"), np.exp(r.x)))
        print("optimised filter: R1 = %.0f ohm, C1 = %.2f pF, C2 = %.3f pF (nominal)" % (
            filt["r1"], filt["c1"] * 1e12, filt["c2"] * 1e12))
    if a.per_band:
        print("| band | code | bandwidth lowest .. highest (MHz), all corners | corners |")
        print("|---|---|---|---|")
        for b in range(16):
            for code in range(4):
                sub = [(p, [(f, bb, n, code) for f, bb, n, _ in pts if bb == b]) for p, pts in plist]
                r = evaluate(sub, filt, scales)
                if r:
                    bw = [d["bandwidth_hz"] / 1e6 for _, d in r]
                    print("| %d | %d | %.2f .. %.2f | %s |" % (
                        b, code, min(bw), max(bw), " ".join(sorted({c for c, _ in r}))))
    res = evaluate(plist, filt, scales)
    print("filter (nominal): R1 = %.0f ohm, C1 = %.2f pF, C2 = %.3f pF; ICP_BY_NINT = %s; "
          "loop vctrl %.2f .. %.2f V; DTC delay %.2f ns" % (
              filt["r1"], filt["c1"] * 1e12, filt["c2"] * 1e12,
              by_nint if by_band is None else "not used; by band %s" % by_band,
              *rows.LOOP_VCTRL_V, a.dtc_delay * 1e9))
    print("| corner | points | bandwidth lowest (MHz) | where | highest (MHz) | where | "
          "phase margin lowest (deg) | where |")
    print("|---|---|---|---|---|---|---|---|")
    for cn in tun:
        r = [d for c, d in res if c == cn]
        lo = min(r, key=lambda d: d["bandwidth_hz"])
        hi = max(r, key=lambda d: d["bandwidth_hz"])
        pm = min(r, key=lambda d: d["phase_margin_deg"])
        print("| %s | %d | %.2f | %s | %.2f | %s | %.1f | %s |" % (
            cn, len(r), lo["bandwidth_hz"] / 1e6, where(lo), hi["bandwidth_hz"] / 1e6, where(hi),
            pm["phase_margin_deg"], where(pm)))
    bw = [d["bandwidth_hz"] for _, d in res]
    print("all corners: bandwidth %.2f .. %.2f MHz (spread %.2f:1), phase margin >= %.1f deg, "
          "least margin %.3f" % (min(bw) / 1e6, max(bw) / 1e6, max(bw) / min(bw),
                                 min(d["phase_margin_deg"] for _, d in res), margin(res)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

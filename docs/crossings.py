#!/usr/bin/env python3
"""Write docs/crossings.md: the specification's rows at the crossings of the supply's and the
temperature's ends, from runs of the benches there (`make crossings`).

    python3 docs/crossings.py VALUES_CSV... --run "words naming the runs" [--benches model,loop]
                              [-o docs/crossings.md]

Each VALUES_CSV is the spec/values.csv of `signoff sim signoff/rudi.toml BENCH --at temp=-20,105
--at vdd=0.665,0.735` (build/signoff/rudi-w1.sim.BENCH/spec/values.csv): one line a row and point,
the point written 'CORNER temp=T vdd=V', each corner's process with its own R and C. The rows and
their limits are the locked ones (signoff/rudi.limits.toml) that stand at every corner (no
`corners` key) and whose figure one of BENCHES prints (by default model); the table gives every
one at each of the twelve crossings, and says which it misses. The specification's text sets some
of them at every corner (EVERY_CORNER, marked); the others stand beside them as the same benches
give them. A line that does not parse, a point that is not a crossing of -20 or 105 C with 0.665
or 0.735 V, a row with no figure at a crossing, or a missing file: exit 1, nothing written.
"""
import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
from results import CORNERS, limit_text, met, read_values  # noqa: E402

TEMPS = (-20.0, 105.0)
VDDS = (0.665, 0.735)
# the specification's text, "at every corner" (the output range and overlap and the DTC's full
# scale and INL are the configuration's x_* rows, in the sign-off), and the lock rows that the
# locked file sets at every corner
EVERY_CORNER = ("loop_bandwidth", "loop_phase_margin", "lock_phase", "lock_freq")
BENCH_WORDS = {"model": "bench model, model (parameters from the crossing's own schematic block "
                        "runs)",
               "loop": "bench loop, the closed loop on transistors (schematic) with the logic "
                       "cosimulated",
               "phases": "bench phases, schematic"}


def crossing(where):
    """(corner, temp, vdd) of a 'CORNER temp=T vdd=V' point; SystemExit on another form or a
    point that is not one of the crossings."""
    parts = where.split()
    try:
        if len(parts) != 3 or parts[0] not in CORNERS:
            raise ValueError
        k1, t = parts[1].split("=")
        k2, v = parts[2].split("=")
        if (k1, k2) != ("temp", "vdd"):
            raise ValueError
        t, v = float(t), float(v)
    except ValueError:
        raise SystemExit("crossings: %r is not a corner's crossing" % where)
    if not (any(abs(t - x) < 1e-9 for x in TEMPS) and any(abs(v - x) < 1e-9 for x in VDDS)):
        raise SystemExit("crossings: %r is not a crossing of -20 or 105 C with 0.665 or 0.735 V"
                         % where)
    return parts[0], t, v


def points():
    return [(c, t, v) for c in CORNERS for t in TEMPS for v in VDDS]


def report(values_csv, run, benches=("model",)):
    """The page's text from one values.csv or a list of them (the benches' runs)."""
    limits = tomllib.loads((ROOT / "signoff" / "rudi.limits.toml").read_text())
    for b in benches:
        if b not in BENCH_WORDS:
            raise SystemExit("crossings: no bench %r (%s)" % (b, ", ".join(BENCH_WORDS)))
    rows = [r for r in limits["spec"]
            if r["figure"].split(".")[0] in benches and "corners" not in r]
    files = [values_csv] if isinstance(values_csv, (str, pathlib.Path)) else list(values_csv)
    vals = {}
    for f in files:
        for k, vs in read_values(f).items():
            if k in vals:
                raise SystemExit("crossings: %s at %s stands in two of the files" % k)
            vals[k] = vs
    got = {}
    for (name, where), vs in vals.items():
        if name not in {r["name"] for r in rows}:
            continue
        got[(name, crossing(where))] = vs
    head = ["| row | limit | " + " | ".join("%s %g C %g V" % (c, t, v) for c, t, v in points()) +
            " | status |", "|---|---|" + "---|" * len(points()) + "---|"]
    lines, missed = [], []
    for r in rows:
        cells, bad = [], []
        for p in points():
            vs = got.get((r["name"], p))
            if not vs:
                raise SystemExit("crossings: row %s has no figure at %s %g C %g V" % (
                    r["name"], *p))
            cells.append(" / ".join("%.4g" % v for v in vs) +
                         ("" if all(met(r, v) for v in vs) else " (missed)"))
            if not all(met(r, v) for v in vs):
                bad.append("%s %g C %g V" % p)
        status = "met at every crossing" if not bad else "missed at " + ", ".join(bad)
        if bad:
            missed.append("%s (%s): %s" % (r["name"], limit_text(r), ", ".join(bad)))
        name = r["name"] + (" (stretch)" if r.get("stretch") else "") + (
            " (every corner)" if r["name"] in EVERY_CORNER else "")
        lines.append("| %s | %s | %s | %s |" % (name, limit_text(r), " | ".join(cells), status))
    out = ["# The specification's rows at the crossings",
           "",
           "Generated by docs/crossings.py from %s; do not edit by hand." % run,
           "",
           "Each corner's process, with its resistors and capacitors, at the four crossings of -20 "
           "and 105 C with 0.665 and 0.735 V (`make crossings`): every row of the specification "
           "set at the three corners that these benches give: %s. Rows marked (every corner) are "
           "those that the specification sets at every corner; the others are its rows at the "
           "three corners, given here at the crossings as the same benches print them. The VCO's "
           "range and band overlap and the DTC's full scale and INL at the crossings are rows of "
           "the sign-off itself (x_vco_*, x_dtc_*: the README's results). Random jitter is an "
           "estimate from simulated sensitivities and device noise." % "; ".join(
               BENCH_WORDS[b] for b in benches),
           ""] + head + lines + [""]
    out.append("Missed at a crossing: " + ("; ".join(missed) if missed else "none") + ".")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("values", nargs="+")
    ap.add_argument("--run", required=True)
    ap.add_argument("--benches", default="model", help="comma-separated: model, loop, phases")
    ap.add_argument("-o", default=str(ROOT / "docs" / "crossings.md"))
    a = ap.parse_args(argv)
    paths = [pathlib.Path(v) for v in a.values]
    for path in paths:
        if not path.is_file():
            raise SystemExit("crossings: no %s: run `make crossings` first" % path)
    text = report(paths, a.run, tuple(b for b in a.benches.split(",") if b))
    pathlib.Path(a.o).write_text(text)
    print("crossings: %s written from %s" % (a.o, ", ".join(str(p) for p in paths)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

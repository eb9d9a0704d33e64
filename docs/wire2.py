#!/usr/bin/env python3
"""Write docs/wire2.md: how each row's margin moves when every wire load is doubled.

    python3 docs/wire2.py --one build/signoff/rudi-w1 COMMIT DATE \\
                          --two build/signoff/rudi-w2 COMMIT DATE [-o docs/wire2.md]

On ASAP7 no analog block is drawn, so the layout's part of the sign-off is the whole run with every
wire load doubled: `signoff run signoff/rudi.toml -D wires=2` (make wire2), beside the sign-off run
at the corners' own wire loads (wires=1). Each run's folder is build/signoff/NAME, NAME carrying the
factor (rudi-w1, rudi-w2). From each folder this script reads:
  report.json       the run's name (hence its factor), verdict and checks: a row with no figure must
                    stand there as a spec item that did not pass, whose text says why;
  spec/values.csv   every row's figure at every corner (row, where, value, unit, netlist);
  spec/*/*/header_wires.spice  the corner's header as the benches included it (benches/spice.py):
                    its cwire must carry the run's factor, in every one of them;
  spec/BENCH/CORNER/command.log and spec/model/CORNER/model/params/CORNER.json  the blocks' own
                    figures (VCO gain at the lock point, DTC LSB, divider delay, pump current, PFD
                    pulse), where the run holds them.
The limits come from the locked rows (signoff/rudi.limits.toml, or --limits) and the project's own
rows of the configuration (signoff/rudi.toml, or --config).

The margin is the distance to the nearer limit, inside positive, in % of that limit (in the row's
unit where the limit is 0); "moved" is the 2x margin less the 1x one, in percentage points.
A row with a figure in one run only is judged on that figure by itself: a 2x figure that misses
its limit is listed under 'What failed at 2x' whether or not the 1x run has a figure, and a 1x
miss beside a 2x row without figure is named with it.
The commit and date of each run are given on the command line. It fails (exit 1, no file written)
on a missing file, a garbled line, a row with no figure that the run's report does not account for,
or a run whose decks did not carry its factor.
"""
import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
from results import limit_text, source  # noqa: E402  (a row's limit as text; its source)

NAME = re.compile(r"rudi-w(\d+(?:\.\d+)?)")
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# The blocks' own figures: (label, unit, bench, where in the bench's run folder, key).
# "log": a "key = number" line of command.log; "params": a figure of the model bench's parameter
# file (pump current: the mean of the up and down currents at the hold level, by code).
BLOCK_FIGURES = [
    ("VCO gain at the lock point", "GHz/V", "vco", "log", "kvco_ghz_per_v"),
    ("VCO lock band", "", "vco", "log", "band_lock"),
    ("VCO control voltage at the lock point", "V", "vco", "log", "vctrl_lock_v"),
    ("DTC LSB at 4.0 GHz", "ps", "dtc", "log", "lsb_ps"),
    ("DTC offset (code 0) at 4.0 GHz", "ps", "dtc", "log", "offset_ps"),
    ("VCO gain at the loop's preset", "GHz/V", "loop", "log", "preset_kvco_ghz_per_v"),
    ("DTC LSB in the loop's preset", "ps", "loop", "log", "preset_dtc_lsb_ps"),
    ("divider delay, clock to div, in the loop", "ps", "loop", "log", "mmd_clk_to_div_ps"),
    ("PFD reset pulse in the loop", "ps", "loop", "log", "pfd_reset_pulse_ps"),
    ("PFD reset pulse, model parameters", "ps", "model", "params", "pfd"),
    ("DTC LSB, model parameters", "ps", "model", "params", "dtc_lsb"),
    ("pump current code 0 at the hold level", "uA", "model", "params", "icp0"),
    ("pump current code 1 at the hold level", "uA", "model", "params", "icp1"),
    ("pump current code 2 at the hold level", "uA", "model", "params", "icp2"),
    ("pump current code 3 at the hold level", "uA", "model", "params", "icp3"),
]


class Wire2Error(Exception):
    """An input that is missing or garbled: no report is written."""


def number(text, what):
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise Wire2Error("%s: %r is not a number" % (what, text))
    if not math.isfinite(v):
        raise Wire2Error("%s: %r is not a finite number" % (what, text))
    return v


def factor_of(name):
    m = NAME.fullmatch(str(name))
    if not m:
        raise Wire2Error("run name %r is not rudi-wFACTOR" % (name,))
    f = float(m.group(1))
    if not f > 0:
        raise Wire2Error("run name %r: factor 0" % name)
    return f


def load_limits(path, config=None):
    """(corners, rows): the locked file's corners and rows, then the project's own rows of the
    configuration (its [[spec]] entries, which the run judges and writes to values.csv beside the
    specification's)."""
    try:
        limits = tomllib.loads(pathlib.Path(path).read_text())
        own = tomllib.loads(pathlib.Path(config).read_text()) if config else {}
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise Wire2Error("limits %s / %s: %s" % (path, config, e))
    corners = [c["name"] for c in limits.get("corner", [])]
    rows = limits.get("spec", []) + own.get("spec", [])
    if not corners or not limits.get("spec"):
        raise Wire2Error("limits %s: no [[corner]] or no [[spec]]" % path)
    seen = set()
    for r in rows:
        if "name" not in r or "figure" not in r or not ("min" in r or "max" in r):
            raise Wire2Error("limits %s: a row without name, figure or limit: %r" % (path, r))
        if r["name"] in seen:
            raise Wire2Error("limits: row %s stands twice" % r["name"])
        seen.add(r["name"])
    return corners, rows


def corner_of(where_text, row, where="values"):
    """The corner of a values.csv 'where' field: the corner's name, or for a row with signoff's
    `at` key (the crossings' rows x_*) 'CORNER temp=T vdd=V', the corner whose process it is, its
    values then filed under it with the corner's own. Raises Wire2Error on any other form."""
    parts = where_text.split()
    if len(parts) == 1:
        return parts[0]
    at = row.get("at")
    if not at or len(parts) != 1 + len(at):
        raise Wire2Error("%s: %r is not a corner of row %s" % (where, where_text, row["name"]))
    for part, key in zip(parts[1:], at):
        k, _, v = part.partition("=")
        if k != key:
            raise Wire2Error("%s: %r is not a crossing of row %s" % (where, where_text,
                                                                     row["name"]))
        try:
            x = float(v)
        except ValueError:
            raise Wire2Error("%s: %r is not a crossing of row %s" % (where, where_text,
                                                                     row["name"]))
        allowed = at[key] if isinstance(at[key], list) else [at[key]]
        if not any(math.isclose(x, float(a), rel_tol=0, abs_tol=1e-9) for a in allowed):
            raise Wire2Error("%s: %s=%s is not one of row %s's %s" % (where, k, v, row["name"],
                                                                     allowed))
    return parts[0]


def read_values(path, rows, corners):
    """{(row, corner): [value, ...]} in the file's order; every line checked."""
    by_name = {r["name"]: r for r in rows}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as e:
        raise Wire2Error("no values: %s" % e)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise Wire2Error("%s: the first line is not %s" % (path, ",".join(COLUMNS)))
    out = {}
    for k, rec in enumerate(lines[1:], 2):
        where = "%s line %d" % (path, k)
        if len(rec) != len(COLUMNS):
            raise Wire2Error("%s: %d fields, not %d: %r" % (where, len(rec), len(COLUMNS), rec))
        name, corner, value, unit, _ = rec
        row = by_name.get(name)
        if row is None:
            raise Wire2Error("%s: row %r is not in the limits" % (where, name))
        corner = corner_of(corner, row, where)
        if corner not in row.get("corners", corners):
            raise Wire2Error("%s: %r is not a corner of row %s" % (where, corner, name))
        if unit != row.get("unit", ""):
            raise Wire2Error("%s: unit %r, the row's is %r" % (where, unit, row.get("unit", "")))
        out.setdefault((name, corner), []).append(number(value, where))
    return out


def read_report(folder):
    path = folder / "report.json"
    try:
        rep = json.loads(path.read_text())
        name, verdict, checks = rep["name"], rep["verdict"], rep["checks"]
        if not isinstance(checks, dict):
            raise TypeError("checks is not a table")
        for check in checks.values():
            for item in check["items"]:
                item["name"], item["status"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise Wire2Error("%s: %s" % (path, e))
    return rep


def spec_items(rep):
    spec = rep["checks"].get("spec")
    if spec is None:
        raise Wire2Error("report of %s has no spec check" % rep["name"])
    return {item["name"]: item for item in spec["items"]}


def stretch_note(rep, name):
    """The spec check's note on a stretch row (signoff reports a stretch row as a note, "stretch
    row NAME, ...", not as an item, as it gates nothing), or None."""
    for n in rep["checks"]["spec"].get("notes", []):
        if isinstance(n, str) and n.startswith("stretch row %s, " % name):
            return n
    return None


def check_headers(folder, factor):
    """The cwire of every bench run's header copy: the run's factor times the corner's."""
    found = sorted(folder.glob("spec/*/*/header_wires.spice"))
    if not found:
        raise Wire2Error("%s: no spec/BENCH/CORNER/header_wires.spice: the decks show no factor"
                         % folder)
    for h in found:
        text = h.read_text()
        m = re.search(r"^\* wire loads x\S+ \(RUDI_WIRES[^)]*\): cwire (\S+) -> (\S+)$", text, re.M)
        p = re.findall(r"^\.param cwire=(\S+)$", text, re.M)
        if not m or len(p) != 1:
            raise Wire2Error("%s: no cwire line and factor comment" % h)
        given, value = number(m.group(1), str(h)), number(m.group(2), str(h))
        if not math.isclose(number(p[0], str(h)), value, rel_tol=1e-9) or \
                not math.isclose(value, factor * given, rel_tol=1e-9):
            raise Wire2Error("%s: cwire %s, not %g x %s" % (h, p[0], factor, m.group(1)))
    return len(found)


def log_figures(path):
    figs = {}
    for line in path.read_text(errors="replace").splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            figs.setdefault(m.group(1), m.group(2))
    return figs


def interp(x, xs, ys):
    if not xs or len(xs) != len(ys) or not xs[0] <= x <= xs[-1]:
        raise Wire2Error("pump current: %g V outside the table %s" % (x, xs[:1] + xs[-1:]))
    for k in range(1, len(xs)):
        if x <= xs[k]:
            a = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + a * (ys[k] - ys[k - 1])
    return ys[-1]


def params_figures(path):
    try:
        p = json.loads(path.read_text())
        out = {"pfd": p["pfd"]["reset_pulse_s"] * 1e12, "dtc_lsb": p["dtc"]["lsb_s"] * 1e12}
        v, hold = p["cp"]["vctrl_v"], p["hold"]["vctrl_v"]
        for code, (up, dn) in enumerate(zip(p["cp"]["i_up_a"], p["cp"]["i_dn_a"])):
            out["icp%d" % code] = 0.5 * (abs(interp(hold, v, up)) + abs(interp(hold, v, dn))) * 1e6
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise Wire2Error("%s: %s" % (path, e))
    return out


def clean_log(folder, bench, corner):
    """{name: [value text, ...]} of the "name = value" lines of spec/BENCH/CORNER/command.log, or
    None when the log is missing or holds an "error" line (a bench that failed prints the rows
    it could make; those are not taken). A bench that ran there may still have no figure in the
    run's values.csv: signoff gives a row none at any corner when one corner's run failed."""
    path = pathlib.Path(folder) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        return None
    lines = path.read_text(errors="replace").splitlines()
    if any(l.startswith("error") for l in lines):
        return None
    out = {}
    for line in lines:
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            out.setdefault(m.group(1), []).append(m.group(2))
    return out


def block_figures(folder, values, rows, corners):
    """{(label, corner): value or None}. A bench whose rows have figures at a corner must have
    left its figures there; where its rows have none, its figures are None (no figure)."""
    benches_with_rows = {}
    for r in rows:
        for c in r.get("corners", corners):
            bench, _, fig = r["figure"].partition(".")
            if values.get((r["name"], c)) or fig in (clean_log(folder, bench, c) or {}):
                benches_with_rows.setdefault(bench, set()).add(c)
    out = {}
    for label, _, bench, kind, key in BLOCK_FIGURES:
        for c in corners:
            ran = c in benches_with_rows.get(bench, ())
            if kind == "log":
                path = folder / "spec" / bench / c / "command.log"
            else:
                path = folder / "spec" / bench / c / "model" / "params" / ("%s.json" % c)
            if not ran:
                out[(label, c)] = None
                continue
            if not path.is_file():
                raise Wire2Error("%s: missing, while bench %s has figures at %s" % (path, bench, c))
            figs = log_figures(path) if kind == "log" else params_figures(path)
            if key not in figs:
                raise Wire2Error("%s: no %s" % (path, key))
            out[(label, c)] = number(figs[key], "%s: %s" % (path, key))
    return out


def margin(row, v):
    """(margin in % of the nearer limit or None where that limit is 0, margin in the row's unit,
    which limit): inside positive."""
    sides = []
    if "min" in row:
        sides.append((v - row["min"], row["min"], "min"))
    if "max" in row:
        sides.append((row["max"] - v, row["max"], "max"))
    pct = [(d / abs(bar) * 100.0 if bar else None, d, w) for d, bar, w in sides]
    if all(p is not None for p, _, _ in pct):
        return min(pct, key=lambda s: s[0])
    return min(pct, key=lambda s: s[1])



def judged_alone(row, name, values):
    """(value, margin(row, value), label) for each of a row's figures at a corner that one run
    alone has: the label numbers them when there are several."""
    return [(v, margin(row, v), name + (" (%d of %d)" % (k + 1, len(values))
                                        if len(values) > 1 else ""))
            for k, v in enumerate(values)]

def fmt(v):
    return "%.5g" % v


def fmt_margin(m, unit):
    pct, d, _ = m
    if pct is None:
        return "%s %s" % (fmt(d), unit) if unit else fmt(d)
    return "%.1f %%" % pct


def shown(folder):
    folder = pathlib.Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        parts = folder.parts
        return "/".join(parts[-3:]) if parts[-3:-1] == ("build", "signoff") else folder.name


ABS_PATH = re.compile(r"/[^\s;:,()'\"]*?/(?=build/signoff/)|/[^\s;:,()'\"]*?/(?=benches/)")


def unrooted(text):
    """A report's text with each absolute path cut to its part from build/signoff/ or benches/
    (the machine's folders are no part of the figures)."""
    return ABS_PATH.sub("", text)


class Run:
    def __init__(self, folder, commit, date, corners, rows):
        self.folder = pathlib.Path(folder)
        self.commit, self.date = commit, date
        self.report = read_report(self.folder)
        self.factor = factor_of(self.report["name"])
        self.values = read_values(self.folder / "spec" / "values.csv", rows, corners)
        self.items = spec_items(self.report)
        self.headers = check_headers(self.folder, self.factor)
        self.blocks = block_figures(self.folder, self.values, rows, corners)

    def log_values(self, row, corner):
        """The row's figures as its bench printed them at this corner (clean_log), for a row
        that the run's values.csv leaves without a figure; None where the log gives none."""
        bench, _, fig = row["figure"].partition(".")
        vals = (clean_log(self.folder, bench, corner) or {}).get(fig)
        if not vals:
            return None
        where = "spec/%s/%s/command.log: %s" % (bench, corner, fig)
        return [number(v, where) for v in vals]

    def why_none(self, row):
        """The report's text for a row with no figure (a spec item that did not pass, or the
        note on a stretch row)."""
        item = self.items.get(row["name"])
        if item is None and row.get("stretch"):
            note = stretch_note(self.report, row["name"])
            if note:
                return unrooted(note)
        if item is None or item["status"] == "pass":
            raise Wire2Error("%s: row %s has no figure and its report does not say why"
                             % (self.folder, row["name"]))
        return unrooted(item.get("text", "") or item["status"])

    def line(self):
        return "%s (commit %s, %s): %s, wires x%g, verdict %s, signoff %s" % (
            shown(self.folder), self.commit, self.date, self.report["name"], self.factor,
            self.report["verdict"], self.report.get("version", "?"))


def build(one, two, corners, rows):
    if one.factor == two.factor:
        raise Wire2Error("both runs have wires x%g" % one.factor)
    x1, x2 = "%gx" % one.factor, "%gx" % two.factor
    out = ["# Every wire load x%g: how each margin moves" % (two.factor / one.factor), "",
           "- %s run: %s" % (x1, one.line()),
           "- %s run: %s" % (x2, two.line()), "",
           "Generated by docs/wire2.py from the two runs' spec/values.csv, report.json, header "
           "copies and bench logs; do not edit by hand.", "",
           "On ASAP7 no analog block is drawn, so no figure here is from an extracted layout: the "
           "%s run is `signoff run signoff/rudi.toml -D wires=%g`, in which every deck's cwire "
           "(the wire load on every local net of the cells, the macro and the benches) is %g "
           "times the corner's, and nothing else differs. Each figure is from the schematic "
           "(transistors) or the loop model on that run's schematic block parameters, as the "
           "source column says. The %s run's %d header copies and the %s run's %d carry their "
           "factors." % (x2, two.factor, two.factor, x1, one.headers, x2, two.headers), "",
           "Margin: the distance to the nearer limit, inside positive, in %% of that limit (in "
           "the row's unit where the limit is 0). Moved: the %s margin less the %s one, in "
           "percentage points (in the unit where the limit is 0)." % (x2, x1), "",
           "## Rows", "",
           "| row | corner | limit | %s | margin %s | %s | margin %s | moved | source |" % (
               x1, x1, x2, x2),
           "|---|---|---|---|---|---|---|---|---|"]
    failed, lost, stretch_missed, none_both, logged = [], [], [], [], []
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        unit = row.get("unit", "")
        for c in row.get("corners", corners):
            a, b = one.values.get((row["name"], c)), two.values.get((row["name"], c))
            la, lb = not a, not b
            for run, vals, tag in ((one, a, x1), (two, b, x2)):
                if not vals:
                    got = run.log_values(row, c)
                    if got:
                        logged.append("%s at %s, %s run: %s, from spec/%s/%s/command.log; the "
                                      "run gave the row no figure: %s" % (
                                          row["name"], c, tag, ", ".join(fmt(v) for v in got),
                                          row["figure"].partition(".")[0], c,
                                          run.why_none(row)))
                        if run is one:
                            a = got
                        else:
                            b = got
            la, lb = la and bool(a), lb and bool(b)   # figures taken from a log: marked
            if not a and not b:
                w1, w2 = one.why_none(row), two.why_none(row)
                out.append("| %s | %s | %s | no figure | | no figure | | | %s |" % (
                    name, c, limit_text(row), source(row)))
                none_both.append("%s at %s (%s: %s; %s: %s)" % (row["name"], c, x1, w1, x2, w2))
                continue
            if not a or not b:
                # a figure at one wire load only: each figure is judged by itself, and a 2x
                # figure that misses its limit is a failure at 2x whatever the 1x run gave
                if not a:
                    why = one.why_none(row)
                    for v, m, label in judged_alone(row, name, b):
                        tag = ""
                        if m[1] < 0:
                            tag = " (missed at %s)" % x2
                            entry = ("%s at %s: %s %s against %s (margin %s; no figure at %s: "
                                     "%s)" % (label, c, fmt(v), unit, limit_text(row),
                                              fmt_margin(m, unit), x1, why))
                            (stretch_missed if row.get("stretch") else failed).append(entry)
                        out.append("| %s | %s | %s | no figure | | %s | %s | | %s |" % (
                            label, c, limit_text(row), fmt(v) + (" (log)" if lb else ""),
                            fmt_margin(m, unit) + tag, source(row)))
                    none_both.append("%s at %s (%s only: %s)" % (row["name"], c, x1, why))
                else:
                    why = two.why_none(row)
                    missed_1 = []
                    for v, m, label in judged_alone(row, name, a):
                        tag = ""
                        if m[1] < 0:
                            tag = " (missed at %s)" % x1
                            missed_1.append("%s %s, margin %s" % (fmt(v), unit,
                                                                   fmt_margin(m, unit)))
                        out.append("| %s | %s | %s | %s | %s | no figure | | | %s |" % (
                            label, c, limit_text(row), fmt(v) + (" (log)" if la else ""),
                            fmt_margin(m, unit) + tag, source(row)))
                    lost.append("%s at %s: no figure at %s (%s)%s" % (
                        row["name"], c, x2, why,
                        "; missed at %s too: %s" % (x1, "; ".join(missed_1)) if missed_1 else ""))
                continue
            if len(a) != len(b):
                raise Wire2Error("row %s at %s: %d values at %s, %d at %s" % (
                    row["name"], c, len(a), x1, len(b), x2))
            for k, (va, vb) in enumerate(zip(a, b)):
                ma, mb = margin(row, va), margin(row, vb)
                label = name + (" (%d of %d)" % (k + 1, len(a)) if len(a) > 1 else "")
                if ma[0] is not None and mb[0] is not None and ma[2] == mb[2]:
                    moved = "%+.1f" % (mb[0] - ma[0])
                elif ma[0] is None and mb[0] is None and ma[2] == mb[2]:
                    moved = "%+.5g %s" % (mb[1] - ma[1], unit) if unit else "%+.5g" % (mb[1] - ma[1])
                else:
                    moved = "other limit"
                tags = []
                if mb[1] < 0:
                    tags.append("missed at %s" % x2)
                    entry = "%s at %s: %s %s against %s (margin %s; %s at %s, margin %s)" % (
                        label, c, fmt(vb), unit, limit_text(row), fmt_margin(mb, unit),
                        "missed" if ma[1] < 0 else "met", x1, fmt_margin(ma, unit))
                    (stretch_missed if row.get("stretch") else failed).append(entry)
                elif ma[1] < 0:
                    tags.append("missed at %s" % x1)
                out.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
                    label, c, limit_text(row), fmt(va) + (" (log)" if la else ""),
                    fmt_margin(ma, unit), fmt(vb) + (" (log)" if lb else ""),
                    fmt_margin(mb, unit) + ("" if not tags else " (%s)" % ", ".join(tags)),
                    moved, source(row)))
    if logged:
        out += ["", "Figures marked (log) are taken from a bench's log (the run's values.csv has none for the row: "
                "signoff gives a row no figure at any corner when a run at one corner failed; the "
                "log is taken only where it holds no error line):", ""]
        out += ["- %s" % e for e in logged]
    out += ["", "## The blocks' own figures", "",
            "From the benches' logs (command.log) and the model bench's parameter files in the two "
            "run folders, schematic; \"no figure\" where the bench has no row figure at that corner "
            "in that run.", "",
            "| figure | corner | %s | %s | change | from |" % (x1, x2), "|---|---|---|---|---|---|"]
    for label, unit, bench, kind, key in BLOCK_FIGURES:
        for c in corners:
            va, vb = one.blocks[(label, c)], two.blocks[(label, c)]
            if va is None and vb is None:
                continue
            change = ("%+.1f %%" % ((vb - va) / abs(va) * 100.0)) if (va and vb is not None) else ""
            src = "bench %s, %s" % (bench, key if kind == "log" else "parameter file")
            out.append("| %s%s | %s | %s | %s | %s | %s |" % (
                label, " (%s)" % unit if unit else "", c,
                "no figure" if va is None else fmt(va), "no figure" if vb is None else fmt(vb),
                change, src))
    out += ["", "## What failed at %s" % x2, ""]
    if not (failed or lost):
        out.append("- No binding row missed its limit at %s." % x2)
    out += ["- Missed at %s: %s" % (x2, e) for e in failed]
    out += ["- %s" % e for e in lost]
    out += ["- Stretch row missed at %s (gates nothing): %s" % (x2, e) for e in stretch_missed]
    out += ["- No figure: %s" % e for e in none_both]
    out.append("- The %s run's verdict: %s; its checks that did not pass: %s." % (
        x2, two.report["verdict"], ", ".join(
            "%s (%s)" % (k, v.get("status", "?")) for k, v in sorted(two.report["checks"].items())
            if v.get("status") not in ("pass", "n/a")) or "none"))
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--one", nargs=3, required=True, metavar=("FOLDER", "COMMIT", "DATE"),
                    help="the run at the corners' own wire loads (build/signoff/rudi-w1)")
    ap.add_argument("--two", nargs=3, required=True, metavar=("FOLDER", "COMMIT", "DATE"),
                    help="the run with the wire loads doubled (build/signoff/rudi-w2)")
    ap.add_argument("--limits", default=str(ROOT / "signoff" / "rudi.limits.toml"))
    ap.add_argument("--config", default=str(ROOT / "signoff" / "rudi.toml"),
                    help="the configuration whose own [[spec]] rows are read too")
    ap.add_argument("-o", "--out", default=str(ROOT / "docs" / "wire2.md"))
    a = ap.parse_args(argv)
    try:
        corners, rows = load_limits(a.limits, a.config)
        one = Run(*a.one, corners, rows)
        two = Run(*a.two, corners, rows)
        text = build(one, two, corners, rows)
    except Wire2Error as e:
        print("wire2: %s" % e, file=sys.stderr)
        return 1
    pathlib.Path(a.out).write_text(text)
    print("wire2: %s written" % a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

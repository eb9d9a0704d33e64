#!/usr/bin/env python3
"""Write docs/datasheet.md from the last whole sign-off run.

    python3 docs/datasheet.py --one build/signoff/rudi-w1 COMMIT DATE \\
        [--two build/signoff/rudi-w2 COMMIT DATE] [--flow FLOW_LOG COMMIT DATE] [-o docs/datasheet.md]

Inputs, every one checked (a missing file or a line that does not parse: exit 1, no file written):
  --one FOLDER     the whole run `signoff run signoff/rudi.toml` (wires x1, name rudi-w1):
                   report.json, spec/values.csv (row, where, value, unit, netlist), the header
                   copies spec/*/*/header_wires.spice (they must carry the factor 1) and the power
                   bench's spec/power/tt/command.log (each block's share, schematic);
  --two FOLDER     optional: the whole run with every wire load doubled (`make wire2`, name
                   rudi-w2), the same files; its worst figure over the corners fills the "2x
                   wires" column, which says "not run" without it;
  --flow LOG       the flow bench's command.log (the logic's slack, area and power from its routed
                   design); without --flow, the run's own spec/flow/*/command.log. A flow row that
                   the run has no figure for takes its figure from a log given here, and says so;
  --limits, --config   the rows: the specification's (signoff/rudi.limits.toml, locked) and the
                   project's own (the [[spec]] rows of signoff/rudi.toml);
  --circuits DIR   the schematics (circuits/*.sp, the top subcircuit `rudi` in rudi.sp): the ports
                   from the top's header and .subckt line, and the analog area estimate;
  --registers, --sequence   docs/registers.md (its table) and docs/sequence.md (its sections).
The commit and date of each run are given on the command line. Nothing outside the project is read
but the run folders and the flow log named here.

The analog area is an ESTIMATE made here from the schematics, not from a layout (no analog block is
drawn on ASAP7): every transistor takes fins x fingers x multiplier x gates in series fin-gate
sites of FIN_PITCH_NM x GATE_PITCH_NM, times the overhead factor OVERHEAD; every capacitor but the
wire loads ({cwire}) takes its value at the nominal corner over MOM_FF_PER_UM2. Resistors are
counted and listed, not estimated.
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
# a row's limit as text, a crossing as text, a row's source; values.csv by row and point
from results import limit_text, point_text, source  # noqa: E402
from results import read_values as results_values  # noqa: E402
from wire2 import (Wire2Error, check_headers, factor_of, log_figures, margin,  # noqa: E402
                   number, read_report, read_values, spec_items, stretch_note, unrooted)

# ---- The area estimate's assumptions (stated in the datasheet) ----
FIN_PITCH_NM = 27.0      # ASAP7 fin pitch
GATE_PITCH_NM = 54.0     # ASAP7 contacted gate (poly) pitch
GATE_LENGTH_NM = 20.0    # the one gate length ASAP7 draws; a longer l is taken as gates in series
OVERHEAD = 3.0           # footprint / bare fin-gate area: diffusion breaks, contacts, wells, routing
MOM_FF_PER_UM2 = 4.0     # metal-oxide-metal stack density: an assumption, not a kit figure
# The kit's own inverter INVx13_ASAP7_75t_R (asap7sc7p5t_28_R: 0.810 x 0.270 um, 26 fingers of
# 3 fins) takes 1.92 times its bare fin-gate area; OVERHEAD rounds that up for analog spacing.
KIT_CELL = ("INVx13_ASAP7_75t_R", 0.810, 0.270, 26 * 3)

POWER_KEYS = [("power_vco_mw", "VCO (ring, latch, band capacitors, footer)"),
              ("power_buf_mw", "phase buffers"),
              ("power_dtc_mw", "DTC"),
              ("power_mmd_mw", "divider (MMD)"),
              ("power_pfd_cp_mw", "PFD and charge pump"),
              ("power_bias_mw", "bias"),
              ("power_drivers_mw", "the logic's output drivers (bench's lg_drv)"),
              ("power_refrx_mw", "reference receiver"),
              ("power_other_mw", "other (total less the shares)")]
POWER_OUTSIDE = ("power_lanes_mw", "the lanes' own inverters (outside the total)")
FLOW_KEYS = ["core_area_um2", "cell_area_um2", "power_slow_uw", "power_fast_uw"]
STATUS = {"pass": "met", "fail": "missed", "error": "no figure"}


class DatasheetError(Exception):
    """An input that is missing or garbled: no datasheet is written."""


def shown(path):
    """A path as the datasheet shows it: from the project's root, else from its build/ folder,
    else its last parts (never a machine path)."""
    p = pathlib.Path(path).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        parts = p.parts
        if "build" in parts:
            return "/".join(parts[len(parts) - 1 - parts[::-1].index("build"):])
        return "/".join(parts[-2:])


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def fmt(v):
    return "%.5g" % v


# ---- Rows ----

def load_rows(limits_path, config_path):
    """(corners, rows): the locked file's corners and rows, then the project's own rows of the
    configuration, each marked with where it stands."""
    try:
        limits = tomllib.loads(pathlib.Path(limits_path).read_text())
        config = tomllib.loads(pathlib.Path(config_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DatasheetError("rows: %s" % e)
    corners = limits.get("corner", [])
    rows = [dict(r, origin="specification") for r in limits.get("spec", [])]
    rows += [dict(r, origin="project") for r in config.get("spec", [])]
    if not corners or not rows:
        raise DatasheetError("rows: %s has no [[corner]] or no [[spec]]" % limits_path)
    seen = set()
    for r in rows:
        if "name" not in r or "figure" not in r or not ("min" in r or "max" in r):
            raise DatasheetError("rows: a row without name, figure or limit: %r" % r)
        if r["name"] in seen:
            raise DatasheetError("rows: row %s stands twice" % r["name"])
        seen.add(r["name"])
    return corners, rows


def netlists_of(path):
    """{row: set of the netlist column's entries} of a values.csv (read_values checked it)."""
    out = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            out.setdefault(rec["row"], set()).add(rec["netlist"])
    return out


PROCESS_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast"}


def point_words(where, corners):
    """'CORNER temp=T vdd=V' as words: 'the slow process, -20 C, 0.665 V' (the corner's process,
    with R and C as the corner pairs them; results.point_text for the rest); a plain corner name
    as it is."""
    parts = where.split()
    c = next((k for k in corners if k["name"] == parts[0]), None)
    if len(parts) == 1 or c is None:
        return where
    return "the %s process, %s" % (PROCESS_WORDS.get(c.get("process"), parts[0]),
                                   point_text(where))


def crossing_words(row, rows, one, corners):
    """The words that a specification row's status takes when the project's row of the same figure
    and limits at the crossings (named x_ROW, its `at` key) is not met in the run: the worst of its
    figures outside the limits and the point where it stands; '' when there is no such row or it
    is met."""
    twin = next((r for r in rows if r["name"] == "x_" + row["name"] and r.get("at")), None)
    if row["origin"] != "specification" or twin is None:
        return ""
    item = one.items.get(twin["name"])
    if item is None or item["status"] == "pass":
        return ""
    bad = [(w, v) for (name, w), vs in one.points.items() if name == twin["name"]
           for v in vs if not met(twin, v)]
    if not bad:
        return "; not judged at every crossing (%s: %s)" % (twin["name"], item["status"])
    v, w = worst(twin, [(v, w) for w, v in bad])
    return "; not met at %s: %s %s (the project's row %s; signoff/pending)" % (
        point_words(w, corners), fmt(v), twin.get("unit", ""), twin["name"])


class Run:
    """A whole sign-off run's folder: its report, its figures and its header copies."""

    def __init__(self, folder, commit, date, corners, rows, factor):
        self.folder = pathlib.Path(folder)
        self.commit, self.date = commit, date
        if not (self.folder / "report.json").is_file():
            raise DatasheetError("%s: no report.json (not a whole run)" % shown(self.folder))
        self.report = read_report(self.folder)
        self.factor = factor_of(self.report["name"])
        if self.factor != factor:
            raise DatasheetError("%s: run %s has wires x%g, x%g expected" % (
                shown(self.folder), self.report["name"], self.factor, factor))
        values = self.folder / "spec" / "values.csv"
        self.values = read_values(values, rows, [c["name"] for c in corners])
        self.points = results_values(values)     # {(row, where as written): [values]}
        self.netlists = netlists_of(values)
        self.items = spec_items(self.report)
        self.headers = check_headers(self.folder, self.factor)

    def why_none(self, row):
        item = self.items.get(row["name"])
        if item is None and row.get("stretch"):
            note = stretch_note(self.report, row["name"])
            if note:
                return unrooted(note)
        if item is None or item["status"] == "pass":
            raise DatasheetError("%s: row %s has no figure and its report does not say why"
                                 % (shown(self.folder), row["name"]))
        return unrooted(item.get("text", "") or item["status"])

    def label(self):
        return "%s (%s)" % (self.report["name"], self.commit)

    def line(self):
        return "%s: run %s, commit %s, %s, wires x%g, verdict %s, signoff %s" % (
            shown(self.folder), self.report["name"], self.commit, self.date, self.factor,
            self.report["verdict"], self.report.get("version", "?"))


def met(row, v):
    return ("min" not in row or v >= row["min"]) and ("max" not in row or v <= row["max"])


def worst(row, pairs):
    """(value, corner) nearest its limit, or outside it farthest, of [(value, corner), ...]: by
    the margin in % of the nearer limit, in the row's unit where a limit is 0."""
    ms = [(margin(row, v), v, c) for v, c in pairs]
    by_pct = all(m[0] is not None for m, _, _ in ms)
    m, v, c = min(ms, key=lambda t: (t[0][0] if by_pct else t[0][1]))
    return v, c


def corner_figures(run, row, corners):
    """({corner: [values]}, {corner: why}) over the row's corners."""
    got, none = {}, {}
    for c in row.get("corners", [k["name"] for k in corners]):
        vals = run.values.get((row["name"], c))
        if vals:
            got[c] = vals
        else:
            none[c] = None
    if none:
        why = run.why_none(row)
        none = {c: why for c in none}
    return got, none


def row_lines(rows, corners, one, two, flow):
    """The figures table and the notes beneath it."""
    out = ["| row | what it is | limit | min | typ (tt) | max | status | source | run | "
           "2x wires (worst) |", "|---|---|---|---|---|---|---|---|---|---|"]
    notes, missed = [], []
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if row["origin"] == "project":
            name += " (project)"
        got, none = corner_figures(one, row, corners)
        run = one.label()
        src = source(row)
        nets = sorted(one.netlists.get(row["name"], ()))
        bench = row["figure"].split(".")[0]
        from_flow = False
        if not got and bench == "flow" and flow is not None and flow.separate:
            key = row["figure"].split(".", 1)[1]
            if key not in flow.figures:
                raise DatasheetError("%s: no %s" % (flow.shown, key))
            got = {"tt": [number(flow.figures[key], "%s: %s" % (flow.shown, key))]}
            notes.append("%s: the whole run %s gave no figure (its report: \"%s\"); the figure "
                         "is the flow bench's, from %s (commit %s, %s), a bench run of its own, "
                         "not the whole run." % (row["name"], one.label(), none.get("tt"),
                                                 flow.shown, flow.commit, flow.date))
            none, run, from_flow = {}, "flow log (%s)" % flow.commit, True
            nets = ["routed layout"]
        if nets:
            src += "; netlist: %s" % ", ".join(nets)
        vals = [v for c in got for v in got[c]]
        if vals:
            lo, hi = fmt(min(vals)), fmt(max(vals))
            typ = " / ".join(fmt(v) for v in got["tt"]) if "tt" in got else "no figure at tt"
        else:
            lo = typ = hi = "no figure"
        item = one.items.get(row["name"])
        computed = "no figure" if not vals else (
            "met" if all(met(row, v) for v in vals) else "missed")
        if from_flow:
            status = computed + " (judged here on the flow log, not by the run)"
        elif item is not None:
            if item["status"] == "pass" and computed != "met":
                raise DatasheetError("row %s: the report says pass, the figures %s" % (
                    row["name"], ", ".join(fmt(v) for v in vals) or "none"))
            status = {"pass": "met", "fail": "missed"}.get(
                item["status"], "%s (%s)" % (item["status"], computed))
        elif row.get("stretch"):
            status = computed + " (stretch: gates nothing)"
        else:
            status = computed + " (judged here: the report has no item for it)"
        status += crossing_words(row, rows, one, corners)
        if none:
            notes.append("%s: the run's values.csv holds no figure at %s; its report: %s" % (
                row["name"], ", ".join(none), next(iter(none.values()))))
            if vals:
                status += "; no figure at %s" % ", ".join(none)
        if item is not None and item["status"] != "pass" and not from_flow:
            missed.append("%s (%s): %s%s" % (row["name"], item["status"], item.get("text", ""),
                                             ("; record: %s" % item["pending"])
                                             if item.get("pending") else ""))
        out.append("| %s |" % " | ".join(cell(x) for x in (
            name, row.get("about", ""), limit_text(row), lo, typ, hi, status, src, run,
            two_cell(two, row, corners))))
    return out, notes, missed


def two_cell(two, row, corners):
    if two is None:
        return "not run"
    got, none = corner_figures(two, row, corners)
    if not got:
        return "no figure (%s)" % next(iter(none.values()))
    v, c = worst(row, [(v, c) for c in got for v in got[c]])
    text = "%s at %s%s" % (fmt(v), c, "" if met(row, v) else " (missed)")
    if none:
        text += "; no figure at %s" % ", ".join(none)
    return text


# ---- Logs ----

def read_log(path, keys, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError("no %s: %s" % (what, shown(path)))
    figs = log_figures(path)
    out = {}
    for k in keys:
        if k not in figs:
            raise DatasheetError("%s: no %s" % (shown(path), k))
        out[k] = number(figs[k], "%s: %s" % (shown(path), k))
    return out, path.read_text(errors="replace")


class FlowLog:
    def __init__(self, path, commit, date, separate):
        self.path, self.commit, self.date, self.separate = pathlib.Path(path), commit, date, separate
        self.shown = shown(path)
        self.values, _ = read_log(path, FLOW_KEYS, "flow log")
        self.figures = log_figures(self.path)


def find_flow(one, given):
    if given:
        return FlowLog(given[0], given[1], given[2], True)
    found = sorted((one.folder / "spec" / "flow").glob("*/command.log"))
    if len(found) != 1:
        raise DatasheetError("%s: %d flow logs (spec/flow/*/command.log), and no --flow" % (
            shown(one.folder), len(found)))
    return FlowLog(found[0], one.commit, one.date, False)


def power_lines(one, rows, flow):
    path = one.folder / "spec" / "power" / "tt" / "command.log"
    keys = [k for k, _ in POWER_KEYS] + [POWER_OUTSIDE[0], "total_mw"]
    p, text = read_log(path, keys, "power log")
    m = re.search(r"^source: (.*)$", text, re.M)
    if not m or "schematic" not in m.group(1):
        raise DatasheetError("%s: no 'source: ... schematic ...' line" % shown(path))
    f = re.search(r"(\d+(?:\.\d+)?) GHz", m.group(1))
    if not f:
        raise DatasheetError("%s: its source line gives no frequency" % shown(path))
    total = p["total_mw"]
    shares = sum(p[k] for k, _ in POWER_KEYS)
    if not total > 0 or abs(shares - total) > max(0.002, 0.005 * total):
        raise DatasheetError("%s: the shares sum to %.4f mW, the total is %.4f mW" % (
            shown(path), shares, total))
    for row in rows:
        if row["figure"] == "power.total_mw" and one.values.get((row["name"], "tt")):
            v = one.values[(row["name"], "tt")][0]
            if not math.isclose(v, total, rel_tol=1e-3, abs_tol=1e-4):
                raise DatasheetError("%s: total_mw %g, the run's row %s %g" % (
                    shown(path), total, row["name"], v))
    extra = {k: float(v) for k, v in log_figures(path).items()
             if k in ("f_out_ghz", "freq_error_ppm", "phase_error_ps")}
    out = ["From %s of run %s: the power bench, schematic (every block as transistors), at the "
           "typical corner (tt); the bench's own words: \"%s\". The total is the bench's vdd source over whole reference "
           "cycles; each share is its block's own supply probe." % (
               shown(path), one.label(), m.group(1)), ""]
    if len(extra) == 3:
        out += ["The window's lock: %.5g GHz out, %.4g ppm and %.4g ps from lock." % (
            extra["f_out_ghz"], extra["freq_error_ppm"], extra["phase_error_ps"]), ""]
    out += ["| block | power (mW) | share of the total |", "|---|---|---|"]
    for k, label in POWER_KEYS:
        out.append("| %s | %.4f | %.1f %% |" % (label, p[k], 100.0 * p[k] / total))
    out.append("| **total** | **%.4f** | 100 %% |" % total)
    out.append("| %s | %.4f | |" % (POWER_OUTSIDE[1], p[POWER_OUTSIDE[0]]))
    out += ["", "The logic (rudi_ctrl) is not in this total: in the bench it runs as Icarus code "
            "and draws no simulated power. The flow's report_power for the routed logic, with "
            "OpenSTA's default switching activity (no simulation vectors), gives %.3f mW at the "
            "slow and %.3f mW at the fast Liberty corner (%s, commit %s)." % (
                flow.values["power_slow_uw"] * 1e-3, flow.values["power_fast_uw"] * 1e-3,
                flow.shown, flow.commit)]
    return out, total


# ---- Circuits: ports and area ----

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}
NUM = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


def spice_number(text, what):
    m = NUM.fullmatch(text.strip().lower())
    if not m:
        raise DatasheetError("%s: %r is not a number" % (what, text))
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def scaled_value(text, scale, what):
    """A passive's value at the nominal corner: NUMBER, {NUMBER} or {NUMBER*scale}."""
    t = text.strip().lower()
    if t.startswith("{") and t.endswith("}"):
        t = t[1:-1].strip()
        parts = [x.strip() for x in t.split("*")]
        if len(parts) == 2 and scale in parts:
            parts.remove(scale)
        if len(parts) != 1:
            raise DatasheetError("%s: cannot evaluate {%s}" % (what, t))
        t = parts[0]
    return spice_number(t, what)


def read_subckts(folder):
    """{name: {"ports": [...], "elements": [(file:line, tokens)], "header": [comment lines]}}"""
    folder = pathlib.Path(folder)
    files = sorted(folder.glob("*.sp"))
    if not files:
        raise DatasheetError("no %s/*.sp" % shown(folder))
    subs = {}
    for f in files:
        lines, header, cur = [], [], None
        for k, raw in enumerate(f.read_text().splitlines(), 1):
            if raw.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
            else:
                lines.append((k, raw))
        for k, raw in lines:
            where = "%s line %d" % (shown(f), k)
            line = re.split(r"\s\$\s|;", raw, 1)[0].strip()
            if cur is None and raw.startswith("*"):
                header.append(raw)
                continue
            if not line or line.startswith("*"):
                continue
            tok = line.lower().split()
            if tok[0] == ".subckt":
                if cur is not None or len(tok) < 2:
                    raise DatasheetError("%s: a .subckt inside a .subckt" % where)
                if any("=" in t or t == "params:" for t in tok[2:]):
                    raise DatasheetError("%s: subcircuit parameters are not read here" % where)
                cur = tok[1]
                if cur in subs:
                    raise DatasheetError("%s: subcircuit %s defined twice" % (where, cur))
                subs[cur] = {"ports": tok[2:], "elements": [], "header": header,
                             "file": f.name}
                header = []
            elif tok[0] == ".ends":
                if cur is None:
                    raise DatasheetError("%s: .ends without .subckt" % where)
                cur = None
            elif cur is not None:
                if tok[0].startswith("."):
                    raise DatasheetError("%s: %s inside a subcircuit is not read here"
                                         % (where, tok[0]))
                subs[cur]["elements"].append((where, tok))
            else:
                header = []
        if cur is not None:
            raise DatasheetError("%s: .subckt %s has no .ends" % (shown(f), cur))
    return subs


def params(tokens, where):
    out, rest = {}, []
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k] = v
        else:
            rest.append(t)
    return out, rest


def mos(tokens, where):
    """(terminals d g s b, model, fins, fin-gate sites) of a transistor line."""
    p, rest = params(tokens[1:], where)
    if len(rest) != 5 or not re.fullmatch(r"[np]mos_\w+", rest[4]):
        raise DatasheetError("%s: not d g s b and an ASAP7 model: %s" % (where, " ".join(tokens)))
    for key in ("nfin", "l"):
        if key not in p:
            raise DatasheetError("%s: no %s=" % (where, key))
    nfin = spice_number(p["nfin"], where + " nfin")
    nf = spice_number(p.get("nf", "1"), where + " nf")
    mult = spice_number(p.get("m", "1"), where + " m")
    length = spice_number(p["l"], where + " l")
    for v, k in ((nfin, "nfin"), (nf, "nf"), (mult, "m")):
        if not (v >= 1 and v == int(v)):
            raise DatasheetError("%s: %s=%g is not a whole number of at least 1" % (where, k, v))
    if not length > 0:
        raise DatasheetError("%s: l=%g" % (where, length))
    gates = math.ceil(length / (GATE_LENGTH_NM * 1e-9) - 1e-6)
    fins = nfin * nf * mult
    return rest[:4], rest[4], fins, fins * gates


class Tally:
    def __init__(self):
        self.transistors = self.fins = self.fin_gates = self.caps = 0
        self.cap_f = 0.0
        self.resistors = []

    def add(self, other, k=1):
        self.transistors += k * other.transistors
        self.fins += k * other.fins
        self.fin_gates += k * other.fin_gates
        self.caps += k * other.caps
        self.cap_f += k * other.cap_f
        self.resistors += other.resistors * int(k)

    def device_um2(self):
        return self.fin_gates * FIN_PITCH_NM * GATE_PITCH_NM * 1e-6 * OVERHEAD

    def cap_um2(self):
        return self.cap_f * 1e15 / MOM_FF_PER_UM2


def subckt_of(tokens, where):
    p, rest = params(tokens[1:], where)
    if not rest:
        raise DatasheetError("%s: an instance without a subcircuit" % where)
    mult = spice_number(p.get("m", "1"), where + " m")
    if not (mult >= 1 and mult == int(mult)):
        raise DatasheetError("%s: m=%g" % (where, mult))
    return rest[-1], rest[:-1], int(mult)


def tally(subs, name, depth=0):
    if name not in subs:
        raise DatasheetError("subcircuit %s is not defined in the circuits" % name)
    if depth > 20:
        raise DatasheetError("subcircuit %s: the hierarchy nests too deep" % name)
    t = Tally()
    for where, tok in subs[name]["elements"]:
        kind = tok[0][0]
        if kind == "m":
            _, _, fins, fin_gates = mos(tok, where)
            t.transistors += 1
            t.fins += fins
            t.fin_gates += fin_gates
        elif kind == "c":
            if len(tok) != 4:
                raise DatasheetError("%s: a capacitor is c n1 n2 value: %s" % (where, " ".join(tok)))
            if "cwire" in tok[3]:
                continue            # the estimated wire load, not a device
            t.caps += 1
            t.cap_f += scaled_value(tok[3], "cscale", where)
        elif kind == "r":
            if len(tok) != 4:
                raise DatasheetError("%s: a resistor is r n1 n2 value: %s" % (where, " ".join(tok)))
            t.resistors.append(scaled_value(tok[3], "rscale", where))
        elif kind == "x":
            sub, _, mult = subckt_of(tok, where)
            t.add(tally(subs, sub, depth + 1), mult)
        else:
            raise DatasheetError("%s: element %s is not estimated here" % (where, tok[0]))
    return t


def area(subs, top="rudi"):
    """[(instance, subcircuit, Tally)] for each block the top instantiates, and the top's own."""
    if top not in subs:
        raise DatasheetError("no .subckt %s in the circuits" % top)
    blocks, own = [], Tally()
    for where, tok in subs[top]["elements"]:
        if tok[0].startswith("x"):
            sub, _, mult = subckt_of(tok, where)
            t = Tally()
            t.add(tally(subs, sub), mult)
            blocks.append((tok[0], sub, t))
        else:
            own.add(tally({"_": {"elements": [(where, tok)]}}, "_"))
    if own.transistors or own.caps or own.resistors:
        blocks.append(("(top level)", top, own))
    if not blocks:
        raise DatasheetError("subcircuit %s instantiates no block" % top)
    return blocks


def reach(subs, name, net, depth=0):
    """How a net of a subcircuit is used below it: a set of 'drain' (a transistor's drain or
    source), 'gate', 'bulk', 'plate' (a capacitor, or a transistor with drain = source), 'r'."""
    use = set()
    if depth > 20:
        raise DatasheetError("subcircuit %s: the hierarchy nests too deep" % name)
    for where, tok in subs[name]["elements"]:
        kind = tok[0][0]
        if kind == "m":
            (d, g, s, b), _, _, _ = mos(tok, where)
            if net in (d, s):
                use.add("plate" if d == s else "drain")
            if net == g:
                use.add("gate")
            if net == b:
                use.add("bulk")
        elif kind == "c" and net in tok[1:3]:
            use.add("plate")
        elif kind == "r" and net in tok[1:3]:
            use.add("r")
        elif kind == "x":
            sub, nodes, _ = subckt_of(tok, where)
            if sub not in subs:
                raise DatasheetError("subcircuit %s is not defined in the circuits" % sub)
            ports = subs[sub]["ports"]
            if len(nodes) != len(ports):
                raise DatasheetError("%s: %d nodes, %s has %d ports" % (
                    where, len(nodes), sub, len(ports)))
            for n, p in zip(nodes, ports):
                if n == net:
                    use |= reach(subs, sub, p, depth + 1)
    return use


def direction(use):
    if "bulk" in use:
        return "supply"
    if "drain" in use:
        return "out"
    if use and use <= {"gate", "plate"}:
        return "in"
    return "not used inside the macro" if not use else "other (%s)" % ", ".join(sorted(use))


def expand(names):
    out = []
    for n in re.split(r"[,\s]+", names.strip()):
        m = re.fullmatch(r"([a-z_]+)(\d+)\.\.([a-z_]+)(\d+)", n)
        if m and m.group(1) == m.group(3):
            a, b = int(m.group(2)), int(m.group(4))
            step = 1 if b >= a else -1
            out += ["%s%d" % (m.group(1), k) for k in range(a, b + step, step)]
        elif n:
            out.append(n)
    return out


def ports(subs, top="rudi"):
    """[(names as written, [ports], direction, the header's text)] in the .subckt's order, and
    the ports that the header does not describe."""
    if top not in subs:
        raise DatasheetError("no .subckt %s in the circuits" % top)
    plist = subs[top]["ports"]
    entries, last = [], None
    for raw in subs[top]["header"]:
        m = re.match(r"\*( {2,})(\S.*?)( {2,})(\S.*)$", raw)
        if m:
            names = expand(m.group(2).lower())
            if names and all(n in plist for n in names):
                col = len(m.group(1)) + len(m.group(2)) + len(m.group(3))
                last = [m.group(2), names, m.group(4).strip(), col]
                entries.append(last)
                continue
        c = re.match(r"\*( +)(\S.*)$", raw)
        if last is not None and c and len(c.group(1)) == last[3]:
            last[2] += " " + c.group(2).strip()
            continue
        last = None
    described = [n for e in entries for n in e[1]]
    dup = sorted({n for n in described if described.count(n) > 1})
    if dup:
        raise DatasheetError("%s: ports described twice in the header: %s" % (top, ", ".join(dup)))
    out = []
    for written, names, text, _ in sorted(entries, key=lambda e: plist.index(e[1][0])):
        dirs = {n: direction(reach(subs, top, n)) for n in names}
        common = max(set(dirs.values()), key=list(dirs.values()).count)
        odd = sorted(set(dirs.values()) - {common})
        shown_dir = "; ".join([common] + ["%s: %s" % (d, ", ".join(n for n in names if dirs[n] == d))
                                          for d in odd])
        out.append((written, names, shown_dir, text))
    return out, [p for p in plist if p not in described]


# ---- Docs ----

def register_table(path):
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise DatasheetError("register map: %s" % e)
    try:
        k = next(i for i, l in enumerate(lines) if re.match(r"\|\s*addr\s*\|", l))
    except StopIteration:
        raise DatasheetError("%s: no table headed | addr |" % shown(path))
    head = [x.strip() for x in lines[k].strip().strip("|").split("|")]
    if head != ["addr", "name", "access", "reset", "fields"] or \
            not re.fullmatch(r"\|(\s*-+\s*\|){5}", lines[k + 1].strip()):
        raise DatasheetError("%s: the table's head is %s" % (shown(path), head))
    rows = []
    for l in lines[k + 2:]:
        if not l.startswith("|"):
            break
        cells = [x.strip() for x in l.strip().strip("|").split("|")]
        if len(cells) != 5 or not re.fullmatch(r"0x[0-9A-F]+(\.\.0x[0-9A-F]+)?", cells[0]):
            raise DatasheetError("%s: a register line that does not parse: %s" % (shown(path), l))
        rows.append(cells)
    if not rows:
        raise DatasheetError("%s: the register table is empty" % shown(path))
    return rows


def first_sentence(text):
    m = re.search(r"(?<!e\.g)(?<!i\.e)\.(?=\s|$)", text)
    return text[:m.end()] if m else text


def sequence_sections(path):
    """[(heading, its first sentence)] and the cold start's table (lines) of docs/sequence.md."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise DatasheetError("sequence: %s" % e)
    parts = re.split(r"^## (.+)$", text, flags=re.M)
    sections = []
    for heading, body in zip(parts[1::2], parts[2::2]):
        paras = [p for p in re.split(r"\n\s*\n", body.strip()) if p.strip()]
        prose = next((p for p in paras if not p.lstrip().startswith(("|", "-"))), "")
        sections.append((heading.strip(), first_sentence(" ".join(prose.split()))))
    table = []
    for heading, body in zip(parts[1::2], parts[2::2]):
        if heading.strip().lower().startswith("cold start"):
            table = [l for l in body.splitlines() if l.startswith("|")]
    if not sections or not table:
        raise DatasheetError("%s: no sections, or no table in its cold start section"
                             % shown(path))
    return sections, table


# ---- The datasheet ----

def area_lines(subs, flow):
    blocks = area(subs)
    bare = FIN_PITCH_NM * GATE_PITCH_NM * 1e-6
    kit_name, kw, kh, kfin = KIT_CELL
    out = ["### Logic (rudi_ctrl): the flow's routed design", "",
           "From %s (commit %s, %s), the flow bench: the stock OpenROAD flow for asap7, routed "
           "and extracted (an extracted layout of the logic, not a schematic)." % (
               flow.shown, flow.commit, flow.date), "",
           "| figure | value |", "|---|---|",
           "| core area | %.2f um2 |" % flow.values["core_area_um2"],
           "| cell area (as routed, before fill) | %.2f um2 |" % flow.values["cell_area_um2"],
           "| power, slow Liberty corner (OpenSTA's default activity) | %.2f uW |"
           % flow.values["power_slow_uw"],
           "| power, fast Liberty corner (OpenSTA's default activity) | %.2f uW |"
           % flow.values["power_fast_uw"], "",
           "### Analog blocks: an ESTIMATE from the schematics", "",
           "No analog block is drawn on ASAP7, so these areas are estimates made by this script "
           "from circuits/*.sp, not measured from a layout. How:", "",
           "- Transistors: each instance's fins = nfin x nf x m (nfin a finger, nf fingers, m "
           "instances; nf and m are 1 where the line does not give them), times its gates in "
           "series, ceil(l / %g nm) (ASAP7 draws one gate length, %g nm, so a longer l is "
           "taken as gates in series: l = 40 nm is 2). Each fin-gate site is ASAP7's fin pitch "
           "%g nm x gate pitch %g nm = %.6f um2 (bare)." % (
               GATE_LENGTH_NM, GATE_LENGTH_NM, FIN_PITCH_NM, GATE_PITCH_NM, bare),
           "- Overhead: x %g for diffusion breaks, contacts, well and Vt spacing and routing. "
           "An assumption; for scale, the kit's %s (%.3f x %.3f um, %d fin-gate sites) takes "
           "%.2f times its bare fin-gate area." % (
               OVERHEAD, kit_name, kw, kh, kfin, kw * kh / (kfin * bare)),
           "- Capacitors: every C element but the wire loads ({cwire}), at the nominal corner "
           "(cscale = 1), as a metal-oxide-metal stack of %g fF/um2. An assumption, not a kit "
           "figure: ASAP7 has no capacitor device (the schematics' capacitors are ideal)." %
           MOM_FF_PER_UM2,
           "- Resistors are ideal in the schematics and ASAP7 has no resistor device: they are "
           "counted and listed, and not in the estimate.",
           "- Subcircuits within a block (e.g. pfd_half) are counted once for each instance.", "",
           "| block | instance | transistors | fins | fin-gate sites | transistors, est. (um2) | "
           "capacitors | capacitance (pF) | capacitors, est. (um2) | block, est. (um2) | "
           "resistors (not estimated) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    total = None
    for inst, sub, t in blocks:
        res = ", ".join(fmt_ohm(r) for r in t.resistors) or "none"
        out.append("| %s | %s | %d | %d | %d | %.1f | %d | %.4g | %.1f | %.1f | %s |" % (
            sub, inst, t.transistors, t.fins, t.fin_gates, t.device_um2(), t.caps,
            t.cap_f * 1e12, t.cap_um2(), t.device_um2() + t.cap_um2(), res))
        if total is None:
            total = Tally()
        total.add(t)
    analog = total.device_um2() + total.cap_um2()
    out.append("| **total** | | %d | %d | %d | %.1f | %d | %.4g | %.1f | **%.1f** | %d |" % (
        total.transistors, total.fins, total.fin_gates, total.device_um2(), total.caps,
        total.cap_f * 1e12, total.cap_um2(), analog, len(total.resistors)))
    out += ["", "Estimated analog area %.0f um2 (%.4f mm2), %.1f %% of it capacitors; with the "
            "logic's core (%.0f um2, routed) %.0f um2 (%.4f mm2), before the blocks' placement "
            "and the macro's own routing, which this does not estimate." % (
                analog, analog * 1e-6, 100.0 * total.cap_um2() / analog,
                flow.values["core_area_um2"], analog + flow.values["core_area_um2"],
                (analog + flow.values["core_area_um2"]) * 1e-6)]
    return out, analog, total


def fmt_ohm(r):
    for unit, s in ((1e6, "M"), (1e3, "k")):
        if r >= unit:
            return "%g%s" % (r / unit, s)
    return "%g" % r


def build(a):
    try:
        corners, rows = load_rows(a.limits, a.config)
        one = Run(*a.one, corners, rows, 1)
        two = Run(*a.two, corners, rows, 2) if a.two else None
        flow = find_flow(one, a.flow)
        subs = read_subckts(a.circuits)
        plist, undescribed = ports(subs)
        regs = register_table(a.registers)
        sections, cold = sequence_sections(a.sequence)
        figs, notes, missed = row_lines(rows, corners, one, two, flow)
        power, _ = power_lines(one, rows, flow)
        area_text, _, _ = area_lines(subs, flow)
    except (DatasheetError, Wire2Error) as e:
        raise DatasheetError(str(e))
    vdd = ", ".join("%s %g V" % (c["name"], c["vdd"]) for c in corners if "vdd" in c)
    temps = ", ".join("%s %g C" % (c["name"], c["temp"]) for c in corners if "temp" in c)
    out = ["# RUDI: datasheet", "",
           "<!-- generated by docs/datasheet.py; do not edit by hand -->",
           "Generated by docs/datasheet.py from these runs (regenerate: the last section):",
           "- 1x run: %s" % one.line(),
           "- 2x-wire run: %s" % (two.line() if two else "not run (no --two given)"),
           "- flow log: %s (commit %s, %s)%s" % (
               flow.shown, flow.commit, flow.date,
               ", a bench run of its own" if flow.separate else ", of the 1x run"),
           "- rows: %s (the specification's, locked) and %s (the project's own); schematics %s/*.sp; "
           "%s; %s" % (shown(a.limits), shown(a.config), shown(a.circuits), shown(a.registers),
                       shown(a.sequence)), "",
           "RUDI is a 3.0 to 4.0 GHz fractional-N clock IP on the ASAP7 predictive FinFET models: "
           "a 250 MHz reference in, eight phases 45 degrees apart out, with a constant-slope DTC "
           "that cancels the divider's fractional error and a sign-LMS loop that trims its gain. "
           "It is a pre-layout design: every figure below says whether it is from the model, "
           "the schematic (transistors) or an extracted layout (the logic's routed design only). "
           "Corners (the specification's): supply %s; temperature %s." % (vdd, temps), "",
           "## 1. Figures", "",
           "Each row over the corners it is judged at: min and max over every figure of the "
           "corners, typ the typical corner's (tt; two figures where the bench gives two). "
           "Status is the 1x run's verdict on the row. The 2x-wires column is the figure "
           "nearest its limit (or farthest outside) over the corners of the run with every "
           "wire load doubled. Rows marked (project) are the project's own block checks, not "
           "rows of the specification; a stretch row gates nothing.", ""]
    out += figs
    if notes:
        out += ["", "Rows without a figure, and figures from elsewhere:", ""]
        out += ["- %s" % n for n in notes]
    out += ["", "Rows the 1x run did not pass, with its report's text:", ""]
    out += ["- %s" % m for m in missed] or ["- none"]
    out += ["", "Mismatch: no row has samples on ASAP7 (the kit has no mismatch models). The "
            "benches that name mismatch (phases, mismatch, and model's trim with mismatch) draw "
            "delvtrand on every transistor of the cells they name with sigma vt_sigma / "
            "sqrt(fins) (the corner's vt_sigma for one fin, averaged over an instance's fins x "
            "fingers x copies), over fixed seeds, and print the worst; their rows above (the "
            "project's mm_* rows and phase_spacing) carry those worst figures."]
    out += ["", "### Open items", "",
            "Every item not met or not built yet stands in %s (CI prints it), a line each with "
            "its best figure, analysis and attempts; its key and the status it opens with:" %
            shown(a.pending), ""]
    out += ["- %s: %s" % kv for kv in pending_items(a.pending)]
    out += ["", "## 2. Ports", "",
            "From the header and the .subckt line of the top subcircuit `rudi` (%s/rudi.sp). "
            "Direction is inferred by this script from the netlist: out = the port reaches a "
            "transistor's drain or source inside the macro, in = gates (or a MOS capacitor's "
            "plate) only, supply = it reaches a transistor's bulk." % shown(a.circuits), "",
            "Levels: the header states no voltage levels. What it gives is each port's "
            "function and, for the controls, what 1 means; the supply is the corners' vdd "
            "(%s)." % vdd, "",
            "| port | direction | function (the header's words) |", "|---|---|---|"]
    for written, names, d, text in plist:
        out.append("| %s | %s | %s |" % (cell(written), d, cell(text)))
    for p in undescribed:
        out.append("| %s | %s | (the header does not describe it) |" % (
            p, direction(reach(subs, "rudi", p))))
    out += ["", "## 3. Register map", "",
            "From %s (its table as parsed; the fields' rules are there). Sixteen-bit "
            "registers at a four-bit address, written synchronously to the reference clock." %
            shown(a.registers), "",
            "| addr | name | access | reset | fields |", "|---|---|---|---|---|"]
    out += ["| %s |" % " | ".join(r) for r in regs]
    out += ["", "## 4. Start-up and rate-change sequence", "",
            "A summary of %s, section by section (the first sentence of each; the steps, their "
            "lengths and the model's figures are there)." % shown(a.sequence), ""]
    out += ["- **%s**: %s" % (h, s) for h, s in sections]
    out += ["", "The cold start (fractional mode), from the rising reference edge that takes the "
            "CTRL write, at the reset values of SEQ, WIN and LOCK:", ""] + cold
    out += ["", "## 5. Power by block", ""] + power
    out += ["", "## 6. Area", ""] + area_text
    out += ["", "## 7. How to regenerate", "",
            "After the whole sign-off (`make signoff`, and `make wire2` for the 2x column):",
            "`python3 docs/datasheet.py --one build/signoff/rudi-w1 COMMIT DATE "
            "[--two build/signoff/rudi-w2 COMMIT DATE] [--flow FLOW_LOG COMMIT DATE]` writes "
            "docs/datasheet.md; a missing or garbled input writes nothing and exits 1."]
    return "\n".join(out) + "\n"


def pending_items(path):
    """[(key, status)] of the open-items list PATH (signoff/pending: one item a line, its key, two
    spaces, its text): status is the text's opening clause, up to its first colon, semicolon,
    parenthesis or full stop. A line without a key and text, or a text without a colon, raises
    DatasheetError; so does a missing or empty file."""
    p = pathlib.Path(path)
    try:
        lines = [x for x in p.read_text().splitlines() if x.strip()]
    except OSError as e:
        raise DatasheetError("pending: %s" % e)
    if not lines:
        raise DatasheetError("pending: %s is empty" % p)
    out = []
    for ln in lines:
        m = re.match(r"^(\S+)  +(\S.*)$", ln)
        if not m or ":" not in m.group(2):
            raise DatasheetError("pending: can't read %r" % ln[:80])
        out.append((m.group(1), re.split(r"[:;(]|\. ", m.group(2), maxsplit=1)[0].strip()))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--one", nargs=3, required=True, metavar=("FOLDER", "COMMIT", "DATE"))
    ap.add_argument("--two", nargs=3, metavar=("FOLDER", "COMMIT", "DATE"))
    ap.add_argument("--flow", nargs=3, metavar=("LOG", "COMMIT", "DATE"))
    ap.add_argument("--limits", default=str(ROOT / "signoff" / "rudi.limits.toml"))
    ap.add_argument("--config", default=str(ROOT / "signoff" / "rudi.toml"))
    ap.add_argument("--circuits", default=str(ROOT / "circuits"))
    ap.add_argument("--registers", default=str(ROOT / "docs" / "registers.md"))
    ap.add_argument("--sequence", default=str(ROOT / "docs" / "sequence.md"))
    ap.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    ap.add_argument("-o", "--out", default=str(ROOT / "docs" / "datasheet.md"))
    a = ap.parse_args(argv)
    try:
        text = build(a)
    except DatasheetError as e:
        print("datasheet: %s" % e, file=sys.stderr)
        return 1
    pathlib.Path(a.out).write_text(text)
    print("datasheet: %s written" % a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

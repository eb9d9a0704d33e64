#!/usr/bin/env python3
"""ASAP7 device tables for RUDI's sizing comments.

Runs ngspice (batch, one thread a run, at most three runs at once) on the kit's BSIM-CMG models
($PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm, OSDI bsimcmg.osdi) at the corners of
signoff/rudi.limits.toml and writes characterise/tables/<corner>.md:

  * a DC saturation table (|Id| per fin at |Vgs| = |Vds| = vdd, off current, model vth),
  * a gm/Id design view at |Vds| = vdd/2 (rows at fixed Id per fin),
  * |Vgs| sweeps at |Vds| = vdd/2 and vdd, 50 mV rows: Id, gm, gm/Id, gds, gm/gds, Cgg, ft,
  * inverter stage delay against load (tpLH, tpHL, mean, 20-80 % output slews).

Small-signal values are the device's own operating-point parameters (@N[ids], @N[gm], @N[gds],
@N[cgg]) saved along a 5 mV DC sweep; the run checks Cgg against an .ac gate current, that l=40n
changes the device and that current scales with nfin (nfin=4 against nfin=1).

Usage: python3 characterise/sweep.py   (from the project root or anywhere; needs $PDK_ROOT)
Exits non-zero, writing nothing, if any ngspice run fails or any value is missing.
"""

from __future__ import annotations

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "characterise" / "tables"
RUN = ROOT / "build" / "characterise" / "run"
LIMITS = ROOT / "signoff" / "rudi.limits.toml"

MAX_JOBS = 3                       # ngspice processes at once
VGS_STEP = 0.005                   # DC sweep step (V)
ROW_STEP = 0.050                   # table row step (V)
FLAVOURS = ("rvt", "lvt", "slvt")
LENGTHS = ("20n", "40n")
INV_NFINS = (1, 2, 4)
ID_TARGETS_UA = (0.1, 0.3, 1.0, 3.0, 10.0, 30.0)   # gm/Id view rows (uA per fin)
AC_FREQ = 1e9                      # Cgg check frequency
T_EDGE_IN = 10e-12                 # pulse source edge into the driver
R_SOURCE = 1e3                     # source resistance into the driver
TSTOP = 700e-12
TMAX = 0.5e-12
# a singular-matrix warning at the first operating point, resolved by gmin stepping, is not a failure
LOG_FAIL = re.compile(r"timestep too small|aborted|error|fatal|stepping failed|no convergence"
                      r"|could not find|not found|interrupted", re.IGNORECASE)


class SweepError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------
# corners and setup

def load_corners() -> list[dict]:
    with open(LIMITS, "rb") as f:
        data = tomllib.load(f)
    corners = []
    for c in data["corner"]:
        corners.append({
            "name": c["name"],
            "process": c["process"],
            "vdd": float(c["vdd"]),
            "temp": float(c["temp"]),
            "cwire": float(c["params"]["cwire"]),
        })
    if not corners:
        raise SweepError(f"no [[corner]] in {LIMITS.relative_to(ROOT)}")
    return corners


def pdk_root() -> Path:
    p = os.environ.get("PDK_ROOT")
    if not p:
        raise SweepError("PDK_ROOT is not set")
    return Path(p)


def model_file(process: str) -> Path:
    return pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{process.upper()}.pm"


def fv(x: float) -> str:
    """A voltage label: at least two decimals, no trailing zeros beyond them."""
    s = f"{x:.4f}".rstrip("0")
    whole, _, dec = s.partition(".")
    return f"{whole}.{dec.ljust(2, '0')}"


# --------------------------------------------------------------------------------------------
# ngspice

def run_ngspice(deck: Path) -> str:
    log = deck.with_suffix(".log")
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=f,
                              stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SweepError(f"ngspice exit {proc.returncode} on {deck.name} (see {log})")
    for line in text.splitlines():
        if LOG_FAIL.search(line):
            raise SweepError(f"ngspice reported a failure in {deck.name}: {line.strip()}")
    return text


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """wrdata with wr_singlescale and wr_vecnames: header line of names, then rows."""
    if not path.exists():
        raise SweepError(f"missing ngspice output {path}")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = np.array([[float(v) for v in ln.split()] for ln in lines[1:] if ln.strip()])
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SweepError(f"malformed ngspice output {path}")
    if not np.all(np.isfinite(rows)):
        raise SweepError(f"non-finite value in {path}")
    return {n.lower(): rows[:, i] for i, n in enumerate(names)}


def parse_prints(text: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text,
                         re.MULTILINE):
        out[m.group(1).lower()] = float(m.group(2))
    return out


# --------------------------------------------------------------------------------------------
# DC deck: every device of a corner in one deck, one sweep for nmos and one for pmos

def dc_devices() -> list[dict]:
    devs = []
    k = 0
    for pol in ("n", "p"):
        for fl in FLAVOURS:
            for ln in LENGTHS:
                for vds in ("h", "f"):
                    k += 1
                    devs.append({"inst": f"n{k}", "pol": pol, "model": f"{pol}mos_{fl}",
                                 "l": ln, "vds": vds, "nfin": 1})
        # nfin scaling check: rvt l=20n nfin=4 at full vds
        k += 1
        devs.append({"inst": f"n{k}", "pol": pol, "model": f"{pol}mos_rvt", "l": "20n",
                     "vds": "f", "nfin": 4})
    return devs


def write_dc_deck(rundir: Path, c: dict, devs: list[dict]) -> Path:
    vdd = c["vdd"]
    npts = round(vdd / VGS_STEP)
    if abs(npts * VGS_STEP - vdd) > 1e-9:
        raise SweepError(f"vdd {vdd} is not a multiple of the {VGS_STEP} V sweep step")
    lines = [
        f"rudi characterise dc {c['name']}",
        f".include {model_file(c['process'])}",
        f".temp {c['temp']:g}",
        f"vdnh dnh 0 {vdd / 2:.6g}",
        f"vdnf dnf 0 {vdd:.6g}",
        "vgn gn 0 dc 0 ac 1",
        f"vdph dph 0 {-vdd / 2:.6g}",
        f"vdpf dpf 0 {-vdd:.6g}",
        "vgp gp 0 dc 0 ac 1",
    ]
    for d in devs:
        drain = f"d{d['pol']}{d['vds']}"
        gate = f"g{d['pol']}"
        lines.append(f"{d['inst'].upper()} {drain} {gate} 0 0 {d['model']} l={d['l']} nfin={d['nfin']}")
    params = ("ids", "gm", "gds", "cgg", "vth")
    nvec = [f"@{d['inst']}[{p}]" for d in devs if d["pol"] == "n" for p in params]
    pvec = [f"@{d['inst']}[{p}]" for d in devs if d["pol"] == "p" for p in params]
    ncgg = " + ".join(f"@{d['inst']}[cgg]" for d in devs if d["pol"] == "n")
    pcgg = " + ".join(f"@{d['inst']}[cgg]" for d in devs if d["pol"] == "p")
    w = 2 * math.pi * AC_FREQ
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(nvec + pvec) + " vgn#branch vgp#branch",
        f"dc vgn 0 {vdd:.6g} {VGS_STEP:g}",
        "wrdata dc_n.txt " + " ".join(nvec),
        f"dc vgp {-vdd:.6g} 0 {VGS_STEP:g}",
        "wrdata dc_p.txt " + " ".join(pvec),
        f"alter vgn dc = {vdd:.6g}",
        f"alter vgp dc = {-vdd:.6g}",
        "op",
        f"let cgg_op_n = {ncgg}",
        f"let cgg_op_p = {pcgg}",
        "print cgg_op_n cgg_op_p",
        f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
        f"let cgg_ac_n = -imag(vgn#branch)/{w:.9g}",
        f"let cgg_ac_p = -imag(vgp#branch)/{w:.9g}",
        "print cgg_ac_n cgg_ac_p",
        ".endc",
        ".end",
    ]
    deck = rundir / f"dc_{c['name']}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def analyse_dc(rundir: Path, c: dict, devs: list[dict], log: str) -> dict:
    vdd = c["vdd"]
    npts = round(vdd / VGS_STEP) + 1
    data = {}
    for pol in ("n", "p"):
        raw = read_wrdata(rundir / f"dc_{pol}.txt")
        if len(raw) == 0 or any(len(v) != npts for v in raw.values()):
            raise SweepError(f"{c['name']}: {pol}mos sweep has {len(next(iter(raw.values())))} points,"
                             f" expected {npts}")
        scale = next(iter(raw.values()))  # first column is the sweep (v-sweep)
        vg = np.abs(scale)
        order = np.argsort(vg)
        vg = vg[order]
        expect = np.arange(npts) * VGS_STEP
        if np.max(np.abs(vg - expect)) > 1e-6:
            raise SweepError(f"{c['name']}: {pol}mos sweep grid is off")
        for d in devs:
            if d["pol"] != pol:
                continue
            vals = {}
            for p in ("ids", "gm", "gds", "cgg", "vth"):
                key = f"@{d['inst']}[{p}]"
                if key not in raw:
                    raise SweepError(f"{c['name']}: {key} missing from the sweep output")
                vals[p] = raw[key][order]
            r = {
                "vgs": vg,
                "id": np.abs(vals["ids"]) / d["nfin"],
                "gm": np.abs(vals["gm"]) / d["nfin"],
                "gds": np.abs(vals["gds"]) / d["nfin"],
                "cgg": np.abs(vals["cgg"]) / d["nfin"],
                "vth": np.abs(vals["vth"]),
            }
            if np.any(r["id"] <= 0) or np.any(r["cgg"] <= 0) or np.any(r["gds"] <= 0):
                raise SweepError(f"{c['name']} {d['model']} l={d['l']}: zero or missing value")
            r["gm_id"] = r["gm"] / r["id"]
            r["gain"] = r["gm"] / r["gds"]
            r["ft"] = r["gm"] / (2 * math.pi * r["cgg"])
            data[(d["model"], d["l"], d["vds"], d["nfin"])] = r
    pr = parse_prints(log)
    checks = {}
    for pol in ("n", "p"):
        op, ac = pr.get(f"cgg_op_{pol}"), pr.get(f"cgg_ac_{pol}")
        if op is None or ac is None or op <= 0:
            raise SweepError(f"{c['name']}: Cgg check for {pol}mos missing from the log")
        checks[f"cgg_{pol}"] = (op, ac)
        if abs(ac / op - 1) > 0.01:
            raise SweepError(f"{c['name']}: {pol}mos op Cgg {op:.4g} F differs from .ac {ac:.4g} F")
        one = data[(f"{pol}mos_rvt", "20n", "f", 1)]["id"]
        four = data[(f"{pol}mos_rvt", "20n", "f", 4)]["id"]   # already per fin
        ratio = four[-1] / one[-1]
        checks[f"nfin_{pol}"] = ratio
        if abs(ratio - 1) > 0.01:
            raise SweepError(f"{c['name']}: {pol}mos nfin=4 current per fin is {ratio:.4f} x nfin=1")
        for fl in FLAVOURS:
            i20 = data[(f"{pol}mos_{fl}", "20n", "f", 1)]["id"][-1]
            i40 = data[(f"{pol}mos_{fl}", "40n", "f", 1)]["id"][-1]
            checks[f"l_{pol}_{fl}"] = i40 / i20
            if abs(i40 / i20 - 1) < 0.01:
                raise SweepError(f"{c['name']}: {pol}mos_{fl} l=40n gives the same current as l=20n")
    ignored = sorted(set(re.findall(r"unrecognized parameter \((\w+)\) - ignored", log)))
    return {"data": data, "checks": checks, "ignored": ignored}


# --------------------------------------------------------------------------------------------
# inverter decks: one deck per corner and flavour, every nfin and load as separate chains

def inv_loads(c: dict) -> list[tuple[str, str]]:
    return [("cwire", f"{c['cwire']:.6g}"), ("1f", "1e-15"), ("2f", "2e-15"), ("4f", "4e-15"),
            ("fo1", "fo1"), ("fo4", "fo4")]


def write_inv_deck(rundir: Path, c: dict, fl: str) -> Path:
    vdd = c["vdd"]
    cw = f"{c['cwire']:.6g}"
    lines = [
        f"rudi characterise inverter {c['name']} {fl}",
        f".include {model_file(c['process'])}",
        f".temp {c['temp']:g}",
        ".options method=trap",
    ]
    for nf in INV_NFINS:
        lines += [
            f".subckt inv{nf} a y vdd vss",
            f"Np y a vdd vdd pmos_{fl} l=20n nfin={nf}",
            f"Nn y a vss vss nmos_{fl} l=20n nfin={nf}",
            ".ends",
        ]
    t0 = 20e-12
    width = 300e-12
    lines += [
        f"vdd vdd 0 {vdd:.6g}",
        f"vin in 0 pulse(0 {vdd:.6g} {t0:.4g} {T_EDGE_IN:.4g} {T_EDGE_IN:.4g} {width:.4g} 1)",
    ]
    meas = []
    half, lo, hi = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    for nf in INV_NFINS:
        for lname, lval in inv_loads(c):
            k = f"n{nf}_{lname}"
            a, o = f"a_{k}", f"o_{k}"
            lines += [
                f"rin_{k} in i_{k} {R_SOURCE:g}",
                f"ci_{k} i_{k} 0 {cw}",
                f"xdrv_{k} i_{k} {a} vdd 0 inv{nf}",
                f"ca_{k} {a} 0 {cw}",
                f"xdut_{k} {a} {o} vdd 0 inv{nf}",
            ]
            if lval.startswith("fo"):
                fan = int(lval[2:])
                lines.append(f"co_{k} {o} 0 {cw}")
                for j in range(fan):
                    lines += [f"xf{j}_{k} {o} f{j}_{k} vdd 0 inv{nf}", f"cf{j}_{k} f{j}_{k} 0 {cw}"]
            else:
                lines.append(f"co_{k} {o} 0 {lval}")
            # the driver output a falls on the pulse's rise, so the DUT output rises first
            meas += [
                f".meas tran tplh_{k} trig v({a}) val={half:.6g} fall=1 targ v({o}) val={half:.6g} rise=1",
                f".meas tran tphl_{k} trig v({a}) val={half:.6g} rise=1 targ v({o}) val={half:.6g} fall=1",
                f".meas tran tr_{k} trig v({o}) val={lo:.6g} rise=1 targ v({o}) val={hi:.6g} rise=1",
                f".meas tran tf_{k} trig v({o}) val={hi:.6g} fall=1 targ v({o}) val={lo:.6g} fall=1",
            ]
    lines += meas
    lines += [f".tran 0.1p {TSTOP:.4g} 0 {TMAX:.4g}", ".end"]
    deck = rundir / f"inv_{c['name']}_{fl}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def analyse_inv(c: dict, fl: str, log: str) -> dict:
    pr = parse_prints(log)
    res = {}
    for nf in INV_NFINS:
        for lname, _ in inv_loads(c):
            k = f"n{nf}_{lname}"
            vals = {}
            for m in ("tplh", "tphl", "tr", "tf"):
                v = pr.get(f"{m}_{k}")
                if v is None or not (0 < v < TSTOP):
                    raise SweepError(f"{c['name']} inv_{fl} {k}: measure {m} failed or out of range")
                vals[m] = v
            res[(nf, lname)] = vals
    return res


# --------------------------------------------------------------------------------------------
# tables

def md_table(header: list[str], rows: list[list[str]]) -> list[str]:
    out = ["|" + "|".join(header) + "|", "|" + "|".join("---" for _ in header) + "|"]
    out += ["|" + "|".join(r) + "|" for r in rows]
    return out


def g(x: float, digits: int = 3) -> str:
    """Three significant digits, short exponent (7.64e-6)."""
    s = f"{x:.{digits}g}"
    return re.sub(r"e([-+])0*(\d)", lambda m: "e" + m.group(1).replace("+", "") + m.group(2), s)


def interp_at_id(r: dict, target: float, key: str) -> float:
    lid = np.log(r["id"])
    return float(np.interp(math.log(target), lid, r[key]))


def corner_tables(c: dict, dc: dict, inv: dict) -> str:
    name, vdd = c["name"], c["vdd"]
    data, chk = dc["data"], dc["checks"]
    vh, vf = fv(vdd / 2), fv(vdd)
    vlab = {"h": vh, "f": vf}
    L = [
        "Generated by characterise/sweep.py from the ngspice runs it makes; do not edit by hand.",
        "",
        f"# Device tables, corner {name}",
        "",
        f"Corner `{name}` of "
        f"signoff/rudi.limits.toml: models $PDK_ROOT/asap7/models/ngspice/{model_file(c['process']).name} "
        f"(BSIM-CMG through OSDI bsimcmg.osdi), vdd = {vf} V, temp = {c['temp']:g} C, "
        f"wire load cwire = {c['cwire'] * 1e15:g} fF; ngspice 45.",
        "",
        "ngspice's OSDI loader warns that it ignores these model-card parameters: "
        + (", ".join(dc["ignored"]) if dc["ignored"] else "none") + ".",
        "",
        "Conventions: every current, conductance and capacitance is per fin (nfin=1). "
        "For pmos, vgs, vds and Id are magnitudes (source and bulk at 0, gate and drain negative). "
        "Id is the model's channel current (op parameter ids); gm, gds and Cgg are the device's "
        "operating-point parameters saved along a 5 mV DC sweep; gm/gds is the intrinsic gain; "
        "ft = gm / (2 pi Cgg). Bulk tied to source.",
        "",
        "Checks run with these tables (same run): "
        f"op Cgg against .ac gate current at {AC_FREQ / 1e9:g} GHz, vgs = vds = vdd, all devices: "
        f"nmos {chk['cgg_n'][1] / chk['cgg_n'][0]:.4f}, pmos {chk['cgg_p'][1] / chk['cgg_p'][0]:.4f} "
        "(ratio .ac/op). "
        "Current scales with nfin: rvt l=20n nfin=4 gives "
        f"{chk['nfin_n']:.4f} (nmos) and {chk['nfin_p']:.4f} (pmos) times the nfin=1 current per fin "
        "at vgs = vds = vdd. "
        "l=40n is accepted and changes the device: Id(l=40n)/Id(l=20n) at vgs = vds = vdd is "
        + ", ".join(f"{p}mos_{fl} {chk[f'l_{p}_{fl}']:.3f}" for p in ("n", "p") for fl in FLAVOURS)
        + ".",
        "",
        "## 1. DC saturation: |vgs| = |vds| = vdd",
        "",
        "Ion: Id per fin at vgs = vds = vdd. Ioff: Id per fin at vgs = 0, vds = vdd. "
        "vth: the model's op vth at vgs = vds = vdd.",
        "",
    ]
    rows = []
    for p in ("nmos", "pmos"):
        for fl in FLAVOURS:
            for ln in LENGTHS:
                r = data[(f"{p}_{fl}", ln, "f", 1)]
                rows.append([f"{name} {p}_{fl} l={ln} vgs={vf} vds={vf}", g(r["id"][-1] * 1e6),
                             g(r["id"][0] * 1e9), g(r["id"][-1] / r["id"][0]), f"{r['vth'][-1]:.3f}"])
    L += md_table(["row", "Ion (uA/fin)", "Ioff (nA/fin)", "Ion/Ioff", "vth (V)"], rows)
    L += [
        "",
        f"## 2. gm/Id design view: |vds| = {vh} V (vdd/2)",
        "",
        "Rows at fixed Id per fin, interpolated (linear in log Id) between the 5 mV sweep points; "
        "rows beyond the device's range at vgs = vdd are left out.",
        "",
    ]
    rows = []
    for p in ("nmos", "pmos"):
        for fl in FLAVOURS:
            for ln in LENGTHS:
                r = data[(f"{p}_{fl}", ln, "h", 1)]
                if np.any(np.diff(r["id"]) <= 0):
                    raise SweepError(f"{name} {p}_{fl} l={ln}: Id not monotonic in vgs")
                for t in ID_TARGETS_UA:
                    tid = t * 1e-6
                    if not (r["id"][0] < tid <= r["id"][-1]):
                        continue
                    rows.append([f"{name} {p}_{fl} l={ln} id={g(t)}u vds={vh}",
                                 f"{interp_at_id(r, tid, 'vgs'):.3f}",
                                 f"{interp_at_id(r, tid, 'gm_id'):.1f}",
                                 f"{interp_at_id(r, tid, 'gain'):.1f}",
                                 g(interp_at_id(r, tid, 'ft') / 1e9)])
    L += md_table(["row", "vgs (V)", "gm/Id (1/V)", "gm/gds", "ft (GHz)"], rows)
    L += [
        "",
        "## 3. vgs sweeps (50 mV rows)",
        "",
        "Id (uA/fin), gm (uS/fin), gm/Id (1/V), gds (uS/fin), gm/gds, Cgg (aF/fin), ft (GHz).",
        "",
    ]
    idx_step = round(ROW_STEP / VGS_STEP)
    for p in ("nmos", "pmos"):
        for fl in FLAVOURS:
            for ln in LENGTHS:
                rows = []
                for vk in ("h", "f"):
                    r = data[(f"{p}_{fl}", ln, vk, 1)]
                    n = len(r["vgs"])
                    idxs = list(range(0, n, idx_step))
                    if idxs[-1] != n - 1:
                        idxs.append(n - 1)
                    for i in idxs:
                        rows.append([f"{name} {p}_{fl} l={ln} vgs={fv(r['vgs'][i])} vds={vlab[vk]}",
                                     g(r["id"][i] * 1e6), g(r["gm"][i] * 1e6),
                                     f"{r['gm_id'][i]:.1f}", g(r["gds"][i] * 1e6),
                                     f"{r['gain'][i]:.1f}", f"{r['cgg'][i] * 1e18:.1f}",
                                     g(r["ft"][i] / 1e9)])
                L += [f"### {name} {p}_{fl} l={ln}", ""]
                L += md_table(["row", "Id", "gm", "gm/Id", "gds", "gm/gds", "Cgg", "ft"], rows)
                L.append("")
    L += [
        "## 4. Inverter stage delay against load (l=20n, nmos and pmos of one flavour, same nfin)",
        "",
        f"Chain: pulse source ({T_EDGE_IN * 1e12:g} ps edges) through {R_SOURCE / 1e3:g} kOhm into a "
        "driver inverter of the same size, then the inverter measured, then its load. Every internal "
        f"net carries cwire = {c['cwire'] * 1e15:g} fF. Loads: cwire alone, 1, 2, 4 fF, and fo1/fo4 = "
        "1 or 4 equal inverters (each with cwire on its output) plus cwire on the net. "
        "Delays at vdd/2, slews 20-80 % of the output; trap, max step 0.5 ps. All in ps. "
        "The fo1/fo4 rising slews are longer than their delays suggest: as the fanout stage switches, "
        "its gate-drain charge holds the output in a shoulder near mid-swing. The fixed cwire on "
        "every net weighs more on nfin=1, so fo4 delay falls a little with nfin.",
        "",
    ]
    rows = []
    for fl in FLAVOURS:
        for nf in INV_NFINS:
            for lname, _ in inv_loads(c):
                m = inv[fl][(nf, lname)]
                rows.append([f"{name} inv_{fl} nfin={nf} load={lname}",
                             f"{m['tplh'] * 1e12:.2f}", f"{m['tphl'] * 1e12:.2f}",
                             f"{0.5 * (m['tplh'] + m['tphl']) * 1e12:.2f}",
                             f"{m['tr'] * 1e12:.2f}", f"{m['tf'] * 1e12:.2f}"])
    L += md_table(["row", "tpLH", "tpHL", "mean", "slew rise", "slew fall"], rows)
    L.append("")
    return "\n".join(L)


# --------------------------------------------------------------------------------------------

def main() -> int:
    t_start = time.monotonic()
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice not on PATH")
    corners = load_corners()
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    for f in [osdi] + [model_file(c["process"]) for c in corners]:
        if not f.exists():
            raise SweepError(f"missing kit file {f}")
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    spiceinit = f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n"

    devs = dc_devices()
    jobs = []  # (kind, corner, flavour, deck)
    for c in corners:
        d = RUN / f"dc_{c['name']}"
        d.mkdir()
        (d / ".spiceinit").write_text(spiceinit)
        jobs.append(("dc", c, None, write_dc_deck(d, c, devs)))
        for fl in FLAVOURS:
            d = RUN / f"inv_{c['name']}_{fl}"
            d.mkdir()
            (d / ".spiceinit").write_text(spiceinit)
            jobs.append(("inv", c, fl, write_inv_deck(d, c, fl)))

    results: dict = {c["name"]: {"dc": None, "inv": {}} for c in corners}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as ex:
        futs = {ex.submit(run_ngspice, j[3]): j for j in jobs}
        try:
            for fut in concurrent.futures.as_completed(futs):
                kind, c, fl, deck = futs[fut]
                log = fut.result()   # raises SweepError on a failed run
                if kind == "dc":
                    results[c["name"]]["dc"] = analyse_dc(deck.parent, c, devs, log)
                else:
                    results[c["name"]]["inv"][fl] = analyse_inv(c, fl, log)
                print(f"done {deck.name}", flush=True)
        except BaseException:
            for f in futs:
                f.cancel()       # queued runs are dropped; running ones finish
            raise

    texts = {}
    for c in corners:
        r = results[c["name"]]
        if r["dc"] is None or set(r["inv"]) != set(FLAVOURS):
            raise SweepError(f"{c['name']}: results incomplete")
        texts[c["name"]] = corner_tables(c, r["dc"], r["inv"])

    # all or nothing: write temporaries, then rename
    TABLES.mkdir(parents=True, exist_ok=True)
    tmps = []
    for nm, txt in texts.items():
        tmp = TABLES / f".{nm}.md.tmp"
        tmp.write_text(txt)
        tmps.append((tmp, TABLES / f"{nm}.md"))
    for tmp, dst in tmps:
        tmp.replace(dst)
    for nm in texts:
        print(f"wrote characterise/tables/{nm}.md ({len(texts[nm].encode()) // 1024} KB)")
    print(f"wall time {time.monotonic() - t_start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as e:
        print(f"sweep.py: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

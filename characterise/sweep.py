#!/usr/bin/env python3
"""ASAP7 device tables for RUDI's sizing comments.

Runs ngspice (batch, one thread a run, at most three runs at once) on the kit's BSIM-CMG models
($PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm, OSDI bsimcmg.osdi) at the corners of
signoff/rudi.limits.toml and writes characterise/tables/<corner>.md:

  * a DC saturation table (|Id| per fin at |Vgs| = |Vds| = vdd, off current, model vth),
  * a gm/Id design view at |Vds| = vdd/2 (rows at fixed Id per fin),
  * |Vgs| sweeps at |Vds| = vdd/2 and vdd, 50 mV rows: Id, gm, gm/Id, gds, gm/gds, Cgg, ft,
  * inverter stage delay against load (tpLH, tpHL, mean, 20-80 % output slews),
  * l=40n against a stack of two l=20n gates in series (ASAP7 draws one gate length): gm/Id and
    gm/gds at 0.3 .. 10 uA/fin, drain current noise and its flicker part at 100 kHz, the
    constant-current threshold and Ion, and MOS capacitors of l=40n against l=20n with twice
    the fins.

Small-signal values are the device's own operating-point parameters (@N[ids], @N[gm], @N[gds],
@N[cgg]) saved along a 5 mV DC sweep; the run checks Cgg against an .ac gate current, that l=40n
changes the device and that current scales with nfin (nfin=4 against nfin=1); the stack section
checks its bias points' currents, its .ac gm/Id against the DC sweep's, and the single device's .ac
gm and gds and numeric gm/Id against its op values.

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
# l=40n against a stack of two l=20n gates in series (section 5)
STK_STEP = 0.001                   # DC sweep step of the stack deck (V)
STK_IDS_UA = (0.3, 1.0, 2.5, 5.0, 10.0)   # small-signal and noise bias points (uA per fin)
STK_VTH_UA = 0.1                   # constant-current threshold (uA per fin)
STK_ITL1 = 1000                    # op iteration limit of the stack DC decks (see there)
STK_AC_FREQ = 1e3                  # .ac frequency of gm and gds (capacitive currents negligible)
STK_NOISE_F = (1e5, 1e6)           # .noise frequencies: the rows' 100 kHz and a slope check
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
# l=40n against two l=20n gates in series (ASAP7 draws one gate length, 20 nm: a longer gate is
# gates in series, and the model card is fitted near 21 nm, so a single l=40n device is an
# extrapolation of it). Two decks a corner: a DC deck (stage 1) finds each device's gate voltage
# at the bias points, then a small-signal deck (stage 2) takes gm and gds (.ac) and the drain
# current noise (.noise) there.

def stk_models() -> list[tuple[str, str]]:
    return [(pol, fl) for pol in ("n", "p") for fl in FLAVOURS]


def stk_instances(prefix: str, kind: str, drain: str, gate: str, src: str, bulk: str,
                  model: str, nfin: int = 1) -> tuple[list[str], str]:
    """Netlist lines of one single l=40n device (kind 'single') or of two l=20n devices in series
    with a common gate (kind 'stack'; drain side first, inner node x<prefix>), and the name of the
    instance whose channel current is the device's (the drain-side one)."""
    if kind == "single":
        return [f"N{prefix}s {drain} {gate} {src} {bulk} {model} l=40n nfin={nfin}"], f"n{prefix}s"
    return [f"N{prefix}t {drain} {gate} x{prefix} {bulk} {model} l=20n nfin={nfin}",
            f"N{prefix}b x{prefix} {gate} {src} {bulk} {model} l=20n nfin={nfin}"], f"n{prefix}t"


def stk_dc_devices() -> list[dict]:
    devs = []
    for pol, fl in stk_models():
        for kind in ("single", "stack"):
            for vds in ("h", "f"):
                devs.append({"pre": f"{pol}{fl}{kind[:2]}{vds}", "pol": pol, "fl": fl,
                             "kind": kind, "vds": vds})
    return devs


def stk_cap_devices() -> list[dict]:
    """MOS capacitors (gate on the swept node, source and drain tied to a bit, bulk at the pmos's
    vdd or the nmos's vss): l=40n nfin=1 against l=20n nfin=2 (the same two fin-gate sites side
    by side), with the bit on (a channel forms over the swing) and off."""
    devs = []
    for pol, fl in stk_models():
        for form, (ln, nf) in (("l40", ("40n", 1)), ("l20x2", ("20n", 2))):
            for bit in ("on", "off"):
                devs.append({"inst": f"nc{pol}{fl}{form}{bit}", "pol": pol, "fl": fl,
                             "form": form, "l": ln, "nfin": nf, "bit": bit})
    return devs


def write_stk_dc_deck(rundir: Path, c: dict, pol: str, fl: str) -> Path:
    """The DC deck of one model: its single device and stack at both drain voltages (a deck of
    all six models' 24 failed to converge near the sweep's ends at ff_cold, whatever was tried;
    one model's deck converges at every point)."""
    vdd = c["vdd"]
    npts = round(vdd / STK_STEP)
    if abs(npts * STK_STEP - vdd) > 1e-9:
        raise SweepError(f"vdd {vdd} is not a multiple of the {STK_STEP} V stack sweep step")
    lines = [
        f"rudi characterise l=40n against two l=20n in series, dc {c['name']} {pol}mos_{fl}",
        f".include {model_file(c['process'])}",
        f".temp {c['temp']:g}",
        f"vdd vdd 0 {vdd:.6g}",
        f"vdnh dnh 0 {vdd / 2:.6g}",
        f"vdnf dnf 0 {vdd:.6g}",
        "vgn gn 0 dc 0",
        f"vdph dph 0 {-vdd / 2:.6g}",
        f"vdpf dpf 0 {-vdd:.6g}",
        "vgp gp 0 dc 0",
    ]
    save = []
    for d in stk_dc_devices():
        if (d["pol"], d["fl"]) != (pol, fl):
            continue
        body, main = stk_instances(d["pre"], d["kind"], f"d{d['pol']}{d['vds']}", f"g{d['pol']}",
                                   "0", "0", f"{d['pol']}mos_{d['fl']}")
        lines += body
        vecs = [f"@{main}[ids]"]
        if d["kind"] == "single":
            vecs += [f"@{main}[gm]"]
        else:
            vecs += [f"v(x{d['pre']})"]
        save.extend(vecs)
    # the first point (vgs = 0): an off stack's inner node has picosiemens to its neighbours, and
    # Newton crawls there; within the default 100 iterations it failed at ff_cold (gmin and
    # source stepping too, rescued only by a transient op), and whether it did moved with any
    # change of the deck or of a .nodeset; 1000 converged every time tried
    lines.append(f".options itl1={STK_ITL1}")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(save),
        # from off to on: Newton starts from the op at vgs = 0, where a stack's inner node
        # carries only leakage
        (f"dc vgn 0 {vdd:.6g} {STK_STEP:g}" if pol == "n" else
         f"dc vgp 0 {-vdd:.6g} {-STK_STEP:g}"),
        f"wrdata stk_{pol}{fl}.txt " + " ".join(save),
        ".endc",
        ".end",
    ]
    deck = rundir / f"stk_dc_{c['name']}_{pol}{fl}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def write_stk_cap_deck(rundir: Path, c: dict, pol: str, fl: str) -> Path:
    """The MOS capacitors' deck of one model, its four capacitors alone on the swept gate source:
    with all 24 on it (every terminal on a source, only the models' internal nodes free) the
    sweep needed gmin and source stepping at some points, at ss_hot even within the six pmos."""
    vdd = c["vdd"]
    npts = round(vdd / STK_STEP)
    if abs(npts * STK_STEP - vdd) > 1e-9:
        raise SweepError(f"vdd {vdd} is not a multiple of the {STK_STEP} V stack sweep step")
    lines = [
        f"rudi characterise MOS capacitors l=40n against l=20n nfin=2, {c['name']} {pol}mos_{fl}",
        f".include {model_file(c['process'])}",
        f".temp {c['temp']:g}",
        f"vdd vdd 0 {vdd:.6g}",
        "vgc gc 0 dc 0",
    ]
    save_c = []
    for d in stk_cap_devices():
        if (d["pol"], d["fl"]) != (pol, fl):
            continue
        # pmos: bulk vdd, bit on = vdd; nmos: bulk vss, bit on = vss
        if d["pol"] == "p":
            bulk, sd = "vdd", ("vdd" if d["bit"] == "on" else "0")
        else:
            bulk, sd = "0", ("0" if d["bit"] == "on" else "vdd")
        lines.append(f"{d['inst'].upper()} {sd} gc {sd} {bulk} {d['pol']}mos_{d['fl']} "
                     f"l={d['l']} nfin={d['nfin']}")
        save_c.append(f"@{d['inst']}[cgg]")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(save_c),
        f"dc vgc 0 {vdd:.6g} {STK_STEP:g}",
        f"wrdata stk_c_{pol}{fl}.txt " + " ".join(save_c),
        ".endc",
        ".end",
    ]
    deck = rundir / f"stk_cap_{c['name']}_{pol}{fl}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def _sorted_sweep(raw: dict, npts: int, what: str) -> tuple[np.ndarray, np.ndarray]:
    if len(raw) == 0 or any(len(v) != npts for v in raw.values()):
        raise SweepError(f"{what}: sweep has the wrong number of points (expected {npts})")
    scale = next(iter(raw.values()))
    vg = np.abs(scale)
    order = np.argsort(vg)
    vg = vg[order]
    if np.max(np.abs(vg - np.arange(npts) * STK_STEP)) > 1e-6:
        raise SweepError(f"{what}: sweep grid is off")
    return vg, order


def _vg_at_id(vg: np.ndarray, i: np.ndarray, target: float, what: str) -> float:
    if np.any(np.diff(i) <= 0):
        raise SweepError(f"{what}: Id not monotonic in vgs")
    if not (i[0] < target <= i[-1]):
        raise SweepError(f"{what}: {target * 1e6:g} uA/fin outside the sweep ({i[0]:.3g} .. "
                         f"{i[-1]:.3g} A)")
    return float(np.interp(math.log(target), np.log(i), vg))


def analyse_stk_dc(rundir: Path, c: dict, pol: str, fl: str) -> dict:
    """Per (pol, fl, kind): the sweeps' Id (per fin) at vds = vdd/2 and vdd, gm/Id by the
    derivative of ln Id, the gate voltage at each bias point, the constant-current threshold and
    Ion. Checks: the numeric gm/Id of the single device against its op gm/Id, the stack's inner
    node between source and drain."""
    name, vdd = c["name"], c["vdd"]
    npts = round(vdd / STK_STEP) + 1
    out = {"dev": {}}
    worst_gm = 0.0
    raw = read_wrdata(rundir / f"stk_{pol}{fl}.txt")
    vg, order = _sorted_sweep(raw, npts, f"{name} {pol}mos_{fl} stack deck")
    for d in stk_dc_devices():
        if (d["pol"], d["fl"]) != (pol, fl):
            continue
        what = f"{name} {pol}mos_{d['fl']} {d['kind']} vds={d['vds']}"
        main = f"n{d['pre']}s" if d["kind"] == "single" else f"n{d['pre']}t"
        key = f"@{main}[ids]"
        if key not in raw:
            raise SweepError(f"{what}: {key} missing from the sweep output")
        i = np.abs(raw[key][order])
        if np.any(i <= 0):
            raise SweepError(f"{what}: zero drain current")
        gm_id = np.gradient(np.log(i), vg)
        r = out["dev"].setdefault((pol, d["fl"], d["kind"]), {})
        r[f"id_{d['vds']}"] = i
        r[f"gmid_{d['vds']}"] = gm_id
        r["vg"] = vg
        if d["kind"] == "single":
            gk = f"@{main}[gm]"
            if gk not in raw:
                raise SweepError(f"{what}: {gk} missing from the sweep output")
            op_gmid = np.abs(raw[gk][order]) / i
            # the numeric derivative against the device's own gm, over the bias points' range
            for t in STK_IDS_UA:
                if t * 1e-6 > i[-1]:
                    continue
                v = _vg_at_id(vg, i, t * 1e-6, what)
                a = float(np.interp(v, vg, gm_id))
                b = float(np.interp(v, vg, op_gmid))
                worst_gm = max(worst_gm, abs(a / b - 1))
                if abs(a / b - 1) > 0.02:
                    raise SweepError(f"{what}: d ln(Id)/dVg {a:.3f} against op gm/Id {b:.3f} "
                                     f"at {t:g} uA/fin")
        else:
            xk = f"v(x{d['pre']})"
            if xk not in raw:
                raise SweepError(f"{what}: {xk} missing from the sweep output")
            vx = np.abs(raw[xk][order])
            vds = vdd / 2 if d["vds"] == "h" else vdd
            if np.any(vx < -1e-6) or np.any(vx > vds + 1e-6):
                raise SweepError(f"{what}: inner node outside source .. drain")
            r[f"vx_{d['vds']}"] = vx
    for (_, _, kind), r in out["dev"].items():
        # a bias point above the device's current at vgs = vdd is left out (None), as in
        # section 2; every other one must be found
        what = f"{name} {pol}mos_{fl} {kind} bias point"
        r["vg_at"] = {t: (_vg_at_id(r["vg"], r["id_h"], t * 1e-6, what)
                          if t * 1e-6 <= r["id_h"][-1] else None) for t in STK_IDS_UA}
        r["gmid_at"] = {t: (float(np.interp(v, r["vg"], r["gmid_h"])) if v is not None else None)
                        for t, v in r["vg_at"].items()}
        r["vth_h"] = _vg_at_id(r["vg"], r["id_h"], STK_VTH_UA * 1e-6, f"{name} threshold")
        r["vth_f"] = _vg_at_id(r["vg"], r["id_f"], STK_VTH_UA * 1e-6, f"{name} threshold")
        r["ion"] = float(r["id_f"][-1])
    out["check_gm"] = worst_gm
    return out


def analyse_stk_cap(rundir: Path, c: dict, pol: str, fl: str) -> dict:
    """Per capacitor (pol, fl, form, bit) of one model: its op Cgg's mean over the gate swing and
    its ends."""
    name, vdd = c["name"], c["vdd"]
    npts = round(vdd / STK_STEP) + 1
    out = {}
    raw = read_wrdata(rundir / f"stk_c_{pol}{fl}.txt")
    vg, order = _sorted_sweep(raw, npts, f"{name} {pol}mos_{fl} capacitor sweep")
    for d in stk_cap_devices():
        if (d["pol"], d["fl"]) != (pol, fl):
            continue
        key = f"@{d['inst']}[cgg]"
        if key not in raw:
            raise SweepError(f"{name} capacitor {d['inst']}: {key} missing from the sweep output")
        cg = np.abs(raw[key][order])
        if np.any(cg <= 0):
            raise SweepError(f"{name} capacitor {d['inst']}: zero capacitance")
        mean = float(np.sum(0.5 * (cg[1:] + cg[:-1]) * np.diff(vg)) / (vg[-1] - vg[0]))
        out[(d["pol"], d["fl"], d["form"], d["bit"])] = {
            "mean": mean, "at0": float(cg[0]), "atv": float(cg[-1])}
    return out


def write_stk_ss_deck(rundir: Path, c: dict, dc: dict, pol: str,
                      fl: str) -> tuple[Path, list[dict]]:
    """Every device at every bias point twice: copy g with ac 1 on its gate (gm, and the .noise
    input) and copy d with ac 1 on its drain (gds). Each copy has its own gate and drain sources,
    so no copy's signal or noise reaches another; h<k> reads the drain current as a voltage
    (1 V/A) for .noise."""
    vdd = c["vdd"]
    lines = [
        f"rudi characterise l=40n against two l=20n in series, small signal {c['name']} "
        f"{pol}mos_{fl}",
        f".include {model_file(c['process'])}",
        f".temp {c['temp']:g}",
    ]
    pts = []
    sign = 1 if pol == "n" else -1
    for kind in ("single", "stack"):
        for t in STK_IDS_UA:
            k = len(pts)
            vg = dc["dev"][(pol, fl, kind)]["vg_at"][t]
            if vg is None:
                continue     # beyond the device's range (stk_tables marks it)
            pts.append({"k": k, "pol": pol, "fl": fl, "kind": kind, "t": t})
            for cp in ("g", "d"):
                gac = " ac 1" if cp == "g" else ""
                dac = " ac 1" if cp == "d" else ""
                pre = f"{cp}{k}"
                lines += [f"vg{pre} g{pre} 0 dc {sign * vg:.6f}{gac}",
                          f"vd{pre} d{pre} 0 dc {sign * vdd / 2:.6g}{dac}"]
                body, _ = stk_instances(pre, kind, f"d{pre}", f"g{pre}", "0", "0",
                                        f"{pol}mos_{fl}")
                lines += body
            lines.append(f"h{k} o{k} 0 vdg{k} 1")
    ctl = [".control", "option numdgt=7", "op"]
    for p in pts:
        k = p["k"]
        ctl.append(f"let idop_{k} = i(vdg{k})")
        ctl.append(f"print idop_{k}")
        if p["kind"] == "single":
            ctl += [f"let gmop_{k} = @ng{k}s[gm]", f"let gdsop_{k} = @ng{k}s[gds]",
                    f"print gmop_{k} gdsop_{k}"]
    ctl.append(f"ac lin 1 {STK_AC_FREQ:g} {STK_AC_FREQ:g}")
    for p in pts:
        k = p["k"]
        ctl += [f"let gmac_{k} = real(i(vdg{k}))", f"let gdsac_{k} = real(i(vdd{k}))",
                f"print gmac_{k} gdsac_{k}"]
    f0, f1 = STK_NOISE_F
    for n, p in enumerate(pts):
        k = p["k"]
        ctl += [f"noise v(o{k}) vgg{k} dec 1 {f0:g} {f1:g}",
                f"setplot noise{2 * n + 1}",
                f"let sid0_{k} = onoise_spectrum[0]", f"let sid1_{k} = onoise_spectrum[1]",
                f"let vin0_{k} = inoise_spectrum[0]", f"let fr0_{k} = frequency[0]",
                f"let fr1_{k} = frequency[1]",
                f"print sid0_{k} sid1_{k} vin0_{k} fr0_{k} fr1_{k}"]
    lines += ctl + [".endc", ".end"]
    deck = rundir / f"stk_ss_{c['name']}_{pol}{fl}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, pts


def analyse_stk_ss(c: dict, dc: dict, pts: list[dict], log: str) -> dict:
    name = c["name"]
    pr = parse_prints(log)
    f0, f1 = STK_NOISE_F
    res = {}
    worst = {"id": 0.0, "gm": 0.0, "gds": 0.0, "gmid": 0.0}

    def get(key: str, what: str) -> float:
        v = pr.get(key)
        if v is None or not math.isfinite(v):
            raise SweepError(f"{name} {what}: {key} missing from the log")
        return v

    for p in pts:
        k = p["k"]
        what = f"{p['pol']}mos_{p['fl']} {p['kind']} id={p['t']:g}u"
        tid = p["t"] * 1e-6
        i = abs(get(f"idop_{k}", what))
        gm = abs(get(f"gmac_{k}", what))
        gds = abs(get(f"gdsac_{k}", what))
        s0, s1 = get(f"sid0_{k}", what), get(f"sid1_{k}", what)
        vin = get(f"vin0_{k}", what)
        fr0, fr1 = get(f"fr0_{k}", what), get(f"fr1_{k}", what)
        if abs(fr0 / f0 - 1) > 1e-6 or abs(fr1 / f1 - 1) > 1e-6:
            raise SweepError(f"{name} {what}: .noise frequencies {fr0:g}, {fr1:g}")
        if min(gm, gds, s0, s1, vin) <= 0:
            raise SweepError(f"{name} {what}: zero gm, gds or noise")
        worst["id"] = max(worst["id"], abs(i / tid - 1))
        if abs(i / tid - 1) > 0.01:
            raise SweepError(f"{name} {what}: op current {i:.4g} A against the bias point")
        gmid_dc = dc["dev"][(p["pol"], p["fl"], p["kind"])]["gmid_at"][p["t"]]
        worst["gmid"] = max(worst["gmid"], abs(gm / i / gmid_dc - 1))
        if abs(gm / i / gmid_dc - 1) > 0.02:
            raise SweepError(f"{name} {what}: .ac gm/Id {gm / i:.3f} against the DC sweep's "
                             f"{gmid_dc:.3f}")
        if p["kind"] == "single":
            gmop, gdsop = abs(get(f"gmop_{k}", what)), abs(get(f"gdsop_{k}", what))
            worst["gm"] = max(worst["gm"], abs(gm / gmop - 1))
            worst["gds"] = max(worst["gds"], abs(gds / gdsop - 1))
            if abs(gm / gmop - 1) > 0.01 or abs(gds / gdsop - 1) > 0.01:
                raise SweepError(f"{name} {what}: .ac gm, gds {gm:.4g}, {gds:.4g} against op "
                                 f"{gmop:.4g}, {gdsop:.4g}")
        # .noise gives densities (per root hertz); the output is the drain current at 1 V/A
        # S(f) = W + K/f through the two frequencies: K/f0 = (S(f0) - S(f1)) / (1 - f0/f1)
        flk = (s0 ** 2 - s1 ** 2) / (1 - f0 / f1)
        if not flk > 0:
            raise SweepError(f"{name} {what}: no flicker part at {f0:g} Hz ({s0:.3g}, {s1:.3g})")
        res[(p["pol"], p["fl"], p["kind"], p["t"])] = {
            "id": i, "gm_id": gm / i, "gain": gm / gds, "sid": s0 ** 2, "flk": flk, "vin": vin}
    return {"pt": res, "worst": worst}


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


def stk_tables(c: dict, sdc: dict, sss: dict, cap: dict) -> list[str]:
    name, vdd = c["name"], c["vdd"]
    vh, vf = fv(vdd / 2), fv(vdd)
    pt = sss["pt"]
    w = sss["worst"]
    beyond = [f"{pol}mos_{fl} {kind} id={g(t)}u" for pol, fl in stk_models()
              for kind in ("single", "stack") for t in STK_IDS_UA
              if sdc["dev"][(pol, fl, kind)]["vg_at"][t] is None]

    def ratio(a: float, b: float) -> str:
        return f"{a / b:.3f}"

    L = [
        "## 5. l=40n against two l=20n gates in series",
        "",
        "ASAP7 draws one gate length (20 nm): a longer gate is gates in series, and the model card "
        "is fitted near 21 nm, so a single l=40n device is an extrapolation of it. Here each "
        "flavour's l=40n nfin=1 device (single) is set against a stack of two l=20n nfin=1 "
        "devices with a common gate (stack: the drain-side device's source and the source-side "
        "device's drain join at an inner node with nothing else on it; bulks at the source rail). "
        "ratio = stack / single. Per fin, magnitudes for pmos, as in sections 1 to 3.",
        "",
        f"Method: a DC deck sweeps |vgs| from 0 to vdd in {STK_STEP * 1e3:g} mV steps at "
        f"|vds| = {vh} and {vf} V; gm/Id is d ln(Id)/d vgs along it, and each bias point's "
        "gate voltage is interpolated (linear in log Id). A second deck holds every device at "
        "each bias point with its own gate and drain sources: gm and gds from .ac at "
        f"{STK_AC_FREQ / 1e3:g} kHz (ac 1 on the gate, or on the drain, of two copies), and "
        "the drain current noise from .noise (the drain source's current read at 1 V/A), at "
        f"{STK_NOISE_F[0] / 1e3:g} kHz and {STK_NOISE_F[1] / 1e6:g} MHz. Checks made in the same "
        f"run: the op current at each bias point within 1 % of it (worst {w['id'] * 100:.3f} %), "
        ".ac gm/Id within 2 % of the DC sweep's "
        f"(worst {w['gmid'] * 100:.2f} %), the single device's .ac gm and gds within 1 % of its "
        f"op gm and gds (worst {w['gm'] * 100:.3f} % and {w['gds'] * 100:.3f} %), its "
        f"d ln(Id)/d vgs within 2 % of its op gm/Id (worst {sdc['check_gm'] * 100:.2f} %), and "
        "every stack's inner node between source and drain.",
        "",
        f"### 5a. gm/Id and gm/gds at |vds| = {vh} V (vdd/2)",
        "",
        "Rows at Id = " + ", ".join(f"{g(t)}" for t in STK_IDS_UA) + " uA/fin; a row whose "
        "current the single device or the stack does not reach at |vgs| = vdd is left out"
        + (": " + ", ".join(beyond) if beyond else " (none here)") + ".",
        "",
    ]
    rows = []
    for pol, fl in stk_models():
        p = f"{pol}mos_{fl}"
        for t in STK_IDS_UA:
            s, k = pt.get((pol, fl, "single", t)), pt.get((pol, fl, "stack", t))
            if s is None or k is None:
                continue
            vs = sdc["dev"][(pol, fl, "single")]["vg_at"][t]
            vk = sdc["dev"][(pol, fl, "stack")]["vg_at"][t]
            rows.append([f"{name} {p} l=40n/stack id={g(t)}u vds={vh}",
                         f"{vs:.3f}", f"{vk:.3f}",
                         f"{s['gm_id']:.1f}", f"{k['gm_id']:.1f}", ratio(k["gm_id"], s["gm_id"]),
                         f"{s['gain']:.1f}", f"{k['gain']:.1f}", ratio(k["gain"], s["gain"])])
    L += md_table(["row", "vgs single (V)", "vgs stack (V)", "gm/Id single (1/V)",
                   "gm/Id stack (1/V)", "ratio", "gm/gds single", "gm/gds stack", "ratio"], rows)
    L += [
        "",
        f"### 5b. Drain current noise at {STK_NOISE_F[0] / 1e3:g} kHz, |vds| = {vh} V",
        "",
        "S_id: the drain current noise PSD per fin as .noise gives it (flicker and thermal "
        "together); flicker: its 1/f part at 100 kHz, (S(100k) - S(1M)) / 0.9 from the two "
        f"frequencies ({STK_NOISE_F[0] / 1e3:g} kHz and {STK_NOISE_F[1] / 1e6:g} MHz; the model "
        "card leaves the flicker exponent at its default, 1); v_n: S_id referred to the gate, "
        "sqrt(S_id) / gm. A device of N fins has N times S_id and 1/N times v_n^2.",
        "",
    ]
    rows = []
    for pol, fl in stk_models():
        p = f"{pol}mos_{fl}"
        for t in STK_IDS_UA:
            s, k = pt.get((pol, fl, "single", t)), pt.get((pol, fl, "stack", t))
            if s is None or k is None:
                continue
            rows.append([f"{name} {p} l=40n/stack id={g(t)}u vds={vh} f=100k",
                         g(s["sid"]), g(k["sid"]), ratio(k["sid"], s["sid"]),
                         g(s["flk"]), g(k["flk"]), ratio(k["flk"], s["flk"]),
                         f"{s['vin'] * 1e9:.1f}", f"{k['vin'] * 1e9:.1f}",
                         ratio(k["vin"], s["vin"])])
    L += md_table(["row", "S_id single (A2/Hz)", "S_id stack (A2/Hz)", "ratio",
                   "flicker single (A2/Hz)", "flicker stack (A2/Hz)", "ratio",
                   "v_n single (nV/rtHz)", "v_n stack (nV/rtHz)", "ratio"], rows)
    L += [
        "",
        "### 5c. Threshold and drive",
        "",
        f"vth: the constant-current threshold, |vgs| at {g(STK_VTH_UA)} uA/fin, at |vds| = {vh} "
        f"and {vf} V (difference stack - single in mV). Ion: Id per fin at |vgs| = |vds| = vdd.",
        "",
    ]
    rows = []
    for pol, fl in stk_models():
        s, k = sdc["dev"][(pol, fl, "single")], sdc["dev"][(pol, fl, "stack")]
        rows.append([f"{name} {pol}mos_{fl} l=40n/stack",
                     f"{s['vth_h']:.3f}", f"{k['vth_h']:.3f}", ratio(k["vth_h"], s["vth_h"]),
                     f"{(k['vth_h'] - s['vth_h']) * 1e3:+.1f}",
                     f"{s['vth_f']:.3f}", f"{k['vth_f']:.3f}", ratio(k["vth_f"], s["vth_f"]),
                     f"{(k['vth_f'] - s['vth_f']) * 1e3:+.1f}",
                     g(s["ion"] * 1e6), g(k["ion"] * 1e6), ratio(k["ion"], s["ion"])])
    L += md_table(["row", f"vth vds={vh} single (V)", "stack (V)", "ratio", "diff (mV)",
                   f"vth vds={vf} single (V)", "stack (V)", "ratio", "diff (mV)",
                   "Ion single (uA/fin)", "Ion stack (uA/fin)", "ratio"], rows)
    L += [
        "",
        "### 5d. MOS capacitors: l=40n nfin=1 against l=20n nfin=2",
        "",
        "Gate on a node swept from 0 to vdd, source and drain tied to a bit, bulk at vdd (pmos) or "
        "vss (nmos). Bit on: vdd for pmos, vss for nmos (a channel forms over part of the swing); "
        "bit off: the other rail (overlap and fringe only). With source and drain tied, a 40 nm "
        "gate drawn as two 20 nm gates in series has its inner node at the same potential, so it "
        "is two 20 nm gates side by side: l=20n with twice the fins, the same two fin-gate sites. "
        "C: the device's op Cgg (aF, per l=40n fin-gate pair), its mean over the swing "
        "(charge over vdd) and its ends; ratio = l=20n nfin=2 / l=40n nfin=1; step = on - off "
        "(mean).",
        "",
    ]
    rows = []
    for pol, fl in stk_models():
        a = {b: cap[(pol, fl, "l40", b)] for b in ("on", "off")}
        b2 = {b: cap[(pol, fl, "l20x2", b)] for b in ("on", "off")}
        st_a = a["on"]["mean"] - a["off"]["mean"]
        st_b = b2["on"]["mean"] - b2["off"]["mean"]
        rows.append([f"{name} {pol}mos_{fl} cap l=40n/l=20n nfin=2",
                     f"{a['on']['mean'] * 1e18:.1f}", f"{b2['on']['mean'] * 1e18:.1f}",
                     ratio(b2["on"]["mean"], a["on"]["mean"]),
                     f"{a['off']['mean'] * 1e18:.1f}", f"{b2['off']['mean'] * 1e18:.1f}",
                     ratio(b2["off"]["mean"], a["off"]["mean"]),
                     f"{st_a * 1e18:.1f}", f"{st_b * 1e18:.1f}", ratio(st_b, st_a),
                     f"{a['on']['at0'] * 1e18:.1f} / {a['on']['atv'] * 1e18:.1f}",
                     f"{b2['on']['at0'] * 1e18:.1f} / {b2['on']['atv'] * 1e18:.1f}"])
    L += md_table(["row", "C on l=40n", "C on l=20n x2", "ratio", "C off l=40n",
                   "C off l=20n x2", "ratio", "step l=40n", "step l=20n x2", "ratio",
                   "C on at gate 0 / vdd, l=40n", "C on at gate 0 / vdd, l=20n x2"], rows)
    L.append("")
    return L


def corner_tables(c: dict, dc: dict, inv: dict, sdc: dict, sss: dict, cap: dict) -> str:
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
    L += stk_tables(c, sdc, sss, cap)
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
        for pol, fl in stk_models():
            d = RUN / f"stk_{c['name']}_{pol}{fl}"
            d.mkdir()
            (d / ".spiceinit").write_text(spiceinit)
            jobs.append(("stk_dc", c, (pol, fl), write_stk_dc_deck(d, c, pol, fl)))
        for pol, fl in stk_models():
            d = RUN / f"cap_{c['name']}_{pol}{fl}"
            d.mkdir()
            (d / ".spiceinit").write_text(spiceinit)
            jobs.append(("stk_cap", c, (pol, fl), write_stk_cap_deck(d, c, pol, fl)))

    results: dict = {c["name"]: {"dc": None, "inv": {}, "stk_dc": {"dev": {}, "check_gm": 0.0},
                                  "stk_ss": {"pt": {}, "worst": {}}, "stk_cap": {},
                                  "stk_models": set()}
                     for c in corners}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as ex:
        futs = {ex.submit(run_ngspice, j[3]): j for j in jobs}
        pending = set(futs)
        try:
            while pending:
                done, pending = concurrent.futures.wait(
                    pending, return_when=concurrent.futures.FIRST_COMPLETED)
                for fut in done:
                    kind, c, extra, deck = futs[fut]
                    log = fut.result()   # raises SweepError on a failed run
                    r = results[c["name"]]
                    if kind == "dc":
                        r["dc"] = analyse_dc(deck.parent, c, devs, log)
                    elif kind == "inv":
                        r["inv"][extra] = analyse_inv(c, extra, log)
                    elif kind == "stk_dc":
                        got = analyse_stk_dc(deck.parent, c, *extra)
                        r["stk_dc"]["dev"].update(got["dev"])
                        r["stk_dc"]["check_gm"] = max(r["stk_dc"]["check_gm"], got["check_gm"])
                        # the small-signal deck needs this deck's bias points
                        ss_deck, pts = write_stk_ss_deck(deck.parent, c, got, *extra)
                        nf = ex.submit(run_ngspice, ss_deck)
                        futs[nf] = ("stk_ss", c, (extra, pts), ss_deck)
                        pending.add(nf)
                    elif kind == "stk_cap":
                        r["stk_cap"].update(analyse_stk_cap(deck.parent, c, *extra))
                    else:
                        model, pts = extra
                        got = analyse_stk_ss(c, r["stk_dc"], pts, log)
                        r["stk_ss"]["pt"].update(got["pt"])
                        for q, v in got["worst"].items():
                            r["stk_ss"]["worst"][q] = max(r["stk_ss"]["worst"].get(q, 0.0), v)
                        r["stk_models"].add(model)
                    print(f"done {deck.name}", flush=True)
        except BaseException:
            for f in futs:
                f.cancel()       # queued runs are dropped; running ones finish
            raise

    texts = {}
    for c in corners:
        r = results[c["name"]]
        if (r["dc"] is None or set(r["inv"]) != set(FLAVOURS)
                or r["stk_models"] != set(stk_models())
                or len(r["stk_cap"]) != 4 * len(stk_models())):
            raise SweepError(f"{c['name']}: results incomplete")
        texts[c["name"]] = corner_tables(c, r["dc"], r["inv"], r["stk_dc"], r["stk_ss"],
                                          r["stk_cap"])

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

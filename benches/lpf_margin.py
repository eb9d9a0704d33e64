#!/usr/bin/env python3
"""Check `lpf_margin`: the loop filter cell's own ngspice .ac, and the linear loop model's phase
margin with the R1, C1, C2 that it gives, on the corner's committed parameter file.

    python3 benches/lpf_margin.py [--corner tt] [--out build/lpf_margin]

A short stand-in for bench model's loop_phase_margin row where only the filter changes (the fault
lpf_c2_decade, tests/faults/lpf_c2_decade.patch), in place of rerunning the whole model bench:
9 to 13 CPU-seconds at tt (/usr/bin/time -v, clean and on a patched copy), most of it
rows.loop_rows and the imports of numpy and scipy.

1. The corner's rscale, cscale and cwire from signoff/rudi.limits.toml (its [[corner]] of that
   name, default tt) and the limit of the row loop_phase_margin (its `min`) from the same file.
2. One ngspice run (one thread: `set num_threads=1` in the run folder's own .spiceinit) in OUT
   (default build/lpf_margin; the files of an earlier run removed first, a folder holding
   anything else refused): the cell lpf of circuits/lpf.sp between vctrl and 0, an AC current of
   1 A into vctrl, so that Z = V(vctrl); .ac dec 20 from 1 Hz to 100 GHz; wrdata of Z's real and
   imaginary parts (lpf_z.txt). The cell has only R and C elements: no transistor model is
   loaded, and .option noopac skips the operating point (vctrl has no DC path).
3. R1, C1, C2 of the topology that circuits/lpf.sp's header draws (R1 in series with C1, in
   parallel with C2) fitted to the measured Z (fit), then checked against every point: the worst
   relative error of |Z| must be at most FIT_TOL.
4. model/params/CORNER.json (written by bench model, benches/model.py) with its "lpf" replaced by
   the fitted R1, C1, C2; model/loop.py check_params, then model/rows.py loop_rows, the function
   of bench model's loop rows (every band and output frequency of 3.0 to 4.0 GHz).

Prints `name = number`: lpf_r1_ohm, lpf_c1_pf, lpf_c2_pf, lpf_fit_err_pct, phase_margin_deg; a
note naming the source (model: the committed parameter file, its generator and run as its own
fields say, with this run's filter from the cell's .ac); last `lpf_margin: PASS ...` (exit 0) when
phase_margin_deg is at least loop_phase_margin's min, else `lpf_margin: FAIL: ...` (exit 1).
Exit status 1 with an `error:` line when ngspice is missing or fails, its output file is missing,
empty or has a line it can't read, the lpf cell is not found, the fit is outside FIT_TOL, or the
limits file, the parameter file or a key of either is missing: never a pass.
"""
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
# this script's own folder first on the path would make `model` benches/model.py: the project
# root goes first (as in benches/model.py)
sys.path[:] = [str(ROOT)] + [x for x in sys.path if pathlib.Path(x or ".").resolve() !=
                             ROOT / "benches"]
# numpy's BLAS would start a thread of every core; the loop rows need one
for _k in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_k, "1")

import numpy as np  # noqa: E402

from model import loop, rows  # noqa: E402

LIMITS = ROOT / "signoff" / "rudi.limits.toml"
CELL = ROOT / "circuits" / "lpf.sp"
PARAMS = ROOT / "model" / "params"
ROW = "loop_phase_margin"
FIT_TOL = 0.01                   # worst relative error of |Z| over the sweep
SWEEP = (20, 1.0, 100e9)         # .ac dec 20 from 1 Hz to 100 GHz
N_POINTS = 20 * 11 + 1
DATA = "lpf_z.txt"
OWN_FILES = (".spiceinit", "lpf.sp", "lpf.log", DATA)


class Failed(RuntimeError):
    pass


def corner_and_limit(name):
    """({rscale, cscale, cwire} of corner NAME, loop_phase_margin's min) from LIMITS."""
    try:
        d = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise Failed("%s: %s" % (LIMITS, e))
    cs = [c for c in d.get("corner", []) if c.get("name") == name]
    if len(cs) != 1:
        raise Failed("%s: %d [[corner]] entries named %r" % (LIMITS, len(cs), name))
    try:
        scale = {k: float(cs[0]["params"][k]) for k in ("rscale", "cscale", "cwire")}
    except (KeyError, TypeError, ValueError) as e:
        raise Failed("%s: corner %s: no number %s" % (LIMITS, name, e))
    rs = [s for s in d.get("spec", []) if s.get("name") == ROW]
    if len(rs) != 1 or not isinstance(rs[0].get("min"), (int, float)):
        raise Failed("%s: no row %s with a number `min`" % (LIMITS, ROW))
    return scale, float(rs[0]["min"])


def deck(scale):
    """The ngspice deck of the cell's impedance."""
    if not re.search(r"^\.subckt\s+lpf\s", CELL.read_text(), re.M | re.I):
        raise Failed("%s: no .subckt lpf" % CELL)
    return "\n".join([
        "* lpf_margin: the impedance of the cell lpf (circuits/lpf.sp), 1 A AC into vctrl",
        ".param rscale=%.12g cscale=%.12g cwire=%.12g" % (
            scale["rscale"], scale["cscale"], scale["cwire"]),
        '.include "%s"' % CELL,
        "xlpf vctrl 0 lpf",
        "iin 0 vctrl dc 0 ac 1",
        ".option noopac",
        ".control",
        "set num_threads=1",
        "ac dec %d %g %g" % SWEEP,
        "wrdata %s v(vctrl)" % DATA,
        "quit",
        ".endc",
        ".end", ""])


def run_ngspice(out, text):
    """Write the deck in OUT and run it; the path of its wrdata file."""
    if shutil.which("ngspice") is None:
        raise Failed("ngspice is not on PATH")
    if out.exists():
        other = [p.name for p in out.iterdir() if p.name not in OWN_FILES]
        if other:
            raise Failed("%s holds other files than this script's (%s): not emptied" % (
                out, ", ".join(sorted(other)[:5])))
        for p in out.iterdir():
            p.unlink()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set num_threads=1\n")
    (out / "lpf.sp").write_text(text)
    with open(out / "lpf.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "lpf.sp"], cwd=out, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    lines = (out / "lpf.log").read_text(errors="replace").splitlines()
    errors = [ln.strip() for ln in lines if ln.strip().lower().startswith("error")]
    if rc != 0 or errors:
        raise Failed("ngspice exit %d in %s: %s" % (
            rc, out, "; ".join(errors[:3]) or "see lpf.log"))
    if not (out / DATA).exists():
        raise Failed("ngspice wrote no %s in %s" % (DATA, out))
    return out / DATA


def read_wrdata(path):
    """(f, Z) from wrdata's lines 'f re im'; Failed on an empty file or a line it can't read."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise Failed("%s: %s" % (path, e))
    f, z = [], []
    for i, ln in enumerate(text.splitlines(), 1):
        if not ln.strip():
            continue
        try:
            a, re_, im = (float(x) for x in ln.split())
        except ValueError:
            raise Failed("%s line %d: can't read %r" % (path, i, ln[:80]))
        f.append(a)
        z.append(complex(re_, im))
    if not f:
        raise Failed("%s: no data" % path)
    f, z = np.array(f), np.array(z)
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z)) and f[0] > 0
            and np.all(np.diff(f) > 0)):
        raise Failed("%s: frequencies not positive and increasing, or a value not finite" % path)
    return f, z


def impedance(f, r1, c1, c2):
    """Z of R1 in series with C1, in parallel with C2:
    (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))."""
    s = 2j * np.pi * np.asarray(f)
    ct = c1 + c2
    return (1 + s * r1 * c1) / (s * ct * (1 + s * r1 * c1 * c2 / ct))


def fit_error(f, z, r1, c1, c2):
    """The worst relative error of |Z| of (R1, C1, C2) against the measured Z."""
    return float(np.max(np.abs(np.abs(impedance(f, r1, c1, c2)) - np.abs(z)) / np.abs(z)))


def fit(f, z, tol=FIT_TOL):
    """(R1, C1, C2, worst error) from the measured Z: Ctot from the reactance at the lowest
    frequency (Z -> 1 / (s Ctot)), C2 from the reactance at the highest (Z -> 1 / (s C2)), C1 =
    Ctot - C2, R1 from the real part at the lowest frequency (Re Z -> R1 (C1 / Ctot)^2); Failed
    when a value is not positive or the fit misses a point by more than tol in |Z|.
    The cell's wire capacitance cw_vc1 (cwire, 0.15 fF at tt) on its inner node vc1 lies in
    parallel with C1: the fit takes it into C1, 1.3e-6 of 115 pF, negligible against tol."""
    w = 2 * np.pi * f
    ctot = -1.0 / (w[0] * z[0].imag)
    c2 = -1.0 / (w[-1] * z[-1].imag)
    c1 = ctot - c2
    if not (ctot > 0 and c2 > 0 and c1 > 0 and z[0].real > 0):
        raise Failed("fit: not an R1-C1 || C2 filter (Ctot %g, C2 %g, Re Z %g at %g Hz)" % (
            ctot, c2, z[0].real, f[0]))
    r1 = float(z[0].real * (ctot / c1) ** 2)
    err = fit_error(f, z, r1, c1, c2)
    if not err <= tol:
        raise Failed("fit: R1 %.4g ohm, C1 %.4g F, C2 %.4g F miss |Z| by %.3g %% (tolerance "
                     "%.3g %%)" % (r1, c1, c2, err * 100, tol * 100))
    return r1, float(c1), float(c2), err


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "lpf_margin")
    args = ap.parse_args(argv)
    try:
        scale, limit = corner_and_limit(args.corner)
        f, z = read_wrdata(run_ngspice(args.out, deck(scale)))
        if len(f) != N_POINTS:
            raise Failed("%s: %d points, not the sweep's %d" % (args.out / DATA, len(f), N_POINTS))
        r1, c1, c2, err = fit(f, z)
        path = PARAMS / ("%s.json" % args.corner)
        try:
            p = json.loads(path.read_text())
        except (OSError, ValueError) as e:
            raise Failed("%s: %s" % (path, e))
        if not isinstance(p, dict) or p.get("corner") != args.corner:
            raise Failed("%s: not the parameter file of corner %s" % (path, args.corner))
        for k in ("generator", "run", "lpf"):
            if k not in p:
                raise Failed("%s: no key %r" % (path, k))
        p["lpf"] = {"r1_ohm": r1, "c1_f": c1, "c2_f": c2}
        loop.check_params(p)
        r = rows.loop_rows(p)
        pm = float(r["phase_margin_deg"])
        if not math.isfinite(pm):
            raise Failed("phase margin %r" % pm)
    except Exception as e:                            # noqa: BLE001 -- any failure fails
        print("error: %s: %s" % (e.__class__.__name__, e))
        return 1
    print("lpf_r1_ohm = %.2f" % r1)
    print("lpf_c1_pf = %.4f" % (c1 * 1e12))
    print("lpf_c2_pf = %.4f" % (c2 * 1e12))
    print("lpf_fit_err_pct = %.4g" % (err * 100))
    print("phase_margin_deg = %.3f" % pm)
    print("note: source: model: the committed parameter file %s (generator %s; run: %s) with "
          "this run's filter from the lpf cell's ngspice .ac (circuits/lpf.sp at rscale %g, "
          "cscale %g, cwire %g F; %s); lowest margin over %d points: %s" % (
              path.relative_to(ROOT), p["generator"], p["run"], scale["rscale"],
              scale["cscale"], scale["cwire"], args.out / DATA, r["points"],
              r["where"]["phase_margin"]))
    if pm >= limit:
        print("lpf_margin: PASS: phase margin %.3f deg at least the %g deg of %s (corner %s)" % (
            pm, limit, ROW, args.corner))
        return 0
    print("lpf_margin: FAIL: phase margin %.3f deg below the %g deg of %s" % (pm, limit, ROW))
    return 1


if __name__ == "__main__":
    sys.exit(main())

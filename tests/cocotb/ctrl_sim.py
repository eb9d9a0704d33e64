"""Helpers for the tests of rudi_ctrl: compile it for Icarus, replay a stimulus in the RTL
(tests/cases/ctrl_tb.sv) and in the Python mirror (model/ctrl.py), and small synthetic drivers
(a VCO with fixed band frequencies, an ideal loop for the LMS) that close the loop on the mirror
and record the edges, so that the RTL can replay them.

A stimulus is a list of (op, a, b) as ctrl_tb.sv reads them:
  0/1/2/3 = rising ref / falling ref / rising fb / falling fb with early = a;
  4 = write (a = address, b = data); 5 = reset; 6 = read address a.
"""
import shutil
import subprocess
from pathlib import Path

from model import ctrl as mc

ROOT = Path(__file__).resolve().parents[2]
RTL_FILES = sorted(str(p) for p in (ROOT / "rtl").glob("rudi_*.sv")
                   if p.name not in ("rudi_accum.sv",))
KINDS = ("ref", "ref_fall", "fb", "fb_fall")
OUT_KEYS = ("band", "n", "code", "icp", "dtc_en", "cp_en", "hold", "bias_en", "lock", "lol",
            "search_fail", "trim_done", "rdata", "gainw", "bal", "dither", "trim_f")


class ToolMissing(RuntimeError):
    pass


def need(tool):
    if shutil.which(tool) is None:
        raise ToolMissing("%s is not installed: the logic tests cannot run" % tool)


def build_tb(folder, rtl_files=None, defines=()):
    """Compile rtl/rudi_*.sv (or rtl_files) with tests/cases/ctrl_tb.sv; return the vvp path.
    defines: names for -D (OLD_PORTS: a rudi_ctrl without the bal port)."""
    need("iverilog")
    need("vvp")
    out = Path(folder) / "ctrl_tb.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out)] +
                          ["-D%s" % d for d in defines] + list(rtl_files or RTL_FILES) +
                          [str(ROOT / "tests" / "cases" / "ctrl_tb.sv")],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError("iverilog failed:\n%s" % proc.stderr)
    return out


def run_rtl(vvp, stim, folder):
    """Replay stim in the RTL; return one output tuple a printed line."""
    path = Path(folder) / ("stim_%d.txt" % (abs(hash(tuple(stim[:50]))) % 100000))
    path.write_text("".join("%d %d %d\n" % s for s in stim))
    proc = subprocess.run(["vvp", "-n", str(vvp), "+stim=%s" % path],
                          capture_output=True, text=True)
    lines = proc.stdout.splitlines()
    if proc.returncode != 0 or "DONE" not in lines:
        raise RuntimeError("the testbench did not finish:\n%s\n%s" % (proc.stdout[-2000:],
                                                                         proc.stderr))
    outs = []
    for line in lines:
        if line.startswith("ERROR"):
            raise RuntimeError(line)
        if line.startswith("O "):
            fields = line.split()[1:]
            if len(fields) != len(OUT_KEYS):
                raise RuntimeError("garbled line %r" % line)
            vals = []
            for f in fields:
                if set(f) - {"0", "1"}:
                    vals.append(f)            # unknown bits: kept as text, never equal to an int
                else:
                    vals.append(int(f, 2))
            outs.append(tuple(vals))
    return outs


def mirror_out(ctrl, raddr):
    o = ctrl.outputs()
    addr = ctrl.pending[0] if ctrl.pending else raddr
    return tuple([o[k] for k in OUT_KEYS[:12]] + [ctrl.read(addr), ctrl.l_q >> 8, o["bal"],
                                                  ctrl.dither_word(), ctrl.trim_f])


def run_mirror(stim, ctrl=None):
    """Replay stim in the mirror; return one output tuple an edge or reset, as the RTL prints."""
    ctrl = ctrl or mc.RudiCtrl()
    raddr = 0
    outs = []
    for op, a, b in stim:
        if op <= 3:
            ctrl.clock(KINDS[op], a)
            outs.append(mirror_out(ctrl, raddr))
        elif op == 4:
            ctrl.write(a, b)
        elif op == 5:
            ctrl.reset()
            outs.append(mirror_out(ctrl, raddr))
        elif op == 6:
            raddr = a
        else:
            raise ValueError(op)
    return outs


def first_difference(rtl, mir, stim):
    """None when equal, else a text naming the first differing output."""
    if len(rtl) != len(mir):
        return "lengths differ: rtl %d, mirror %d" % (len(rtl), len(mir))
    for i, (r, m) in enumerate(zip(rtl, mir)):
        if r != m:
            diff = [(OUT_KEYS[j], r[j], m[j]) for j in range(len(r)) if r[j] != m[j]]
            return "output %d differs (rtl, mirror): %s" % (i, diff)
    return None


# ---------------------------------------------------------------------------------------------
# Synthetic drivers on the mirror (their records replay in the RTL)
# ---------------------------------------------------------------------------------------------

class Recorder:
    """Drives a RudiCtrl and records the stimulus."""

    def __init__(self):
        self.ctrl = mc.RudiCtrl()
        self.stim = []

    def write(self, addr, data):
        self.stim.append((4, addr, data))
        self.ctrl.write(addr, data)

    def edge(self, kind, early):
        e = 1 if early else 0
        self.stim.append((KINDS.index(kind), e, 0))
        self.ctrl.clock(kind, e)


def synthetic_vco(f_ref, f_band, writes, cycles, early_fn=None, t_fall=0.8e-9):
    """A VCO with a fixed frequency for each band (f_band[b], Hz; no vctrl), the divider at the
    ratio that the logic presents, fb rising at each terminal count (no DTC delay) and falling
    t_fall before it, the reference at f_ref. The writes go onto the port one a reference edge,
    from the first. early_fn(kind, t) gives early's level (default 0).
    Returns the Recorder (its stimulus replays in the RTL)."""
    rec = Recorder()
    c = rec.ctrl
    tref = 1.0 / f_ref
    t_ref, t_rf = tref, 1.5 * tref
    t, phi = 0.0, 0.0
    phi_tc = float(c.outputs()["n"])
    fb_high = True
    writes = list(writes)
    k = 0
    while k < cycles:
        f = f_band[c.outputs()["band"]]
        t_tc = t + (phi_tc - phi) / f
        cand = [(t_ref, "ref"), (t_rf, "ref_fall")]
        cand.append((max(t, t_tc - t_fall), "fb_fall") if fb_high else (t_tc, "fb"))
        t_ev, kind = min(cand)
        phi += (t_ev - t) * f
        t = t_ev
        early = early_fn(kind, t) if early_fn else 0
        if kind == "ref":
            if writes:
                rec.write(*writes.pop(0))
            t_ref += tref
            k += 1
        elif kind == "ref_fall":
            t_rf += tref
        elif kind == "fb_fall":
            fb_high = False
        else:
            phi = phi_tc
            phi_tc += c.outputs()["n"]          # the divider takes n at its terminal count
            fb_high = True
        rec.edge(kind, early)
    return rec

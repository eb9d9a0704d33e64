"""rudi_ctrl_cosim under ngspice's d_cosim (Icarus), against the Python mirror.

A small digital deck (XSPICE bridges only, no transistor): reference and fb from pulse sources,
reset released at 1 ns, a GAIN write and a direct-start CTRL write on the register port, the 27
outputs (bal[5:0] last) through dac_bridges into wrdata. Sampled before every rising reference edge, they must
equal the mirror's outputs on the same edges: this checks the vector order of rtl/rudi_ctrl_cosim.sv
(the first node of a list is the vector's top bit), that the reset acts from a low rst_n, and
the direct start's cp_en timing, as the loop deck will see them. ngspice runs through
benches/spice.run (its log is checked); a missing ngspice or iverilog fails.
"""
import shutil
import subprocess
from pathlib import Path

import numpy as np

from benches import spice
from model import ctrl as mc
from tests.cocotb import ctrl_sim as cs

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
TREF = 4.0           # ns
T_REF0 = 2.0         # first rising reference edge (ns)
FB_FALL = 2.9        # fb falls here (+ k TREF) and rises 1 ns later
WRITES = [(2, mc.GAIN, mc.gain_word(133.0)),
          (3, mc.CTRL, mc.ctrl_word(direct=1, band=7, lms_en=0))]   # (ref edge index, a, d)
N_REF = 14
OUT_NAMES = (["b%d" % k for k in (3, 2, 1, 0)] + ["n%d" % k for k in (4, 3, 2, 1, 0)] +
             ["c%d" % k for k in range(7, -1, -1)] + ["icp1", "icp0", "dtc_en", "cp_en", "hold",
                                                     "bias_en", "lock", "lol", "search_fail",
                                                     "trim_done"] +
             ["bal%d" % k for k in (5, 4, 3, 2, 1, 0)])


def pwl_bits(name, width, values):
    """PWL sources for a word that takes values[i] = (t_ns, word) from t_ns on."""
    lines = []
    for b in range(width):
        pts = ["0 0"]
        level = 0
        for t, w in values:
            v = (w >> b) & 1
            if v != level:
                pts.append("%gn %g %gn %g" % (t, level * VDD, t + 0.02, v * VDD))
                level = v
        lines.append("v%s%d %s%d 0 pwl(%s)" % (name, b, name, b, " ".join(pts)))
    return lines


def deck(vvp_name, tstop):
    # the port: each write is set 1.5 ns before its reference edge and removed 1.5 ns after
    wr, ad, wd = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    for k, a, d in WRITES:
        t = T_REF0 + k * TREF
        wr += [(t - 1.5, 1), (t + 1.5, 0)]
        ad += [(t - 1.5, a), (t + 1.5, 0)]
        wd += [(t - 1.5, d), (t + 1.5, 0)]
    lines = ["* rudi_ctrl_cosim under d_cosim (digital only)",
             "vref ref 0 pulse(0 %g %gn 20p 20p %gn %gn)" % (VDD, T_REF0, TREF / 2 - 0.02, TREF),
             "vfb fb 0 pulse(%g 0 %gn 20p 20p 0.98n %gn)" % (VDD, FB_FALL, TREF),
             "vrst rstn 0 pwl(0 0 1n 0 1.02n %g)" % VDD,
             "vearly early 0 0"]
    lines += pwl_bits("wr", 1, wr) + pwl_bits("a", 4, ad) + pwl_bits("w", 16, wd)
    ins = ["ref", "fb", "rstn", "early", "wr0"] + ["a%d" % b for b in (3, 2, 1, 0)] + \
          ["w%d" % b for b in range(15, -1, -1)]
    lines += [
        ".model lg_adc adc_bridge(in_low=%g in_high=%g rise_delay=1p fall_delay=1p)" % (
            VDD / 2, VDD / 2),
        "aadc [%s] [%s] lg_adc" % (" ".join(ins), " ".join("d_" + x for x in ins)),
        "actl [%s] [%s] null ctrl" % (" ".join("d_" + x for x in ins),
                                      " ".join("d_" + x for x in OUT_NAMES)),
        ".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=1p" % vvp_name,
        "adac [%s] [%s] lg_dac" % (" ".join("d_" + x for x in OUT_NAMES), " ".join(OUT_NAMES)),
        ".model lg_dac dac_bridge(out_low=0 out_high=%g out_undef=%g input_load=1f "
        "t_rise=20p t_fall=20p)" % (VDD, VDD / 2),
        ".tran 10p %gn 0 10p" % tstop,
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata cosim.dat " + " ".join("v(%s)" % x for x in OUT_NAMES),
        ".endc", ".end", ""]
    return "\n".join(lines)


def mirror_samples():
    """The mirror on the same edges: its outputs just before each rising reference edge."""
    c = mc.RudiCtrl()
    events = []
    for k in range(N_REF + 1):
        t = T_REF0 + k * TREF
        events += [(t, "ref"), (t + TREF / 2, "ref_fall")]
        events += [(FB_FALL + k * TREF, "fb_fall"), (FB_FALL + k * TREF + 1.0, "fb")]
    events.sort()
    writes = {k: (a, d) for k, a, d in WRITES}
    samples = []
    k = 0
    for t, kind in events:
        if kind == "ref":
            samples.append((t - 0.3, dict(c.outputs())))
            if k in writes:
                c.write(*writes[k])
            k += 1
        c.clock(kind, 0)
    return samples[:N_REF]


def word(row, names):
    v = 0
    for name in names:
        v = v << 1 | (1 if row[OUT_NAMES.index(name)] > VDD / 2 else 0)
    return v


def test_cosim_matches_mirror(tmp_path):
    for tool in ("ngspice", "iverilog"):
        assert shutil.which(tool), "%s is not installed: the cosimulation cannot run" % tool
    vvp = tmp_path / "rudi_ctrl_cosim.vvp"          # lower case: ngspice lowers sim_args
    p = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + cs.RTL_FILES,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    tstop = T_REF0 + N_REF * TREF
    spice.run(tmp_path, "ctrl_cosim", deck(vvp.name, tstop))
    data = np.loadtxt(tmp_path / "cosim.dat", skiprows=1)
    t = data[:, 0] * 1e9
    cols = data[:, 1:]
    assert cols.shape[1] == len(OUT_NAMES)
    bad = []
    for ts, m in mirror_samples():
        row = cols[int(np.searchsorted(t, ts))]
        got = {"band": word(row, OUT_NAMES[0:4]), "n": word(row, OUT_NAMES[4:9]),
               "code": word(row, OUT_NAMES[9:17]), "icp": word(row, ["icp1", "icp0"]),
               "bal": word(row, ["bal%d" % k for k in (5, 4, 3, 2, 1, 0)])}
        for key in ("dtc_en", "cp_en", "hold", "bias_en", "lock", "lol", "search_fail",
                    "trim_done"):
            got[key] = word(row, [key])
        want = {k: m[k] for k in got}
        if got != want:
            bad.append((round(ts, 2), {k: (got[k], want[k]) for k in got if got[k] != want[k]}))
    assert not bad, bad[:4]
    # the run did something: the direct start put the loop on
    last = mirror_samples()[-1][1]
    assert last["cp_en"] == 1 and last["band"] == 7
    # bal at its reset code 32 = 0b100000 on the nodes bal5 .. bal0: read in the other bit
    # order it would be 1, so the check above holds the order
    assert last["bal"] == 32
    row = cols[-1]
    assert word(row, ["bal%d" % k for k in (0, 1, 2, 3, 4, 5)]) == 1

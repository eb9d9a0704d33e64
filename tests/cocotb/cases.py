"""The cases of the logic bench: rudi_ctrl closed around the loop model's Plant (model/loop.py).

Each case is a schedule counted in reference cycles (register writes at given reference edges,
an optional reference phase jump, a length) and a criterion of its own on what the logic put
out. A run is a case at one parameter file (model/params/tt.json, ss_hot.json, ff_cold.json),
one noise seed of the Plant and one write offset (the whole schedule started that many
reference edges after reset; Run below). expand_runs makes the runs: every case at every
parameter file, and the cases whose result hangs on the start's phase (the cold starts, the
rate change and the LMS trims: Case.sweeps) at every offset of OFFSETS and seed of SEEDS.

One loop serves the RTL and the mirror (schedule below, a generator): plant.next_event() gives
an edge; the logic takes it (a register write that is due goes onto the port before the
reference edge that takes it); the logic's outputs go to plant.apply(). The cocotb bench
(tests/cocotb/bench_rudi_ctrl.py) answers it with the RTL in Icarus and the Python mirror
(model/ctrl.py) beside it on the same edges (Lockstep), so that the two are compared at every
edge of every run; run_mirror runs the mirror alone around its own Plant. benches/logic.py
counts the runs that miss. Every figure below is from the model (the Plant at the parameter
file's corner), not from the schematic.
"""
from dataclasses import dataclass, field
import json
import math
from pathlib import Path

import numpy as np

from model import ctrl as mc

ROOT = Path(__file__).resolve().parents[2]
PARAMS_FILES = (ROOT / "model" / "params" / "tt.json",
                ROOT / "tests" / "cases" / "params_tt_example.json")
CONTROL_KEYS = ("band", "n", "code", "icp", "dtc_en", "cp_en", "hold", "bias_en", "bal")
FREQ_PPM = 100.0          # the specification's lock accuracy (cold start, relock)
GAIN_PCT = 0.5            # the specification's residual DTC gain error after the LMS trim
SAMPLE = 50               # reference cycles between snapshots in the record
PARAM_NAMES = ("tt", "ss_hot", "ff_cold")     # the bench's parameter files, model/params/NAME.json
OFFSETS = (0, 1, 2, 3)    # write offsets (reference edges) of the runs of a case that sweeps them
SEEDS = (1, 2, 3)         # the Plant's noise seeds of those runs (the others run seed 1)
START_JUDGES = ("cold_start", "rate_change", "lms")   # criteria whose result hangs on the start
CAL_BOUND_CYCLES = 64 * 128   # CAL's stated bound (docs/sequence.md, docs/registers.md): 64
                              # windows of at most 128 reference cycles, one end of bal to the
                              # other (32.8 us)


def params_path():
    """model/params/tt.json (benches/model.py) when it is there, else the hand-written example."""
    for p in PARAMS_FILES:
        if p.exists():
            return p
    raise FileNotFoundError("no parameter file: %s" % ", ".join(str(p) for p in PARAMS_FILES))


def params_files(names=PARAM_NAMES):
    """[(name, path)] of the bench's parameter files (model/params/NAME.json), there or not."""
    return [(n, ROOT / "model" / "params" / ("%s.json" % n)) for n in names]


def load_params(path=None):
    return json.loads(Path(path or params_path()).read_text())


def g_true(params, f_out):
    """The DTC's gain at f_out: codes a VCO period, from the mean LSB of the parameter file."""
    return (1.0 / f_out) / float(params["dtc"]["lsb_s"])


def nearest_band(params, f_out):
    """The band whose curve at the hold level is nearest f_out (for the direct starts)."""
    from model import loop
    pl = loop.Plant(params, noise=False)
    v = float(params["hold"]["vctrl_v"])
    return min(range(16), key=lambda b: abs(pl.f_vco(v, b) - f_out))


def band_freq(params, band, v=None):
    """The band's curve (Hz) at vctrl v (default the hold level, where the search counts)."""
    from model import loop
    pl = loop.Plant(params, noise=False)
    return pl.f_vco(float(params["hold"]["vctrl_v"]) if v is None else v, band)


VCTRL_TOP = 0.50              # the top of the loop's vctrl range, 0.25 to 0.50 V (the vco
                              # bench's VLO..VHI)


def shift_reference(plant, dt):
    """Move the reference's edges by dt from now on (a phase jump): the model's shift_ref when
    it has one, else its reference timing state."""
    if hasattr(plant, "shift_ref"):
        plant.shift_ref(dt)
        return
    if not (hasattr(plant, "t_ref0") and hasattr(plant, "t_ref_next")):
        raise RuntimeError("the Plant has no way to shift the reference")
    plant.t_ref0 += dt
    plant.t_ref_next += dt


@dataclass
class Case:
    name: str
    nint: int
    frac: int
    cycles: int                       # reference cycles to run
    writes: list                      # [(ref index, addr, data)], in order
    fref: float = None                # the reference (Hz) when not the parameter file's
    jump: tuple = None                # (ref index, seconds): the reference moves by that much
    judge: str = ""                   # name of the criterion below
    about: str = ""
    args: dict = field(default_factory=dict)
    reads: tuple = ()                 # reference indices after whose edge every address is read
    start_sensitive: bool = None      # run at every offset and seed; None: from the criterion

    def sweeps(self):
        """Whether the case runs at every write offset and noise seed (OFFSETS x SEEDS)."""
        if self.start_sensitive is None:
            return self.judge in START_JUDGES
        return bool(self.start_sensitive)

    def f_out(self, params):
        return (self.nint + self.frac / 256.0) * (self.fref or float(params["fref_hz"]))


# ---------------------------------------------------------------------------------------------
# the record of a run (the same for the RTL and the mirror)
# ---------------------------------------------------------------------------------------------

class Record:
    """What the logic put out, sampled at every reference edge, and the fb edge times."""

    def __init__(self, tref):
        self.tref = tref
        self.n_ref = 0
        self.t_ref = []
        self.t_fb = []
        self.first = {}               # output -> first reference index where it was 1
        self.rises = {"lock": [], "lol": [], "cp_en": []}
        self.snap = []                # every SAMPLE reference edges: dict of outputs
        self.last = None
        self.code_seen = set()
        self.n_seen = set()
        self.dtc_seen = set()
        self.prev = {}
        self.writes_done = []         # reference index of each write's edge
        self.early = []               # early as the logic took it at each reference edge

    def ref_edge(self, t, out, early=None):
        k = self.n_ref
        self.t_ref.append(t)
        self.early.append(early)
        for key in ("lock", "lol", "search_fail", "trim_done", "cp_en"):
            if out[key] and key not in self.first:
                self.first[key] = k
            if key in self.rises and out[key] and not self.prev.get(key, 0):
                self.rises[key].append(k)
            self.prev[key] = out[key]
        if k % SAMPLE == 0:
            self.snap.append(dict(out, k=k))
        self.last = dict(out, k=k)
        self.n_ref += 1

    def fb_edge(self, t, out):
        self.t_fb.append(t)
        if self.n_ref > 20:           # after the start's writes have reached the fb domain
            self.code_seen.add(out["code"])
            self.n_seen.add(out["n"])
            self.dtc_seen.add(out["dtc_en"])

    def freq_error_ppm(self, last_cycles=250):
        """|mean fb period over the last last_cycles fb periods / Tref - 1| (ppm): the fb
        frequency is f_vco / N, so this is the output's frequency error against N fref.
        Raises ValueError with fewer edges, or edge times that do not increase."""
        if last_cycles < 1 or len(self.t_fb) < last_cycles + 1:
            raise ValueError("%d fb edges: too few for %d periods" % (len(self.t_fb),
                                                                      last_cycles))
        tail = self.t_fb[-1 - last_cycles:]
        if any(not (b > a) for a, b in zip(tail, tail[1:])) or not all(
                math.isfinite(x) for x in tail):
            raise ValueError("fb edge times that do not increase")
        span = tail[-1] - tail[0]
        return abs(span / (last_cycles * self.tref) - 1.0) * 1e6

    def summary(self):
        """The figures that RTL and mirror must share."""
        s = self.last or {}
        return {"band": s.get("band"), "gain_word": s.get("rdata"),
                "lock_ref": self.first.get("lock"), "lol_ref": self.first.get("lol"),
                "fail_ref": self.first.get("search_fail"), "trim_ref": self.first.get("trim_done"),
                "cp_en_ref": self.first.get("cp_en"), "n_ref": self.n_ref,
                "lock_rises": list(self.rises["lock"])}


# ---------------------------------------------------------------------------------------------
# the cases
# ---------------------------------------------------------------------------------------------

def build_cases(params):
    fref = float(params["fref_hz"])
    go = mc.ctrl_word()
    cases = []
    # 3.0039, 3.5938 and 3.9990 GHz, and two more near an integer, where the residue's
    # pattern wraps once in 256 cycles: 12 + 1/256 (3.00098 GHz) and 14 + 1/256 (3.50098 GHz)
    for nint, frac, label in ((12, 4, "3p0"), (14, 96, "3p6"), (15, 255, "4p0"),
                              (12, 1, "3p001"), (14, 1, "3p501")):
        f = (nint + frac / 256.0) * fref
        cases.append(Case(
            "cold_start_%s" % label, nint, frac, 5000,
            [(0, mc.RATE, mc.rate_word(nint, frac)),
             (1, mc.GAIN, mc.gain_word(g_true(params, f))), (2, mc.CTRL, go)],
            judge="cold_start",
            about="cold start at %.4f GHz: search, acquisition, lock and LMS within 20 us" % (
                f / 1e9)))
    f1, f2 = (12 + 205 / 256.0) * fref, (15 + 154 / 256.0) * fref
    cases.append(Case(
        "rate_change", 15, 154, 6000,
        [(0, mc.RATE, mc.rate_word(12, 205)), (1, mc.GAIN, mc.gain_word(g_true(params, f1))),
         (2, mc.CTRL, go), (3000, mc.RATE, mc.rate_word(15, 154))],
        judge="rate_change", args={"at": 3000, "f1": f1},
        about="lock at %.3f GHz, then a rate change to %.3f GHz across bands: relock in "
              "5 us, no loss of lock" % (f1 / 1e9, f2 / 1e9)))
    cases.append(Case(
        "integer_mode", 14, 0, 4000,
        [(0, mc.RATE, mc.rate_word(14, 0)), (1, mc.CTRL, mc.ctrl_word(frac=0))],
        judge="integer",
        about="integer mode at 3.5 GHz: DTC off, code 0, n = 14 throughout, lock, no LMS"))
    f = 14.375 * fref
    band = nearest_band(params, f)
    g = g_true(params, f)
    for sign, label in ((-1, "low"), (1, "high")):
        cases.append(Case(
            "lms_gain_10pct_%s" % label, 14, 96, 9000,
            [(0, mc.GAIN, mc.gain_word(g * (1 + 0.1 * sign))),
             (1, mc.CTRL, mc.ctrl_word(band_ovr=1, band=band))],
            judge="lms", args={"g": g},
            about="gain word 10 %% %s at the start: the LMS trims it to within 0.5 %% of the "
                  "DTC's gain (%.2f codes)" % ("low" if sign < 0 else "high", g)))
    cases.append(Case(
        "lol_phase_jump", 14, 96, 5000,
        [(0, mc.GAIN, mc.gain_word(g)), (1, mc.CTRL, go)],
        jump=(3000, -3.0e-9), judge="lol", args={"at": 3000},
        about="locked, then the reference jumps 3 ns (3/4 of its period) earlier: lol rises, "
              "stays set, lock returns"))
    bad = [(2500, mc.RATE, mc.rate_word(17, 0)), (2501, mc.RATE, mc.rate_word(11, 200)),
           (2502, mc.LMS, 0), (2503, mc.WIN, 0), (2504, mc.CTRL, mc.ctrl_word(direct=1,
                                                                            open_loop=1)),
           (2505, mc.COUNT, 1),
           # N between 16 and 17, a search tolerance above W/8, a read-only STATUS bit, GPRE,
           # an unused address
           (2506, mc.RATE, mc.rate_word(16, 128)), (2507, mc.WIN, 0x0940),
           (2508, mc.STATUS, 1 << 8), (2509, mc.GPRE, 0x1234), (2510, 0xC, 0xFFFF)]
    cases.append(Case(
        "bad_writes", 14, 96, 4000,
        [(0, mc.GAIN, mc.gain_word(g)), (1, mc.CTRL, go)] + bad,
        judge="bad_writes", args={"at": 2500, "gain_word": mc.gain_word(g), "ctrl": go},
        reads=(2499,) + tuple(k for k, _, _ in bad),
        about="refused writes in lock (nint 17, 11 and 16 + 128/256, step 0, window 0, a "
              "tolerance over W/8, open with direct, COUNT, a STATUS bit, GPRE, an unused "
              "address), every address read after each: err set, nothing else moves, lock "
              "held"))
    # the model takes references of 100 to 625 MHz. The high one: 5 % above band 0's curve at
    # the top of the loop's vctrl range, at the largest N that RATE takes (16)
    fr_high = 1.05 * band_freq(params, 0, VCTRL_TOP) / 16
    for fr, nint, frac, label, end in ((130e6, 12, 0, "low", 15), (fr_high, 16, 0, "high", 0)):
        f = (nint + frac / 256.0) * fr
        cases.append(Case(
            "ref_out_of_range_%s" % label, nint, frac, 1500,
            [(0, mc.RATE, mc.rate_word(nint, frac)), (1, mc.CTRL, go)], fref=fr,
            judge="search_fail", args={"end": end},
            about="a %.0f MHz reference, N = %.3f (%.2f GHz): no band can serve it, the search "
                  "must flag failure (at band %d), never settle" % (
                      fr / 1e6, nint + frac / 256.0, f / 1e9, end)))
    # just beyond the bands' reach where the search counts (the end bands at the hold level):
    # 4 % (2.6 counts of 64), more than the one count that an end band may miss by and less
    # than the tolerance (4 counts), so that only the end-band test flags it. 800 cycles: the
    # search ends 540 cycles after the start, and FAIL is then held for 260 more
    for label, nint, end, ratio in (("low", 12, 15, 0.96), ("high", 16, 0, 1.04)):
        f_end = band_freq(params, end)
        fr = ratio * f_end / nint
        cases.append(Case(
            "ref_near_edge_%s" % label, nint, 0, 800,
            [(0, mc.RATE, mc.rate_word(nint, 0)), (1, mc.CTRL, go)], fref=fr,
            judge="search_fail", args={"end": end},
            about="a %.1f MHz reference, N = %d (%.3f GHz): %.0f %% %s band %d's %.3f GHz at "
                  "the hold level, the search must flag failure at band %d, never lock" % (
                      fr / 1e6, nint, ratio * f_end / 1e9, abs(ratio - 1) * 100,
                      "below" if ratio < 1 else "above", end, f_end / 1e9, end)))
    cases.append(Case(
        "direct_start", 14, 96, 1500,
        [(0, mc.GAIN, mc.gain_word(g)),
         (4, mc.CTRL, mc.ctrl_word(direct=1, band=band, lms_en=0))],
        judge="direct", args={"at": 4, "band": band},
        about="the loop bench's start: cp_en rises %d reference edges after the write, band "
              "and gain from the registers, lock" % mc.DIRECT_CYCLES))
    cases.append(Case(
        "open_loop", 14, 96, 600,
        [(0, mc.CTRL, mc.ctrl_word(open_loop=1, band=band))],
        judge="open_loop", args={"band": band},
        about="open loop: bias on, pump off, hold off, the band from CTRL, vctrl left alone"))
    # ---- register writes into the fb domain while fb is stopped or slow (rtl/rudi_fbcfg.sv) ----
    f = (12 + 4 / 256.0) * fref
    start = [(mc.RATE, mc.rate_word(12, 4)), (mc.GAIN, mc.gain_word(g_true(params, f))),
             (mc.CTRL, go)]
    held = 250                       # reference cycles with the logic's fb stopped
    cases.append(Case(
        "writes_fb_stopped", 12, 4, 2000, [(k, a, d) for k, (a, d) in enumerate(start)],
        judge="cdc_writes", args={"fb_held_s": held / fref, "k_fb": held, "k_last": 2},
        about="the documented start (RATE, GAIN, CTRL) while the logic's fb is stopped for "
              "%d reference cycles (past the bias wait): every word taken once fb runs, the "
              "search only after the acknowledge, pending clear, lock" % held))
    cases.append(Case(
        "writes_fb_slow", 12, 4, 2000,
        [(0, mc.RATE, mc.rate_word(16, 255)), (1, mc.CTRL, mc.ctrl_word(open_loop=1, band=15))] +
        [(30 + k, a, d) for k, (a, d) in enumerate(start)],
        judge="cdc_writes", args={"k_fb": 0, "k_last": 32},
        about="open loop at band 15 with vctrl at 0 V and N = 17 (fb slower than the "
              "reference), then the documented start: every word taken, pending clear, lock"))
    # ---- the lock point away from early's threshold, and a stuck early (rtl/rudi_bal.sv) ----
    # the Plant's early threshold set X ps from its own lock point (the advance at which the
    # pump's charge a cycle is zero): a die under per-fin mismatch (13 to 37 ps on the
    # transistors, docs/notes/mismatch-pump-lock.md); negative X: fb locks ahead of the
    # threshold (early mostly 1), positive: behind it (early mostly 0)
    f = (14 + 100 / 256.0) * fref
    cold = [(0, mc.RATE, mc.rate_word(14, 100)), (1, mc.GAIN, mc.gain_word(g_true(params, f))),
            (2, mc.CTRL, go)]
    for x_ps in (-10.0, 25.0, -40.0):
        cases.append(Case(
            "lock_point_%dps" % abs(x_ps), 14, 100, 7000, list(cold), judge="calibration",
            args={"early_minus_lock_ps": x_ps},
            about="cold start at %.4f GHz with early's threshold %+.0f ps from the lock point: "
                  "lock from the count within 20 us and held, no lol; the balance calibration "
                  "centres early (it ends in range, then trim_done and the gain within "
                  "0.5 %%, early's mean within 1/8..7/8 in TRACK) where bal can move the lock "
                  "point that far, else ends with bal at the "
                  "end that moves it towards the threshold (cal_end)" % (f / 1e9, x_ps)))
    # the calibration near an integer (the residue's pattern wraps once in 256 cycles, so the
    # DTC's code moves slowly through CAL's windows), early's threshold 4 ps ahead of the lock
    # point, so that bal must step and can centre it at every parameter file (balance_reach:
    # 2 to 6 ps of reach towards it at bal 0), with the Plant's noise on and off (off: early
    # decided by the deterministic loop)
    for nint, frac, label in ((15, 255, "4p0"), (12, 1, "3p001")):
        f = (nint + frac / 256.0) * fref
        near = [(0, mc.RATE, mc.rate_word(nint, frac)),
                (1, mc.GAIN, mc.gain_word(g_true(params, f))), (2, mc.CTRL, go)]
        for noise in (True, False):
            cases.append(Case(
                "cal_near_int_%s_%s" % (label, "noise" if noise else "quiet"), nint, frac, 7000,
                list(near), judge="calibration",
                args={"early_minus_lock_ps": -4.0, "noise": noise},
                about="cold start at %.5f GHz (%d + %d/256) with early's threshold -4 ps from "
                      "the lock point (within bal's reach at every parameter file), the "
                      "Plant's noise %s: "
                      "the balance calibration centres early, then trim_done and the gain "
                      "within 0.5 %%" % (f / 1e9, nint, frac, "on" if noise else "off")))
    f = (14 + 100 / 256.0) * fref
    cases.append(Case(
        "early_stuck", 14, 100, 7500, list(cold), judge="early_stuck",
        args={"early_stuck": (3500, 0)},
        about="cold start at %.4f GHz, then early stuck at 0 from cycle 3500 (in lock): no loss "
              "of lock, the run limit takes the sequencer back to calibration, bal steps up to "
              "63 and cal_end is set, lock held" % (f / 1e9)))
    # the calibration's guards: bal frozen while lock is 0 in CAL, and a fresh start's clear of
    # a cal_end that is set (each also held by the RTL-against-mirror comparison at every edge)
    cases.append(Case(
        "cal_lock_loss", 14, 100, 4800, list(cold), jump=(3800, -3.0e-9), judge="cal_lock_loss",
        args={"early_stuck": (3500, 0), "at": 3800},
        about="cold start at %.4f GHz, early stuck at 0 from cycle 3500 (bal stepping in CAL), "
              "then the reference 3 ns earlier at cycle 3800: lock falls inside the stay, bal "
              "holds while lock is 0, lock returns and bal steps on" % (f / 1e9)))
    cases.append(Case(
        "cal_end_restart", 14, 100, 7000, list(cold) + [(6600, mc.CTRL, go)],
        judge="cal_end_restart", args={"early_stuck": (3500, 0), "at": 6600},
        reads=(6598, 6602),
        about="cold start at %.4f GHz, early stuck at 0 from cycle 3500 until bal reaches 63 "
              "and cal_end is set, then a fresh start (CTRL) at cycle 6600: STATUS[14] set in "
              "the read two edges before it, clear in the read two edges after" % (f / 1e9)))
    # LOCK's loss count 2: two lone bad windows in lock, each from a 2 ns reference jump and
    # 600 cycles apart, good windows between them; a good window clears the count, so lock holds
    f = (14 + 100 / 256.0) * fref
    cases.append(Case(
        "lock_lone_bad_windows", 14, 100, 4000,
        [(0, mc.LOCK, mc.lock_word(4, 2, 0, 40)), (1, mc.RATE, mc.rate_word(14, 100)),
         (2, mc.GAIN, mc.gain_word(g_true(params, f))), (3, mc.CTRL, go)],
        judge="lone_bad_windows", args={"jumps": [(2000, -2.0e-9), (2600, -2.0e-9)], "at": 2000},
        about="LOCK's loss count 2, then a cold start at %.4f GHz; in lock the reference 2 ns "
              "earlier at cycles 2000 and 2600, one bad window each: lock held, no lol" % (
                  f / 1e9)))
    return cases


# ---------------------------------------------------------------------------------------------
# criteria (each returns (passed, text))
# ---------------------------------------------------------------------------------------------

def us(rec, k):
    return None if k is None else k * rec.tref * 1e6


def missed_field(checks):
    """The text field naming the criteria a run missed, from [(name, passed)] in the judge's
    order: "missed: a, b", or "missed: none" (the logic bench's judge_listed reads it, so that a
    listed run is held to every criterion but the one it is listed on)."""
    names = [n for n, ok in checks if not ok]
    return "missed: %s" % (", ".join(names) if names else "none")


def judge(case, rec, params, extra):
    f = getattr(Judges, case.judge)
    return f(case, rec, params, extra)


class Judges:
    @staticmethod
    def cold_start(case, rec, params, extra):
        s = rec.last
        lk = rec.first.get("lock")
        ppm = rec.freq_error_ppm()
        g = g_true(params, case.f_out(params))
        gerr = (s["rdata"] / 128.0 / g - 1.0) * 100.0
        checks = [("lock", lk is not None and us(rec, lk) <= 20.0), ("held", bool(s["lock"])),
                  ("lol", not s["lol"]), ("search_fail", not s["search_fail"]),
                  ("ppm", ppm <= FREQ_PPM), ("trim_done", bool(s["trim_done"])),
                  ("gain", abs(gerr) <= GAIN_PCT)]
        ok = all(c for _, c in checks)
        return ok, "lock at %s us, trim_done at %s us, band %d, freq error %.1f ppm, " \
                   "gain %+.3f %%, lol %d; %s" % (_f(us(rec, lk)), _f(us(rec, rec.first.get(
                       "trim_done"))), s["band"], ppm, gerr, s["lol"], missed_field(checks))

    @staticmethod
    def rate_change(case, rec, params, extra):
        at = case.args["at"]
        s = rec.last
        before = [x for x in rec.snap if x["k"] < at]
        band0 = before[-1]["band"] if before else None
        relock = [k for k in rec.rises["lock"] if k > at]
        t_re = us(rec, relock[0] - at) if relock else None
        ppm = rec.freq_error_ppm()
        gerr = (s["rdata"] / 128.0 / g_true(params, case.f_out(params)) - 1.0) * 100.0
        checks = [("lock", rec.first.get("lock") is not None and rec.first["lock"] < at),
                  ("relock", t_re is not None and t_re <= 5.0), ("band", s["band"] != band0),
                  ("lol", not s["lol"]), ("held", bool(s["lock"])), ("ppm", ppm <= FREQ_PPM),
                  ("gain", abs(gerr) <= GAIN_PCT)]
        ok = all(c for _, c in checks)
        return ok, "first lock %s us, relock %s us after the write, band %s -> %d, %.1f ppm, " \
                   "gain %+.3f %%, lol %d; %s" % (_f(us(rec, rec.first.get("lock"))), _f(t_re),
                                                 band0, s["band"], ppm, gerr, s["lol"],
                                                 missed_field(checks))

    @staticmethod
    def integer(case, rec, params, extra):
        s = rec.last
        ppm = rec.freq_error_ppm()
        ok = (rec.code_seen == {0} and rec.n_seen == {14} and rec.dtc_seen == {0} and
              s["lock"] and ppm <= FREQ_PPM and not s["trim_done"] and
              rec.first.get("lock") is not None and us(rec, rec.first["lock"]) <= 20.0)
        return ok, "codes %s, n %s, dtc_en %s, lock at %s us, %.1f ppm, trim_done %d" % (
            sorted(rec.code_seen)[:4], sorted(rec.n_seen), sorted(rec.dtc_seen),
            _f(us(rec, rec.first.get("lock"))), ppm, s["trim_done"])

    @staticmethod
    def lms(case, rec, params, extra):
        s = rec.last
        g = case.args["g"]
        gain = s["rdata"] / 128.0
        err = (gain / g - 1.0) * 100.0
        checks = [("gain", abs(err) <= GAIN_PCT), ("trim_done", bool(s["trim_done"])),
                  ("held", bool(s["lock"]))]
        ok = all(c for _, c in checks)
        return ok, "gain %.3f against %.3f: %+.3f %%, trim_done at %s us, lock %d; %s" % (
            gain, g, err, _f(us(rec, rec.first.get("trim_done"))), s["lock"],
            missed_field(checks))

    @staticmethod
    def lol(case, rec, params, extra):
        at = case.args["at"]
        s = rec.last
        lol_k = rec.first.get("lol")
        relock = [k for k in rec.rises["lock"] if lol_k is not None and k > lol_k]
        ok = (rec.first.get("lock") is not None and rec.first["lock"] < at and
              lol_k is not None and at <= lol_k <= at + 500 and s["lol"] and bool(relock))
        return ok, "lock at %s us, lol at %s us (jump at %.2f us), lock again at %s us" % (
            _f(us(rec, rec.first.get("lock"))), _f(us(rec, lol_k)), us(rec, at),
            _f(us(rec, relock[0])) if relock else "never")

    @staticmethod
    def bad_writes(case, rec, params, extra):
        at = case.args["at"]
        s = rec.last
        st = extra.get("status_end")
        err = (st >> 12) & 1 if st is not None else None
        ok = (rec.first.get("lock") is not None and rec.first["lock"] < at and s["lock"] and
              not s["lol"] and err == 1 and extra.get("rate_end") == mc.rate_word(14, 96) and
              extra.get("lms_end") == 5 and extra.get("win_end") == 0x0440 and
              not [k for k in rec.rises["lock"] if k > at])
        wrong = bad_write_reads(case, extra.get("reads"))
        ok = ok and not wrong
        return ok, "err %s, RATE 0x%04x, LMS %s, WIN 0x%04x, lock %d, lol %d; reads at %d " \
                   "edges x 16 addresses: %s" % (
                       err, extra.get("rate_end", -1), extra.get("lms_end"),
                       extra.get("win_end", -1), s["lock"], s["lol"], len(case.reads),
                       "as expected" if not wrong else "wrong %s" % wrong[:4])

    @staticmethod
    def search_fail(case, rec, params, extra):
        s = rec.last
        fk = rec.first.get("search_fail")
        ok = (fk is not None and us(rec, fk) <= 5.0 and s["search_fail"] and
              not s["cp_en"] and s["hold"] and rec.first.get("lock") is None and
              s["band"] == case.args["end"])
        return ok, "search_fail at %s us, band %d, cp_en %d, hold %d, lock ever: %s" % (
            _f(us(rec, fk)), s["band"], s["cp_en"], s["hold"], rec.first.get("lock") is not None)

    @staticmethod
    def direct(case, rec, params, extra):
        s = rec.last
        at = case.args["at"]
        cp = rec.first.get("cp_en")
        ok = (cp is not None and cp - at == mc.DIRECT_CYCLES and
              s["band"] == case.args["band"] and s["lock"] and
              rec.freq_error_ppm() <= FREQ_PPM)
        return ok, "cp_en at reference edge %s (write at %d: %s edges), band %d, lock at %s us" \
            % (cp, at, None if cp is None else cp - at, s["band"],
               _f(us(rec, rec.first.get("lock"))))

    @staticmethod
    def open_loop(case, rec, params, extra):
        ss = [x for x in rec.snap if x["k"] >= 10]
        ok = bool(ss) and all(x["bias_en"] == 1 and x["cp_en"] == 0 and x["hold"] == 0 and
                              x["band"] == case.args["band"] for x in ss)
        dv = extra.get("vctrl_moved")
        ok = ok and dv is not None and dv < 1e-3
        return ok, "bias_en/cp_en/hold/band held at 1/0/0/%d: %s; vctrl moved %s V" % (
            case.args["band"], ok, _f(dv))


    @staticmethod
    def calibration(case, rec, params, extra):
        """The lock point early_minus_lock_ps from early's threshold: lock from the fb count
        within 20 us, held to the end with no lol; then, by the Plant's reach of bal (0..63,
        balance_reach): a threshold that bal can reach by more than 1 ps is centred (cal_end 0,
        TRACK, trim_done, the gain within 0.5 %; early's mean over the last 512 cycles within
        1/8..7/8); one beyond it ends with bal at the end that moves the lock point towards it
        (63: more up current, fb further ahead; 0) with cal_end 1, in TRACK; within 1 ps of an
        end either is right."""
        return _calib_judge(case, rec, params, extra)

    @staticmethod
    def early_stuck(case, rec, params, extra):
        """early stuck at 0 from cycle k (in lock, after the first calibration): lock held, no
        lol, bal at 63 at the end and above its value at k (the sequencer went back to CAL and
        stepped it), cal_end 1, TRACK at the end."""
        k0 = case.args["early_stuck"][0]
        s = rec.last
        before = [x for x in rec.snap if x["k"] <= k0]
        b0 = before[-1]["bal"] if before else None
        st = extra.get("status_end")
        cal_end = None if st is None else (st >> 14) & 1
        lk = rec.first.get("lock")
        ok = (lk is not None and lk < k0 and s["lock"] and not s["lol"] and
              rec.first.get("lol") is None and s["bal"] == 63 and b0 is not None and
              b0 < 63 and cal_end == 1 and st & 15 == mc.TRACK)
        return ok, "lock at %s us, lol ever %s, bal %s at cycle %d -> %d at the end, cal_end " \
                   "%s, state %s" % (_f(us(rec, lk)), rec.first.get("lol") is not None, b0, k0,
                                     s["bal"], cal_end, None if st is None else st & 15)

    @staticmethod
    def cal_lock_loss(case, rec, params, extra):
        """A loss of lock inside a calibration's stay (early stuck at 0, the reference jumped
        at cycle `at`): lol rises after the jump, bal is the same in every sample where lock is
        0 after it, lock returns, and bal at the end is above its value at the jump (the stay
        went on stepping once lock was back)."""
        at = case.args["at"]
        s = rec.last
        lol_k = rec.first.get("lol")
        after = [x for x in rec.snap if x["k"] >= at]
        off = [x["bal"] for x in after if not x["lock"]]
        at_jump = [x["bal"] for x in rec.snap if x["k"] <= at]
        b_at = at_jump[-1] if at_jump else None
        back = [k for k in rec.rises["lock"] if k > at]
        checks = [("lol", lol_k is not None and lol_k >= at), ("lock_off", bool(off)),
                  ("bal_held", len(set(off)) == 1), ("relock", bool(back)),
                  ("held", bool(s["lock"])),
                  ("bal_on", b_at is not None and s["bal"] > b_at)]
        ok = all(c for _, c in checks)
        return ok, "lol at %s us, bal %s at the jump, %s while lock was 0 (%d samples), lock " \
                   "again at %s us, bal %d at the end; %s" % (
                       _f(us(rec, lol_k)), b_at, sorted(set(off)), len(off),
                       _f(us(rec, back[0])) if back else "never", s["bal"],
                       missed_field(checks))

    @staticmethod
    def lone_bad_windows(case, rec, params, extra):
        """With LOCK's loss count 2, lone bad windows in lock (the reference jumped at the
        cycles of args "jumps", far enough apart for good windows between them): lock before
        the first jump, never lost (no lol, lock rising once), held at the end."""
        at = case.args["at"]
        s = rec.last
        lk = rec.first.get("lock")
        checks = [("lock", lk is not None and lk < at), ("lol", rec.first.get("lol") is None),
                  ("held", bool(s["lock"]) and len(rec.rises["lock"]) == 1)]
        ok = all(c for _, c in checks)
        return ok, "lock at %s us, lol ever %s, lock rises %d, lock %d at the end; %s" % (
            _f(us(rec, lk)), rec.first.get("lol") is not None, len(rec.rises["lock"]),
            s["lock"], missed_field(checks))

    @staticmethod
    def cal_end_restart(case, rec, params, extra):
        """cal_end set by a stay that reached bal's end (early stuck at 0), then a fresh start
        (a CTRL write at cycle `at`): STATUS[14] is 1 in the read of every address two edges
        before the write and 0 in the read two edges after it."""
        at = case.args["at"]
        reads = extra.get("reads") or {}
        before, after = reads.get(at - 2), reads.get(at + 2)
        b14 = None if before is None else (before[mc.STATUS] >> 14) & 1
        a14 = None if after is None else (after[mc.STATUS] >> 14) & 1
        checks = [("cal_end_set", b14 == 1), ("cal_end_cleared", a14 == 0)]
        ok = all(c for _, c in checks)
        return ok, "STATUS[14] %s two edges before the restart at cycle %d, %s two edges after; " \
                   "%s" % (b14, at, a14, missed_field(checks))

    @staticmethod
    def cdc_writes(case, rec, params, extra):
        """Writes made while fb is stopped or slow: the fb side ends with every last word (n of
        the new ratio in every sample from 50 cycles after fb runs and the writes are done, the
        GAIN word in the LMS register before the trim starts), STATUS's pending flag clear at
        the end, lock within 20 us at the new rate; with fb stopped past the bias wait, the
        pump not enabled before fb has run for a band search (the wait held for the words)."""
        s = rec.last
        k0 = max(case.args["k_fb"], case.args["k_last"]) + 50
        late = [x for x in rec.snap if x["k"] >= k0]
        n_ok = bool(late) and all(x["n"] in (case.nint, case.nint + 1) for x in late)
        gw = [w for k, a, w in case.writes if a == mc.GAIN][-1]
        acq = [x for x in rec.snap if x["cp_en"] and not x["lock"] and x["k"] >= k0]
        g_ok = bool(acq) and all(x["rdata"] == gw for x in acq)
        st = extra.get("status_end")
        pend = None if st is None else (st >> 13) & 1
        lk = rec.first.get("lock")
        cp = rec.first.get("cp_en")
        waited = cp is not None and cp >= case.args["k_fb"] + 5 * 69
        ppm = rec.freq_error_ppm()
        ok = (n_ok and g_ok and pend == 0 and waited and lk is not None and
              us(rec, lk) <= 20.0 and s["lock"] and ppm <= FREQ_PPM and
              extra.get("rate_end") == mc.rate_word(case.nint, case.frac))
        return ok, "n %s after cycle %d, gain word in ACQ %s (0x%04x), pending %s, cp_en at " \
                   "cycle %s, lock at %s us, %.1f ppm" % (
                       sorted({x["n"] for x in late}), k0,
                       sorted({x["rdata"] for x in acq})[:3], gw, pend, cp,
                       _f(us(rec, lk)), ppm)


def with_trim(params):
    """PARAMS with the pump's balance trim at its design step (model/loop.py DESIGN_BAL_STEP)
    where the file has no cp.bal_step: every case models a pump with the trim (the
    product's pump has it; parameter files written before bench model measured it have no
    cp.bal_step, and a file without the field moves nothing with bal)."""
    from model import loop
    if "bal_step" in params["cp"]:
        return params
    return dict(params, cp=dict(params["cp"], bal_step=loop.DESIGN_BAL_STEP))


def balance_reach(params, x_ps, code=None):
    """Where the balance word can put the Plant's lock point against an early threshold x_ps
    from the untrimmed lock point: (lo, hi), the threshold minus the lock point (ps) at bal 63
    and at bal 0 (more up current: the lock point further ahead, less early = 0). The Plant's
    lock point with up current g i_up: model/rows.py model_lock_advance, at the pump code that
    the logic drives at nint 14 and the mid vctrl of the pump's grid."""
    from model import loop, rows
    pl = loop.Plant(with_trim(params), noise=False)
    code = mc.ICP_BY_NINT[2] if code is None else code
    v = 0.375
    iu = float(np.interp(v, pl.cpv, pl.iup[code]))
    idn = float(np.interp(v, pl.cpv, pl.idn[code]))
    w = float(params["pfd"]["reset_pulse_s"])
    a0 = rows.model_lock_advance(iu, idn, w)
    thr = a0 + x_ps * 1e-12

    def gap(bal):
        g = pl.bal_gain(bal)    # the Plant's own factor: the measured table where the file has it
        return (thr - rows.model_lock_advance(iu * g, idn, w)) * 1e12
    return gap(63), gap(0)


def _calib_judge(case, rec, params, extra):
    """(ok, text) of the calibration: see Judges.calibration."""
    x = case.args["early_minus_lock_ps"]
    at63, at0 = balance_reach(params, x)
    s = rec.last
    st = extra.get("status_end")
    cal_end = None if st is None else (st >> 14) & 1
    state = None if st is None else st & 15
    tail = [e for e in rec.early[-512:] if e is not None]
    mean = sum(tail) / len(tail) if tail else None
    lk = rec.first.get("lock")
    checks = [("lock", lk is not None and us(rec, lk) <= 20.0), ("held", bool(s["lock"])),
              ("lol", not s["lol"]), ("search_fail", not s["search_fail"])]
    held = all(c for _, c in checks)
    # reach: the threshold within the lock points that bal 0..63 give, by MARGIN_PS
    margin = 1.0
    if at63 < -margin and at0 > margin:
        want = "centred"
    elif at63 > margin:
        want = "end63"
    elif at0 < -margin:
        want = "end0"
    else:
        want = "either"
    # centred: the calibration ended in range (cal_end 0: at the first reversal of its windows'
    # sign, or a tie) and early still takes both values in TRACK, its mean over the last 512
    # cycles within 1/8..7/8
    centred = (cal_end == 0 and state == mc.TRACK and mean is not None and
               0.125 <= mean <= 0.875)
    ends = {"end63": cal_end == 1 and s["bal"] == 63, "end0": cal_end == 1 and s["bal"] == 0}
    gerr = (s["rdata"] / 128.0 / g_true(params, case.f_out(params)) - 1.0) * 100.0
    if want == "centred":
        checks += [("centred", centred), ("trim_done", bool(s["trim_done"])),
                   ("gain", abs(gerr) <= GAIN_PCT)]
    elif want == "either":
        checks += [("centred_or_end", centred or ends["end63" if at63 > 0 else "end0"])]
    else:
        checks += [("end", ends[want]), ("state", state == mc.TRACK)]
    cal_ok = all(c for _, c in checks[4:])
    text = ("lock at %s us, lol %d, bal %d, cal_end %s, state %s, early's mean over the last "
            "512 cycles %s; threshold - lock point %+.1f ps at bal 63, %+.1f ps at bal 0: "
            "expected %s; trim_done %d, gain %+.2f %%; %s" % (
                _f(us(rec, lk)), s["lol"], s["bal"], cal_end, state, _f(mean), at63, at0,
                want, s["trim_done"], gerr, missed_field(checks)))
    return held and cal_ok, text


def bad_write_reads(case, reads):
    """The bad_writes case's reads after each refused write against what they must be:
    every read-write register at its value before the writes (the reset values but CTRL and
    GAIN's preset), STATUS as before with err (bit 12) set, GAIN (the LMS's word, which trims
    on) within what the LMS's coarsest step can move it since the read before the writes (at
    most 256 >> (k - GEARS) LSB a reference cycle, 128 LSB at k = 5: the exact word is compared
    with the mirror's at every edge besides; a relock's rescale by N_old / N_new moves it by
    several percent, a thousand LSB and more, at once), COUNT the window W, unused addresses 0. Returns a
    list of (reference index, address, read, expected); a missing read is listed too."""
    if not reads:
        return [("no reads", None, None, None)]
    a = case.args
    fixed = {mc.CTRL: a["ctrl"], mc.RATE: mc.rate_word(14, 96), mc.LMS: 5, mc.SEQ: 0x0430,
             mc.WIN: 0x0440, mc.LOCK: mc.lock_word(4, 1, 0, 40), mc.COUNT: 64,
             mc.GPRE: a["gain_word"]}
    fixed.update({x: 0 for x in range(10, 16)})
    wrong = []
    k0 = case.reads[0]
    before = reads.get(k0) or reads.get(str(k0))
    if not before or len(before) != 16:
        return [(k0, "all", before, "16 reads")]
    for k in case.reads:
        r = reads.get(k) or reads.get(str(k))
        if not r or len(r) != 16:
            wrong.append((k, "all", r, "16 reads"))
            continue
        want = dict(fixed)
        # STATUS before the writes: TRACK, lock, the band, err 0; after each: err 1
        want[mc.STATUS] = before[mc.STATUS] | (1 << 12 if k >= a["at"] else 0)
        for addr in range(16):
            if addr == mc.GAIN:
                # the LMS's largest update: |residue - its mean| < 256 codes x 256, shifted by
                # the coarsest gear's k - GEARS (k = 5), in the gain word's 1/128 code (>> 8)
                reach = (256 >> max(5 - mc.GEARS, 0)) * (k - k0 + 1)
                if abs(r[addr] - before[mc.GAIN]) > reach:
                    wrong.append((k, addr, r[addr], before[mc.GAIN]))
            elif r[addr] != want[addr]:
                wrong.append((k, addr, r[addr], want[addr]))
    st = before[mc.STATUS]
    if (st & 15, (st >> 9) & 1, (st >> 12) & 1, (st >> 8) & 1) != (mc.TRACK, 1, 0, 0):
        wrong.append((k0, mc.STATUS, st, "TRACK, lock, no err, no search_fail"))
    return wrong


def _f(x):
    return "none" if x is None else ("%.4g" % x)


class FbHeld:
    """The Plant with the logic's fb clock stopped until t_run (s): its fb edges before then are
    not given to the logic (fb stays high for it), as before the VCO runs; the rest of the Plant
    (its divider, which takes the logic's n, and its PFD) runs on. Everything else is the
    Plant's."""

    def __init__(self, plant, t_run):
        self._plant = plant
        self.t_run = float(t_run)

    def next_event(self, until=None):
        while True:
            ev = self._plant.next_event(until=until)
            if ev is None or ev.kind not in ("fb", "fb_fall") or ev.t >= self.t_run:
                return ev

    def __getattr__(self, name):
        return getattr(self._plant, name)


# ---------------------------------------------------------------------------------------------
# runs: a case at one parameter file, write offset and noise seed
# ---------------------------------------------------------------------------------------------

@dataclass
class Run:
    """One run of a case: the Plant at the parameter file `params` (its name, e.g. "tt") with
    noise seed `seed`, and the case's schedule started `offset` reference edges late: the logic
    idles after reset for `offset` reference edges, then every write (and the jump) comes at its
    index + offset, the run is offset edges longer, and the record and the criterion count from
    edge `offset` (so the criterion is the same at every offset)."""
    case: Case
    params: str
    offset: int = 0
    seed: int = 1

    @property
    def key(self):
        return run_key(self.case.name, self.params, self.offset, self.seed)

    @property
    def cost(self):
        """The run's length in reference cycles (its cost: the Plant dominates it)."""
        return self.case.cycles + self.offset


def run_key(name, params, offset, seed):
    return "%s[%s,%d,%d]" % (name, params, offset, seed)


def expand_runs(cases, params_name, offsets=OFFSETS, seeds=SEEDS):
    """The runs of `cases` at one parameter file: every offset x seed for a case that sweeps
    them (Case.sweeps), offset 0 and seed 1 (the run of one start) for the others. In the order
    of the cases, then offset, then seed."""
    if not offsets or not seeds or len(set(offsets)) != len(offsets) or \
            len(set(seeds)) != len(seeds) or min(offsets) < 0:
        raise ValueError("offsets %r and seeds %r: distinct, not empty, offsets >= 0" % (
            offsets, seeds))
    runs = []
    names = set()
    for c in cases:
        if c.name in names:
            raise ValueError("two cases named %s" % c.name)
        names.add(c.name)
        if c.sweeps():
            runs.extend(Run(c, params_name, o, s) for o in offsets for s in seeds)
        else:
            runs.append(Run(c, params_name, 0, 1))
    return runs


# ---------------------------------------------------------------------------------------------
# the outputs of the logic packed into one word (the cocotb top, tests/cocotb/rudi_ctrl_bench.sv,
# packs them the same way)
# ---------------------------------------------------------------------------------------------

OUT_FIELDS = (("band", 4), ("n", 5), ("code", 8), ("icp", 2), ("dtc_en", 1), ("cp_en", 1),
              ("hold", 1), ("bias_en", 1), ("bal", 6), ("lock", 1), ("lol", 1), ("search_fail", 1),
              ("trim_done", 1), ("rdata", 16))
OUT_BITS = sum(w for _, w in OUT_FIELDS)
CONTROL_BITS = sum(w for k, w in OUT_FIELDS if k in CONTROL_KEYS)
assert [k for k, _ in OUT_FIELDS[:len(CONTROL_KEYS)]] == list(CONTROL_KEYS)


_PACK = []
_lo = 0
for _k, _w in OUT_FIELDS:
    _PACK.append((_k, _lo, 1 << _w))
    _lo += _w


def pack_outputs(out):
    """The word of an output dict (its rdata the GAIN register's read)."""
    w = 0
    for k, lo, lim in _PACK:
        v = out[k]
        if not 0 <= v < lim:
            raise ValueError("output %s = %r outside %d bits" % (k, v, lim.bit_length() - 1))
        w |= int(v) << lo
    return w


def unpack_outputs(word):
    out, lo = {}, 0
    for k, width in OUT_FIELDS:
        out[k] = (word >> lo) & ((1 << width) - 1)
        lo += width
    return out


def mirror_word(ctrl):
    """The mirror's output word (pack_outputs of its outputs and its GAIN read), written out as
    one expression with the ranges checked in one chain: it runs at every edge of every run."""
    o = ctrl.outputs()
    band, n, code, icp, rd = o["band"], o["n"], o["code"], o["icp"], ctrl.read(mc.GAIN)
    f0, f1, f2, f3 = o["dtc_en"], o["cp_en"], o["hold"], o["bias_en"]
    f4, f5, f6, f7 = o["lock"], o["lol"], o["search_fail"], o["trim_done"]
    bal = o["bal"]
    if not (0 <= band < 16 and 0 <= n < 32 and 0 <= code < 256 and 0 <= icp < 4 and
            0 <= rd < 65536 and 0 <= f0 <= 1 and 0 <= f1 <= 1 and 0 <= f2 <= 1 and
            0 <= f3 <= 1 and 0 <= f4 <= 1 and 0 <= f5 <= 1 and 0 <= f6 <= 1 and 0 <= f7 <= 1
            and 0 <= bal < 64):
        o["rdata"] = rd
        return pack_outputs(o)                             # raises with the output's name
    return (band | n << 4 | code << 9 | icp << 17 | f0 << 19 | f1 << 20 | f2 << 21 | f3 << 22 |
            bal << 23 | f4 << 29 | f5 << 30 | f6 << 31 | f7 << 32 | rd << 33)


def differing_outputs(w_rtl, w_mir):
    """[(name, rtl, mirror)] for the outputs that differ between two words."""
    a, b = unpack_outputs(w_rtl), unpack_outputs(w_mir)
    return [(k, a[k], b[k]) for k, _ in OUT_FIELDS if a[k] != b[k]]


# ---------------------------------------------------------------------------------------------
# one run's loop, as a generator that the RTL (cocotb) and the mirror drive alike
# ---------------------------------------------------------------------------------------------

def make_plant(case, params, seed=1, offset=0):
    """The case's Plant (seeded) and reference period; offset: the run's write offset, by which
    a held fb's release moves too (it counts from the schedule's start)."""
    from model import loop
    # every case runs the product's pump, which has the balance trim (with_trim)
    p = dict(with_trim(params))
    if case.fref:
        p["fref_hz"] = case.fref
    if "early_minus_lock_ps" in case.args:          # early's threshold moved (balance_reach)
        import copy
        p = copy.deepcopy(p)
        # the untrimmed lock point plus X: balance_reach's threshold
        from model import rows
        pl = loop.Plant(params, noise=False)
        code = mc.ICP_BY_NINT[2]
        iu = float(np.interp(0.375, pl.cpv, pl.iup[code]))
        idn = float(np.interp(0.375, pl.cpv, pl.idn[code]))
        a0 = rows.model_lock_advance(iu, idn, float(params["pfd"]["reset_pulse_s"]))
        p["early"] = dict(p["early"], threshold_s=a0 + case.args["early_minus_lock_ps"] * 1e-12)
    tref = 1.0 / float(p["fref_hz"])
    plant = loop.Plant(p, seed=seed, noise=bool(case.args.get("noise", True)))
    if case.args.get("fb_held_s"):                   # the logic's fb stopped at the start
        plant = FbHeld(plant, case.args["fb_held_s"] + offset * tref)
    return plant, tref


def schedule(run, params):
    """The loop of one run. It yields requests to the logic and is sent the answers:
      ("reset",)                      reset the logic          -> its output word after reset
      ("edge", kind, early, write)    one edge; write = (addr, data) on the port for it, or None
                                                               -> the output word after the edge
      ("read", addr)                  rdata at addr, no edge   -> the value
    and returns (record, extra). Output words as pack_outputs (rdata the GAIN register).
    The Plant (loop.Plant, seeded) takes every edge's outputs; apply() is called only when a
    control changed (it only stores them), as the Plant's state is the same either way."""
    case = run.case
    off = int(run.offset)
    plant, tref = make_plant(case, params, run.seed, off)
    rec = Record(tref)
    writes = [(k + off, a, d) for k, a, d in case.writes]
    jumps = {}                           # reference index -> seconds: case.jump, args "jumps"
    for jk, dt in ([case.jump] if case.jump else []) + list(case.args.get("jumps", ())):
        jumps[jk + off] = jumps.get(jk + off, 0.0) + dt
    mask = (1 << CONTROL_BITS) - 1
    stuck = case.args.get("early_stuck")
    stuck = (stuck[0] + off, int(stuck[1])) if stuck else None
    word = yield ("reset",)
    ctl = word & mask
    plant.apply(unpack_outputs(ctl))
    cache = {}
    v_start = None
    reads = {}
    k = 0
    end = case.cycles + off
    while k < end:
        ev = plant.next_event()
        wr = None
        if ev.kind == "ref":
            if k in jumps:
                shift_reference(plant, jumps[k])
            if writes and writes[0][0] <= k:
                _, a, d = writes.pop(0)
                wr = (a, d)
        e = 1 if ev.early else 0
        if stuck and k >= stuck[0]:
            e = stuck[1]                 # the sampler's output stuck (the logic sees it alone)
        word = yield ("edge", ev.kind, e, wr)
        out = cache.get(word)
        if out is None:
            if len(cache) > 4096:
                cache.clear()
            out = cache[word] = unpack_outputs(word)
        if word & mask != ctl:
            ctl = word & mask
            plant.apply(out)
        if ev.kind == "ref":
            if k >= off:
                rec.ref_edge(ev.t, out, e)
            if k == off + 10:
                v_start = plant.state()["vctrl"]
            if k >= off and k - off in case.reads:    # every address, after this edge
                got = []
                for a in range(16):
                    got.append((yield ("read", a)))
                reads[k - off] = got
            k += 1
        elif ev.kind == "fb" and k >= off:
            rec.fb_edge(ev.t, out)
    extra = {}
    for name, addr in (("status_end", mc.STATUS), ("rate_end", mc.RATE), ("lms_end", mc.LMS),
                       ("win_end", mc.WIN)):
        extra[name] = yield ("read", addr)
    extra["vctrl_moved"] = None if v_start is None else abs(plant.state()["vctrl"] - v_start)
    extra["reads"] = reads
    return rec, extra


class MirrorLogic:
    """The Python mirror as the logic of a schedule (answers its requests)."""

    def __init__(self):
        self.ctrl = mc.RudiCtrl()
        self.cal_run = 0            # reference edges in a row that left the sequencer in CAL
        self.cal_longest = 0        # the longest such run of the run so far

    def answer(self, req):
        c = self.ctrl
        if req[0] == "edge":
            _, kind, early, wr = req
            if wr is not None:
                c.write(*wr)
            c.clock(kind, early)
            if kind == "ref":
                self.cal_run = self.cal_run + 1 if c.state == mc.CAL else 0
                self.cal_longest = max(self.cal_longest, self.cal_run)
            return mirror_word(c)
        if req[0] == "read":
            return c.read(req[1])
        if req[0] == "reset":
            self.ctrl = mc.RudiCtrl()
            self.cal_run = 0                # a reset ends any stay (cal_longest is the run's)
            return mirror_word(self.ctrl)
        raise ValueError("unknown request %r" % (req,))


def drive(gen, answer):
    """Run a schedule with answer(request) -> answer; return what the schedule returns."""
    req = next(gen)
    while True:
        try:
            req = gen.send(answer(req))
        except StopIteration as e:
            return e.value


def run_mirror(case, params, seed=1, offset=0):
    """The case on the mirror alone (its own closed loop around the Plant): (record, extra),
    extra["cal_longest_cycles"] the longest stay in CAL (MirrorLogic)."""
    logic = MirrorLogic()
    rec, extra = drive(schedule(Run(case, "", offset, seed), params), logic.answer)
    extra["cal_longest_cycles"] = logic.cal_longest
    return rec, extra


class Lockstep:
    """The mirror beside another logic (the RTL) on the same requests: check(req, got) compares
    the other's answer with the mirror's. The first difference is kept (the reference edge of
    the run, the idle edges of its write offset included, the request, the outputs that differ) and the mirror stops
    there (its answers never drive the Plant)."""

    def __init__(self):
        self.mirror = MirrorLogic()
        self.n_ref = 0
        self.first_diff = None

    def check(self, req, got):
        if self.first_diff is not None:
            return
        want = self.mirror.answer(req)
        if req[0] == "edge" and req[1] == "ref":
            self.n_ref += 1
        if want != got:
            if req[0] == "read":
                diff = [("rdata@%d" % req[1], got, want)]
            else:
                diff = differing_outputs(got, want)
            self.first_diff = {"ref_edge": self.n_ref, "request": " ".join(
                str(x) for x in req[:2]), "outputs": diff}


def judge_run(run, rec, params, extra):
    """(passed, text, summary) of a finished run; a criterion that cannot be evaluated (too few
    edges, ...) is a miss with its reason. Every run is also held to CAL's stated bound
    (CAL_BOUND_CYCLES): extra["cal_longest_cycles"], the longest stay in CAL, must be given
    (the mirror's state, which the bench runs in lockstep with the RTL on every output) and at
    most the bound, else the run is a miss; its text ends with the stay."""
    try:
        ok, text = judge(run.case, rec, params, extra)
    except (ValueError, RuntimeError, KeyError, TypeError) as e:
        ok, text = False, "could not judge: %s: %s" % (type(e).__name__, e)
    cal = (extra or {}).get("cal_longest_cycles")
    if not isinstance(cal, int):
        ok, text = False, text + "; no record of the stays in CAL: a miss"
    elif cal > CAL_BOUND_CYCLES:
        ok, text = False, text + "; longest stay in CAL %d cycles, past its bound of %d: a " \
                                 "miss" % (cal, CAL_BOUND_CYCLES)
    else:
        text += "; longest stay in CAL %d cycles" % cal
    return bool(ok), text, rec.summary()

"""The specification's model rows from a parameter file (model, parameters from the corner's
schematic block runs when the file comes from benches/model.py).

    bandwidth_mhz (lowest, highest), phase_margin_deg (lowest)    loop_rows()
    cold_start_us                                                 cold_start_rows()
    relock_us                                                     relock_rows()
    jitter_ps                                                     jitter_rows()
    spur_dbc, gain_error_pct                                      trim_rows()
    integer mode's bandwidth, phase margin and jitter             integer_rows() (no row of
                                                                  the specification's)

The logic is the Python mirror of rtl/rudi_ctrl.sv (model/ctrl.py, RudiCtrl), cycle-true on its
two clocks, closed around the plant of model/loop.py; its pump-current choice (the ICP_BY_NINT
table) is read from it. The sets below are stated here and printed by the bench; their sizes keep
all rows of one corner to about 3 CPU-minutes.
"""
import math

import numpy as np

from model import linear, loop, noise, spectrum

# ---- the stated sets ----
F_GRID_HZ = tuple(3.0e9 + 10e6 * k for k in range(101))   # 3.0 .. 4.0 GHz in 10 MHz steps
LOOP_VCTRL_V = (0.25, 0.50)        # where the loop runs, unless the parameter file says
                                   # (vco.loop_vctrl_v): the vco bench's loop range VLO..VHI
COLD_TARGETS_HZ = (3.0e9, 3.3e9, 3.6e9, 3.9e9, 4.0e9)
RELOCK_PAIRS_HZ = ((3.0e9, 4.0e9), (4.0e9, 3.0e9), (3.3e9, 3.7e9))
TRIM_POINTS = ((12, 1), (12, 128), (14, 3), (14, 96), (15, 255), (13, 64))   # (nint, frac/256)
PPM = 100.0                        # "to within 100 ppm"
FREQ_WINDOW = 50                   # reference cycles a frequency reading averages over: as the
                                   # lock rows' mean output frequency (model/measure.py)
COLD_MAX_CYCLES = 10000            # 40 us: a run that has not settled by then fails
RELOCK_MAX_CYCLES = 5000           # 20 us after the rate change
TAIL_CYCLES = 1000                 # cycles after the settle point that must stay within (4 us)
SPUR_CYCLES = 4096                 # reference cycles of the spur record (16.4 us, 61 kHz bins)
SPUR_F_MIN_HZ = 4e5                # spurs from 400 kHz to fref / 2
TRIM_MAX_CYCLES = 12000            # LMS trim: the longest wait for trim_done; measured either way
GAIN_AVG_CYCLES = 1024             # the trimmed gain: its mean over the spur record's last cycles
GAIN_START_ERRORS = (0.05, -0.05)  # the GAIN word written before the trim: one VCO period in this
                                   # corner's LSB times (1 + e), e of either sign (a word written
                                   # from figures other than this corner's)


class RowError(RuntimeError):
    """A row that could not be computed (the loop did not settle, a band is missing, ...)."""


def _ctrl_module():
    try:
        from model import ctrl
    except ImportError as e:
        raise RowError("not available: model/ctrl.py (the logic's Python mirror): %s" % e)
    return ctrl


def program(f_hz, fref):
    """(nint, frac): the programmed N = nint + frac / 256 nearest to f_hz / fref."""
    n = f_hz / fref
    k = int(round(n * 256))
    nint, frac = divmod(k, 256)
    if nint == 17 or nint < 12 or (nint == 16 and frac > 0):
        raise RowError("%.4f GHz is outside the divider's 12 .. 16" % (f_hz / 1e9))
    return nint, frac


def icp_for(nint):
    """The pump-current code that the logic drives for this integer part (RudiCtrl after a RATE
    write, icp_ovr off)."""
    c = _ctrl_module()
    ctrl = c.RudiCtrl()
    ctrl.write(c.RATE, c.rate_word(nint, 0))
    for _ in range(3):
        ctrl.clock("ref", 0)
    return int(ctrl.outputs()["icp"])


def loop_vctrl(params):
    """The vctrl range (V) where the loop runs: params["vco"]["loop_vctrl_v"] if the file has
    it (the VCO bench's stated range), else LOOP_VCTRL_V."""
    v = params["vco"].get("loop_vctrl_v", LOOP_VCTRL_V)
    lo, hi = float(v[0]), float(v[1])
    if not 0 < lo < hi:
        raise RowError("loop vctrl range %r" % (v,))
    return lo, hi


def serving_bands(params, f_hz, v_range=None):
    """The bands whose measured curve gives f_hz within v_range (default loop_vctrl)."""
    v_range = loop_vctrl(params) if v_range is None else v_range
    out = []
    for b in range(16):
        try:
            linear.vctrl_for(params, b, f_hz, v_range)
        except ValueError:
            continue
        out.append(b)
    return out


# ---------------------------------------------------------------------------------------------
# bandwidth and phase margin
# ---------------------------------------------------------------------------------------------

def band_edge_grid(params, f_lo=F_GRID_HZ[0], f_hi=F_GRID_HZ[-1]):
    """Each band's output frequency at the two ends of the loop's vctrl range (loop_vctrl), where
    its gain is least and most, so that the loop's figures take their extremes there, for the
    bands whose end lies in f_lo .. f_hi. A grid of fixed steps falls on a band's end only by
    chance: on the ff_cold parameter file of the CI run of 9551ec1 the 10 MHz grid's lowest
    bandwidth was 2.2065 MHz, and band 13's top (3.21 GHz at 0.50 V) gives 2.177 MHz."""
    lo, hi = loop_vctrl(params)
    out = set()
    for b in range(len(params["vco"]["f_hz"])):
        pc, _ = linear._curve(params, b)
        for v in (lo, hi):
            f = float(pc(v))
            if f_lo <= f <= f_hi:
                out.add(f)
    return tuple(sorted(out))


def _with_edges(params, grid, band_edges):
    return tuple(sorted(set(grid) | set(band_edge_grid(params)))) if band_edges else tuple(grid)


def loop_rows(params, grid=F_GRID_HZ, band_edges=True):
    """Lowest and highest -3 dB bandwidth and lowest phase margin over every output frequency
    of the grid (and, with band_edges, every band's two ends within the output range:
    band_edge_grid) and every band that gives it within LOOP_VCTRL_V (the sampled linear loop
    from the measured curves, currents and filter: model/linear.py design_point)."""
    fref = float(params["fref_hz"])
    pts = []
    for f in _with_edges(params, grid, band_edges):
        nint, _ = program(f, fref)
        icp = icp_for(nint)
        bands = serving_bands(params, f)
        if not bands:
            raise RowError("no band gives %.3f GHz within %.2f .. %.2f V" % (
                f / 1e9, *loop_vctrl(params)))
        for b in bands:
            d = linear.design_point(params, b, f, icp)
            pts.append(d)
    lo = min(pts, key=lambda d: d["bandwidth_hz"])
    hi = max(pts, key=lambda d: d["bandwidth_hz"])
    pm = min(pts, key=lambda d: d["phase_margin_deg"])
    return {"bandwidth_mhz_lowest": lo["bandwidth_hz"] / 1e6,
            "bandwidth_mhz_highest": hi["bandwidth_hz"] / 1e6,
            "phase_margin_deg": pm["phase_margin_deg"],
            "where": {"bandwidth_lowest": _where(lo), "bandwidth_highest": _where(hi),
                      "phase_margin": _where(pm)},
            "points": len(pts)}


def icp_table(params, grid=F_GRID_HZ, bw_hz=(2e6, 6e6)):
    """For each integer part 12..15 (16 only at 4.0 GHz), the pump code whose bandwidths over the
    grid's frequencies of that integer part (every serving band) sit best inside bw_hz: the
    largest of min(lowest / bw_lo, bw_hi / highest). A design aid for the logic's ICP_BY_NINT
    table, printed by the bench; no row rests on it. Returns {nint: (code, lowest, highest)}."""
    fref = float(params["fref_hz"])
    out = {}
    for nint in range(12, 17):
        fs = [f for f in grid if program(f, fref)[0] == nint]
        if not fs:
            continue
        best = None
        for code in range(4):
            bws = [linear.design_point(params, b, f, code)["bandwidth_hz"]
                   for f in fs for b in serving_bands(params, f)]
            if not bws:
                continue
            lo, hi = min(bws), max(bws)
            score = min(lo / bw_hz[0], bw_hz[1] / hi)
            if best is None or score > best[0]:
                best = (score, code, lo, hi)
        if best:
            out[nint] = best[1:]
    return out


def _where(d):
    return "band %d at %.3f GHz (vctrl %.3f V, Kvco %.2f GHz/V, Icp %.1f uA code %d)" % (
        d["band"], d["f_out_hz"] / 1e9, d["vctrl_v"], d["kvco_hz_per_v"] / 1e9,
        d["icp_a"] * 1e6, d["icp_code"])


# ---------------------------------------------------------------------------------------------
# the closed loop with the logic
# ---------------------------------------------------------------------------------------------

def run_closed(params, ctrl, writes, n_ref, noise_on=False, seed=1, vctrl0=0.0, plant=None,
               stop=None):
    """Run the plant with the logic for n_ref reference edges.

    writes: [(k, addr, data)], each put on the write port before reference edge k (counted from
    0; one write an edge). stop(trace) may end the run early (checked at each reference edge).
    Returns (plant, trace): trace holds, at every reference edge, t, the VCO phase, the logic's
    state and outputs."""
    if plant is None:
        plant = loop.Plant(params, seed=seed, noise=noise_on, vctrl0=vctrl0, record=True)
    queue = sorted(writes)
    tr = {"t": [], "phi": [], "band": [], "state": [], "lock": [], "gain": [], "trim": [],
          "fail": [], "vctrl": []}
    plant.apply(ctrl.outputs())
    k = 0
    base = len(plant.rec["ref"])
    while k < n_ref:
        if ctrl.pending is None and queue and queue[0][0] <= k:
            _, a, d = queue.pop(0)
            ctrl.write(a, d)
        ev = plant.next_event()
        ctrl.clock(ev.kind, ev.early)
        out = ctrl.outputs()
        plant.apply(out)
        if ev.kind == "ref":
            k += 1
            tr["t"].append(ev.t)
            tr["phi"].append(plant.rec["ref_phi"][base + k - 1])
            tr["band"].append(out["band"])
            tr["state"].append(ctrl.state)
            tr["lock"].append(out["lock"])
            tr["gain"].append(out["gain"])
            tr["trim"].append(out["trim_done"])
            tr["fail"].append(out["search_fail"])
            tr["vctrl"].append(plant.v2)
            if stop is not None and stop(tr):
                break
    return plant, tr


def window_freq(tr, w=FREQ_WINDOW):
    """(t_end, f): the mean VCO frequency over each window of w reference cycles."""
    t = np.asarray(tr["t"])
    phi = np.asarray(tr["phi"])
    if t.size <= w:
        raise RowError("run too short for a frequency window")
    return t[w:], (phi[w:] - phi[:-w]) / (t[w:] - t[:-w])


def settle_time(tr, f_target, t_from, ppm=PPM, w=FREQ_WINDOW, tail=TAIL_CYCLES):
    """The time from t_from to the end of the first window after which every window's mean
    frequency stays within ppm of f_target to the end of the run (which must go on for at
    least `tail` cycles after it); raises RowError if it never does."""
    t, f = window_freq(tr, w)
    bad = np.abs(f / f_target - 1) * 1e6 > ppm
    sel = t > t_from
    if not np.any(sel):
        raise RowError("no frequency reading after t_from")
    idx = np.nonzero(sel)[0]
    badidx = idx[bad[idx]]
    first_good = idx[0] if badidx.size == 0 else badidx[-1] + 1
    if first_good >= t.size or (t.size - first_good) < tail:
        raise RowError("the loop did not settle to %g ppm of %.5f GHz (last reading %+.0f ppm)"
                       % (ppm, f_target / 1e9, (f[-1] / f_target - 1) * 1e6))
    return float(t[first_good] - t_from)


def _start_writes(c, nint, frac, lms=1):
    return [(0, c.RATE, c.rate_word(nint, frac)), (1, c.CTRL, c.ctrl_word(run=1, frac=1,
                                                                         lms_en=lms))]


def cold_start(params, f_hz, seed=1):
    """Reset, the RATE write and the run bit, the sequencer's bias wait with hold, the band
    search and the acquisition, from vctrl = 0 (a dead supply), noise off (the settling is the
    deterministic dynamics; the noise sets the jitter rows). Returns (us, trace, plant)."""
    c = _ctrl_module()
    fref = float(params["fref_hz"])
    nint, frac = program(f_hz, fref)
    ctrl = c.RudiCtrl()
    ctrl.reset()
    f_target = (nint + frac / 256) * fref
    plant, tr = run_closed(params, ctrl, _start_writes(c, nint, frac), COLD_MAX_CYCLES,
                           seed=seed, stop=_settled_stop(f_target, 0.0))
    if any(tr["fail"]):
        raise RowError("band search flagged failure for %.4f GHz" % (f_target / 1e9))
    return settle_time(tr, f_target, 0.0) * 1e6, tr, plant


def _settled_stop(f_target, t_from):
    """Stop a run once it has stayed within PPM for TAIL_CYCLES windows."""
    def stop(tr):
        n = len(tr["t"])
        if n < FREQ_WINDOW + TAIL_CYCLES or n % 50:
            return False
        if tr["t"][-TAIL_CYCLES] <= t_from:
            return False
        phi = tr["phi"]
        t = tr["t"]
        for j in range(n - TAIL_CYCLES, n):
            f = (phi[j] - phi[j - FREQ_WINDOW]) / (t[j] - t[j - FREQ_WINDOW])
            if abs(f / f_target - 1) * 1e6 > PPM:
                return False
        return True
    return stop


def cold_start_rows(params, targets=COLD_TARGETS_HZ):
    res = {}
    for f in targets:
        us, tr, _ = cold_start(params, f)
        res[f] = {"us": us, "band": tr["band"][-1]}
    worst = max(res, key=lambda f: res[f]["us"])
    return {"cold_start_us": res[worst]["us"], "worst_target_hz": worst, "each": res}


def relock(params, f1, f2, seed=1):
    """Cold start to f1, then a RATE write to f2 (the sequencer's relock: hold, bias wait, band
    search, acquisition); the time from the write to within PPM of f2. Noise off."""
    c = _ctrl_module()
    fref = float(params["fref_hz"])
    n1, r1 = program(f1, fref)
    n2, r2 = program(f2, fref)
    ctrl = c.RudiCtrl()
    ctrl.reset()
    t1 = (n1 + r1 / 256) * fref
    t2 = (n2 + r2 / 256) * fref
    plant, tr = run_closed(params, ctrl, _start_writes(c, n1, r1), COLD_MAX_CYCLES, seed=seed,
                           stop=_settled_stop(t1, 0.0))
    settle_time(tr, t1, 0.0)
    band1 = tr["band"][-1]
    k0 = len(tr["t"])
    t_write = plant.t
    plant, tr2 = run_closed(params, ctrl, [(0, c.RATE, c.rate_word(n2, r2))], RELOCK_MAX_CYCLES,
                            plant=plant, stop=_settled_stop(t2, t_write))
    for key in tr:
        tr[key].extend(tr2[key])
    if any(tr2["fail"]):
        raise RowError("band search flagged failure for %.4f GHz" % (t2 / 1e9))
    us = settle_time(tr, t2, t_write) * 1e6
    return us, {"band_from": band1, "band_to": tr["band"][-1], "k_write": k0}, tr


def relock_rows(params, pairs=RELOCK_PAIRS_HZ):
    res = {}
    for f1, f2 in pairs:
        us, info, _ = relock(params, f1, f2)
        if info["band_from"] == info["band_to"]:
            raise RowError("the rate change %.2f -> %.2f GHz did not change band" % (
                f1 / 1e9, f2 / 1e9))
        res[(f1, f2)] = dict(us=us, **info)
    worst = max(res, key=lambda k: res[k]["us"])
    return {"relock_us": res[worst]["us"], "worst_pair_hz": worst, "each": res}


# ---------------------------------------------------------------------------------------------
# jitter
# ---------------------------------------------------------------------------------------------

def jitter_rows(params, grid=F_GRID_HZ[::5], band_edges=True):
    """The PSD estimate (model/noise.py) at every output frequency of the grid (every 50 MHz;
    with band_edges also every band's two ends, band_edge_grid) in every band that serves it;
    the worst one."""
    fref = float(params["fref_hz"])
    worst = None
    n = 0
    for f in _with_edges(params, grid, band_edges):
        nint, _ = program(f, fref)
        icp = icp_for(nint)
        for b in serving_bands(params, f):
            r = noise.jitter_estimate(params, b, f, icp)
            n += 1
            if worst is None or r["jitter_ps"] > worst["jitter_ps"]:
                worst = r
    if worst is None:
        raise RowError("no band serves the grid")
    return {"jitter_ps": worst["jitter_ps"], "worst": worst, "points": n}


# ---------------------------------------------------------------------------------------------
# integer mode (DTC off, N an integer): bandwidth, phase margin and jitter
# ---------------------------------------------------------------------------------------------

def integer_nints(fref, f_lo=3.0e9, f_hi=4.0e9):
    """The integer N whose output N fref lies in the output range (12 .. 16 at 250 MHz)."""
    out = [n for n in range(12, 17) if f_lo * (1 - 1e-9) <= n * fref <= f_hi * (1 + 1e-9)]
    if not out:
        raise RowError("no integer N gives %.3f .. %.3f GHz from %.1f MHz" % (
            f_lo / 1e9, f_hi / 1e9, fref / 1e6))
    return tuple(out)


def integer_rows(params, nints=None):
    """Integer mode (CTRL.frac = 0: dtc_en = 0, n = nint every cycle, the LMS idle) at every
    integer N of the output range and every band that serves N fref: the lowest and highest -3 dB
    bandwidth, the lowest phase margin and the worst jitter estimate, from the same sampled
    linear loop and noise sources as the fractional rows (the pump code the logic drives for
    that N). The loop is the fractional one with the residue at 0, so only the set of output
    frequencies differs; the DTC's noise source is kept at its parameter-file figure, the
    ramp's variance averaged over the codes (benches/noise_dtc.py): with the DTC off the ramp
    runs at code 0, shorter than the mid code, so this term is an overestimate there."""
    fref = float(params["fref_hz"])
    nints = integer_nints(fref) if nints is None else tuple(nints)
    pts = []
    for nint in nints:
        f = nint * fref
        icp = icp_for(nint)
        bands = serving_bands(params, f)
        if not bands:
            raise RowError("integer mode: no band gives %.3f GHz (N = %d) within %.2f .. %.2f V"
                           % (f / 1e9, nint, *loop_vctrl(params)))
        for b in bands:
            d = linear.design_point(params, b, f, icp)
            j = noise.jitter_estimate(params, b, f, icp)
            pts.append((d, j))
    lo = min(pts, key=lambda q: q[0]["bandwidth_hz"])
    hi = max(pts, key=lambda q: q[0]["bandwidth_hz"])
    pm = min(pts, key=lambda q: q[0]["phase_margin_deg"])
    jw = max(pts, key=lambda q: q[1]["jitter_ps"])
    return {"int_bandwidth_mhz_lowest": lo[0]["bandwidth_hz"] / 1e6,
            "int_bandwidth_mhz_highest": hi[0]["bandwidth_hz"] / 1e6,
            "int_phase_margin_deg": pm[0]["phase_margin_deg"],
            "int_jitter_ps": jw[1]["jitter_ps"],
            "worst_jitter": jw[1],
            "where": {"bandwidth_lowest": _where(lo[0]), "bandwidth_highest": _where(hi[0]),
                      "phase_margin": _where(pm[0]), "jitter": _where(jw[0])},
            "nints": nints, "points": len(pts)}


# ---------------------------------------------------------------------------------------------
# spur and gain error after the LMS trim
# ---------------------------------------------------------------------------------------------

def trim_run(params, nint, frac, start_error, seed=1):
    """The logic's direct start (CTRL direct with the band overridden: the band that gives
    N fref nearest the middle of the loop's vctrl range, vctrl preset there), GAIN written as
    one VCO period in this corner's measured LSB times (1 + start_error), LMS on; run until
    trim_done (at most TRIM_MAX_CYCLES), then SPUR_CYCLES more, over which the spur (the TC
    edges' phase: model/spectrum.py
    largest_spur from SPUR_F_MIN_HZ to fref / 2) and the mean gain word are taken. Noise off: the
    spur is the deterministic pattern of the DTC's INL, its quantisation and the trim's dither.
    A run whose trim_done has not come is measured the same way and says so (gain dict
    "trim_done": False); trim_rows lists it in "not_done". Returns (spur, gain error, trace)."""
    c = _ctrl_module()
    fref = float(params["fref_hz"])
    f = (nint + frac / 256) * fref
    bands = serving_bands(params, f)
    if not bands:
        raise RowError("no band serves %.4f GHz" % (f / 1e9))
    lo, hi = loop_vctrl(params)
    band = min(bands, key=lambda b: abs(linear.vctrl_for(params, b, f, (lo, hi)) - 0.5 * (lo + hi)))
    v0 = linear.vctrl_for(params, band, f)
    ctrl = c.RudiCtrl()
    ctrl.reset()
    ideal = 1.0 / (f * float(params["dtc"]["lsb_s"]))
    writes = [(0, c.RATE, c.rate_word(nint, frac)),
              (1, c.GAIN, c.gain_word(ideal * (1 + start_error))),
              (2, c.CTRL, c.ctrl_word(run=1, frac=1, direct=1, lms_en=1, band=band))]

    def done(tr):
        return bool(tr["trim"][-1])
    plant, tr = run_closed(params, ctrl, writes, TRIM_MAX_CYCLES, vctrl0=v0, seed=seed,
                           stop=done)
    trim_done = bool(tr["trim"][-1])
    k_trim = len(tr["t"])
    t_trim = plant.t
    n_tc = len(plant.rec["tc"])
    plant, tr2 = run_closed(params, ctrl, [], SPUR_CYCLES, plant=plant)
    t_tc = np.array(plant.rec["tc"][n_tc:])
    c_tc = np.array(plant.rec["tc_phi"][n_tc:])
    sp = spectrum.largest_spur(t_tc, c_tc, f_min=SPUR_F_MIN_HZ)
    g = float(np.mean(tr2["gain"][-GAIN_AVG_CYCLES:]))
    ge = {"gain": g, "ideal": ideal, "pct": abs(g / ideal - 1) * 100, "trim_done": trim_done,
          "t_trim_us": t_trim * 1e6 if trim_done else None, "k_trim": k_trim}
    return sp, ge, tr2


def trim_rows(params, points=TRIM_POINTS, start_errors=GAIN_START_ERRORS):
    """Spur and gain error after the trim at every point and start error; the worst of each.
    Every case is run. A case that can't be measured is listed in "errors", and the rows are then
    not given. A case whose trim_done has not come within TRIM_MAX_CYCLES is still measured (its
    spur and gain over the record that follows, as every case is) and listed in "not_done": the
    figures are then the gain error and spur the trim left by that time, and the bench prints the
    count beside them."""
    res, errors, not_done = {}, [], []
    for nint, frac in points:
        for e in start_errors:
            try:
                sp, ge, _ = trim_run(params, nint, frac, e)
            except (RowError, ValueError) as x:
                errors.append("%d+%d/256 from %+.0f %%: %s" % (nint, frac, e * 100, x))
                continue
            res[(nint, frac, e)] = {"spur": sp, "gain": ge}
            if not ge.get("trim_done", True):
                not_done.append("%d+%d/256 from %+.0f %%: no trim_done in %d cycles" % (
                    nint, frac, e * 100, TRIM_MAX_CYCLES))
    out = {"each": res, "errors": errors, "not_done": not_done}
    if errors or not res:
        return out
    ws = max(res, key=lambda k: res[k]["spur"]["dbc"])
    wg = max(res, key=lambda k: res[k]["gain"]["pct"])
    out.update(spur_dbc=res[ws]["spur"]["dbc"], spur_worst=ws,
               gain_error_pct=res[wg]["gain"]["pct"], gain_worst=wg)
    return out


def jitter_cross_check(params, nint=14, frac=96, cycles=2 ** 15, f_lo=3e4):
    """The time-domain jitter of the loop model's seeded noise (model/noise.py) at one N.f,
    in the band nearest mid range, the gain word one VCO period in measured LSB, against the
    PSD estimate over the same band of offsets."""
    fref = float(params["fref_hz"])
    f = (nint + frac / 256) * fref
    bands = serving_bands(params, f)
    if not bands:
        raise RowError("no band serves %.4f GHz" % (f / 1e9))
    lo, hi = loop_vctrl(params)
    band = min(bands, key=lambda b: abs(linear.vctrl_for(params, b, f, (lo, hi)) - 0.5 * (lo + hi)))
    icp = icp_for(nint)
    gain = int(round(1.0 / (f * float(params["dtc"]["lsb_s"]))))
    td, _ = noise.time_domain_jitter(params, band, nint, frac, gain, icp, cycles=cycles, f_lo=f_lo)
    est = noise.jitter_estimate(params, band, f, icp, f_lo=f_lo)
    return {"time_domain_ps": td, "estimate_ps": est["jitter_ps"], "band_hz": (f_lo, noise.F_HI),
            "where": "band %d, N = %d + %d/256 (%.5f GHz), gain word %d, %d reference cycles" % (
                band, nint, frac, f / 1e9, gain, cycles)}


# ---------------------------------------------------------------------------------------------
# a mismatch draw applied to the parameter file, and the trim rows with it
# ---------------------------------------------------------------------------------------------

# The trim cases of the mismatch rows: the six points and two start errors of the trim rows as
# they stood when these rows were added (a fixed set, so that their cost does not follow a wider
# set of trim points).
MISMATCH_TRIM_POINTS = ((12, 1), (12, 128), (14, 3), (14, 96), (15, 255), (13, 64))
MISMATCH_START_ERRORS = (0.05, -0.05)


def model_lock_advance(i_up, i_dn, w):
    """The fb advance (s, + = fb before ref) at which the plant of model/loop.py puts no net
    charge into the filter in a cycle, with pump currents I_UP, I_DN (A) and the reset pulse W
    (s): fb leading by a, dn is on for a + w and up for w, so a = w (i_up / i_dn - 1); fb lagging
    by e, up is on for e + w, so the advance is -e = w (1 - i_dn / i_up)."""
    if not (i_up > 0 and i_dn > 0 and w > 0):
        raise ValueError("currents and pulse must be positive: %r, %r, %r" % (i_up, i_dn, w))
    if i_up >= i_dn:
        return w * (i_up / i_dn - 1.0)
    return w * (1.0 - i_dn / i_up)


def with_mismatch(params, draw):
    """A copy of PARAMS with a mismatch draw applied (benches/mismatch.py draw_for):
      cp.i_up_a, cp.i_dn_a  of each code in draw["ratio"] multiplied, point by point, by the
                            draw's ratios to the nominal die (interpolated onto the file's vctrl
                            grid); the other codes as they are;
      early.threshold_s     moved so that the plant's early threshold against its own lock point
                            moves as the transistors' did: by draw["early_minus_lock_shift_s"]
                            (the die's threshold minus its lock point, against the nominal
                            die's) plus the shift of the plant's lock point that the scaled
                            currents make (model_lock_advance at the draw's code and lock vctrl,
                            with the file's reset pulse), which the plant makes itself.
    The copy carries "mismatch_draw" (seed, the threshold's move, the plant's lock shift)."""
    import copy
    p = copy.deepcopy(params)
    vs = np.asarray(p["cp"]["vctrl_v"], float)
    dv = np.asarray(draw["vctrl_v"], float)
    if dv.ndim != 1 or dv.size < 2 or not np.all(np.diff(dv) > 0):
        raise ValueError("the draw's vctrl grid is not increasing")
    if not draw["ratio"]:
        raise ValueError("the draw holds no pump code")
    for code, r in draw["ratio"].items():
        code = int(code)
        if not 0 <= code < len(p["cp"]["i_up_a"]):
            raise ValueError("pump code %r" % (code,))
        for side, key in (("up", "i_up_a"), ("dn", "i_dn_a")):
            ratio = np.asarray(r[side], float)
            if ratio.shape != dv.shape or not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
                raise ValueError("code %d %s: ratios %r" % (code, side, r[side]))
            p["cp"][key][code] = [float(x) for x in
                                  np.asarray(p["cp"][key][code], float) * np.interp(vs, dv, ratio)]
    code = int(draw["code"])
    v = float(draw["lock_vctrl_v"])
    w = float(params["pfd"]["reset_pulse_s"])

    def lock(q):
        return model_lock_advance(float(np.interp(v, vs, q["cp"]["i_up_a"][code])),
                                  float(np.interp(v, vs, q["cp"]["i_dn_a"][code])), w)
    shift = float(draw["early_minus_lock_shift_s"])
    if not math.isfinite(shift):
        raise ValueError("early_minus_lock_shift_s %r" % (shift,))
    plant_shift = lock(p) - lock(params)
    p["early"]["threshold_s"] = float(params["early"]["threshold_s"]) + shift + plant_shift
    p["mismatch_draw"] = {"seed": draw.get("seed"), "threshold_move_s": shift + plant_shift,
                          "early_minus_lock_shift_s": shift, "plant_lock_shift_s": plant_shift,
                          "plant_early_minus_lock_s": p["early"]["threshold_s"] - lock(p)}
    return p


def trim_mismatch_rows(params, draw, points=MISMATCH_TRIM_POINTS,
                       start_errors=MISMATCH_START_ERRORS):
    """The trim's spur and gain error (trim_run, every point and start error) on the parameter
    file with the draw applied (with_mismatch): the worst of each, as trim_rows takes them. A case
    that can't be run is listed in "errors" and the worst figures are then not given."""
    p = with_mismatch(params, draw)
    res, errors, not_done = {}, [], []
    for nint, frac in points:
        for e in start_errors:
            try:
                sp, ge, _ = trim_run(p, nint, frac, e)
            except (RowError, ValueError) as x:
                errors.append("%d+%d/256 from %+.0f %%: %s" % (nint, frac, e * 100, x))
                continue
            res[(nint, frac, e)] = {"spur": sp, "gain": ge}
            if not ge.get("trim_done", True):
                not_done.append("%d+%d/256 from %+.0f %%" % (nint, frac, e * 100))
    out = {"each": res, "errors": errors, "not_done": not_done, "draw": p["mismatch_draw"],
           "threshold_s": p["early"]["threshold_s"]}
    if errors or not res:
        return out
    ws = max(res, key=lambda k: res[k]["spur"]["dbc"])
    wg = max(res, key=lambda k: res[k]["gain"]["pct"])
    out.update(spur_dbc=res[ws]["spur"]["dbc"], spur_worst=ws,
               gain_error_pct=res[wg]["gain"]["pct"], gain_worst=wg)
    return out

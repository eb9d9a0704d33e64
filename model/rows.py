"""The specification's model rows from a parameter file (model, parameters from the corner's
schematic block runs when the file comes from benches/model.py).

    bandwidth_mhz (lowest, highest), phase_margin_deg (lowest)    loop_rows()
    cold_start_us                                                 cold_start_rows() (the
                                                                  grid, grid_targets)
    relock_us                                                     relock_rows() (the grid)
    jitter_ps                                                     jitter_rows()
    spur_dbc, gain_error_pct                                      trim_rows() (the static
                                                                  screen of every fraction,
                                                                  trim_screen, picks points)
    integer mode's bandwidth, phase margin and jitter             integer_rows() (no row of
                                                                  the specification's)
    the trim over the grid (the project's own rows)               grid_trim_rows()

The logic is the Python mirror of rtl/rudi_ctrl.sv (model/ctrl.py, RudiCtrl), cycle-true on its
two clocks, closed around the plant of model/loop.py; its pump-current choice (the ICP_BY_NINT
table) is read from it. The sets below are stated here and printed by the bench; their sizes keep
all rows of one corner to about 6 CPU-minutes (the trim rows about 1 CPU-minute of it: 24 trim
runs of 2 to 3 CPU-seconds each and a 2 to 3 s screen; the grid's trim some 2.7: 56 runs; the
cold start and relock over the grid some 1.3: 72 and 68 runs of about 0.5 CPU-seconds).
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
GRID_NINTS = (12, 13, 14, 15, 16)  # every integer N of the divider's range (3.0 .. 4.0 GHz)
GRID_NEAR = (1, 255, 128)          # x + 1/256, x + 255/256 and x + 1/2 at each integer x below 16:
                                   # the residue's pattern wraps once in 256 cycles at the first
                                   # two, and uses two residues at the third
GRID_DRAWN = 16                    # fractions drawn from the rest of 12 .. 16 ...
GRID_SEED = 2026                   # ... with this fixed seed (numpy default_rng)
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
          "fail": [], "vctrl": [], "bal": []}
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
            tr["bal"].append(out["bal"])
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


def grid_targets(seed=GRID_SEED, n_drawn=GRID_DRAWN):
    """The grid of targets of the cold-start, relock and grid trim rows: [(nint, frac, why)],
    every integer N of GRID_NINTS, x + f/256 for f in GRID_NEAR at each integer x of GRID_NINTS
    but the last (16 + f/256 is past the divider's range), then n_drawn fractional N drawn
    without repeats, uniformly from the remaining nint * 256 + frac of 12 .. 16, with
    numpy's default_rng(seed). The same list on every call."""
    out = [(n, 0, "integer") for n in GRID_NINTS]
    for n in GRID_NINTS[:-1]:
        for f in GRID_NEAR:
            out.append((n, f, "x + %d/256" % f))
    have = {n * 256 + f for n, f, _ in out}
    rest = np.array([k for k in range(GRID_NINTS[0] * 256, GRID_NINTS[-1] * 256)
                     if k not in have and k % 256])
    rng = np.random.default_rng(seed)
    for k in sorted(rng.choice(rest, size=n_drawn, replace=False)):
        out.append((int(k) // 256, int(k) % 256, "drawn, seed %d" % seed))
    return out


def cold_targets(fref, grid=None):
    """The cold start's targets (Hz): COLD_TARGETS_HZ, then every grid target not among them."""
    grid = grid_targets() if grid is None else grid
    out = list(COLD_TARGETS_HZ)
    have = {program(f, fref) for f in out}
    for n, f, _ in grid:
        if (n, f) not in have:
            have.add((n, f))
            out.append((n + f / 256) * fref)
    return out


def relock_pairs(fref, grid=None):
    """The relock's rate changes (Hz): RELOCK_PAIRS_HZ, then one to every grid target from the
    far end of the range (from 4.0 GHz to a target below 3.5 GHz, else from 3.0 GHz), so that
    every change moves at least 0.5 GHz and changes band."""
    grid = grid_targets() if grid is None else grid
    out = list(RELOCK_PAIRS_HZ)
    have = {(program(a, fref), program(b, fref)) for a, b in out}
    for n, f, _ in grid:
        f2 = (n + f / 256) * fref
        f1 = 4.0e9 if f2 < 3.5e9 else 3.0e9
        key = (program(f1, fref), (n, f))
        if key[0] != key[1] and key not in have:
            have.add(key)
            out.append((f1, f2))
    return out


def expected_gain(params, f_hz, start_error=0.0):
    """The GAIN word's value (codes a VCO period) as docs/sequence.md's cold start writes it: one
    VCO period at f_hz in this corner's measured LSB times (1 + start_error), start_error the
    error of a word written from figures other than this corner's (GAIN_START_ERRORS)."""
    return (1.0 + start_error) / (f_hz * float(params["dtc"]["lsb_s"]))


def _start_writes(c, nint, frac, lms=1, gain=None):
    """RATE, then GAIN (when gain is given, codes a VCO period), then CTRL run: one a reference
    edge, as docs/sequence.md's cold start writes them."""
    w = [(0, c.RATE, c.rate_word(nint, frac))]
    if gain is not None:
        w.append((len(w), c.GAIN, c.gain_word(gain)))
    w.append((len(w), c.CTRL, c.ctrl_word(run=1, frac=1, lms_en=lms)))
    return w


def _cold_run(params, nint, frac, start_error, seed):
    """The cold start's run to N = nint + frac / 256: (ctrl, plant, trace, f_target)."""
    c = _ctrl_module()
    fref = float(params["fref_hz"])
    ctrl = c.RudiCtrl()
    ctrl.reset()
    f_target = (nint + frac / 256) * fref
    writes = _start_writes(c, nint, frac, gain=expected_gain(params, f_target, start_error))
    plant, tr = run_closed(params, ctrl, writes, COLD_MAX_CYCLES, seed=seed,
                           stop=_settled_stop(f_target, 0.0))
    if any(tr["fail"]):
        raise RowError("band search flagged failure for %.4f GHz" % (f_target / 1e9))
    return ctrl, plant, tr, f_target


def cold_start(params, f_hz, seed=1, start_error=GAIN_START_ERRORS[0]):
    """Reset, then docs/sequence.md's cold start: the RATE write, GAIN (expected_gain with
    start_error) and the run bit; the sequencer's bias wait with hold, the band search and the
    acquisition, from vctrl = 0 (a dead supply), noise off (the settling is the deterministic
    dynamics; the noise sets the jitter rows). Returns (us, trace, plant)."""
    nint, frac = program(f_hz, float(params["fref_hz"]))
    _, plant, tr, f_target = _cold_run(params, nint, frac, start_error, seed)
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


def cold_start_rows(params, targets=None, start_errors=GAIN_START_ERRORS):
    """The cold start at every target (cold_targets: COLD_TARGETS_HZ and the grid) from each
    GAIN start error; the worst, with its target and start error. A target that does not settle
    raises RowError, naming it."""
    if targets is None:
        targets = cold_targets(float(params["fref_hz"]))
    res = {}
    for f in targets:
        for e in start_errors:
            try:
                us, tr, _ = cold_start(params, f, start_error=e)
            except RowError as x:
                raise RowError("cold start to %.6f GHz from a GAIN word %+.0f %% off: %s" % (
                    f / 1e9, e * 100, x))
            res[(f, e)] = {"us": us, "band": tr["band"][-1]}
    worst = max(res, key=lambda k: res[k]["us"])
    return {"cold_start_us": res[worst]["us"], "worst_target_hz": worst[0],
            "worst_start_error": worst[1], "each": res}


def relock(params, f1, f2, seed=1, start_error=GAIN_START_ERRORS[0], start=None):
    """Cold start to f1 (GAIN from start_error, as cold_start), then a RATE write to f2 (the
    sequencer's relock: hold, bias wait, band search, acquisition, the gain word rescaled by
    N1 / N2); the time from the write to within PPM of f2. Noise off. start: a (ctrl, plant,
    trace) of that cold start already run (relock_rows runs each once), copied, not changed."""
    import copy
    c = _ctrl_module()
    fref = float(params["fref_hz"])
    n1, r1 = program(f1, fref)
    n2, r2 = program(f2, fref)
    t2 = (n2 + r2 / 256) * fref
    if start is None:
        ctrl, plant, tr, t1 = _cold_run(params, n1, r1, start_error, seed)
        settle_time(tr, t1, 0.0)
    else:
        ctrl, plant, tr = copy.deepcopy(start)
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


def relock_rows(params, pairs=None, start_errors=GAIN_START_ERRORS):
    """The relock for every rate change (relock_pairs: RELOCK_PAIRS_HZ and one to each grid
    target from the far end) after a cold start from each GAIN start error; the worst, with its
    pair and start error. Each change must change band (the relock's band search)."""
    fref = float(params["fref_hz"])
    if pairs is None:
        pairs = relock_pairs(fref)
    res, starts = {}, {}
    for f1, f2 in pairs:
        for e in start_errors:
            key1 = (program(f1, fref), e)
            if key1 not in starts:
                ctrl, plant, tr, t1 = _cold_run(params, *key1[0], e, 1)
                settle_time(tr, t1, 0.0)
                starts[key1] = (ctrl, plant, tr)
            try:
                us, info, _ = relock(params, f1, f2, start_error=e, start=starts[key1])
            except RowError as x:
                raise RowError("relock %.6f -> %.6f GHz from a GAIN word %+.0f %% off: %s" % (
                    f1 / 1e9, f2 / 1e9, e * 100, x))
            if info["band_from"] == info["band_to"]:
                raise RowError("the rate change %.4f -> %.4f GHz did not change band" % (
                    f1 / 1e9, f2 / 1e9))
            res[(f1, f2, e)] = dict(us=us, **info)
    worst = max(res, key=lambda k: res[k]["us"])
    return {"relock_us": res[worst]["us"], "worst_pair_hz": worst[:2],
            "worst_start_error": worst[2], "each": res}


# ---------------------------------------------------------------------------------------------
# jitter
# ---------------------------------------------------------------------------------------------

SENSITIVITY = ((2.0, 1.0), (1.0, 4.0))   # (white, flicker) factors: jitter_sensitivity


def jitter_rows(params, grid=F_GRID_HZ[::5], band_edges=True, scaled=SENSITIVITY):
    """The PSD estimate (model/noise.py) at every output frequency of the grid (every 50 MHz;
    with band_edges also every band's two ends, band_edge_grid) in every band that serves it;
    the worst one. scaled: (white, flicker) factor pairs on the device sources' noise
    (noise.jitter_estimate scaled); for each, the worst point's figure over the same grid in
    "scaled" {(white, flicker): jitter_ps} and its point in "scaled_where" (the worst may move
    to another point when a part is scaled). "vco_points_used": for each VCO noise point of the
    parameter file that some grid point took (noise.vco_point), how many took it."""
    fref = float(params["fref_hz"])
    worst = None
    sc = {}
    used = {}
    n = 0
    for f in _with_edges(params, grid, band_edges):
        nint, _ = program(f, fref)
        icp = icp_for(nint)
        for b in serving_bands(params, f):
            r = noise.jitter_estimate(params, b, f, icp, scaled=scaled)
            n += 1
            vp = r["vco_point"]
            key = (vp.get("band"), vp.get("vctrl_v"), vp["f_osc_hz"])
            used[key] = used.get(key, 0) + 1
            if worst is None or r["jitter_ps"] > worst["jitter_ps"]:
                worst = r
            for k, v in r["scaled_ps"].items():
                if k not in sc or v > sc[k][0]:
                    sc[k] = (v, "band %d at %.4f GHz" % (b, f / 1e9))
    if worst is None:
        raise RowError("no band serves the grid")
    return {"jitter_ps": worst["jitter_ps"], "worst": worst, "points": n,
            "scaled": {k: v[0] for k, v in sc.items()},
            "scaled_where": {k: v[1] for k, v in sc.items()}, "vco_points_used": used}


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
# the static screen of every fraction: the DTC's pattern error, no loop run
# ---------------------------------------------------------------------------------------------

SCREEN_F_RANGE_HZ = (3.0e9, 4.0e9)    # the output range the screen covers: every N in it
SCREEN_GRID_POINTS = 1001             # each band's curve on this grid over the loop's vctrl range


def screen_points(fref, f_lo=SCREEN_F_RANGE_HZ[0], f_hi=SCREEN_F_RANGE_HZ[1]):
    """Every fractional N = nint + frac / 256 (frac 1 .. 255, nint 12 .. 16, the divider's)
    whose output N fref lies in f_lo .. f_hi: at 250 MHz nint 12 .. 15, 1020 points."""
    out = []
    for nint in range(12, 17):
        for frac in range(1, 256):
            f = (nint + frac / 256) * fref
            if f_lo * (1 - 1e-12) <= f <= f_hi * (1 + 1e-12):
                out.append((nint, frac))
    if not out:
        raise RowError("no fractional N gives %.3f .. %.3f GHz from %.1f MHz" % (
            f_lo / 1e9, f_hi / 1e9, fref / 1e6))
    return out


def residue_patterns(frac):
    """(a0, r): the accumulator's residue at 256 successive fb edges from every start phase,
    r[i, m] = (a0[i] + m frac) mod 256, a0 = 0 .. g - 1, g = gcd(frac, 256). From a start a0 the
    residues are a0 plus the multiples of g (one period of 256 / g edges), so 256 edges hold g
    whole periods and every tone of the pattern lies on a bin of the 256-point DFT (a multiple of
    fref / 256); a start a0 + j g gives the same sequence later in time (the same tones), so the
    g phases are all there are. The residue is the accumulator's value whose code the DTC takes
    (model/ctrl.py _fb_rise: code from acc before the add)."""
    if not (isinstance(frac, (int, np.integer)) and 1 <= frac <= 255):
        raise RowError("fraction %r outside 1 .. 255" % (frac,))
    g = math.gcd(int(frac), 256)
    a0 = np.arange(g)
    r = (a0[:, None] + np.arange(256)[None, :] * int(frac)) % 256
    return a0, r


def dtc_codes(r, gain):
    """rudi_frac's DTC code for residues r at the GAIN word nearest `gain` codes a VCO period
    (9.7 fixed point): (r gw + 2^14) >> 15, saturated at 255 (model/ctrl.py _fb_rise; the dither
    off, as after trim_done). gain: a number, or one a row of r (shape (rows, 1))."""
    gw = np.rint(np.asarray(gain, dtype=float) * 128).astype(np.int64)
    if np.any(gw < 0) or np.any(gw > 0xFFFF):
        raise RowError("gain %r outside the GAIN word's 0 .. 511.99" % (gain,))
    return np.minimum((np.asarray(r, dtype=np.int64) * gw + 16384) >> 15, 255)


def pattern_error(delays, r, codes, f_out):
    """The fb edge's timing error (s) at each edge against the evenly spaced edges of N fref:
    the DTC's delay at its code less the code-0 delay, less the residue's share of the VCO
    period, r / 256 / f_out (the divider's terminal count comes r / 256 VCO periods early; the
    DTC is to delay it by as much). What is left is the DTC's INL at the codes used, its gain
    error and the code's quantisation."""
    d = np.asarray(delays, dtype=float)
    return d[codes] - d[0] - np.asarray(r, dtype=float) / 256.0 / f_out


def tone_amplitudes(e):
    """The peak amplitude of each tone of patterns of 256 edges (the last axis), bins k = 0 ..
    128 (k fref / 256): 2 |X_k| / 256, and |X_128| / 256 at fref / 2 (its own image); the mean
    (k = 0) is set to 0."""
    e = np.asarray(e, dtype=float)
    if e.shape[-1] != 256:
        raise RowError("a pattern of %d edges, not 256" % e.shape[-1])
    x = np.abs(np.fft.rfft(e, axis=-1)) / 256.0
    a = 2 * x
    a[..., 0] = 0.0
    a[..., 128] = x[..., 128]
    return a


def local_slope(delays, codes):
    """The least-squares slope (s a code) of the DTC's delay against its code over the codes a
    pattern or record uses, each code as often as it is used: the DTC's gain where the fraction
    works it, against the end-point LSB (dtc.lsb_s, (d[255] - d[0]) / 255) that the ideal GAIN
    word takes. Raises RowError with fewer than two distinct codes."""
    d = np.asarray(delays, dtype=float)
    c = np.asarray(codes, dtype=np.int64).ravel()
    if c.size == 0 or np.unique(c).size < 2:
        raise RowError("a slope needs at least two distinct codes")
    y = d[c]
    cc = c - c.mean()
    return float(np.dot(cc, y - y.mean()) / np.dot(cc, cc))


def _row_slopes(delays, codes):
    """local_slope of every row of codes (rows, edges) at once."""
    c = np.asarray(codes, dtype=float)
    y = np.asarray(delays, dtype=float)[np.asarray(codes, dtype=np.int64)]
    cc = c - c.mean(axis=1, keepdims=True)
    den = np.sum(cc * cc, axis=1)
    if np.any(den <= 0):
        raise RowError("a slope needs at least two distinct codes")
    return np.sum(cc * (y - y.mean(axis=1, keepdims=True)), axis=1) / den


class _Bands:
    """Each band's measured curve on a fine grid over the loop's vctrl range (the monotone
    cubic of model/linear.py), for the screen's many points: the band that trim_run takes (the
    one whose vctrl for f lies nearest the middle of the range), its vctrl and slope."""

    def __init__(self, params):
        lo, hi = loop_vctrl(params)
        self.mid = 0.5 * (lo + hi)
        self.v = np.linspace(lo, hi, SCREEN_GRID_POINTS)
        self.f, self.k = [], []
        for b in range(len(params["vco"]["f_hz"])):
            pc, _ = linear._curve(params, b)
            fg = pc(self.v)
            if np.any(np.diff(fg) <= 0):
                fg = None
            self.f.append(fg)
            self.k.append(pc.derivative()(self.v) if fg is not None else None)

    def at(self, f_out):
        best = None
        for b, fg in enumerate(self.f):
            if fg is None or not fg[0] <= f_out <= fg[-1]:
                continue
            v = float(np.interp(f_out, fg, self.v))
            if best is None or abs(v - self.mid) < abs(best[1] - self.mid):
                best = (b, v, float(np.interp(v, self.v, self.k[b])))
        if best is None:
            raise RowError("no band serves %.4f GHz" % (f_out / 1e9))
        return best


def closed_loop_magnitude(params, f_out, f, band_table=None, icp_code=None):
    """|L / (1 + L)| at offsets f (Hz): the sampled loop (model/linear.py sampled_open_loop,
    its delay loop_delay) from a timing error of the fb edge to the output's timing (the
    output follows the fb edge's error, with its sign turned, as it follows the reference's),
    in the band trim_run takes, the pump code the logic drives. Returns (magnitude, band)."""
    fref = float(params["fref_hz"])
    bt = _Bands(params) if band_table is None else band_table
    band, v, kv = bt.at(f_out)
    if not kv > 0:
        raise RowError("band %d: Kvco %g at %.3f V" % (band, kv, v))
    code = icp_for(int(f_out // fref)) if icp_code is None else icp_code
    lp = params["lpf"]
    g = linear.sampled_open_loop(f, fref, linear.icp_at(params, code, v), kv, f_out / fref,
                                 float(lp["r1_ohm"]), float(lp["c1_f"]), float(lp["c2_f"]),
                                 linear.loop_delay(params, f_out))
    return np.abs(g / (1 + g)), band


def screen_point(params, nint, frac, band_table=None, icp_code=None):
    """The static screen at one N = nint + frac / 256 (no loop run): for every start phase of
    the accumulator (residue_patterns), the DTC's codes at the ideal GAIN word (one VCO period
    in the end-point LSB) and at the local-slope gain (one VCO period in the slope of delay
    against code over the codes that phase uses: local_slope), the pattern error of each
    (pattern_error, every code's measured delay, INL included), its tones (tone_amplitudes)
    through the loop to the output (closed_loop_magnitude) as phase: a tone of A seconds is
    2 pi f_out A |H| rad peak, 20 log10(that / 2) dBc, from SPUR_F_MIN_HZ to fref / 2.

    Returns a dict: spur_dbc, spur_f_hz, spur_phase (the worst over the phases at the
    local-slope gain, the gain that the trim aims at); spur_dbc_endpoint (the same at the ideal
    word); slope_dev_pct (the local-slope gain against the ideal, the phase farthest off: how
    far the codes the fraction uses pull the best gain off the end-point LSB's); residues (a
    phase's distinct residues, 256 / g), codes (the most distinct codes of a phase), phases
    (g), band."""
    fref = float(params["fref_hz"])
    f_out = (nint + frac / 256) * fref
    d = np.asarray(params["dtc"]["delay_s"], dtype=float)
    lsb = float(params["dtc"]["lsb_s"])
    a0, r = residue_patterns(frac)
    g_ep = 1.0 / (f_out * lsb)
    c_ep = dtc_codes(r, g_ep)
    slopes = _row_slopes(d, c_ep)
    g_loc = 1.0 / (f_out * slopes)
    c_loc = dtc_codes(r, g_loc[:, None])
    fk = np.arange(129) * fref / 256
    h, band = closed_loop_magnitude(params, f_out, fk[1:], band_table, icp_code)
    inband = fk[1:] >= SPUR_F_MIN_HZ
    if not np.any(inband):
        raise RowError("no tone of the pattern lies from %.0f kHz" % (SPUR_F_MIN_HZ / 1e3))

    def spur(codes):
        amp = tone_amplitudes(pattern_error(d, r, codes, f_out))[:, 1:] * h[None, :]
        amp = np.where(inband[None, :], amp, 0.0)
        i, k = np.unravel_index(int(np.argmax(amp)), amp.shape)
        a = 2 * math.pi * f_out * float(amp[i, k])
        return (20 * math.log10(a / 2) if a > 0 else -math.inf), float(fk[k + 1]), int(a0[i])
    s_loc, f_loc, ph_loc = spur(c_loc)
    s_ep, _, _ = spur(c_ep)
    dev = (g_loc / g_ep - 1) * 100
    j = int(np.argmax(np.abs(dev)))
    return {"nint": int(nint), "frac": int(frac), "f_hz": f_out, "band": band,
            "spur_dbc": s_loc, "spur_f_hz": f_loc, "spur_phase": ph_loc,
            "spur_dbc_endpoint": s_ep, "slope_dev_pct": float(dev[j]), "gain_phase": int(a0[j]),
            "residues": 256 // len(a0), "phases": len(a0),
            "codes": int(np.max(np.sum(np.diff(np.sort(c_ep, axis=1), axis=1) != 0, axis=1)) + 1)}


def trim_screen(params, points=None):
    """The static screen (screen_point) at every fractional N of the output range
    (screen_points) or at `points` [(nint, frac)]. A garbled parameter file raises
    loop.ParamsError. Returns a list of screen_point dicts in the order of the points."""
    loop.check_params(params)
    fref = float(params["fref_hz"])
    pts = screen_points(fref) if points is None else list(points)
    bt = _Bands(params)
    icp = {}
    out = []
    for nint, frac in pts:
        if nint not in icp:
            icp[nint] = icp_for(nint)
        out.append(screen_point(params, nint, frac, bt, icp[nint]))
    return out


def screen_rank(screen, key):
    """The screen's points worst first by key(point) (larger is worse), ties by (nint, frac):
    the same order whatever the order of the points."""
    return sorted(screen, key=lambda s: (-key(s), s["nint"], s["frac"]))


def by_spur(s):
    return s["spur_dbc"]


def by_gain(s):
    return abs(s["slope_dev_pct"])


# ---------------------------------------------------------------------------------------------
# spur and gain error after the LMS trim
# ---------------------------------------------------------------------------------------------

# The points every trim set holds, near an integer and near 1/2, where the trim's information is
# sparsest (a residue wrap once in 256 / min(frac, 256 - frac) edges) or rests on two codes: at
# the bottom of the output range (nint 12: the most codes a VCO period) and, near an integer, at
# its top too (nint 15, the fewest). The screen's worst are added to them (trim_points).
TRIM_POINTS = ((12, 1), (12, 2), (15, 254), (15, 255), (12, 127), (12, 128), (12, 129))
TRIM_SCREEN_SPUR = 4               # the screen's worst by its spur estimate, added
TRIM_SCREEN_GAIN = 1               # and its worst by the local slope's pull on the gain (the
                                   # two-residue fractions, k/2 at every nint, top it at every
                                   # corner: one more of them adds little to 12+128/256)
GAIN_REFERENCE = "local"           # the row's gain error is against the local-slope gain (one
                                   # VCO period in the slope of delay against code over the codes
                                   # the record uses, local_slope); the end-point LSB's figure
                                   # (one VCO period in dtc.lsb_s) is given beside it


def trim_points(screen, fixed=None, n_spur=None, n_gain=None):
    """The trim runs' points: `fixed` (TRIM_POINTS), then the screen's n_spur (TRIM_SCREEN_SPUR)
    worst by spur estimate and its n_gain (TRIM_SCREEN_GAIN) worst by the local slope's pull
    that are not already in (each list walked down until that many new points are found).
    Returns [((nint, frac), why)]."""
    fixed = TRIM_POINTS if fixed is None else fixed
    n_spur = TRIM_SCREEN_SPUR if n_spur is None else n_spur
    n_gain = TRIM_SCREEN_GAIN if n_gain is None else n_gain
    out = [((int(n), int(f)), "fixed") for n, f in fixed]
    have = {p for p, _ in out}
    for key, n, why in ((by_spur, n_spur, "screen spur"), (by_gain, n_gain, "screen gain")):
        k = 0
        for s in screen_rank(screen, key):
            if k >= n:
                break
            pt = (s["nint"], s["frac"])
            if pt in have:
                continue
            have.add(pt)
            out.append((pt, why))
            k += 1
    return out


class _CodeTap:
    """The logic with a tap on its DTC code: after every rising fb edge, the code that the next
    ramp takes (one a fb edge, so the record's codes as often as each is used)."""

    def __init__(self, ctrl):
        self._ctrl = ctrl
        self.codes = []

    def __getattr__(self, name):
        return getattr(self._ctrl, name)

    def clock(self, kind, early):
        self._ctrl.clock(kind, early)
        if kind == "fb":
            self.codes.append(int(self._ctrl.code))


def trim_run(params, nint, frac, start_error, seed=1, cycles=None):
    """The logic's direct start (CTRL direct with the band overridden: the band that gives
    N fref nearest the middle of the loop's vctrl range, vctrl preset there), GAIN written as
    one VCO period in this corner's measured LSB times (1 + start_error), LMS on; run until
    trim_done (at most TRIM_MAX_CYCLES), then `cycles` (SPUR_CYCLES) more, the record, over
    which the spur is taken (the TC edges' phase: model/spectrum.py largest_spur from
    SPUR_F_MIN_HZ to fref / 2). Noise off: the spur is the deterministic pattern of the DTC's
    INL, its quantisation and the trim's dither.

    The gain error, two ways, each against two references:
      at trim_done     the gain word at the reference edge that first shows trim_done (the
                       word the trim hands on; without trim_done, the word at TRIM_MAX_CYCLES)
      over the record  the mean gain word over the record's last GAIN_AVG_CYCLES cycles
    against the local-slope gain (1 / (f local_slope) over the codes that the record uses, each
    as often as it is used: the DTC's own gain where the fraction works it) and against the
    end-point LSB's (1 / (f lsb_s), the "ideal" that the GAIN word is written from). The row
    (ge["pct"]) is the worse of the two ways against the reference GAIN_REFERENCE names.
    A run whose trim_done has not come is measured the same way and says so (gain dict
    "trim_done": False); trim_rows lists it in "not_done". Returns (spur, gain, trace of the
    record)."""
    c = _ctrl_module()
    cycles = SPUR_CYCLES if cycles is None else int(cycles)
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
    ideal = expected_gain(params, f)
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
    g_done = float(tr["gain"][-1])
    n_tc = len(plant.rec["tc"])
    tap = _CodeTap(ctrl)
    plant, tr2 = run_closed(params, tap, [], cycles, plant=plant)
    cal = cal_figures(params, {k: tr[k] + tr2[k] for k in ("state", "bal", "vctrl")}, plant, c,
                      ctrl, k_done=k_trim if trim_done else None)
    codes = tap.codes
    t_tc = np.array(plant.rec["tc"][n_tc:])
    c_tc = np.array(plant.rec["tc_phi"][n_tc:])
    sp = spectrum.largest_spur(t_tc, c_tc, f_min=SPUR_F_MIN_HZ)
    g = float(np.mean(tr2["gain"][-GAIN_AVG_CYCLES:]))
    slope = local_slope(params["dtc"]["delay_s"], codes)
    local = 1.0 / (f * slope)

    def pct(x, ref):
        return abs(x / ref - 1) * 100
    ge = {"gain": g, "gain_done": g_done, "ideal": ideal, "ideal_local": local,
          "slope_s": slope, "codes": (min(codes), max(codes), len(set(codes))),
          "pct_done_local": pct(g_done, local), "pct_record_local": pct(g, local),
          "pct_done_endpoint": pct(g_done, ideal), "pct_record_endpoint": pct(g, ideal),
          "trim_done": trim_done, "t_trim_us": t_trim * 1e6 if trim_done else None,
          "k_trim": k_trim, "reference": GAIN_REFERENCE, "cal": cal}
    ge["pct_local"] = max(ge["pct_done_local"], ge["pct_record_local"])
    ge["pct_endpoint"] = max(ge["pct_done_endpoint"], ge["pct_record_endpoint"])
    ge["pct"] = ge["pct_" + GAIN_REFERENCE]
    return sp, ge, tr2


def plant_early_minus_lock(params, bal, code, vctrl):
    """The plant's early threshold minus its own lock point (s, fb advance) with balance word
    BAL, pump code CODE at VCTRL: early.threshold_s - model_lock_advance(bal_gain i_up, i_dn,
    the reset pulse), the currents interpolated at vctrl as the Plant takes them."""
    vs = np.asarray(params["cp"]["vctrl_v"], float)
    iu = float(np.interp(vctrl, vs, params["cp"]["i_up_a"][code])) * loop.bal_gain(
        params["cp"], bal)
    idn = float(np.interp(vctrl, vs, params["cp"]["i_dn_a"][code]))
    return float(params["early"]["threshold_s"]) - model_lock_advance(
        iu, idn, float(params["pfd"]["reset_pulse_s"]))


def cal_figures(params, tr, plant, c, ctrl, k_done=None):
    """The calibration in a run's trace TR (run_closed's from the logic's start, or such traces
    joined): each stay in CAL as (first edge in CAL, first edge after it, the balance word at
    that edge), "through_cal" (a stay in CAL ended before K_DONE, the trace's edge where
    trim_done came, or anywhere in the trace when K_DONE is None: the LMS's fine trim ran after a
    calibration; every CAL is entered from TRACK, rtl/rudi_seq.sv), the word the last CAL
    ended on (the last edge's word if the trace ends in CAL), the logic's cal_end (c: the
    mirror's module, ctrl: the logic), and the plant's early threshold minus its lock point at
    the mid code and at that word (plant_early_minus_lock at the plant's pump code and the
    vctrl of that edge)."""
    st = tr["state"]
    stays, k0 = [], None
    for k, x in enumerate(st):
        if x == c.CAL and k0 is None:
            k0 = k
        elif x != c.CAL and k0 is not None:
            stays.append((k0, k, int(tr["bal"][k])))
            k0 = None
    if k0 is not None:
        stays.append((k0, None, int(tr["bal"][-1])))
    k_track = next((k for k, x in enumerate(st) if x == c.TRACK), None)
    k_cal = stays[0][0] if stays else None
    ended = [s[1] for s in stays if s[1] is not None]
    through = bool(ended) and (k_done is None or ended[0] <= k_done)
    k = len(st) - 1 if not stays or stays[-1][1] is None else stays[-1][1]
    bal = int(tr["bal"][k])
    code = int(plant.ctl["icp"])
    v = float(tr["vctrl"][k])
    mid = int(round(plant.bal_mid))
    return {"k_cal": k_cal, "k_track": k_track, "stays": stays, "k_done": k_done,
            "through_cal": through,
            "bal": bal, "cal_end": int(ctrl.cal_end), "vctrl_v": v,
            "code": code, "early_minus_lock_mid_s": plant_early_minus_lock(params, mid, code, v),
            "early_minus_lock_s": plant_early_minus_lock(params, bal, code, v)}


def _trim_cases(params, points, start_errors):
    """trim_run at every point and start error: ({(nint, frac, e): {"spur", "gain"}}, errors,
    not_done), a case that can't be run in errors, one without trim_done in not_done."""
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
    return res, errors, not_done


def _trim_worst(res):
    """The worst spur and gain error of _trim_cases' results, and where."""
    ws = max(res, key=lambda k: res[k]["spur"]["dbc"])
    wg = max(res, key=lambda k: res[k]["gain"]["pct"])
    return dict(spur_dbc=res[ws]["spur"]["dbc"], spur_worst=ws,
                gain_error_pct=res[wg]["gain"]["pct"], gain_worst=wg)


def trim_rows(params, points=None, start_errors=GAIN_START_ERRORS, screen=None):
    """Spur and gain error after the trim at every point and start error; the worst of each.
    points: [(nint, frac)], or None: the static screen of every fraction (trim_screen, or the
    `screen` given) and the points trim_points takes from it. Every case is run. A case that
    can't be measured is listed in "errors", and the rows are then not given. A case whose
    trim_done has not come within TRIM_MAX_CYCLES is still measured (its spur and gain over the
    record that follows, as every case is) and listed in "not_done": the figures are then the
    gain error and spur the trim left by that time, and the bench prints the count beside them.
    The gain row is ge["pct"] (the worse of at trim_done and over the record, against the
    reference GAIN_REFERENCE names); "gain_error_endpoint_pct" is the worst against the
    end-point LSB's gain, given beside it."""
    import time
    cpu0 = time.process_time()
    why = {}
    if points is None:
        if screen is None:
            screen = trim_screen(params)
        chosen = trim_points(screen)
        points = [p for p, _ in chosen]
        why = dict(chosen)
    cpu_screen = time.process_time() - cpu0
    res, errors, not_done = _trim_cases(params, points, start_errors)
    out = {"each": res, "errors": errors, "not_done": not_done, "screen": screen,
           "why": why, "points": list(points),
           "cpu_s": {"screen": cpu_screen, "runs": time.process_time() - cpu0 - cpu_screen}}
    if errors or not res:
        return out
    out.update(_trim_worst(res))
    if all("pct_endpoint" in v["gain"] for v in res.values()):
        we = max(res, key=lambda k: res[k]["gain"]["pct_endpoint"])
        out.update(gain_error_endpoint_pct=res[we]["gain"]["pct_endpoint"], endpoint_worst=we)
    return out


def grid_trim_rows(params, start_errors=GAIN_START_ERRORS, grid=None):
    """The trim (trim_rows at given points) at every fractional target of the grid
    (grid_targets: x + 1/256, x + 255/256, x + 1/2 and the drawn fractions; an integer N has no
    fractional phase to cancel) from each start error; the worst spur and gain error, with
    where, as trim_rows gives them, and "why" naming each point's kind. The project's own rows
    beside the specification's, which stay on the screen's points (trim_rows without points)."""
    grid = grid_targets() if grid is None else grid
    out = trim_rows(params, points=[(n, f) for n, f, _ in grid if f], start_errors=start_errors)
    out["why"] = {(n, f): w for n, f, w in grid if f}
    return out


def trim_notes(r, fref, shown=5):
    """The bench's note lines for trim_rows' result r (the screen, the points and why, every
    case), each saying what it is from."""
    out = []
    s = r.get("screen")
    if s:
        def pt(x):
            return "%d+%d/256 %.2f dBc at %.3f MHz (end-point gain %.2f dBc; slope %+.3f %%, " \
                   "%d residues)" % (x["nint"], x["frac"], x["spur_dbc"], x["spur_f_hz"] / 1e6,
                                     x["spur_dbc_endpoint"], x["slope_dev_pct"], x["residues"])
        out.append(
            "note: static screen of the trim rows (model, no loop run: every code's measured "
            "delay, INL included, at the accumulator's residues from every start phase, through "
            "the sampled loop's transfer to the output; spur at the local-slope gain, the one "
            "the trim aims at): %d fractional N from %.1f to %.1f GHz, %.1f s of CPU; worst by "
            "spur estimate: %s; worst by the local slope's pull on the gain against the "
            "end-point LSB: %s" % (
                len(s), SCREEN_F_RANGE_HZ[0] / 1e9, SCREEN_F_RANGE_HZ[1] / 1e9,
                r["cpu_s"]["screen"], "; ".join(pt(x) for x in screen_rank(s, by_spur)[:shown]),
                "; ".join(pt(x) for x in screen_rank(s, by_gain)[:2])))
    if r.get("why"):
        out.append("note: trim points (why): %s; each from a GAIN word %s off; %.1f s of CPU" % (
            ", ".join("%d+%d/256 (%s)" % (k[0], k[1], w) for k, w in r["why"].items()),
            " and ".join("%+.0f %%" % (e * 100) for e in GAIN_START_ERRORS),
            r["cpu_s"]["runs"]))
    each = []
    for k, v in r["each"].items():
        sp, ge = v["spur"], v["gain"]
        t = ("trim_done at %.2f us" % ge["t_trim_us"]) if ge.get("trim_done") else \
            "no trim_done by %.0f us" % (TRIM_MAX_CYCLES / fref * 1e6)
        line = "%d+%d/256 from %+.0f %%: %s, spur %.2f dBc at %.3f MHz (rbw %.0f kHz, band " \
               "%.0f kHz..%.1f MHz)" % (k[0], k[1], k[2] * 100, t, sp["dbc"], sp["f_hz"] / 1e6,
                                        sp["rbw_hz"] / 1e3, sp["band_hz"][0] / 1e3,
                                        sp["band_hz"][1] / 1e6)
        if "ideal_local" in ge:
            line += ", gain %.3f at trim_done and %.3f over the record against the local " \
                    "slope's %.3f (codes %d..%d, %d distinct): %.3f / %.3f %%, and the " \
                    "end-point LSB's %.3f: %.3f / %.3f %%" % (
                        ge["gain_done"], ge["gain"], ge["ideal_local"], ge["codes"][0],
                        ge["codes"][1], ge["codes"][2], ge["pct_done_local"],
                        ge["pct_record_local"], ge["ideal"], ge["pct_done_endpoint"],
                        ge["pct_record_endpoint"])
        each.append(line)
    if each:
        out.append("note: after the LMS trim (model, the logic's mirror on the loop model, noise "
                   "off), by N and the GAIN word's start error: %s" % "; ".join(each))
    if "gain_error_pct" in r:
        w, we = r["gain_worst"], r.get("endpoint_worst")
        out.append(
            "note: gain_error_pct is the worst of the gain error at trim_done and over the "
            "record's last %d cycles, against the %s gain (%d+%d/256 from %+.0f %%); "
            "gain_error_endpoint_pct the same against one VCO period in the end-point LSB "
            "(%s), which no row reads; spur_dbc the worst trim run's (%d+%d/256 from %+.0f %%)"
            % (GAIN_AVG_CYCLES, "local-slope" if GAIN_REFERENCE == "local" else "end-point",
               w[0], w[1], w[2] * 100,
               ("%d+%d/256 from %+.0f %%" % (we[0], we[1], we[2] * 100)) if we else "not made",
               r["spur_worst"][0], r["spur_worst"][1], r["spur_worst"][2] * 100))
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


def with_bal(params, bal):
    """A copy of PARAMS with every code's up current scaled by the balance word BAL's factor
    (model/loop.py bal_gain): the pump as the linear loop sees it once the calibration has set
    BAL. For the linear rows (loop_rows) alone: the copy keeps the trim's figures, so a Plant on
    it would scale the up current again."""
    import copy
    p = copy.deepcopy(params)
    g = loop.bal_gain(p["cp"], bal)
    p["cp"]["i_up_a"] = [[x * g for x in row] for row in p["cp"]["i_up_a"]]
    return p


def trim_mismatch_rows(params, draw, points=MISMATCH_TRIM_POINTS,
                       start_errors=MISMATCH_START_ERRORS, loop_grid=F_GRID_HZ):
    """The trim's spur and gain error (trim_run, every point and start error) on the parameter
    file with the draw applied (with_mismatch): the die's own pump currents and early threshold,
    from the logic's direct start through ACQ and TRACK with the LMS trim and its calibrations
    (CAL, from TRACK: the pump's balance word bal stepped by the sign of early's window sums, the
    Plant's up current moved by the file's measured trim), as the product runs. The worst of
    each, as trim_rows takes them.
    Beside them each case's calibration (cal_figures: the word CAL ended on, the plant's early
    minus lock after it) and the linear loop's rows (loop_rows over LOOP_GRID) with the draw's
    currents at each word that CAL ended on. A case that can't be run, or whose trim_done came
    with no CAL ended before it, is listed in "errors" and the worst figures are then not
    given."""
    p = with_mismatch(params, draw)
    res, errors, not_done = _trim_cases(p, points, start_errors)
    for k, v in res.items():
        cal = v["gain"]["cal"]
        if not cal["through_cal"]:
            errors.append("%d+%d/256 from %+.0f %%: no CAL ended before trim_done (CAL at edge "
                          "%s, trim_done at %s)" % (k[0], k[1], k[2] * 100, cal["k_cal"],
                                                    cal["k_done"]))
    out = {"each": res, "errors": errors, "not_done": not_done, "draw": p["mismatch_draw"],
           "threshold_s": p["early"]["threshold_s"]}
    if errors or not res:
        return out
    out.update(_trim_worst(res))
    out["cal"] = {k: v["gain"]["cal"] for k, v in res.items()}
    out["loop"] = {b: loop_rows(with_bal(p, b), grid=loop_grid)
                   for b in sorted({c["bal"] for c in out["cal"].values()})}
    return out


def worst_over_draws(results):
    """The worst gain error and spur over the draws' trim_mismatch_rows results RESULTS,
    [(seed, result)]: {"gain": (gain_error_pct, seed), "spur": (spur_dbc, seed)}, the largest
    of each (the first in RESULTS' order among equals). Raises ValueError when RESULTS is empty
    or a result holds no worst figures (its cases not all run)."""
    if not results:
        raise ValueError("no draws to take the worst of")
    g = s = None
    for seed, r in results:
        if "gain_error_pct" not in r or "spur_dbc" not in r:
            raise ValueError("draw of seed %r: no worst figures (errors: %s)" % (
                seed, "; ".join(r.get("errors", [])) or "none given"))
        if g is None or r["gain_error_pct"] > g[0]:
            g = (float(r["gain_error_pct"]), seed)
        if s is None or r["spur_dbc"] > s[0]:
            s = (float(r["spur_dbc"]), seed)
    return {"gain": g, "spur": s}

"""Phase-step response: the measurements (product code, tests/test_step.py) and the model's run
from the transistor loop bench's presets.

phase_error_trajectory()  ref - fb (s) at every reference edge, from edge times.
step_mismatch_pct()       the largest difference of two trajectories over the compared cycles, as a
                          percent of the first trajectory's initial error.
model_step_trajectory()   the loop model (model/loop.py) started as the transistor loop bench
                          starts its closed loop; returns its trajectory over the same cycles.
"""
import math

import numpy as np

from model.measure import MeasurementError, _times, pair_edges


def phase_error_trajectory(ref_edges, fb_edges, fref):
    """(t_ref, err): every reference edge and ref - fb of its pair (s; positive when fb comes
    first), pairing by model.measure.pair_edges (nearest fb edge, half-period limit, no shared
    edge). Raises MeasurementError on missing or garbled edges."""
    ref = _times("ref_edges", ref_edges, minimum=2)
    _, dt = pair_edges(ref, fb_edges, fref)
    return ref, dt


def step_mismatch_pct(reference, other, cycles=None):
    """max_k |other[k] - reference[k]| / |reference[0]| * 100 over the first `cycles` entries
    (default: all; both must hold that many).

    reference: the trajectory the comparison is judged against (the transistor loop), whose
    first entry is the initial error (the step); other: the one compared (the model). Both are
    ref - fb per reference edge, in the same unit, starting at the same edge.
    Returns (pct, k): the percent and the index of the largest difference."""
    a = np.asarray(reference, dtype=float)
    b = np.asarray(other, dtype=float)
    if a.ndim != 1 or b.ndim != 1:
        raise MeasurementError("trajectories must be 1-D")
    if cycles is None:
        if a.size != b.size:
            raise MeasurementError(f"trajectories of {a.size} and {b.size} entries: give cycles")
        cycles = a.size
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 2):
        raise MeasurementError(f"cycles must be an integer >= 2, not {cycles!r}")
    if a.size < cycles or b.size < cycles:
        raise MeasurementError(f"need {cycles} entries, have {a.size} and {b.size}")
    a, b = a[:cycles], b[:cycles]
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasurementError("trajectory holds NaN or infinite values")
    step = abs(a[0])
    if not step > 0 or step < 1e-3 * np.max(np.abs(a)):
        raise MeasurementError("the reference trajectory starts with no step")
    d = np.abs(b - a)
    k = int(np.argmax(d))
    return float(d[k] / step * 100), k


def model_step_trajectory(params, band, gain, nint, frac, initial_error_s, cycles, icp,
                          vctrl_enable=None, t_open_s=12e-9, seed=1, noise=False,
                          t_enable_before_s=None, bal_changes=None):
    """The model's phase-error trajectory from the transistor loop bench's presets.

    Inputs, as the loop bench (benches/loop.py) sets its closed-loop pass:
      params          the corner's parameter dict (model/params/CORNER.json, block runs)
      band            the VCO band preset
      gain            the DTC gain word (DTC codes a VCO period) of the accumulator
      nint, frac      N = nint + frac / 256 (fixed; the first-order accumulator of rudi_accum,
                      clocked by fb from its reset at t = 0, DTC on)
      initial_error_s ref - fb at the first compared reference edge (s; positive: fb first),
                      within half a reference period
      cycles          reference edges compared, the first one included
      icp             the pump-current code
      vctrl_enable    vctrl (V) when the pump is enabled; None: the vctrl at which the model's
                      curve of `band` gives N fref (the bench's own target vctrl is the one at
                      which the transistors give it; the two curves come from the same corner)
      t_open_s        open-loop time before the first compared feedback edge is picked
      t_enable_before_s  how long before the first compared reference edge cp_en rises (s):
                      None, half a reference period (the bench with rudi_accum); the bench with
                      rudi_ctrl enables the pump one reference period before it (its 4th
                      reference edge after the last write, plus the logic's delay), and passes
                      the time it measured. 0 < t_enable_before_s <= 8 reference periods.
      bal_changes     the pump's balance word as the logic drove it: (t_s, code) pairs, t_s
                      from the first compared reference edge (None: bal_mid throughout); the
                      Plant scales the up current by cp.bal_step a code (model/loop.py)
    The plant runs open (cp_en = 0) from t = 0, so the accumulator and the DTC run as in the
    bench's first pass; the reference is placed so that its edge comes initial_error_s after
    the first feedback edge after t_open_s, and cp_en rises t_enable_before_s before it.

    The PFD's pairing at the start. A tri-state PFD with its pump off keeps whichever pairing
    its first edges gave it: a reference edge that comes far before the first feedback edge
    raises up, which then waits for that feedback edge, and every later reference edge pairs
    with the feedback edge that follows it, Tref - initial_error_s later, not with the one
    initial_error_s before it (nothing moves it while the pump is off; only an edge that falls
    in the reset pulse is lost and changes it). Enabled so, the loop sees a phase error of a
    whole period less the step and pulls a reference cycle. The transistor bench's PFD pairs
    each reference edge with its nearest feedback edge when the pump starts (its trajectory
    starts at the step and falls), and that is what a step response compares; so the model's
    reference starts half a period before the first feedback edge, and its first edge is the
    one within half a period of that feedback edge: the pairing is the nearest one from the
    first pair on (docs/notes/model-step-divergence.md).
    Noise off unless noise=True.
    Returns a dict: t_s (reference edges from the first compared one), err_s (ref - fb, s),
    vctrl_enable (V), t_first_ref_s (absolute), t_enable_s (absolute), ref_start_s."""
    from model import linear, loop
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 2):
        raise ValueError("cycles must be an integer >= 2")
    fref = float(params["fref_hz"])
    tref = 1.0 / fref
    e0 = float(initial_error_s)
    if not (math.isfinite(e0) and abs(e0) < 0.5 * tref):
        raise ValueError("initial_error_s %r: not within half a reference period" % e0)
    if t_enable_before_s is None:
        t_enable_before_s = 0.5 * tref
    t_enable_before_s = float(t_enable_before_s)
    if not (math.isfinite(t_enable_before_s) and 0 < t_enable_before_s <= 8 * tref):
        raise ValueError("t_enable_before_s %r: not in (0, 8 reference periods]"
                         % t_enable_before_s)
    n_frac = nint + frac / 256.0
    if vctrl_enable is None:
        vctrl_enable = linear.vctrl_for(params, band, n_frac * fref)
    # pass 1: open loop (no reference, which the open loop does not use), for the first
    # feedback edge and the first one after t_open_s
    plant = loop.run_fixed(params, band, nint, frac, gain, icp, vctrl_enable,
                           cycles=int(math.ceil(t_open_s / tref)) + 3, seed=seed, noise=noise,
                           t_enable=math.inf)
    fb_all = np.array(plant.rec["fb"])
    fb = fb_all[fb_all > t_open_s]
    if fb.size == 0:
        raise MeasurementError("open-loop run gave no feedback edge after t_open_s")
    t_ref_first = float(fb[0] + e0)
    t_enable = t_ref_first - t_enable_before_s
    ref_start = float(fb_all[0]) - 0.5 * tref
    if not t_enable > fb_all[0]:
        raise ValueError("the pump would be enabled before the first feedback edge "
                         "(t_open_s too short for t_enable_before_s)")
    # pass 2: the same run with the reference placed and the pump enabled
    n_ref = int(math.ceil((t_ref_first - ref_start) / tref)) + cycles + 2
    bal = None if bal_changes is None else [(t_ref_first + float(tb), b) for tb, b in bal_changes]
    plant = loop.run_fixed(params, band, nint, frac, gain, icp, vctrl_enable, cycles=n_ref,
                           seed=seed, noise=noise, t_enable=t_enable, t_first_ref=t_ref_first,
                           ref_start=ref_start, bal=bal)
    ref = np.array(plant.rec["ref"])
    ref = ref[ref > t_ref_first - 0.5 * tref]
    if ref.size < cycles:
        raise MeasurementError("model run too short")
    t, err = phase_error_trajectory(ref[:cycles], np.array(plant.rec["fb"]), fref)
    return {"t_s": t - t[0], "err_s": err, "vctrl_enable": float(vctrl_enable),
            "t_first_ref_s": float(t[0]), "t_enable_s": float(t_enable),
            "ref_start_s": ref_start}


def settle_index(err, band, last):
    """The first reference cycle s from which the trajectory stays settled through a window of
    `last` cycles: |err[j]| <= band for every j in s .. s + last (the window's last + 1 edges).

    err: ref - fb per reference edge (any unit; band in the same unit), from the first compared
    edge; band > 0; last >= 1. Returns s (0 when the trajectory starts inside the band).
    Raises MeasurementError on garbled input, or when no such s leaves a whole window in err."""
    e = np.asarray(err, dtype=float)
    if e.ndim != 1 or e.size < 2:
        raise MeasurementError("err must be 1-D with at least two entries")
    if not np.all(np.isfinite(e)):
        raise MeasurementError("err holds NaN or infinite values")
    if not (math.isfinite(band) and band > 0):
        raise MeasurementError(f"band must be positive and finite, not {band!r}")
    if not (isinstance(last, (int, np.integer)) and last >= 1):
        raise MeasurementError(f"last must be an integer >= 1, not {last!r}")
    outside = np.nonzero(np.abs(e) > band)[0]
    s = int(outside[-1]) + 1 if outside.size else 0
    if s + last >= e.size:
        raise MeasurementError(
            f"the trajectory leaves the band of {band:g} at entry {s - 1}: no settled window "
            f"of {last} cycles in its {e.size} entries")
    return s


def mean_error(err, first, n=10):
    """The mean of err[first : first + n] (the trajectory's mean over n cycles from `first`).
    Raises MeasurementError when err does not hold those n entries or holds NaN."""
    e = np.asarray(err, dtype=float)
    if not (isinstance(n, (int, np.integer)) and n >= 1):
        raise MeasurementError(f"n must be an integer >= 1, not {n!r}")
    if not (isinstance(first, (int, np.integer)) and 0 <= first and first + n <= e.size):
        raise MeasurementError(f"entries {first!r} .. {first!r} + {n} not in {e.size}")
    w = e[first:first + n]
    if not np.all(np.isfinite(w)):
        raise MeasurementError("err holds NaN or infinite values")
    return float(np.mean(w))


def slow_mode_offset(run, dv=1e-3, span=(40, 80)):
    """The vctrl offset at the pump's enable (V) that leaves the filter's slow mode unexcited.

    After a phase step the pump has put a charge on C1 by the time the fast part of the
    response is over; that charge is the slow tail (the filter zero's pole, tens of reference
    cycles): the error keeps the other sign and creeps back. The tail is linear in a vctrl
    offset at the enable (the loop is linear there), so two runs of the model, at offsets 0 and
    dv, give the offset at which the trajectory's mean over the cycles span[0] .. span[1] is 0.
    run(offset) -> the model's trajectory (ref - fb per reference edge) from that offset; it
    must hold at least span[1] entries. Returns (offset, trajectory at that offset)."""
    a, b = span
    if not (isinstance(a, int) and isinstance(b, int) and 0 <= a < b):
        raise ValueError("span must be two integers 0 <= a < b")
    if not (math.isfinite(dv) and dv != 0):
        raise ValueError("dv must be finite and non-zero")
    e0 = np.asarray(run(0.0), dtype=float)
    e1 = np.asarray(run(dv), dtype=float)
    if e0.size < b or e1.size < b:
        raise MeasurementError(f"the model's trajectories hold {e0.size} and {e1.size} "
                               f"entries, fewer than {b}")
    m0, m1 = float(np.mean(e0[a:b])), float(np.mean(e1[a:b]))
    if not (math.isfinite(m0) and math.isfinite(m1)) or m1 == m0:
        raise MeasurementError("the tail does not move with the vctrl offset")
    off = -m0 / (m1 - m0) * dv
    return off, np.asarray(run(off), dtype=float)

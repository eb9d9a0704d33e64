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
                          vctrl_enable=None, t_open_s=12e-9, seed=1, noise=False):
    """The model's phase-error trajectory from the transistor loop bench's presets.

    Inputs, as the loop bench (benches/loop.py) sets its closed-loop pass:
      params          the corner's parameter dict (model/params/CORNER.json, block runs)
      band            the VCO band preset
      gain            the DTC gain word (DTC codes a VCO period) of the accumulator
      nint, frac      N = nint + frac / 256 (fixed; the first-order accumulator of rudi_accum,
                      clocked by fb from its reset at t = 0, DTC on)
      initial_error_s ref - fb at the first compared reference edge (s; the bench places the
                      reference START_ERROR_PS after that feedback edge: +140e-12)
      cycles          reference edges compared, the first one included
      icp             the pump-current code
      vctrl_enable    vctrl (V) when the pump is enabled; None: the vctrl at which the model's
                      curve of `band` gives N fref (the bench's own target vctrl is the one at
                      which the transistors give it; the two curves come from the same corner)
      t_open_s        open-loop time before the first compared feedback edge is picked
                      (the bench's T_ENABLE_NS, 12 ns)
    The plant runs open (cp_en = 0) from t = 0, so the accumulator and the DTC run as in the
    bench's first pass; the reference is placed so that its edge comes initial_error_s after
    the first feedback edge after t_open_s, and cp_en rises half a reference period before that
    reference edge, as in the bench. Noise off unless noise=True.
    Returns a dict: t_s (reference edges from the first compared one), err_s (ref - fb, s),
    vctrl_enable (V), t_first_ref_s (absolute)."""
    from model import linear, loop
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 2):
        raise ValueError("cycles must be an integer >= 2")
    fref = float(params["fref_hz"])
    tref = 1.0 / fref
    n_frac = nint + frac / 256.0
    if vctrl_enable is None:
        vctrl_enable = linear.vctrl_for(params, band, n_frac * fref)
    # pass 1: open loop, for the first feedback edge after t_open_s
    plant = loop.run_fixed(params, band, nint, frac, gain, icp, vctrl_enable,
                           cycles=int(math.ceil(t_open_s / tref)) + 3, seed=seed, noise=noise,
                           t_enable=math.inf)
    fb = np.array(plant.rec["fb"])
    fb = fb[fb > t_open_s]
    if fb.size == 0:
        raise MeasurementError("open-loop run gave no feedback edge after t_open_s")
    t_ref_first = float(fb[0] + initial_error_s)
    t_enable = t_ref_first - tref / 2
    # pass 2: the same run with the reference placed and the pump enabled
    n_ref = int(math.ceil(t_ref_first / tref)) + cycles + 2
    plant = loop.run_fixed(params, band, nint, frac, gain, icp, vctrl_enable, cycles=n_ref,
                           seed=seed, noise=noise, t_enable=t_enable, t_first_ref=t_ref_first)
    ref = np.array(plant.rec["ref"])
    ref = ref[ref > t_enable]
    if ref.size < cycles:
        raise MeasurementError("model run too short")
    t, err = phase_error_trajectory(ref[:cycles], np.array(plant.rec["fb"]), fref)
    return {"t_s": t - t[0], "err_s": err, "vctrl_enable": float(vctrl_enable),
            "t_first_ref_s": float(t[0])}

"""Lock measurements on edge times: product code, tested in tests/test_measure.py.

edges()               crossing times of a sampled waveform, by linear interpolation between samples.
pair_edges()          the nearest feedback edge to each reference edge (half-period limit, no
                      feedback edge shared by two reference edges) and ref - fb of each pair.
initial_phase_error() |ref - fb| at the first compared reference edge, with the bench's floor.
lock_figures()        phase and frequency error of a locked loop over its last reference cycles.

Times are in seconds, figures in the unit their name says (ps, ppm). All raise MeasurementError
(a ValueError) on missing or garbled input; none returns 0 for a figure it could not measure.
"""
from dataclasses import dataclass

import numpy as np


class MeasurementError(ValueError):
    """The input can't give a measurement (missing, too short, NaN, unordered, mismatched)."""


def _times(name, x, minimum=1):
    """A 1-D float array of finite, strictly increasing times with at least `minimum` entries."""
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < minimum:
        raise MeasurementError(f"{name}: {a.size} entries, need at least {minimum}")
    if not np.all(np.isfinite(a)):
        raise MeasurementError(f"{name}: holds NaN or infinite values")
    if a.size > 1 and not np.all(np.diff(a) > 0):
        raise MeasurementError(f"{name}: times are not strictly increasing")
    return a


def edges(t, v, level, direction="rise"):
    """Times where v crosses level, rising (from below to at-or-above) or falling.

    t, v: samples of one waveform (t strictly increasing, both finite, same length >= 2).
    Each crossing is placed by linear interpolation between the two samples around it.
    Returns a (possibly empty) array of times.
    """
    t = _times("t", t, minimum=2)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise MeasurementError(f"v has shape {v.shape}, t has {t.shape}")
    if not np.all(np.isfinite(v)):
        raise MeasurementError("v: holds NaN or infinite values")
    if not np.isfinite(level):
        raise MeasurementError(f"level {level} is not finite")
    if direction == "rise":
        i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif direction == "fall":
        i = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise MeasurementError(f"direction must be 'rise' or 'fall', not {direction!r}")
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def pair_edges(ref_edges, fb_edges, fref):
    """Pair each reference edge with the nearest feedback edge.

    ref_edges, fb_edges: rising-edge times (s), each finite and strictly increasing; fref in Hz.
    Returns (index, dt): index[i] is the feedback edge paired with ref_edges[i] and
    dt[i] = ref_edges[i] - fb_edges[index[i]] (s; positive when the feedback edge comes first).
    Raises MeasurementError when a pair is more than half a reference period apart, or when two
    reference edges would share one feedback edge (a missing or extra edge).
    """
    if not (np.isfinite(fref) and fref > 0):
        raise MeasurementError(f"fref must be a positive finite number, not {fref!r}")
    ref = _times("ref_edges", ref_edges, minimum=1)
    fb = _times("fb_edges", fb_edges, minimum=1)
    tref = 1.0 / fref
    k = np.searchsorted(fb, ref)
    lo = np.clip(k - 1, 0, fb.size - 1)
    hi = np.clip(k, 0, fb.size - 1)
    pick = np.where(np.abs(fb[hi] - ref) < np.abs(fb[lo] - ref), hi, lo)
    dt = ref - fb[pick]
    far = np.abs(dt) > tref / 2
    if np.any(far):
        raise MeasurementError(
            f"no feedback edge within half a reference period of the reference edge at "
            f"{ref[np.argmax(far)]:.6g} s")
    if np.unique(pick).size != pick.size:
        raise MeasurementError("two reference edges paired with the same feedback edge")
    return pick, dt


def initial_phase_error(ref_edges, fb_edges, fref, minimum_ps=None):
    """|ref - fb| (ps) at the first reference edge, paired with its nearest feedback edge
    (pair_edges' rules). With minimum_ps, an error below it raises MeasurementError: a run that
    must start with a phase error did not."""
    ref = _times("ref_edges", ref_edges, minimum=1)
    _, dt = pair_edges(ref[:1], fb_edges, fref)
    e = float(abs(dt[0]) * 1e12)
    if minimum_ps is not None and not e >= minimum_ps:
        raise MeasurementError(
            f"the run started with {e:.1f} ps of phase error, less than {minimum_ps:g} ps")
    return e


@dataclass(frozen=True)
class LockFigures:
    phase_error_ps: float      # largest |t_ref - t_fb| over the window
    freq_error_ppm: float      # |f_out / (n_frac fref) - 1| over the window
    f_out_hz: float            # mean output frequency over the window
    worst_ref_s: float         # the reference edge where the phase error is largest
    window_s: tuple            # (first, last) reference edge of the window


def lock_figures(ref_edges, fb_edges, out_edges, n_frac, fref, last=50):
    """Phase and frequency error over the last `last` reference cycles.

    ref_edges, fb_edges, out_edges: rising-edge times in seconds of the reference, the feedback
    (DTC output) and the output (VCO). The window is the last `last` reference cycles, i.e. the
    last last + 1 reference edges. Each of those edges is paired with the nearest feedback edge
    (pair_edges: a pair more than half a reference period apart, or two reference edges on one
    feedback edge, is an error). phase_error_ps is the largest
    |t_ref - t_fb|. The output frequency is the number of output cycles between the first and
    the last reference edge of the window divided by that time; the count interpolates the
    output edge index linearly at both ends, so it is exact to a fraction of a cycle.
    freq_error_ppm = |f_out / (n_frac fref) - 1| * 1e6.
    """
    if not (isinstance(last, (int, np.integer)) and last >= 1):
        raise MeasurementError(f"last must be an integer >= 1, not {last!r}")
    for name, val in (("n_frac", n_frac), ("fref", fref)):
        if not (np.isfinite(val) and val > 0):
            raise MeasurementError(f"{name} must be a positive finite number, not {val!r}")
    ref = _times("ref_edges", ref_edges, minimum=last + 1)
    fb = _times("fb_edges", fb_edges, minimum=1)
    out = _times("out_edges", out_edges, minimum=2)

    tref = 1.0 / fref
    win = ref[-(last + 1):]
    period = np.median(np.diff(win))
    if abs(period / tref - 1) > 0.05:
        raise MeasurementError(
            f"reference edges are {period:.4g} s apart, fref says {tref:.4g} s (units?)")

    pick, dt = pair_edges(win, fb, fref)
    worst = int(np.argmax(np.abs(dt)))

    # fractional output cycle count between the window's first and last reference edge
    t0, t1 = win[0], win[-1]
    if out[0] > t0 or out[-1] < t1:
        raise MeasurementError(
            f"output edges ({out[0]:.6g} .. {out[-1]:.6g} s) do not cover the window "
            f"({t0:.6g} .. {t1:.6g} s)")
    index = np.arange(out.size, dtype=float)
    count = np.interp(t1, out, index) - np.interp(t0, out, index)
    f_out = count / (t1 - t0)
    return LockFigures(
        phase_error_ps=float(np.abs(dt[worst]) * 1e12),
        freq_error_ppm=float(abs(f_out / (n_frac * fref) - 1) * 1e6),
        f_out_hz=float(f_out),
        worst_ref_s=float(win[worst]),
        window_s=(float(t0), float(t1)),
    )

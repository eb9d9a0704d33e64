"""Phase-spacing measurement of the eight output phases: product code, tested in
tests/test_spacing.py.

The eight clocks ck0..ck7 are meant to be 45 degrees apart: ck(k) lags ck0 by k x 45 degrees.
For one output cycle i, opened by the rising edge ck0[i] and closed by the next one ck0[i+1],
the adjacent spacings in degrees of that cycle's period T_i = ck0[i+1] - ck0[i] are

    s_k,i = 360 (ck(k+1)[i] - ck(k)[i]) / T_i        k = 0 .. 6   (ck0->ck1, ..., ck6->ck7)
    s_7,i = 360 (ck0[i+1]   - ck7[i])   / T_i                     (ck7->ck0 of the next cycle)

so that the eight spacings of a cycle add up to 360 degrees. The spacing error is the largest
|s_k,i - 45| over the eight pairs and every cycle measured.

cycles()          groups free-running edge lists into cycles (the edges of ck1..ck7 that fall
                  between two edges of ck0 within a window).
spacings()        the (cycles x 8) array of s_k,i from grouped edges.
spacing_error()   the largest |s - 45| with the cycle and pair where it falls.
worst()           the largest of several spacing errors (seeds, frequencies), with its key.

Every function raises MeasurementError (a ValueError) on missing or garbled input: a count other
than eight clocks, NaN or infinite times, times out of order, clocks whose periods do not agree
with each other or with the expected period, too few cycles. None returns 0 for a figure it could
not measure.
"""
from dataclasses import dataclass

import numpy as np

PHASES = 8
STEP_DEG = 360.0 / PHASES          # 45 degrees
PERIOD_TOLERANCE = 0.05            # a clock's cycle against ck0's, and ck0's against `period`


class MeasurementError(ValueError):
    """The input can't give a spacing measurement."""


def _edge_list(name, x):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array of edge times, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise MeasurementError(f"{name}: holds NaN or infinite values")
    if a.size > 1 and not np.all(np.diff(a) > 0):
        raise MeasurementError(f"{name}: edge times are not strictly increasing")
    return a


def _eight(edges):
    if isinstance(edges, np.ndarray) and edges.ndim == 2:
        edges = list(edges)
    try:
        n = len(edges)
    except TypeError:
        raise MeasurementError("edges: expected eight edge lists, ck0..ck7") from None
    if n != PHASES:
        raise MeasurementError(f"edges: {n} clocks given, need {PHASES} (ck0..ck7)")
    return [_edge_list(f"ck{k}", e) for k, e in enumerate(edges)]


def cycles(edges, t_start=-np.inf, t_stop=np.inf, min_cycles=1):
    """Group free-running rising-edge lists of ck0..ck7 into whole cycles within a window.

    edges: eight 1-D arrays (ck0..ck7), each strictly increasing, in seconds.
    The cycles are those opened by an edge of ck0 at or after t_start and closed by the next edge
    of ck0 at or before t_stop. Each clock ck1..ck7 must have exactly one edge inside every such
    cycle (strictly between its two ck0 edges); otherwise the clocks are not eight phases of one
    period and the input is garbled.
    Returns eight arrays (m cycles): ck0 holds the m + 1 edges that open and close the cycles,
    ck1..ck7 their m edges and, when there is one, their first edge after the last ck0 edge (so
    that spacings() can check that clock's last cycle too; it reads only the first m edges).
    """
    e = _eight(edges)
    if not (t_stop > t_start):
        raise MeasurementError(f"window [{t_start}, {t_stop}] is empty")
    ck0 = e[0][(e[0] >= t_start) & (e[0] <= t_stop)]
    m = ck0.size - 1
    if m < min_cycles:
        raise MeasurementError(f"{m} whole cycles of ck0 in the window, need at least {min_cycles}")
    out = [ck0]
    for k in range(1, PHASES):
        # index of the first edge after each ck0 edge
        j = np.searchsorted(e[k], ck0, side="right")
        if np.any(j[:-1] >= e[k].size):
            i = int(np.argmax(j[:-1] >= e[k].size))
            raise MeasurementError(f"ck{k}: no edge after ck0's edge at {ck0[i]:.6g} s")
        first = e[k][j[:-1]]
        late = first >= ck0[1:]
        if np.any(late):
            i = int(np.argmax(late))
            raise MeasurementError(
                f"ck{k}: no edge in the cycle {ck0[i]:.6g} .. {ck0[i + 1]:.6g} s")
        # exactly one edge a cycle: the next edge after the one found must fall at or after ck0[i+1]
        nxt = j[:-1] + 1
        has_next = nxt < e[k].size
        second = np.where(has_next, e[k][np.minimum(nxt, e[k].size - 1)], np.inf)
        extra = second < ck0[1:]
        if np.any(extra):
            i = int(np.argmax(extra))
            raise MeasurementError(
                f"ck{k}: two edges in the cycle {ck0[i]:.6g} .. {ck0[i + 1]:.6g} s")
        out.append(np.append(first, e[k][j[-1]]) if j[-1] < e[k].size else first)
    return out


def spacings(edges, period=None):
    """Adjacent spacings in degrees, shape (m, 8): column k is ck(k) -> ck(k+1), column 7 is
    ck7 -> ck0 of the next cycle; row i is the cycle ck0[i] .. ck0[i+1].

    edges: eight arrays (ck0..ck7); ck0 has m + 1 edges (m >= 1), ck1..ck7 m or m + 1 (the last
    one in the cycle after, used only for the period check). Of the first m: ck(k)[i] must lie
    strictly after ck(k-1)[i], and ck7[i] strictly before ck0[i+1] (cycles() gives this form).
    period: the expected output period in seconds; when given, ck0's median cycle must agree with
    it within PERIOD_TOLERANCE.
    Each clock's own cycle ck(k)[i+1] - ck(k)[i], where both edges are given, must agree with
    ck0's cycle within PERIOD_TOLERANCE (else the clocks do not run at one frequency).
    """
    e = _eight(edges)
    m = e[0].size - 1
    if m < 1:
        raise MeasurementError(f"ck0: {e[0].size} edges, need at least 2 (one whole cycle)")
    for k in range(1, PHASES):
        if e[k].size not in (m, m + 1):
            raise MeasurementError(f"ck{k}: {e[k].size} edges, need {m} or {m + 1} (one a cycle of "
                                   f"ck0, and perhaps the next)")
    grid = np.empty((m, PHASES + 1))
    for k in range(PHASES):
        grid[:, k] = e[k][:m]
    grid[:, PHASES] = e[0][1:m + 1]
    step = np.diff(grid, axis=1)
    if np.any(step <= 0):
        i, k = np.argwhere(step <= 0)[0]
        after = "ck0 of the next cycle" if k == PHASES - 1 else f"ck{k + 1}"
        raise MeasurementError(f"cycle {i}: the edge of {after} does not come after ck{k}'s")
    t0 = np.diff(e[0])
    if period is not None:
        if not (np.isfinite(period) and period > 0):
            raise MeasurementError(f"period must be a positive finite number, not {period!r}")
        med = float(np.median(t0))
        if abs(med / period - 1) > PERIOD_TOLERANCE:
            raise MeasurementError(
                f"ck0's cycle is {med:.4g} s, the expected period {period:.4g} s")
    for k in range(1, PHASES):
        # the clock's own cycles where both of its edges are given
        n = min(e[k].size - 1, m)
        if n >= 1:
            tk = e[k][1:n + 1] - e[k][:n]
            bad = np.abs(tk / t0[:n] - 1) > PERIOD_TOLERANCE
            if np.any(bad):
                i = int(np.argmax(bad))
                raise MeasurementError(
                    f"ck{k}: cycle {i} is {tk[i]:.4g} s against ck0's {t0[i]:.4g} s")
    return 360.0 * step / t0[:, None]


@dataclass(frozen=True)
class SpacingError:
    error_deg: float          # largest |s - 45| over the pairs and cycles
    spacing_deg: float        # that spacing itself
    cycle: int                # its cycle (row of spacings())
    pair: int                 # k: ck(k) -> ck(k+1); 7 is ck7 -> ck0 of the next cycle
    cycles: int               # cycles measured
    mean_deg: tuple           # each pair's spacing averaged over the cycles


def spacing_error(edges, period=None):
    """The largest |adjacent spacing - 45 degrees| over every pair and cycle of `edges` (as
    spacings() takes them), with where it falls."""
    s = spacings(edges, period)
    dev = np.abs(s - STEP_DEG)
    i, k = np.unravel_index(int(np.argmax(dev)), dev.shape)
    return SpacingError(error_deg=float(dev[i, k]), spacing_deg=float(s[i, k]), cycle=int(i),
                        pair=int(k), cycles=int(s.shape[0]),
                        mean_deg=tuple(float(x) for x in s.mean(axis=0)))


def worst(errors):
    """The largest of several spacing errors: errors maps a key (a seed, a frequency) to a
    SpacingError or a number of degrees. Returns (key, value in degrees)."""
    if not errors:
        raise MeasurementError("no spacing errors to take the worst of")
    best_key, best = None, None
    for key, err in errors.items():
        v = float(err.error_deg if isinstance(err, SpacingError) else err)
        if not np.isfinite(v) or v < 0:
            raise MeasurementError(
                f"{key}: spacing error {v!r} is not a finite, non-negative number")
        if best is None or v > best:
            best_key, best = key, v
    return best_key, best

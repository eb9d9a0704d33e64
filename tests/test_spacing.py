"""model.spacing on edge sets whose answer is known."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # the project root, for `model`
from model.spacing import (MeasurementError, SpacingError, cycles, spacing_error,  # noqa: E402
                           spacings, worst)

F = 4.0e9
T = 1.0 / F
# a known set of phase offsets (degrees from the ideal k x 45): unequal, so that a swapped edge
# order or a pair taken the wrong way round gives another answer
OFFSETS = np.array([0.0, 1.5, -0.5, 2.0, 0.0, -3.0, 0.5, 1.0])


def edge_set(offsets_deg=OFFSETS, n=12, t0=1.234e-9, period=T, per_cycle=None):
    """Rising edges of ck0..ck7: ck(k)[i] = t0 + i T + (k 45 + offset_k) / 360 T.
    per_cycle: optional (n, 8) array of extra offsets in degrees, cycle by cycle."""
    off = np.tile(np.asarray(offsets_deg, dtype=float), (n, 1))
    if per_cycle is not None:
        off = off + per_cycle
    i = np.arange(n)[:, None]
    k = np.arange(8)[None, :]
    t = t0 + i * period + (45.0 * k + off) / 360.0 * period
    return [t[:, j].copy() for j in range(8)]


def expected_spacings(offsets_deg):
    o = np.asarray(offsets_deg, dtype=float)
    nxt = np.append(o[1:], o[0])          # ck7 -> ck0 of the next cycle: offset of ck0
    return 45.0 + nxt - o


# ---- known answers ----

def test_known_spacings_and_error():
    e = edge_set()
    g = cycles(e)
    s = spacings(g, period=T)
    assert s.shape == (11, 8)
    want = expected_spacings(OFFSETS)      # 46.5 43.0 47.5 43.0 42.0 48.5 45.5 44.0
    np.testing.assert_allclose(s, np.tile(want, (11, 1)), atol=1e-9)
    np.testing.assert_allclose(s.sum(axis=1), 360.0, atol=1e-9)
    r = spacing_error(g, period=T)
    # the largest |s - 45| is ck5 -> ck6 (from -3.0 to 0.5 deg): 48.5, 3.5 degrees; a factor of 2
    # (radians against half periods, or 180 for 360) or a pair taken backwards misses it
    assert r.error_deg == pytest.approx(3.5, abs=1e-9)
    assert r.spacing_deg == pytest.approx(48.5, abs=1e-9)
    assert r.pair == 5
    assert r.cycles == 11
    np.testing.assert_allclose(r.mean_deg, want, atol=1e-9)


def test_wrap_pair_ck7_to_ck0():
    # ck7 early by 4 degrees: ck6 -> ck7 is 41, ck7 -> ck0 (next cycle) is 49: both 4 off
    off = np.zeros(8)
    off[7] = -4.0
    s = spacings(cycles(edge_set(off)))
    assert s[0, 6] == pytest.approx(41.0, abs=1e-9)
    assert s[0, 7] == pytest.approx(49.0, abs=1e-9)
    # ck0 itself late by 2.5 degrees: ck7 -> ck0 is 47.5, ck0 -> ck1 42.5
    off = np.zeros(8)
    off[0] = 2.5
    s = spacings(cycles(edge_set(off)))
    assert s[0, 7] == pytest.approx(47.5, abs=1e-9)
    assert s[0, 0] == pytest.approx(42.5, abs=1e-9)


def test_ideal_phases_give_zero_and_frequency_does_not_matter():
    for f in (3.0e9, 4.0e9):
        e = edge_set(np.zeros(8), period=1 / f)
        assert spacing_error(cycles(e), period=1 / f).error_deg == pytest.approx(0.0, abs=1e-9)


def test_degrees_of_each_cycles_own_period():
    # a period that changes from cycle to cycle: spacings are read in each cycle's own period
    n = 6
    per = T * (1 + 0.01 * np.arange(n))
    starts = 2e-9 + np.concatenate([[0.0], np.cumsum(per[:-1])])
    ideal = [starts + k * per / 8 for k in range(8)]
    s = spacings([ideal[0]] + [x[:-1] for x in ideal[1:]])
    np.testing.assert_allclose(s, 45.0, atol=1e-9)


# ---- the worst value, in both orders ----

def test_worst_cycle_first_or_last():
    n = 10
    for where, sign in ((0, +1), (n - 2, -1)):
        extra = np.zeros((n, 8))
        # in one cycle only: ck3 moved by 2 degrees and its neighbour the same way by 1, so one
        # spacing is the worst: late, ck2 -> ck3 is 47 (ck3 -> ck4 and ck4 -> ck5 44); early,
        # ck3 -> ck4 is 47 (ck1 -> ck2 and ck2 -> ck3 44)
        extra[where, 3] = 2.0 * sign
        extra[where, 4 if sign > 0 else 2] = 1.0 * sign
        r = spacing_error(cycles(edge_set(np.zeros(8), n=n, per_cycle=extra)))
        assert r.error_deg == pytest.approx(2.0, abs=1e-9)
        assert r.cycle == where
        assert r.pair == (2 if sign > 0 else 3)
        assert r.spacing_deg == pytest.approx(47.0, abs=1e-9)


def test_worst_positive_or_negative_deviation():
    # two defects of unequal size, in both orders: ck2 +3 with ck3 +1 gives ck1 -> ck2 = 48;
    # ck6 -2 with ck7 -0.5 gives ck5 -> ck6 = 43. The worst is the larger, wherever it is.
    a = np.zeros(8)
    a[2], a[3], a[6], a[7] = 3.0, 1.0, -2.0, -0.5
    ra = spacing_error(cycles(edge_set(a)))
    assert (ra.error_deg, ra.pair, ra.spacing_deg) == (
        pytest.approx(3.0, abs=1e-9), 1, pytest.approx(48.0, abs=1e-9))
    b = np.zeros(8)                # the sizes swapped between the two places
    b[2], b[3], b[6], b[7] = 2.0, 0.5, -3.0, -1.0
    rb = spacing_error(cycles(edge_set(b)))
    assert (rb.error_deg, rb.pair, rb.spacing_deg) == (
        pytest.approx(3.0, abs=1e-9), 5, pytest.approx(42.0, abs=1e-9))
    # the signs flipped: a narrow spacing is as bad as a wide one
    rn = spacing_error(cycles(edge_set(-a)))
    assert (rn.error_deg, rn.pair, rn.spacing_deg) == (
        pytest.approx(3.0, abs=1e-9), 1, pytest.approx(42.0, abs=1e-9))


def test_worst_of_several_in_both_orders():
    small = spacing_error(cycles(edge_set(OFFSETS / 2)))     # 1.75 deg
    big = spacing_error(cycles(edge_set(OFFSETS)))           # 3.5 deg
    assert worst({"a": small, "b": big}) == ("b", pytest.approx(3.5, abs=1e-9))
    assert worst({"b": big, "a": small}) == ("b", pytest.approx(3.5, abs=1e-9))
    assert worst({1: 0.7, 2: 2.1, 3: 1.9}) == (2, 2.1)
    assert worst({3: 1.9, 2: 2.1, 1: 0.7}) == (2, 2.1)
    assert isinstance(big, SpacingError)


# ---- grouping free-running edges into cycles ----

def test_cycles_window_and_unaligned_starts():
    e = edge_set(n=20)
    # clocks that start before ck0 (ck4..ck7 one edge early) and a window inside the run
    e2 = [e[0][3:]] + [x[2:] for x in e[1:]]
    t_start, t_stop = e[0][5] - 1e-13, e[0][15] + 1e-13
    g = cycles(e2, t_start, t_stop)
    assert g[0].size == 11
    np.testing.assert_allclose(g[0], e[0][5:16])
    for k in range(1, 8):
        np.testing.assert_allclose(g[k][:10], e[k][5:15])
    assert spacing_error(g).error_deg == pytest.approx(3.5, abs=1e-9)


# ---- missing or garbled input ----

def test_nan_raises():
    e = edge_set()
    e[3] = e[3].copy()
    e[3][4] = np.nan
    with pytest.raises(MeasurementError):
        cycles(e)
    with pytest.raises(MeasurementError):
        spacings(e)


def test_unordered_raises():
    e = edge_set()
    e[2] = e[2][::-1].copy()
    with pytest.raises(MeasurementError):
        cycles(e)
    with pytest.raises(MeasurementError):
        spacings(e)


def test_swapped_clocks_raise():
    # ck3 and ck4 given in each other's place: their edges come in the wrong order in each cycle
    e = edge_set()
    e[3], e[4] = e[4], e[3]
    with pytest.raises(MeasurementError):
        spacings(e)


@pytest.mark.parametrize("count", [0, 1, 7, 9])
def test_wrong_clock_count_raises(count):
    e = edge_set()
    e = (e * 2)[:count]
    with pytest.raises(MeasurementError):
        cycles(e)
    with pytest.raises(MeasurementError):
        spacings(e)


def test_wrong_edge_count_raises():
    e = edge_set()
    e[5] = e[5][:-3]                     # ck5 short by three edges
    with pytest.raises(MeasurementError):
        spacings(e)
    g = edge_set()
    g[6] = np.sort(np.append(g[6], g[6][4] + 0.1 * T))   # two ck6 edges in one cycle
    with pytest.raises(MeasurementError):
        cycles(g)
    h = edge_set()
    h[1] = np.delete(h[1], 5)            # one ck1 edge missing
    with pytest.raises(MeasurementError):
        cycles(h)


def test_empty_and_single_cycle():
    with pytest.raises(MeasurementError):
        spacings([np.array([])] * 8)
    with pytest.raises(MeasurementError):
        cycles(edge_set(n=12), 1.0, 1.0 + 1e-12)        # window with no whole cycle
    with pytest.raises(MeasurementError):
        worst({})


def test_period_mismatch_raises():
    e = edge_set()
    with pytest.raises(MeasurementError):
        spacings(cycles(e), period=2 * T)      # a factor of 2 in the expected period
    with pytest.raises(MeasurementError):
        spacings(cycles(e), period=T / 2)
    # one clock at another frequency
    f = edge_set()
    f[4] = f[4][0] + np.arange(f[4].size) * T * 1.07
    with pytest.raises(MeasurementError):
        spacings(f)
    with pytest.raises(MeasurementError):
        spacings(cycles(f))
    with pytest.raises(MeasurementError):
        worst({"a": float("nan")})

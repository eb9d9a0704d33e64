"""model.measure on signals whose answer is known."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # the project root, for `model`
from model.measure import (MeasurementError, edges, initial_phase_error, lock_figures,  # noqa: E402
                           pair_edges)

FREF = 250e6
TREF = 1 / FREF
N_FRAC = 14.3125            # 3.578 GHz
N_REF = 120                 # reference edges


def synthetic(offset_ps=12.0, ppm=40.0, n_ref=N_REF, t_start=1.3e-9):
    """Reference edges at fref; feedback edges `offset_ps` late; output at n_frac fref (1 + ppm)."""
    ref = t_start + np.arange(n_ref) * TREF
    fb = ref + offset_ps * 1e-12
    f_out = N_FRAC * FREF * (1 + ppm * 1e-6)
    out = 0.37e-9 + np.arange(int((ref[-1] + 2 * TREF) * f_out)) / f_out
    return ref, fb, out


def pulses(edge_times, width, t, rise=20e-12, vdd=0.7):
    """Sampled trapezoid pulses: 0 -> vdd ramp of `rise` starting at each edge, `width` long."""
    v = np.zeros_like(t)
    for te in edge_times:
        up = np.clip((t - te) / rise, 0, 1)
        down = np.clip((t - te - width) / rise, 0, 1)
        v = np.maximum(v, up - down)
    return v * vdd


# ---- edges ----

def test_edges_linear_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 1.0, 0.6, 0.0])
    assert edges(t, v, 0.5) == pytest.approx([1.375])                   # 0.2 -> 1.0
    assert edges(t, v, 0.5, direction="fall") == pytest.approx([3 + 0.1 / 0.6])
    assert edges(t, v, 2.0).size == 0                                   # no crossing: empty


def test_edges_of_sampled_pulses():
    t = np.arange(0, 20e-9, 1.7e-12)                                    # not a divisor of the edges
    true = np.array([2.0e-9, 6.0e-9, 10.0e-9, 14.0e-9]) + 3.3e-12
    v = pulses(true, 1.5e-9, t)
    rise = edges(t, v, 0.35)
    fall = edges(t, v, 0.35, direction="fall")
    np.testing.assert_allclose(rise, true + 10e-12, rtol=0, atol=1e-16)  # mid-ramp of 20 ps
    np.testing.assert_allclose(fall, true + 1.5e-9 + 10e-12, rtol=0, atol=1e-16)


@pytest.mark.parametrize("t,v,level,direction", [
    ([], [], 0.5, "rise"),
    ([0.0], [1.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),                         # length mismatch
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),                    # non-monotonic time
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, "rise"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 1.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "up"),
])
def test_edges_garbled_raises(t, v, level, direction):
    with pytest.raises(MeasurementError):
        edges(t, v, level, direction)


# ---- lock_figures: known answer ----

@pytest.mark.parametrize("offset_ps,ppm", [(12.0, 40.0), (-12.0, -40.0), (3.0, 250.0)])
def test_known_answer(offset_ps, ppm):
    ref, fb, out = synthetic(offset_ps, ppm)
    r = lock_figures(ref, fb, out, N_FRAC, FREF, last=50)
    assert r.phase_error_ps == pytest.approx(abs(offset_ps), rel=0.01)
    assert r.freq_error_ppm == pytest.approx(abs(ppm), rel=0.01)
    assert r.f_out_hz == pytest.approx(N_FRAC * FREF * (1 + ppm * 1e-6), rel=1e-9)
    assert r.window_s == pytest.approx((ref[-51], ref[-1]), rel=1e-12, abs=0)


def test_fractional_count_matters():
    """40 ppm over 50 reference cycles is 0.03 output cycles: an integer count can't see it."""
    ref, fb, out = synthetic(12.0, 0.0)
    assert lock_figures(ref, fb, out, N_FRAC, FREF).freq_error_ppm < 0.01
    ref, fb, out = synthetic(12.0, 40.0)
    assert lock_figures(ref, fb, out, N_FRAC, FREF).freq_error_ppm == pytest.approx(40, rel=0.01)


def test_ref_fb_swapped_known_answer():
    """fb 12 ps late: ref - fb = -12 ps; with the two swapped, +12 ps; the magnitudes and the
    frequency error (40 ppm) are the known answers in both orders."""
    ref, fb, out = synthetic(12.0, 40.0)
    a = lock_figures(ref, fb, out, N_FRAC, FREF)
    b = lock_figures(fb, ref, out, N_FRAC, FREF)
    assert a.phase_error_ps == pytest.approx(12.0, rel=1e-6)
    assert b.phase_error_ps == pytest.approx(12.0, rel=1e-6)
    assert a.freq_error_ppm == pytest.approx(40.0, rel=0.01)
    assert b.freq_error_ppm == pytest.approx(40.0, rel=0.01)
    _, d_ab = pair_edges(ref, fb, FREF)
    _, d_ba = pair_edges(fb, ref, FREF)
    np.testing.assert_allclose(d_ab, -12e-12, rtol=0, atol=1e-18)
    np.testing.assert_allclose(d_ba, +12e-12, rtol=0, atol=1e-18)


def test_rising_vs_falling_edge_from_waveforms():
    """ref pulses 2 ns wide, fb pulses 1 ns wide and 12 ps late: only the rising edges lock."""
    dt = 1e-12
    n_ref = 60
    t = np.arange(0, (n_ref + 1) * TREF, dt)
    ref_true = 1e-9 + np.arange(n_ref) * TREF
    v_ref = pulses(ref_true, 2e-9, t)
    v_fb = pulses(ref_true + 12e-12, 1e-9, t)
    f_out = N_FRAC * FREF * (1 + 40e-6)
    out = np.arange(int(t[-1] * f_out)) / f_out
    ref_r, fb_r = edges(t, v_ref, 0.35), edges(t, v_fb, 0.35)
    rise = lock_figures(ref_r, fb_r, out, N_FRAC, FREF, last=50)
    assert rise.phase_error_ps == pytest.approx(12.0, rel=0.01)
    fb_f = edges(t, v_fb, 0.35, direction="fall")
    fall = lock_figures(ref_r, fb_f, out, N_FRAC, FREF, last=50)
    assert fall.phase_error_ps == pytest.approx(1012.0, rel=0.01)


# ---- lock_figures: the worst is picked, in both orders, inside the window only ----

@pytest.mark.parametrize("early,late", [(30.0, -20.0), (-20.0, 30.0), (20.0, -30.0), (-30.0, 20.0)])
def test_worst_picked_both_orders(early, late):
    ref, fb, out = synthetic(5.0, 40.0)
    fb = fb.copy()
    fb[-50] = ref[-50] + early * 1e-12        # early in the window
    fb[-2] = ref[-2] + late * 1e-12           # late in the window
    fb[10] = ref[10] + 900e-12                # before the window: ignored
    r = lock_figures(ref, fb, out, N_FRAC, FREF, last=50)
    worst = max(abs(early), abs(late))
    assert r.phase_error_ps == pytest.approx(worst, rel=1e-6)
    assert r.worst_ref_s == (ref[-50] if abs(early) > abs(late) else ref[-2])


def test_window_length_is_honoured():
    ref, fb, out = synthetic(5.0, 40.0)
    fb = fb.copy()
    fb[-60] = ref[-60] + 50e-12               # inside last=70, outside last=50
    assert lock_figures(ref, fb, out, N_FRAC, FREF, last=50).phase_error_ps == pytest.approx(5.0)
    assert lock_figures(ref, fb, out, N_FRAC, FREF, last=70).phase_error_ps == pytest.approx(50.0)


# ---- lock_figures: missing or garbled input raises ----

def _garbled():
    ref, fb, out = synthetic()
    nan_fb = fb.copy()
    nan_fb[-5] = np.nan
    unordered = ref.copy()
    unordered[-5], unordered[-6] = unordered[-6], unordered[-5]
    return {
        "empty ref": (np.array([]), fb, out, N_FRAC, FREF),
        "empty fb": (ref, np.array([]), out, N_FRAC, FREF),
        "empty out": (ref, fb, np.array([]), N_FRAC, FREF),
        "too few ref": (ref[:50], fb, out, N_FRAC, FREF),
        "nan fb": (ref, nan_fb, out, N_FRAC, FREF),
        "unordered ref": (unordered, fb, out, N_FRAC, FREF),
        "fb missing near a ref": (ref, np.delete(fb, -10), out, N_FRAC, FREF),
        "fb stops early": (ref, fb[:-20], out, N_FRAC, FREF),
        "out does not cover window": (ref, fb, out[: out.size // 2], N_FRAC, FREF),
        "ref in ns": (ref * 1e9, fb * 1e9, out * 1e9, N_FRAC, FREF),
        "n_frac zero": (ref, fb, out, 0.0, FREF),
        "fref nan": (ref, fb, out, N_FRAC, np.nan),
        "2-D ref": (ref.reshape(2, -1), fb, out, N_FRAC, FREF),
    }


@pytest.mark.parametrize("case", list(_garbled()))
def test_garbled_raises(case):
    args = _garbled()[case]
    with pytest.raises(MeasurementError):
        lock_figures(*args, last=50)


@pytest.mark.parametrize("last", [0, -3, 2.5, None])
def test_bad_window_raises(last):
    ref, fb, out = synthetic()
    with pytest.raises(MeasurementError):
        lock_figures(ref, fb, out, N_FRAC, FREF, last=last)


def test_fb_too_far_raises():
    """Feedback edges 3 ns from their reference edges (more than half of 4 ns), none shared."""
    ref, _, out = synthetic()
    fb = np.array([ref[-2] - 3e-9, ref[-1] + 3e-9])
    with pytest.raises(MeasurementError, match="half a reference period"):
        lock_figures(ref, fb, out, N_FRAC, FREF, last=1)


# ---- units: times in seconds in, figures in ps and ppm out ----

def test_units_are_ps_and_ppm():
    ref, fb, out = synthetic(12.0, 40.0)
    r = lock_figures(ref, fb, out, N_FRAC, FREF)
    assert 11.9 < r.phase_error_ps < 12.1            # not 1.2e-11 (s) nor 12000 (fs)
    assert 39.6 < r.freq_error_ppm < 40.4            # not 4e-5 (a ratio) nor 4e4 (ppb)
    assert 11.9 < initial_phase_error(ref, fb, FREF) < 12.1


def test_fref_in_mhz_raises():
    ref, fb, out = synthetic()
    with pytest.raises(MeasurementError, match="units"):
        lock_figures(ref, fb, out, N_FRAC, FREF / 1e6)


# ---- pair_edges: nearest edge, half-period limit, shared-edge guard ----

def test_pair_edges_nearest_known_answer():
    ref = np.array([0.0, 4e-9, 8e-9, 12e-9]) + 1e-9
    fb = np.array([0.7e-9, 5.1e-9, 7.95e-9, 10.2e-9, 13.0e-9])  # a stray edge at 10.2 ns
    pick, dt = pair_edges(ref, fb, FREF)
    assert list(pick) == [0, 1, 2, 4]
    np.testing.assert_allclose(dt * 1e12, [300.0, -100.0, 1050.0, 0.0], atol=1e-6)


def test_pair_edges_shared_edge_raises():
    """An extra reference edge 0.5 ns after another: both are nearest to one fb edge."""
    ref, fb, _ = synthetic(12.0, 0.0)
    extra = np.sort(np.append(ref, ref[-10] + 0.5e-9))
    with pytest.raises(MeasurementError, match="same feedback edge"):
        pair_edges(extra, fb, FREF)
    pair_edges(ref, fb, FREF)                        # the same edges without it pair


def test_pair_edges_half_period_limit_both_sides():
    ref = np.array([10e-9])
    for off in (-2.01e-9, 2.01e-9):
        with pytest.raises(MeasurementError, match="half a reference period"):
            pair_edges(ref, ref + off, FREF)
    for off in (-1.99e-9, 1.99e-9):
        _, dt = pair_edges(ref, ref + off, FREF)
        assert dt[0] == pytest.approx(-off, rel=1e-9, abs=0)


@pytest.mark.parametrize("fb", [[], [np.nan], [2e-9, 1e-9], [[1e-9]]])
def test_pair_edges_garbled_raises(fb):
    with pytest.raises(MeasurementError):
        pair_edges(np.array([1e-9, 5e-9]), np.array(fb, dtype=float), FREF)


# ---- initial_phase_error ----

def test_initial_phase_error_known_answer_and_floor():
    ref, fb, _ = synthetic(12.0, 0.0)
    fb = fb.copy()
    fb[0] = ref[0] - 140e-12                        # the first compared edge: fb 140 ps early
    assert initial_phase_error(ref, fb, FREF) == pytest.approx(140.0, rel=1e-6)
    assert initial_phase_error(ref, fb, FREF, minimum_ps=100) == pytest.approx(140.0, rel=1e-6)
    fb[0] = ref[0] + 60e-12                         # 60 ps late: under the 100 ps floor
    assert initial_phase_error(ref, fb, FREF) == pytest.approx(60.0, rel=1e-6)
    with pytest.raises(MeasurementError, match="less than 100"):
        initial_phase_error(ref, fb, FREF, minimum_ps=100)


def test_initial_phase_error_garbled_raises():
    with pytest.raises(MeasurementError):
        initial_phase_error([], [1e-9], FREF)
    with pytest.raises(MeasurementError):
        initial_phase_error([1e-9], [1e-9 + 3e-9], FREF)      # no fb within half a period

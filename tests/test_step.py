"""model/step.py: the step-response measurements on known answers, and the model's run from the
loop bench's presets against the linear loop's step response."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import linear, step
from model.measure import MeasurementError

FREF = 250e6
TREF = 1 / FREF
CASE = Path(__file__).resolve().parent / "cases" / "params_tt_example.json"


def test_trajectory_known_answer_and_sign():
    ref = 1e-9 + np.arange(6) * TREF
    fb = ref - np.array([140, 90, 40, 10, -5, 0]) * 1e-12      # fb early first, then late
    t, e = step.phase_error_trajectory(ref, fb, FREF)
    np.testing.assert_allclose(e * 1e12, [140, 90, 40, 10, -5, 0], atol=1e-6)
    t, e = step.phase_error_trajectory(fb, ref, FREF)           # swapped: the sign flips
    np.testing.assert_allclose(e * 1e12, [-140, -90, -40, -10, 5, 0], atol=1e-6)


def test_trajectory_garbled_raises():
    ref = 1e-9 + np.arange(6) * TREF
    with pytest.raises(MeasurementError):
        step.phase_error_trajectory(ref, np.array([]), FREF)
    with pytest.raises(MeasurementError):
        step.phase_error_trajectory(ref, ref[:3], FREF)          # fb stops: no pair in reach


@pytest.mark.parametrize("d1,d2", [(10.0, -5.0), (-5.0, 10.0)])
def test_mismatch_worst_picked_both_orders(d1, d2):
    a = np.array([140.0, 100.0, 60.0, 30.0, 10.0])
    b = a.copy()
    b[1] += d1
    b[3] += d2
    pct, k = step.step_mismatch_pct(a, b)
    assert pct == pytest.approx(10.0 / 140.0 * 100, rel=1e-9)      # 7.14 %, not 14.3 or 3.6
    assert k == (1 if abs(d1) > abs(d2) else 3)


def test_mismatch_is_a_share_of_the_reference_step():
    """The percent is of the first (reference) trajectory's initial error: swapping the roles
    of a 140 ps and a 100 ps start changes the answer (20 / 140 against 40 / 100)."""
    a = np.array([140.0, 80.0, 30.0])
    b = np.array([100.0, 60.0, 30.0])
    assert step.step_mismatch_pct(a, b)[0] == pytest.approx(40 / 140 * 100)
    assert step.step_mismatch_pct(b, a)[0] == pytest.approx(40 / 100 * 100)


def test_mismatch_cycles_window():
    a = np.array([100.0, 50.0, 20.0, 0.0, 0.0])
    b = np.array([100.0, 55.0, 20.0, 0.0, 30.0])                # a late difference
    assert step.step_mismatch_pct(a, b, cycles=4)[0] == pytest.approx(5.0)
    assert step.step_mismatch_pct(a, b)[0] == pytest.approx(30.0)


@pytest.mark.parametrize("a,b,cycles", [
    ([140.0, 1.0], [140.0], None),                # lengths differ
    ([140.0, np.nan], [140.0, 1.0], None),
    ([0.0, 0.0, 0.0], [1.0, 0.0, 0.0], None),       # no step
    ([140.0, 1.0, 0.0], [140.0, 1.0, 0.0], 5),      # too few entries
    ([140.0, 1.0, 0.0], [140.0, 1.0, 0.0], 1),
    ([[140.0, 1.0]], [[140.0, 1.0]], None),
])
def test_mismatch_garbled_raises(a, b, cycles):
    with pytest.raises(MeasurementError):
        step.step_mismatch_pct(np.array(a), np.array(b), cycles=cycles)


def linear_step(params, band, f_out, icp, e0, cycles):
    """The linear loop's phase error after a step e0 at the PFD: e0 times the step response of
    1 / (1 + G(s)) (G: model/linear.py, continuous), sampled at the reference edges."""
    from scipy import signal
    d = linear.design_point(params, band, f_out, icp)
    lp = params["lpf"]
    r1, c1, c2 = lp["r1_ohm"], lp["c1_f"], lp["c2_f"]
    ct = c1 + c2
    tz, tp = r1 * c1, r1 * c1 * c2 / ct
    k = d["icp_a"] * d["kvco_hz_per_v"] / (d["n"] * ct)
    sys_ = signal.lti([tp, 1, 0, 0], [tp, 1, k * tz, k])
    t = np.arange(cycles) * TREF
    _, y = signal.step(sys_, T=t)
    return e0 * y


def test_model_step_against_the_linear_loop():
    """The edge-by-edge model from a 140 ps start follows the linear loop's step response within
    10 % of the step over 100 cycles and starts at the step."""
    params = json.loads(CASE.read_text())
    r = step.model_step_trajectory(params, band=7, gain=133, nint=14, frac=96,
                                   initial_error_s=140e-12, cycles=100, icp=2)
    e = r["err_s"]
    assert e[0] == pytest.approx(140e-12, abs=0.5e-12)
    lin = linear_step(params, 7, 14.375 * FREF, 2, 140e-12, 100)
    pct, k = step.step_mismatch_pct(lin, e)
    assert pct < 10.0


def test_model_step_sign():
    """A start with fb late (negative error) mirrors the one with fb early."""
    params = json.loads(CASE.read_text())
    a = step.model_step_trajectory(params, 7, 133, 14, 96, 120e-12, 30, 2)["err_s"]
    b = step.model_step_trajectory(params, 7, 133, 14, 96, -120e-12, 30, 2)["err_s"]
    assert b[0] == pytest.approx(-120e-12, abs=0.5e-12)
    np.testing.assert_allclose(b[:15], -a[:15], atol=0.12 * 120e-12)


@pytest.mark.parametrize("e0_ps", [160.0, 180.0, 200.0])
@pytest.mark.parametrize("before", [None, TREF - 13e-12])
def test_model_step_large_start_converges(e0_ps, before):
    """Steps of 160 to 200 ps converge and follow the linear loop's step response within 6 % of
    the step over 100 cycles (the model gives 2.7 to 2.9 %), with cp_en half a period or one
    period (less the logic's 13 ps) before the first compared edge. The model that let its PFD
    keep the pairing of its first edges pulled a whole reference cycle from such a start
    (164 ps -> 172, 279, 449, 667 ... ps, over 1000 %)."""
    params = json.loads(CASE.read_text())
    e0 = e0_ps * 1e-12
    kw = {} if before is None else {"t_enable_before_s": before}
    r = step.model_step_trajectory(params, 7, 133, 14, 96, e0, 100, 2, **kw)
    e = r["err_s"]
    assert e[0] == pytest.approx(e0, abs=0.5e-12)
    assert np.all(np.abs(e) < 1.05 * e0)                      # no run-away, no slip
    lin = linear_step(params, 7, 14.375 * FREF, 2, e0, 100)
    pct, k = step.step_mismatch_pct(lin, e)
    assert pct < 6.0


def test_model_step_enable_one_period_before_pumps_that_comparison():
    """cp_en one period before the first compared edge (just after the reference edge before
    it) pumps that edge's comparison: with fb late by 150 ps, its up pulse moves fb 2.3 ps
    earlier by the first compared edge; with fb early, only the reset pulse's tail is pumped
    (no change); half a period before, neither start changes."""
    params = json.loads(CASE.read_text())
    one = TREF - 13e-12
    for e0 in (150e-12, -150e-12):
        half = step.model_step_trajectory(params, 7, 133, 14, 96, e0, 3, 2)["err_s"]
        assert half[0] == pytest.approx(e0, abs=0.1e-12)
    late = step.model_step_trajectory(params, 7, 133, 14, 96, -150e-12, 3, 2,
                                      t_enable_before_s=one)["err_s"]
    assert 1.5e-12 < late[0] + 150e-12 < 3.5e-12
    early = step.model_step_trajectory(params, 7, 133, 14, 96, 150e-12, 3, 2,
                                       t_enable_before_s=one)["err_s"]
    assert early[0] == pytest.approx(150e-12, abs=0.1e-12)


@pytest.mark.parametrize("kw", [dict(t_enable_before_s=0.0), dict(t_enable_before_s=-1e-9),
                                dict(t_enable_before_s=float("nan")),
                                dict(t_enable_before_s=9 * TREF),
                                dict(initial_error_s=2.1e-9), dict(initial_error_s=float("inf"))])
def test_model_step_garbled_inputs_raise(kw):
    params = json.loads(CASE.read_text())
    args = dict(band=7, gain=133, nint=14, frac=96, initial_error_s=140e-12, cycles=10, icp=2)
    args.update(kw)
    with pytest.raises(ValueError):
        step.model_step_trajectory(params, **args)

"""The logic bench's cases and measurement (tests/cocotb/cases.py), on the Python mirror.

The frequency error that the cases judge is a measurement: it is checked on fb edges with a
known frequency offset, both signs, and fails on too few or garbled edges. A few short cases run
the mirror around the loop model's Plant (the whole set, RTL and mirror, is benches/logic.py).
"""
import math

import pytest

from tests.cocotb import cases as cc


def record_with_offset(ppm, n=400, tref=4e-9):
    rec = cc.Record(tref)
    period = tref * (1 + ppm * 1e-6)
    rec.t_fb = [1e-7 + k * period for k in range(n)]
    return rec


@pytest.mark.parametrize("ppm", [50.0, -50.0, 200.0, 0.0])
def test_freq_error_known_offset(ppm):
    got = record_with_offset(ppm).freq_error_ppm()
    assert abs(got - abs(ppm)) < 0.01


def test_freq_error_uses_the_last_periods():
    rec = record_with_offset(0.0, n=300)
    # a slow start (the first 100 periods 1000 ppm long) must not count
    t0 = rec.t_fb[0]
    rec.t_fb = [t0 + k * 4e-9 * 1.001 for k in range(100)] + \
        [t0 + 100 * 4e-9 * 1.001 + k * 4e-9 for k in range(1, 301)]
    assert rec.freq_error_ppm(250) < 0.01
    assert rec.freq_error_ppm(300) > 100


def test_freq_error_refuses_bad_input():
    with pytest.raises(ValueError):
        record_with_offset(0.0, n=100).freq_error_ppm(250)
    rec = record_with_offset(0.0)
    rec.t_fb[-5] = rec.t_fb[-6]
    with pytest.raises(ValueError):
        rec.freq_error_ppm()
    rec = record_with_offset(0.0)
    rec.t_fb[-3] = math.nan
    with pytest.raises(ValueError):
        rec.freq_error_ppm()


@pytest.fixture(scope="module")
def params():
    return cc.load_params()


@pytest.mark.parametrize("name", ["ref_out_of_range_low", "ref_out_of_range_high",
                                  "direct_start", "open_loop"])
def test_short_cases_on_the_mirror(params, name):
    case = [c for c in cc.build_cases(params) if c.name == name][0]
    rec, extra = cc.run_mirror(case, params)
    ok, text = cc.judge(case, rec, params, extra)
    assert ok, text


def test_search_fail_criterion_can_fail(params):
    """The out-of-range criterion is not vacuous: a reachable reference does not meet it."""
    case = [c for c in cc.build_cases(params) if c.name == "ref_out_of_range_low"][0]
    case.fref = None
    case.writes = [(0, cc.mc.RATE, cc.mc.rate_word(14, 96)), (1, cc.mc.CTRL, cc.mc.ctrl_word())]
    rec, extra = cc.run_mirror(case, params)
    ok, text = cc.judge(case, rec, params, extra)
    assert not ok, text

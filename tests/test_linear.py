"""The linear loop model against hand-worked answers."""
import math

import pytest

from model.linear import loop_figures


def design(fc, b, icp=40e-6, kv=1e9, n=14.0):
    """The textbook second-order charge-pump filter for crossover fc and C1/C2 = b."""
    wc = 2 * math.pi * fc
    k = math.sqrt(b + 1)
    ct = icp * kv * k / (n * wc ** 2)
    c1, c2 = ct * b / (b + 1), ct / (b + 1)
    return dict(icp=icp, kvco_hz_per_v=kv, n=n, r1=k / (wc * c1), c1=c1, c2=c2)


def test_crossover_and_margin_of_a_worked_design():
    fig = loop_figures(**design(3e6, 13))
    assert fig["crossover_hz"] == pytest.approx(3e6, rel=0.01)
    # the margin of this filter is atan(sqrt(b+1)) - atan(1/sqrt(b+1)) = 60.1 degrees for b = 13
    pm = math.degrees(math.atan(math.sqrt(14)) - math.atan(1 / math.sqrt(14)))
    assert fig["phase_margin_deg"] == pytest.approx(pm, abs=0.2)
    assert 1.3 * 3e6 < fig["bandwidth_hz"] < 1.8 * 3e6


def test_twice_the_pump_current_moves_the_crossover():
    a = loop_figures(**design(3e6, 13))
    d = design(3e6, 13)
    d["icp"] *= 2
    b = loop_figures(**d)
    assert b["crossover_hz"] > 1.5 * a["crossover_hz"]


def test_garbled_input_fails():
    d = design(3e6, 13)
    d["c2"] = float("nan")
    with pytest.raises(ValueError):
        loop_figures(**d)
    d = design(3e6, 13)
    d["icp"] = -1e-6
    with pytest.raises(ValueError):
        loop_figures(**d)

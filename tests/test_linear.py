"""The linear loop model against hand-worked answers."""
import math

import pytest

from model import linear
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
    assert fig["crossover_hz"] == pytest.approx(3e6, rel=0.01, abs=0)
    # the margin of this filter is atan(sqrt(b+1)) - atan(1/sqrt(b+1)) = 60.1 degrees for b = 13
    pm = math.degrees(math.atan(math.sqrt(14)) - math.atan(1 / math.sqrt(14)))
    assert fig["phase_margin_deg"] == pytest.approx(pm, abs=0.2)
    assert 1.3 * 3e6 < fig["bandwidth_hz"] < 1.8 * 3e6


def test_twice_the_pump_current_above_the_zero_doubles_the_crossover():
    """With C1/C2 = 1e4 the zero is 100 times below and the pole 100 times above the crossover,
    where |G| = Icp Kvco R1 C1 / (N Ctot w): crossover proportional to Icp, a ratio of 2."""
    d = design(3e6, 1e4)
    a = loop_figures(**d)
    d["icp"] *= 2
    b = loop_figures(**d)
    assert a["crossover_hz"] == pytest.approx(3e6, rel=0.01, abs=0)
    assert b["crossover_hz"] / a["crossover_hz"] == pytest.approx(2.0, rel=0.01, abs=0)


def test_twice_the_pump_current_without_the_zero_gives_sqrt2():
    """With R1 near zero the loop is a double integrator, |G| = Icp Kvco / (N Ctot w^2):
    crossover proportional to sqrt(Icp), a ratio of 1.414 (not 2)."""
    d = design(3e6, 13)
    d["r1"] = 1e-6
    a = loop_figures(**d)
    d["icp"] *= 2
    b = loop_figures(**d)
    want = math.sqrt(d["icp"] / 2 * d["kvco_hz_per_v"] / (d["n"] * (d["c1"] + d["c2"]))) / (2 * math.pi)
    assert a["crossover_hz"] == pytest.approx(want, rel=0.002, abs=0)
    assert b["crossover_hz"] / a["crossover_hz"] == pytest.approx(math.sqrt(2), rel=0.002, abs=0)


def test_garbled_input_fails():
    d = design(3e6, 13)
    d["c2"] = float("nan")
    with pytest.raises(ValueError):
        loop_figures(**d)
    d = design(3e6, 13)
    d["icp"] = -1e-6
    with pytest.raises(ValueError):
        loop_figures(**d)


# ---- the design view from a parameter file ----

def straight_params(k_hz_per_v=2e9, i_a=40e-6):
    """A parameter dict with straight tuning curves f = 2.6 GHz + k v + 0.1 GHz x (15 - band)
    and flat pump currents: slope, vctrl and current have hand-worked answers."""
    v = [0.1 + 0.05 * j for j in range(11)]
    f = [[2.6e9 + k_hz_per_v * x + 0.1e9 * (15 - b) for x in v] for b in range(16)]
    d = design(3e6, 13)
    return {"fref_hz": 2.5e8, "vco": {"vctrl_v": v, "f_hz": f},
            "cp": {"vctrl_v": v, "i_up_a": [[i_a * (c + 1) / 4 * 1.02] * 11 for c in range(4)],
                   "i_dn_a": [[i_a * (c + 1) / 4 * 0.98] * 11 for c in range(4)]},
            "lpf": {"r1_ohm": d["r1"], "c1_f": d["c1"], "c2_f": d["c2"]},
            "dtc": {"delay_s": [800e-12 + 2e-12 * c for c in range(256)]}}


def test_vctrl_kvco_icp_known_answers():
    p = straight_params()
    # band 7: f = 2.6 + 0.8 + 2 v GHz; 3.6 GHz at v = 0.1 V; band 10: 2.6 + 0.5 + 2 v -> 0.25 V
    assert linear.vctrl_for(p, 10, 3.6e9) == pytest.approx(0.25, abs=1e-9)
    assert linear.vctrl_for(p, 7, 3.6e9) == pytest.approx(0.10, abs=1e-9)
    assert linear.kvco_at(p, 10, 0.33) == pytest.approx(2e9, rel=1e-9, abs=0)
    assert linear.icp_at(p, 3, 0.3) == pytest.approx(40e-6, rel=1e-9, abs=0)     # mean of up and dn
    assert linear.icp_at(p, 1, 0.3) == pytest.approx(20e-6, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        linear.vctrl_for(p, 10, 3.6e9, v_range=(0.3, 0.5))                 # out of its range


def test_design_point_sampled_margin_known_answer():
    """The sampled loop's margin is the continuous one less the delay's phase 360 fc td (the
    sampling alone adds a small fraction of a degree at fref / fc ~ 80)."""
    p = straight_params(k_hz_per_v=1e9)
    d = linear.design_point(p, 10, 3.6e9, 3)
    n = 3.6e9 / 2.5e8
    assert d["n"] == pytest.approx(14.4, rel=1e-6, abs=0)
    assert d["vctrl_v"] == pytest.approx(0.5, abs=1e-9)
    ref = loop_figures(icp=40e-6, kvco_hz_per_v=1e9, n=n, r1=p["lpf"]["r1_ohm"],
                       c1=p["lpf"]["c1_f"], c2=p["lpf"]["c2_f"])
    assert d["continuous"]["crossover_hz"] == pytest.approx(ref["crossover_hz"], rel=0.002, abs=0)
    assert d["td_s"] == pytest.approx(1.5 / 3.6e9 + 800e-12, rel=1e-9, abs=0)
    lag = 360 * d["crossover_hz"] * d["td_s"]
    assert d["phase_margin_deg"] == pytest.approx(ref["phase_margin_deg"] - lag, abs=0.3)

"""The pump's balance trim in the model: its measurement from the pump's currents (benches/model.py
bal_fit, bal_bits), the parameter file's check (model/loop.py check_params), the Plant's up current
at the trim codes, the calibration's figures in a trace (model/rows.py cal_figures), the plant's
early minus lock and the worst over the mismatch draws (rows.worst_over_draws). Known answers on
synthetic currents and the test input tests/cases/params_tt_example.json (not a measurement)."""
import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import model as mb  # noqa: E402
from benches import spice  # noqa: E402
from model import ctrl as mc  # noqa: E402
from model import loop, rows  # noqa: E402

CASE = ROOT / "tests" / "cases" / "params_tt_example.json"
I_UP = 54e-6
I_DN = 53e-6


@pytest.fixture(scope="module")
def params():
    return json.loads(CASE.read_text())


def _currents(step_lo, step_hi=None, mid=32, dn=I_DN):
    """{bal: (i_up, i_dn)}: the up current I_UP (1 + step (bal - mid)), step_lo below the mid
    code and step_hi (step_lo if None) above it; dn unmoved."""
    step_hi = step_lo if step_hi is None else step_hi
    return {b: (I_UP * (1 + (step_lo if b < mid else step_hi) * (b - mid)), dn)
            for b in range(64)}


# ---- bal_fit: the step from the pump's currents ----

@pytest.mark.parametrize("step", [0.0025, 0.005, 0.01])
def test_bal_fit_gives_the_step_of_linear_currents(step):
    """A linear trim: the step as given (0.0025, 0.005 and 0.01 each told apart: a factor 2
    caught), one step (no table), codes 0 and 63 on either side of the mid code."""
    f = mb.bal_fit(_currents(step), 6, 32)
    assert f["bal_step"] == pytest.approx(step, rel=1e-9, abs=0)
    assert f["linear"] and "bal_ratio" not in f["part"]
    assert f["part"] == {"bal_bits": 6, "bal_mid": 32, "bal_step": f["bal_step"]}
    assert f["ratio"][0] == pytest.approx(1 - 32 * step, rel=1e-12, abs=0)
    assert f["ratio"][63] == pytest.approx(1 + 31 * step, rel=1e-12, abs=0)
    assert f["ratio"][32] == 1.0
    assert f["dn_move"] == 0.0


def test_bal_fit_refuses_a_reversed_trim():
    """Less up current at the top code than at code 0 (a swapped sign): the calibration would
    run away; refused."""
    with pytest.raises(ValueError, match="reversed"):
        mb.bal_fit(_currents(-0.005), 6, 32)
    with pytest.raises(ValueError, match="reversed"):
        mb.bal_fit(_currents(0.0), 6, 32)


def test_bal_fit_takes_a_table_where_the_halves_step_apart():
    """0.44 % a code below the mid code and 0.51 % above (as the pump's trim, cp.sp header):
    the line through the mid code with the end codes' mean step misses codes 0 and 63 by about
    2.3 steps, so the file gets the table of every code's ratio; with 0.498 / 0.5 % the line
    misses by under half a step, and one step is taken."""
    f = mb.bal_fit(_currents(0.0044, 0.0051), 6, 32)
    assert not f["linear"]
    r = f["part"]["bal_ratio"]
    assert len(r) == 64
    for b in (0, 16, 31, 32, 33, 48, 63):
        want = 1 + (0.0044 if b < 32 else 0.0051) * (b - 32)
        assert r[b] == pytest.approx(want, rel=1e-12, abs=0)
    step = (r[63] - r[0]) / 63
    assert f["bal_step"] == pytest.approx(step, rel=1e-12, abs=0)
    assert f["compare"][0][2] == pytest.approx((r[0] - (1 - 32 * step)) / step, rel=1e-9, abs=0)
    assert abs(f["compare"][0][2]) > 2.0
    g = mb.bal_fit(_currents(0.00498, 0.005), 6, 32)
    assert g["linear"] and "bal_ratio" not in g["part"]


def test_bal_fit_refuses_missing_garbled_and_a_moved_dn():
    cur = _currents(0.005)
    del cur[17]
    with pytest.raises(ValueError, match="17"):
        mb.bal_fit(cur, 6, 32)
    for bad in (float("nan"), -1e-6, 0.0, "54u"):
        cur = _currents(0.005)
        cur[5] = (bad, I_DN)
        with pytest.raises(ValueError):
            mb.bal_fit(cur, 6, 32)
    # the dn current moved by the trim by 2 steps at code 0: the model moves up alone
    cur = _currents(0.005)
    cur[0] = (cur[0][0], I_DN * (1 - 0.01))
    with pytest.raises(ValueError, match="dn current"):
        mb.bal_fit(cur, 6, 32)


def test_bal_bits_reads_the_pumps_trim_ports():
    assert mb.bal_bits((ROOT / "circuits" / "cp.sp").read_text()) == 6
    assert mb.bal_bits(".subckt cp vdd vss up upb dn dnb en hold ic0 ic1 ib vctrl\n.ends\n") == 0
    with pytest.raises(spice.SimulationError):
        mb.bal_bits(".subckt pfd a b\n.ends\n")
    with pytest.raises(spice.SimulationError):
        mb.bal_bits(".subckt cp vdd vss bal0 bal2 ib vctrl\n.ends\n")


# ---- check_params ----

def _with_trim(params, **kw):
    p = copy.deepcopy(params)
    p["cp"].update(dict(bal_bits=6, bal_mid=32, bal_step=0.0047), **kw)
    return p


def test_check_params_takes_a_measured_trim(params):
    loop.check_params(_with_trim(params))
    r = [1 + (0.0044 if b < 32 else 0.0051) * (b - 32) for b in range(64)]
    loop.check_params(_with_trim(params, bal_ratio=r))


@pytest.mark.parametrize("key, value", [
    ("bal_step", "0.0047x"), ("bal_step", float("nan")), ("bal_step", -0.0047),
    ("bal_step", 0.0), ("bal_step", 0.02), ("bal_step", None), ("bal_mid", 31.5),
    ("bal_mid", 64), ("bal_mid", "mid"), ("bal_bits", 5), ("bal_bits", "six")])
def test_check_params_refuses_a_garbled_trim(params, key, value):
    with pytest.raises(loop.ParamsError):
        loop.check_params(_with_trim(params, **{key: value}))


@pytest.mark.parametrize("key", ["bal_step", "bal_mid"])
def test_check_params_refuses_a_missing_figure_where_the_pump_has_the_trim(params, key):
    p = _with_trim(params)
    del p["cp"][key]
    with pytest.raises(loop.ParamsError, match=key):
        loop.check_params(p)


def test_check_params_refuses_a_garbled_table(params):
    r = [1 + 0.0047 * (b - 32) for b in range(64)]
    for bad in (r[:63], r[::-1], [x * 1.01 for x in r], r[:10] + [float("nan")] + r[11:],
                [x - 0.5 for x in r]):
        with pytest.raises(loop.ParamsError):
            loop.check_params(_with_trim(params, bal_ratio=bad))
    p = copy.deepcopy(params)
    p["cp"]["bal_ratio"] = r                  # a table without its step
    with pytest.raises(loop.ParamsError):
        loop.check_params(p)


# ---- the Plant's up current ----

def _up_current(pl, bal, v=0.375):
    """The Plant's net pump current with up alone on at vctrl v (its own _pump)."""
    pl.apply(dict(band=8, n=14, code=0, icp=1, dtc_en=0, cp_en=1, hold=0, bias_en=1, bal=bal))
    pl.up, pl.dn = True, False
    return pl._pump(v)


def test_plant_up_current_at_the_trim_codes(params):
    """Up current at bal 0 / 32 / 63 against 1 + step (bal - 32) of the mid code's, for the step
    and for the table (which the Plant takes in place of the step); dn unmoved."""
    step = 0.0047
    p0 = loop.Plant(params, noise=False)
    i32 = _up_current(p0, 32)
    assert i32 > 0
    pl = loop.Plant(_with_trim(params, bal_step=step), noise=False)
    for bal in (0, 32, 63):
        want = i32 * (1 + step * (bal - 32))
        assert _up_current(pl, bal) * 1e6 == pytest.approx(want * 1e6, rel=1e-9, abs=0)
        assert pl.bal_gain(bal) == pytest.approx(1 + step * (bal - 32), rel=1e-12, abs=0)
    assert pl.idn[1] == p0.idn[1]
    r = [1 + (0.0044 if b < 32 else 0.0051) * (b - 32) for b in range(64)]
    pt = loop.Plant(_with_trim(params, bal_step=(r[63] - r[0]) / 63, bal_ratio=r), noise=False)
    for bal, g in ((0, 1 - 32 * 0.0044), (32, 1.0), (63, 1 + 31 * 0.0051)):
        assert _up_current(pt, bal) * 1e6 == pytest.approx(i32 * g * 1e6, rel=1e-9, abs=0)
        assert loop.bal_gain(pt.params["cp"], bal) == pytest.approx(g, rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        loop.bal_gain(pt.params["cp"], 64)


def test_with_bal_scales_the_up_current_alone(params):
    p = _with_trim(params, bal_step=0.005)
    q = rows.with_bal(p, 0)
    for k in range(4):
        assert q["cp"]["i_up_a"][k] == pytest.approx([0.84 * x for x in p["cp"]["i_up_a"][k]],
                                                     rel=1e-12, abs=0)
        assert q["cp"]["i_dn_a"][k] == p["cp"]["i_dn_a"][k]


def test_plant_early_minus_lock_with_the_word(params):
    """early minus lock = threshold - w (g i_up / i_dn - 1) (up above dn), g the word's factor."""
    p = _with_trim(params, bal_step=0.005)
    vs = p["cp"]["vctrl_v"]
    p["cp"]["i_up_a"][1] = [I_UP] * len(vs)
    p["cp"]["i_dn_a"][1] = [I_DN] * len(vs)
    w = float(p["pfd"]["reset_pulse_s"])
    thr = float(p["early"]["threshold_s"])
    for bal in (32, 40):
        g = 1 + 0.005 * (bal - 32)
        want = thr - w * (g * I_UP / I_DN - 1)
        assert rows.plant_early_minus_lock(p, bal, 1, 0.375) * 1e12 == pytest.approx(
            want * 1e12, rel=1e-9, abs=0)
    # at bal 0 dn is the larger: the other branch, w (1 - i_dn / (g i_up))
    g = 1 - 0.16
    assert rows.plant_early_minus_lock(p, 0, 1, 0.375) * 1e12 == pytest.approx(
        (thr - w * (1 - I_DN / (g * I_UP))) * 1e12, rel=1e-9, abs=0)


# ---- the calibration in a trace ----

class _Ctl:
    cal_end = 0


class _Pl:
    def __init__(self):
        self.ctl = {"icp": 1}
        self.bal_mid = 32.0


def _trace(states, bals):
    return {"state": list(states), "bal": list(bals), "vctrl": [0.375] * len(states)}


def test_cal_figures_finds_a_cal_ended_before_trim_done(params):
    p = _with_trim(params, bal_step=0.005)
    A, C, T = mc.ACQ, mc.CAL, mc.TRACK
    tr = _trace([A, A, C, C, C, T, T, C, T, T], [32, 32, 32, 31, 30, 30, 30, 29, 28, 28])
    f = rows.cal_figures(p, tr, _Pl(), mc, _Ctl())
    assert f["through_cal"] and f["k_cal"] == 2 and f["k_track"] == 5
    # trim_done at edge 5, where the first stay ended: through; at edge 4, before it: not
    assert rows.cal_figures(p, tr, _Pl(), mc, _Ctl(), k_done=5)["through_cal"]
    assert not rows.cal_figures(p, tr, _Pl(), mc, _Ctl(), k_done=4)["through_cal"]
    # the product's order: TRACK first, CAL from it, ended before trim_done at 9
    t2 = _trace([A, T, T, C, C, T, T, T, T, T], [32, 32, 32, 32, 31, 31, 31, 31, 31, 31])
    g2 = rows.cal_figures(p, t2, _Pl(), mc, _Ctl(), k_done=9)
    assert g2["through_cal"] and g2["stays"] == [(3, 5, 31)] and g2["k_track"] == 1
    assert f["stays"] == [(2, 5, 30), (7, 8, 28)]
    assert f["bal"] == 28
    assert f["early_minus_lock_s"] == rows.plant_early_minus_lock(p, 28, 1, 0.375)
    assert f["early_minus_lock_mid_s"] == rows.plant_early_minus_lock(p, 32, 1, 0.375)
    # a trace that ends in CAL: no stay ended
    g = rows.cal_figures(p, _trace([A, T, T, C, C], [32, 32, 32, 33, 34]), _Pl(), mc, _Ctl())
    assert not g["through_cal"] and g["stays"] == [(3, None, 34)] and g["bal"] == 34
    h = rows.cal_figures(p, _trace([A, A, A], [32, 32, 32]), _Pl(), mc, _Ctl())
    assert not h["through_cal"] and h["stays"] == [] and h["k_track"] is None


# ---- the worst over the draws ----

def _res(gain, spur):
    return {"gain_error_pct": gain, "spur_dbc": spur, "errors": []}


def test_worst_over_draws_in_both_orders():
    a, b = (3, _res(0.31, -38.2)), (7, _res(0.62, -44.0))
    for order in ([a, b], [b, a]):
        w = rows.worst_over_draws(order)
        assert w["gain"] == (0.62, 7)
        assert w["spur"] == (-38.2, 3)
    with pytest.raises(ValueError):
        rows.worst_over_draws([])
    with pytest.raises(ValueError, match="seed 5"):
        rows.worst_over_draws([a, (5, {"errors": ["12+1/256: no CAL before TRACK"]})])

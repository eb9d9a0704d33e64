"""The mismatch bench's netlist reader, draws, result readers and picks (benches/mismatch.py), and
the draw applied to the parameter file (model/rows.py with_mismatch), on inputs whose answers are
known."""
import json
import math
import pathlib

import numpy as np
import pytest

from benches import mismatch as mm
from benches import spice
from model import rows

ROOT = pathlib.Path(__file__).resolve().parents[1]

FRAGMENT = """* a fragment as signoff writes cells (N prefix)
.subckt foo a b
Nm1 a b 0 0 nmos_lvt l=20n nfin=4
Nm2 a b 0 0 pmos_lvt l=20n nfin=2 nf=3
Nm3 a b 0 0 nmos_lvt l=20n nfin=2 nf=2 m=5
Nm4 a b 0 0 nmos_lvt l=20n
+ nfin=3
xk a b bar m=2
ca a 0 1f
.ends foo

.subckt bar a b
Nq a b 0 0 nmos_lvt l=20n nfin=1 m=3
.ends bar
"""


def test_fins_of_each_instance():
    d = mm.devices(FRAGMENT, "foo")
    assert [x["path"] for x in d] == ["Nm1", "Nm2", "Nm3", "Nm4", "xk.Nq"]
    assert [x["fins"] for x in d] == [4, 6, 20, 3, 6]
    assert [(x["nfin"], x["nf"], x["m"]) for x in d] == [(4, 1, 1), (2, 3, 1), (2, 2, 5),
                                                           (3, 1, 1), (1, 1, 3)]
    assert d[1]["model"] == "pmos_lvt"


@pytest.mark.parametrize("bad", ["nfin=four", "nfin=2.5", "nfin=0", "nf=-1"])
def test_garbled_count_fails(bad):
    text = FRAGMENT.replace("nfin=4", bad)
    with pytest.raises(spice.SimulationError):
        mm.devices(text, "foo")


def test_missing_cell_fails():
    with pytest.raises(spice.SimulationError):
        mm.devices(FRAGMENT, "nokit_cell")


def test_sigma_per_fin_known_answer():
    per_fin, lo, hi, n = mm.sigma_summary(FRAGMENT, 0.020, cells=("foo",))
    assert per_fin == 0.020
    assert n == 5
    assert lo == pytest.approx(0.020 / math.sqrt(20), abs=0)
    assert hi == pytest.approx(0.020 / math.sqrt(3), abs=0)
    d = mm.devices(FRAGMENT, "foo")
    dv = mm.draw(d, 3, 0.020, "foo")
    z = np.random.default_rng(mm.cell_seed(3, "foo")).standard_normal(5)
    assert dv == pytest.approx(z * 0.020 / np.sqrt([4, 6, 20, 3, 6]), abs=1e-18)


def test_sigma_scales_as_one_over_root_fins():
    many = [{"fins": 16}] * 20000
    dv = mm.draw(many, 1, 0.020, "x")
    assert np.std(dv) == pytest.approx(0.005, rel=0.02)      # 20 mV / 4, not 20 mV or 10 mV


def test_seeds_reproducible_and_distinct():
    a, va = mm.die_cells(FRAGMENT, 3, 0.02, "s3", cells=("foo",))
    b, vb = mm.die_cells(FRAGMENT, 3, 0.02, "s3", cells=("foo",))
    c, vc = mm.die_cells(FRAGMENT, 4, 0.02, "s4", cells=("foo",))
    assert a == b and va == vb
    assert list(va.values()) != list(vc.values())
    assert a.count("delvtrand=") == 5
    assert ".subckt foo_s3 a b" in a and ".subckt foo_s3_xk a b" in a
    assert "xk a b foo_s3_xk m=2" in a
    nom, vn = mm.die_cells(FRAGMENT, None, 0.02, "nom", cells=("foo",))
    assert "delvtrand" not in nom and all(v == 0 for v in vn.values())


def test_cell_streams_independent():
    both = FRAGMENT + ".subckt baz a b\nNz a b 0 0 nmos_lvt l=20n nfin=2\n.ends baz\n"
    _, v1 = mm.die_cells(both, 5, 0.02, "s5", cells=("foo",))
    _, v2 = mm.die_cells(both, 5, 0.02, "s5", cells=("baz", "foo"))
    assert all(v2[k] == v for k, v in v1.items())


def test_cells_of_the_project_parse():
    text = "\n".join((ROOT / "circuits" / ("%s.sp" % c)).read_text()
                     for c in ("bias", "cp", "pfd"))
    n = {c: len(mm.devices(text, c)) for c in mm.DRAWN_CELLS}
    # cp: 94 devices since the self-balanced pump (65 with the replica before); bias 28 since the
    # diode under its reference device and the start-up of two devices (31 with the cell for
    # per-fin mismatch, 10 before it): mn1 and mn2 4, md0 1, mp3..mp7 20, ms1 and ms2 2, mpoff 1
    assert n == {"bias": 28, "cp": 94, "pfd": 49}


def test_worst_of_both_orders():
    assert mm.worst_of({"s1": 1.0, "s2": -3.0}) == ("s2", -3.0)
    assert mm.worst_of({"s1": -3.0, "s2": 1.0}) == ("s1", -3.0)
    assert mm.worst_of({"s2": 2.0, "s1": -2.0}) == ("s1", -2.0)    # equals: the first sorted
    with pytest.raises(ValueError):
        mm.worst_of({})
    with pytest.raises(ValueError):
        mm.worst_of({"s1": float("nan"), "s2": 1.0})


def _table(tmp_path, text, name="t.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_read_table_and_currents(tmp_path):
    p = _table(tmp_path, "v-sweep i(vmunom) i(vmdnom)\n0.15 1e-5 -2e-5\n0.175 1.1e-5 -2.1e-5\n"
                         "0.2 1.2e-5 -2.2e-5\n")
    cols = mm.read_table(p, ["i(vmunom)", "i(vmdnom)"])
    cur = mm.currents_from_table(cols, ["nom"], (0.15, 0.2))
    assert cur["nom"][0] == pytest.approx([1e-5, 1.2e-5], abs=0)
    assert cur["nom"][1] == pytest.approx([2e-5, 2.2e-5], abs=0)
    with pytest.raises(spice.SimulationError):
        mm.currents_from_table(cols, ["nom"], (0.15, 0.3))     # no such sweep point
    bad = mm.read_table(_table(tmp_path, "v i(vmunom) i(vmdnom)\n0.15 -1e-5 -2e-5\n"
                                         "0.2 1e-5 -2e-5\n", "b.txt"), [])
    with pytest.raises(spice.SimulationError):
        mm.currents_from_table(bad, ["nom"], (0.15,))           # a current of the wrong sign


@pytest.mark.parametrize("text", ["", "v i(a)\n", "v i(a)\n0.1 x\n0.2 3\n",
                                  "v i(a)\n0.1 1 2\n0.2 3 4\n", "v i(a)\n0.1 nan\n0.2 1\n"])
def test_read_table_garbled_fails(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        mm.read_table(_table(tmp_path, text), ["i(a)"])


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        mm.read_table(tmp_path / "none.txt", [])
    p = _table(tmp_path, "v i(a)\n0.1 1\n0.2 2\n")
    with pytest.raises(spice.SimulationError):
        mm.read_table(p, ["i(b)"])


def _reads(a0, i_dn=50e-6, i_up=50e-6, advances=np.arange(-8, 8.1, 2) * 1e-12):
    """Synthetic reads: charge of slope -i_dn where fb leads (advance above 0, the kink), -i_up
    where it lags, zero at a0; early = advance > -0.5 ps; up - dn width -a + 0.3 ps."""
    q0 = (i_dn if a0 > 0 else i_up) * a0
    out = []
    for a in advances:
        q = q0 - (i_dn if a > 0 else i_up) * a
        out.append((float(a), a > -0.5e-12, float(q), float(-a + 0.3e-12)))
    return out


def test_lock_advance_known_answer():
    assert mm.lock_advance(_reads(1.3e-12)) * 1e12 == pytest.approx(1.3, abs=1e-6)
    assert mm.lock_advance(_reads(-0.7e-12, i_dn=40e-6)) * 1e12 == pytest.approx(-0.7, abs=1e-6)
    # beyond the reads: the line of that side extended
    assert mm.lock_advance(_reads(14e-12)) * 1e12 == pytest.approx(14.0, abs=1e-6)
    assert mm.lock_advance(_reads(-20e-12)) * 1e12 == pytest.approx(-20.0, abs=1e-6)


def test_lock_advance_unsettled_read_fails():
    r = _reads(14e-12)
    r[-2] = (r[-2][0], r[-2][1], r[-2][2] - 0.5e-15, r[-2][3])     # 0.5 fC off its line
    with pytest.raises(spice.SimulationError):
        mm.lock_advance(r)


def test_lock_advance_wrong_sign_fails():
    r = [(a, e, -q, w) for a, e, q, w in _reads(1e-12)]
    with pytest.raises(spice.SimulationError):
        mm.lock_advance(r)
    with pytest.raises(spice.SimulationError):
        mm.lock_advance(_reads(1e-12)[:2])


def test_pfd_offset_and_bracket():
    r = _reads(0.0)
    assert mm.pfd_offset(r) * 1e12 == pytest.approx(0.3, abs=1e-9)
    assert mm.bracket(r) == (-2e-12, 0.0)
    assert mm.bracket([(x[0], False) for x in r]) == ("none", "above")
    assert mm.bracket([(x[0], True) for x in r]) == ("none", "below")
    with pytest.raises(spice.SimulationError):
        mm.bracket([(-5e-12, True), (0.0, False), (5e-12, True)])
    assert mm.advances([], 7) == pytest.approx(list(np.linspace(-6e-12, 6e-12, 7)), abs=1e-24)
    inside = mm.advances(r, 3)                       # strictly inside the bracket (-2, 0) ps
    assert inside == pytest.approx([-1.5e-12, -1e-12, -0.5e-12], abs=1e-24)
    above = mm.advances([(x[0], False) for x in r], 2)   # all 0: the threshold lies above 8 ps
    assert above == pytest.approx([32e-12, 56e-12], abs=1e-24)
    below = mm.advances([(x[0], True) for x in r], 2)
    assert below == pytest.approx([-56e-12, -32e-12], abs=1e-24)
    mixed = mm.advances([(-1e-12, True), (-0.5e-12, False), (0.5e-12, True)], 3)
    assert mixed == pytest.approx([-1.05e-12, -0.75e-12, -0.45e-12], abs=1e-24)


def test_model_lock_advance_known_answer():
    assert rows.model_lock_advance(55e-6, 50e-6, 40e-12) * 1e12 == pytest.approx(4.0, abs=1e-9)
    assert rows.model_lock_advance(50e-6, 55e-6, 40e-12) * 1e12 == pytest.approx(-4.0, abs=1e-9)
    assert rows.model_lock_advance(50e-6, 50e-6, 40e-12) == 0.0
    with pytest.raises(ValueError):
        rows.model_lock_advance(0.0, 50e-6, 40e-12)


def _params():
    p = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
    return p


def test_with_mismatch_scales_and_moves():
    p = _params()
    vs = p["cp"]["vctrl_v"]
    n = len(vs)
    draw = {"seed": 9, "vctrl_v": vs, "lock_vctrl_v": 0.375, "code": 1,
            "ratio": {1: {"up": [1.1] * n, "dn": [1.0] * n}},
            "early_minus_lock_shift_s": -0.5e-12}
    q = rows.with_mismatch(p, draw)
    assert q["cp"]["i_up_a"][1] == pytest.approx([1.1 * x for x in p["cp"]["i_up_a"][1]],
                                                 rel=1e-12, abs=0)
    assert q["cp"]["i_dn_a"][1] == p["cp"]["i_dn_a"][1]
    assert q["cp"]["i_up_a"][0] == p["cp"]["i_up_a"][0]          # codes not drawn stay
    iu = np.interp(0.375, vs, p["cp"]["i_up_a"][1])
    idn = np.interp(0.375, vs, p["cp"]["i_dn_a"][1])
    w = p["pfd"]["reset_pulse_s"]
    plant = rows.model_lock_advance(1.1 * iu, idn, w) - rows.model_lock_advance(iu, idn, w)
    assert plant * 1e12 == pytest.approx(w * 0.1 * iu / idn * 1e12, abs=0.02)   # about 4 ps
    assert q["early"]["threshold_s"] == pytest.approx(
        p["early"]["threshold_s"] - 0.5e-12 + plant, abs=1e-18)
    assert p["cp"]["i_up_a"][1][0] != q["cp"]["i_up_a"][1][0]     # the original untouched
    with pytest.raises(ValueError):
        rows.with_mismatch(p, dict(draw, ratio={1: {"up": [1.1] * (n - 1), "dn": [1.0] * n}}))
    with pytest.raises(ValueError):
        rows.with_mismatch(p, dict(draw, early_minus_lock_shift_s=float("nan")))


def test_lock_points():
    r = _reads(1.3e-12)
    assert mm.lock_points(r, 0.0) == []                       # held: no more points
    far = _reads(14e-12, advances=np.array([-6, -3.6, -1.2, 3.6]) * 1e-12)
    pts = mm.lock_points(far, 0.0)
    assert len(pts) == 2 and pts[1] - pts[0] == pytest.approx(3e-12, abs=1e-24)
    assert 0.5 * (pts[0] + pts[1]) > 6e-12                    # beyond the reads, on the up side


# ---- the figures of a die, the summary and the draw the model takes: known answers -------------

def test_early_figures_known_answer():
    """Reads with early = 1 above 2.5 ps (advances -8 .. 8 ps by 2): the bracket is 2 .. 4 ps,
    so the threshold is its middle, 3 ps (not their sum, 6, nor half their gap, 1), and its
    resolution 2 ps; the lock at 1.3 ps, the PFD offset 0.3 ps."""
    r = [(a, a > 2.5e-12, q, w) for a, _, q, w in _reads(1.3e-12)]
    e = mm.early_figures(r, r)
    assert e["threshold_s"] * 1e12 == pytest.approx(3.0, abs=1e-9)
    assert e["resolution_s"] * 1e12 == pytest.approx(2.0, abs=1e-9)
    assert e["lock_s"] * 1e12 == pytest.approx(1.3, abs=1e-6)
    assert e["pfd_offset_s"] * 1e12 == pytest.approx(0.3, abs=1e-9)
    # below zero: -5 .. -3 ps gives -4 ps
    r = [(a, a > -4.5e-12, q, w) for a, _, q, w in _reads(1.3e-12, advances=np.arange(-9, 8.1, 2) * 1e-12)]
    assert mm.early_figures(r, r)["threshold_s"] * 1e12 == pytest.approx(-4.0, abs=1e-9)
    with pytest.raises(spice.SimulationError):
        mm.early_figures([(x[0], False) + x[2:] for x in r], r)    # early never flips


def _die(seed, up, dn, threshold_ps, lock_ps, pfd_ps=0.0, balance_ps=None):
    """A die of the summary's input: currents up(v), dn(v) in uA on the bench's grid, code 1;
    the advance of equal widths at the PFD offset unless BALANCE_PS is given."""
    vs = mm.CP_VCTRL_V
    return {"seed": seed, "i_up_a": {1: [up(v) * 1e-6 for v in vs]},
            "i_dn_a": {1: [dn(v) * 1e-6 for v in vs]},
            "threshold_s": threshold_ps * 1e-12, "lock_s": lock_ps * 1e-12,
            "early_minus_lock_s": (threshold_ps - lock_ps) * 1e-12,
            "pfd_offset_s": pfd_ps * 1e-12, "resolution_s": 0.1e-12,
            "balance_s": (pfd_ps if balance_ps is None else balance_ps) * 1e-12}


def _res(order=1):
    dies = [("nom", _die(None, lambda v: 10.0, lambda v: 10.0, 1.0, 0.5)),
            # up 12, dn 9 uA: up 28.57 % over dn at every vctrl
            ("s1", _die(1, lambda v: 12.0, lambda v: 9.0, 3.0, -2.0, 0.2)),
            # up 9, dn 11 uA at 0.375 V, dn rising 20 uA/V: -20 % there, +18.18 % at 0.2 V and
            # -40 % at 0.5 V
            ("s2", _die(2, lambda v: 9.0, lambda v: 11.0 + 20.0 * (v - 0.375), -1.5, 1.0, -0.4))]
    return {"seeds": [1, 2], "codes": [1], "vctrl_v": list(mm.CP_VCTRL_V),
            "lock_vctrl_v": 0.375, "early_code": 1, "dies": dict(dies[::order])}


@pytest.mark.parametrize("order", [1, -1])
def test_summarise_known_answers(order):
    res = mm.summarise(_res(order))
    d = res["dies"]
    assert d["s1"]["i_up_lock_a"] == pytest.approx(12e-6, rel=1e-12, abs=0)
    assert d["s1"]["i_dn_lock_a"] == pytest.approx(9e-6, rel=1e-12, abs=0)
    assert d["s2"]["i_dn_lock_a"] == pytest.approx(11e-6, rel=1e-12, abs=0)
    # +: up over dn (100 (up - dn) / their mean)
    assert d["s1"]["updn_pct"] == pytest.approx(3 / 10.5 * 100, rel=1e-9)
    assert d["s2"]["updn_pct"] == pytest.approx(-20.0, rel=1e-9)
    assert d["nom"]["updn_pct"] == 0.0
    assert d["s1"]["updn_range_pct"] == pytest.approx(3 / 10.5 * 100, rel=1e-9)
    assert d["s2"]["updn_range_pct"] == pytest.approx(-40.0, rel=1e-9)      # at 0.5 V
    assert d["s1"]["icp_change_pct"] == pytest.approx(5.0, rel=1e-9)
    assert d["s2"]["icp_change_pct"] == pytest.approx(0.0, abs=1e-9)
    assert d["s1"]["early_shift_s"] * 1e12 == pytest.approx(4.5, abs=1e-9)
    assert d["s2"]["early_shift_s"] * 1e12 == pytest.approx(-3.0, abs=1e-9)
    assert d["s2"]["threshold_shift_s"] * 1e12 == pytest.approx(-2.5, abs=1e-9)
    w = res["worst"]
    assert w["updn_pct"][0] == "s1" and w["updn_pct"][1] == pytest.approx(28.5714, abs=1e-4)
    assert w["updn_range_pct"] == ("s2", pytest.approx(-40.0, rel=1e-9))
    assert w["icp_change_pct"][0] == "s1"
    assert w["early_minus_lock_s"][0] == "s1"
    assert w["early_minus_lock_s"][1] * 1e12 == pytest.approx(5.0, abs=1e-9)
    assert w["early_shift_s"][0] == "s1"
    assert w["threshold_shift_s"][0] == "s2"
    assert w["pfd_offset_s"] == ("s2", pytest.approx(-0.4e-12, abs=1e-21))


@pytest.mark.parametrize("order", [1, -1])
def test_draw_for_known_answers(order):
    """The draw of s1 as the model takes it: up 1.2 and dn 0.9 times the nominal die's at every
    vctrl, early - lock moved by +4.5 ps; of s2: up 0.9, dn (11 + 20 (v - 0.375)) / 10."""
    res = mm.summarise(_res(order))
    d1 = mm.draw_for(res, "s1")
    assert d1["seed"] == 1 and d1["code"] == 1 and d1["lock_vctrl_v"] == 0.375
    assert d1["ratio"][1]["up"] == pytest.approx([1.2] * len(mm.CP_VCTRL_V), rel=1e-12)
    assert d1["ratio"][1]["dn"] == pytest.approx([0.9] * len(mm.CP_VCTRL_V), rel=1e-12)
    assert d1["early_minus_lock_shift_s"] * 1e12 == pytest.approx(4.5, abs=1e-9)
    assert d1["updn_pct"] == pytest.approx(3 / 10.5 * 100, rel=1e-9)
    d2 = mm.draw_for(res, "s2")
    assert d2["ratio"][1]["up"] == pytest.approx([0.9] * len(mm.CP_VCTRL_V), rel=1e-12)
    assert d2["ratio"][1]["dn"] == pytest.approx(
        [(11.0 + 20.0 * (v - 0.375)) / 10.0 for v in mm.CP_VCTRL_V], rel=1e-12)
    assert d2["early_minus_lock_shift_s"] * 1e12 == pytest.approx(-3.0, abs=1e-9)
    # the model's currents then follow: up scaled by 1.2, dn by 0.9
    p = _params()
    q = rows.with_mismatch(p, d1)
    assert q["cp"]["i_up_a"][1] == pytest.approx([1.2 * x for x in p["cp"]["i_up_a"][1]],
                                                 rel=1e-12, abs=0)
    assert q["cp"]["i_dn_a"][1] == pytest.approx([0.9 * x for x in p["cp"]["i_dn_a"][1]],
                                                 rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_known_answer_both_orders(order):
    """Deviations from the nominal -1.0 of +3, -4, 0 and 0: rms sqrt(25 / 4) = 2.5, worst the
    seed at -4 (a mean-centred standard deviation would read 2.59 and the sample one 2.99)."""
    items = [("s1", 2.0), ("s2", -5.0), ("s3", -1.0), ("s4", -1.0)][::order]
    sigma, k, w = mm.spread(dict(items), -1.0)
    assert sigma == pytest.approx(2.5, rel=1e-12)
    assert (k, w) == ("s2", pytest.approx(-4.0, rel=1e-12))


def test_spread_of_summarise():
    res = mm.summarise(_res(1))
    sp = res["spread"]
    # thresholds against the nominal die's: s2 -2.5 ps (test_summarise_known_answers)
    assert sp["threshold_s"][1] == "s2"
    assert sp["threshold_s"][2] * 1e12 == pytest.approx(-2.5, abs=1e-9)
    d = res["dies"]
    dev = [d[t]["threshold_s"] - d["nom"]["threshold_s"] for t in ("s1", "s2")]
    assert sp["threshold_s"][0] == pytest.approx(math.sqrt(sum(x * x for x in dev) / 2),
                                                 rel=1e-12, abs=0)
    res.update(sigma={"per_fin_v": 0.02, "min_v": 0.01, "max_v": 0.02, "devices": 3},
               early_runs=2)
    names = dict(mm.figures(res))
    assert names["sigma_threshold_ps"] == pytest.approx(sp["threshold_s"][0] * 1e12, rel=1e-12)
    assert names["worst_threshold_ps"] == pytest.approx(2.5, abs=1e-9)
    assert names["worst_threshold_seed"] == 2
    # threshold - offset: nom 1.0 - 0.0, s1 3.0 - 0.2, s2 -1.5 - (-0.4): +1.8 and -2.1 ps
    assert names["nom_early_minus_balance_ps"] == pytest.approx(1.0, abs=1e-9)
    assert names["worst_early_minus_balance_ps"] == pytest.approx(2.1, abs=1e-9)
    assert names["sigma_early_minus_balance_ps"] == pytest.approx(
        math.sqrt((1.8 ** 2 + 2.1 ** 2) / 2), rel=1e-9)


@pytest.mark.parametrize("values, nominal", [({}, 0.0), ({"s1": float("nan")}, 0.0),
                                             ({"s1": 1.0}, float("inf"))])
def test_spread_garbled_fails(values, nominal):
    with pytest.raises(ValueError):
        mm.spread(values, nominal)


def _kinked_reads(kink, lock, i_up=60e-6, i_dn=40e-6, advances=np.arange(-8, 8.1, 1) * 1e-12):
    """Reads whose up and dn pulses are equally wide at KINK (up width - dn width = kink - a), so
    that the charge a cycle bends there: slope -i_dn above it (fb leads, dn the longer pulse),
    -i_up below it; zero at LOCK, below the kink."""
    assert lock < kink
    out = []
    for a in advances:
        q = -i_up * (a - lock) if a < kink else -i_up * (kink - lock) - i_dn * (a - kink)
        out.append((float(a), a > -0.5e-12, float(q), float(kink - a)))
    return out


def test_equal_width_advance_is_plus_the_offset():
    """The kink lies where up width - dn width is zero: at +3 ps when up pulses are 3 ps longer
    at zero advance (the PFD offset +3 ps), not at -3 ps."""
    r = _kinked_reads(3e-12, 2e-12)
    assert mm.pfd_offset(r) * 1e12 == pytest.approx(3.0, abs=1e-9)
    assert mm.equal_width_advance(r) * 1e12 == pytest.approx(3.0, abs=1e-9)
    r2 = [(a, e, q, 2.0 * w) for a, e, q, w in r]        # widths falling 2:1: the zero stays
    assert mm.equal_width_advance(r2) * 1e12 == pytest.approx(3.0, abs=1e-9)


def test_early_figures_lock_fit_takes_the_kinks_side():
    """With unequal currents the lock fit must take only the reads below the kink (+3 ps): then
    the lock is 2 ps exactly; with the kink put at -3 ps the fit takes reads of both slopes and
    the lock moves."""
    r = _kinked_reads(3e-12, 2e-12)
    assert mm.early_figures(r, r)["lock_s"] * 1e12 == pytest.approx(2.0, abs=1e-6)
    wrong = mm.lock_advance(r, kink=-3e-12)
    assert abs(wrong * 1e12 - 2.0) > 1e-3


def test_equal_width_advance_garbled_fails():
    r = _kinked_reads(3e-12, 2e-12)
    with pytest.raises(spice.SimulationError):
        mm.equal_width_advance([(a, e, q, -w) for a, e, q, w in r])    # widths rise: garbled
    with pytest.raises(spice.SimulationError):
        mm.equal_width_advance(r[:2])


def test_early_figures_balance_is_the_width_lines_zero():
    """Widths falling 2:1 with the advance (up - dn = 2 (3 ps - a)): the PFD offset (the value at
    zero advance) is 6 ps, the advance of equal widths 3 ps; the lock fit's kink and balance_s
    take the 3 ps."""
    r = [(a, e, q, 2.0 * w) for a, e, q, w in _kinked_reads(3e-12, 2e-12)]
    e = mm.early_figures(r, r)
    assert e["pfd_offset_s"] * 1e12 == pytest.approx(6.0, abs=1e-9)
    assert e["balance_s"] * 1e12 == pytest.approx(3.0, abs=1e-9)
    assert e["lock_s"] * 1e12 == pytest.approx(2.0, abs=1e-6)


def test_early_minus_balance_takes_balance_not_offset():
    res = _res(1)
    res["dies"]["s1"]["balance_s"] = 1.0e-12          # offset 0.2 ps, equal widths at 1.0 ps
    out = mm.summarise(res)
    assert out["dies"]["s1"]["early_minus_balance_s"] * 1e12 == pytest.approx(2.0, abs=1e-9)


def test_early_measure_same_dies_whatever_the_workers(monkeypatch):
    """early_measure gives every die its own early_die result, the same for 1 and 3 workers, each
    with the Python CPU of the thread that searched it (a busy loop makes it non-zero)."""
    import time as _time
    from benches import mismatch as mm

    def fake(c, netlist_path, cells_path, folder, tag, code, t0, level, start2_end=None):
        assert t0 == 40e-9 and level == (0.5, len(tag) * 1e-3)
        t0 = _time.thread_time()
        while _time.thread_time() - t0 < 0.02:
            pass
        return {"threshold_s": len(tag) * 1e-12, "runs": 2 if tag == "nom" else 3}
    monkeypatch.setattr(mm, "early_die", fake)
    levels = {t: (0.5, len(t) * 1e-3) for t, _ in mm.dies((1, 2, 3))}
    one, r1 = mm.early_measure({}, "n", "c", "f", (1, 2, 3), 1, 40e-9, levels, workers=1)
    three, r3 = mm.early_measure({}, "n", "c", "f", (1, 2, 3), 1, 40e-9, levels, workers=3)
    assert set(one) == set(three) == {t for t, _ in mm.dies((1, 2, 3))}
    assert r1 == r3 == 3
    for t in one:
        assert one[t]["threshold_s"] == three[t]["threshold_s"]
        assert one[t]["python_cpu_s"] >= 0.02 and three[t]["python_cpu_s"] >= 0.02


# ---- the bias cell's outputs and the DTC's full scale over the dies (bias_spread, full_scale) ----

def _cur(**dies):
    return {t: {"cp": a, "dtc": b, "vco": v} for t, (a, b, v) in dies.items()}


def test_bias_spread_known_answer():
    cur = _cur(nom=(10e-6, 10e-6, 10e-6), s1=(10.5e-6, 9.2e-6, 10.1e-6),
               s2=(9.7e-6, 10.3e-6, 11.2e-6))
    sp = mm.bias_spread(cur)
    assert sp["pct"]["cp"]["s1"] == pytest.approx(5.0)
    assert sp["worst"]["cp"] == ("s1", pytest.approx(5.0))
    assert sp["worst"]["dtc"] == ("s1", pytest.approx(-8.0))      # the sign is kept
    assert sp["worst"]["vco"] == ("s2", pytest.approx(12.0))
    assert sp["worst_pct"] == pytest.approx(12.0) and sp["worst_output"] == "vco"


@pytest.mark.parametrize("order", [("s1", "s2"), ("s2", "s1")])
def test_bias_spread_picks_the_worst_in_both_orders(order):
    vals = {"s1": (9.0e-6, 10e-6, 10e-6), "s2": (10.6e-6, 10e-6, 10e-6)}
    cur = {"nom": {"cp": 10e-6, "dtc": 10e-6, "vco": 10e-6}}
    for t in order:
        cur[t] = dict(zip(("cp", "dtc", "vco"), vals[t]))
    sp = mm.bias_spread(cur)
    assert sp["worst"]["cp"] == ("s1", pytest.approx(-10.0))       # |-10| beats +6
    assert sp["worst_pct"] == pytest.approx(10.0)


def test_bias_spread_bad_input_fails():
    with pytest.raises(ValueError):
        mm.bias_spread(_cur(s1=(1e-5, 1e-5, 1e-5)))                 # no nominal die
    with pytest.raises(ValueError):
        mm.bias_spread(_cur(nom=(1e-5, 1e-5, 1e-5)))                # no seed
    with pytest.raises(ValueError):
        mm.bias_spread(_cur(nom=(0.0, 1e-5, 1e-5), s1=(1e-5, 1e-5, 1e-5)))
    with pytest.raises(ValueError):
        mm.bias_spread(_cur(nom=(1e-5, 1e-5, 1e-5), s1=(float("nan"), 1e-5, 1e-5)))
    with pytest.raises(KeyError):
        mm.bias_spread({"nom": {"cp": 1e-5, "dtc": 1e-5, "vco": 1e-5}, "s1": {"cp": 1e-5}})


def test_bias_table_known_answer_and_garbled(tmp_path):
    names = " ".join("i(vmb%s%s)" % (o, t) for t in ("nom", "s1") for o in ("cp", "dtc", "vco"))
    p = _table(tmp_path, "v-sweep %s\n0 1e-5 1.1e-5 0.9e-5 2e-5 2.1e-5 1.9e-5\n"
                         "0.001 5 5 5 5 5 5\n" % names)
    cur = mm.bias_from_table(mm.read_table(p, []), ["nom", "s1"])
    assert cur["nom"] == pytest.approx({"cp": 1e-5, "dtc": 1.1e-5, "vco": 0.9e-5})
    assert cur["s1"]["vco"] == pytest.approx(1.9e-5)               # the first row, not the second
    with pytest.raises(spice.SimulationError):
        mm.bias_from_table(mm.read_table(p, []), ["nom", "s2"])     # a die missing
    q = _table(tmp_path, "v-sweep %s\n0 1e-5 -1e-5 1e-5 1e-5 1e-5 1e-5\n0.001 1 1 1 1 1 1\n"
               % names, "q.txt")
    with pytest.raises(spice.SimulationError):
        mm.bias_from_table(mm.read_table(q, []), ["nom", "s1"])     # a current of the wrong sign


def test_full_scale_known_answer_and_bad():
    assert mm.full_scale([300e-12, 710e-12]) == pytest.approx(410e-12)
    with pytest.raises(spice.SimulationError):
        mm.full_scale([710e-12, 300e-12])                            # code 255 before code 0
    with pytest.raises(spice.SimulationError):
        mm.full_scale([300e-12])                                     # a code missing
    with pytest.raises(spice.SimulationError):
        mm.full_scale([300e-12, float("nan")])
    with pytest.raises(spice.SimulationError):
        mm.full_scale([-1e-12, 400e-12])


@pytest.mark.parametrize("order", [("s1", "s2"), ("s2", "s1")])
def test_worst_full_scale_both_orders(order):
    v = {"s1": 380e-12, "s2": 420e-12}
    fs = {"nom": 300e-12}                                            # the nominal die is left out
    for t in order:
        fs[t] = v[t]
    assert mm.worst_full_scale(fs) == ("s1", pytest.approx(380e-12))
    with pytest.raises(ValueError):
        mm.worst_full_scale({"nom": 400e-12})
    with pytest.raises(ValueError):
        mm.worst_full_scale({"nom": 400e-12, "s1": float("nan")})


DIE = """.subckt dtc_s1 a b
Nmid1 a b 0 0 nmos_rvt l=20n nfin=2 delvtrand=1.0e-03
Nmic a b 0 0 nmos_rvt l=20n nfin=2 delvtrand=2.0e-03
.ends dtc_s1
.subckt bias_s1 a b
Nmp3 a b 0 0 pmos_rvt l=20n nfin=2 delvtrand=3.0e-03
.ends bias_s1
"""


def test_keep_draws():
    out = mm.keep_draws(DIE, "dtc_s1", ("mid1",))
    lines = out.splitlines()
    assert "delvtrand=1.0e-03" in lines[1]
    assert "delvtrand" not in lines[2] and lines[2].startswith("Nmic a b 0 0 nmos_rvt")
    assert "delvtrand=3.0e-03" in lines[5]                           # another cell: as it was
    with pytest.raises(spice.SimulationError):
        mm.keep_draws(DIE, "dtc_s1", ("mid1", "mim1"))               # a device the die lacks


def test_dtc_drawn_is_the_whole_input_mirror():
    # every device of the DTC's input mirror (the diode stack mid* and the output stack mim* of
    # circuits/dtc.sp, whose ratio sets the ramp current) is drawn, and nothing else
    cell = mm.subckts((ROOT / "circuits" / "dtc.sp").read_text())["dtc"]["body"]
    mirror = [st.split()[0].lower() for st in cell if mm.is_transistor(st)
              and st.split()[0].lower().startswith(("mid", "mim"))]
    assert len(mirror) == 24 and len(mm.DTC_DRAWN) == 24
    assert sorted(mirror) == sorted(mm.DTC_DRAWN)
    die = mm.keep_draws("\n".join([".subckt dtc_s1 a b"] + ["N%s a b 0 0 nmos_rvt l=20n nfin=12 "
                                   "delvtrand=1e-3" % n for n in mirror + ["mic", "mdm"]] +
                                   [".ends dtc_s1"]), "dtc_s1", mm.DTC_DRAWN)
    assert die.count("delvtrand=") == 24


def test_bias_dtc_figures_names():
    cur = _cur(nom=(10e-6, 10e-6, 10e-6), s3=(10.4e-6, 9.5e-6, 10e-6))
    figs = dict(mm.bias_dtc_figures(cur, mm.bias_spread(cur), {"nom": 400e-12, "s3": 390e-12}))
    assert figs["bias_spread_pct"] == pytest.approx(5.0)
    assert figs["bias_spread_dtc_pct"] == pytest.approx(-5.0) and figs["bias_spread_dtc_seed"] == 3
    assert figs["dtc_full_scale_ps"] == pytest.approx(390.0) and figs["dtc_full_scale_seed"] == 3
    assert figs["dtc_full_scale_nom_ps"] == pytest.approx(400.0)
    assert figs["s3_bias_cp_ua"] == pytest.approx(10.4)


def test_dtc_deck_takes_a_die(monkeypatch):
    from benches import dtc as dtcb
    # each deck takes its bias cell's own levels (spice.bias_levels, a run of its own)
    monkeypatch.setattr(spice, "bias_levels", lambda c, net, cell="bias": (0.46, 0.40))
    c = {"name": "tt", "header": "h.spice", "vdd": 0.7}
    own, _, _ = dtcb.deck(c, "net.spice", [0, 255], 4.0e9)
    die, _, _ = dtcb.deck(c, "net.spice", [0, 255], 4.0e9, cells=("bias_s3", "dtc_s3", "d.sp"))
    assert " bias\n" in own and " dtc\n" in own and "d.sp" not in own
    assert "xbias vdd vss vdd ib_cp ib_dtc ib_vco bias_s3\n" in die
    assert " ib_dtc out dtc_s3\n" in die and ".include d.sp\n" in die
    # the rest of the deck is the bench's own: the same lines but the die's
    strip = lambda t: [x for x in t.splitlines() if "_s3" not in x and "d.sp" not in x  # noqa
                       and "xbias" not in x and "xdtc " not in x and "xbias.pg" not in x]
    assert strip(own) == strip(die)


# ---- the dies' settling and the early runs' first edge (settle_time .. settle_check) ----

def _settle_trace(tau, start=15e-9, a0=10e-3, level=0.55, t_end=52e-9, n=5201):
    """A level that lies a0 from LEVEL until START and then approaches it with time constant TAU."""
    t = np.linspace(0, t_end, n)
    return t, level - a0 * np.exp(-np.clip(t - start, 0, None) / tau)


def test_settle_time_known_answer():
    # 10 mV away, tau 4 ns: within 1 mV from 15 + 4 ln 10 = 24.21 ns on
    t, x = _settle_trace(4e-9)
    assert mm.settle_time(t, x, 0.55, 1e-3) * 1e9 == pytest.approx(15 + 4 * math.log(10), abs=0.011)
    # twice the time constant shows: 15 + 8 ln 10 = 33.42 ns
    t, x = _settle_trace(8e-9)
    assert mm.settle_time(t, x, 0.55, 1e-3) * 1e9 == pytest.approx(15 + 8 * math.log(10), abs=0.011)
    # a trace that is never away settles at its first point
    assert mm.settle_time(t, np.full_like(t, 0.55), 0.55, 1e-3) == 0.0


def test_settle_time_unsettled_and_garbled_fail():
    t, x = _settle_trace(40e-9)                    # still 4 mV off at 52 ns
    with pytest.raises(spice.SimulationError, match="end"):
        mm.settle_time(t, x, 0.55, 1e-3)
    t, x = _settle_trace(4e-9)
    bad = x.copy()
    bad[100] = np.nan
    for args in ((t, bad, 0.55, 1e-3), (t[:-1], x, 0.55, 1e-3), (t[::-1], x, 0.55, 1e-3),
                 (t, x, float("nan"), 1e-3), (t, x, 0.55, 0.0), (t[:2], x[:2], 0.55, 1e-3)):
        with pytest.raises(spice.SimulationError):
            mm.settle_time(*args)


def test_die_settle_time_takes_the_later_of_pb_and_xj():
    t, pb = _settle_trace(4e-9, level=0.55)               # pb within 1 mV at 24.21 ns
    _, xj = _settle_trace(6e-9, a0=20e-3, level=0.002)    # xj - vctrl within 2 mV at 28.82 ns
    want = 15 + 6 * math.log(10)
    assert mm.die_settle_time(t, pb, xj, (0.55, 0.002), 1e-3, 2e-3) * 1e9 == pytest.approx(
        want, abs=0.011)
    # swapped roles: pb slow, xj fast
    _, pb2 = _settle_trace(6e-9, a0=10e-3, level=0.55)    # 15 + 6 ln 10 as well
    _, xj2 = _settle_trace(2e-9, a0=20e-3, level=0.002)
    assert mm.die_settle_time(t, pb2, xj2, (0.55, 0.002), 1e-3, 2e-3) * 1e9 == pytest.approx(
        want, abs=0.011)


@pytest.mark.parametrize("order", [1, -1])
def test_settle_start_known_answer_both_orders(order):
    times = dict([("nom", 36.2e-9), ("s1", 37.6e-9), ("s2", 35.0e-9)][::order])
    # the latest, 37.6 ns, + 2 ns, rounded up to a whole ns: 40 ns (not 38 or 39)
    assert mm.settle_start(times) == pytest.approx(40e-9, abs=1e-15)
    assert mm.settle_start(times, pad=0.0) == pytest.approx(38e-9, abs=1e-15)
    late = dict(times, s2=49.5e-9)
    with pytest.raises(spice.SimulationError, match="s2"):
        mm.settle_start(late)                       # 52 ns is beyond SETTLE_MAX_T0
    for bad in ({}, {"s1": float("nan")}, {"s1": -1e-9}):
        with pytest.raises(ValueError):
            mm.settle_start(bad)


def test_settle_check_settled_and_unsettled():
    t, pb = _settle_trace(4e-9, level=0.55)
    _, xj = _settle_trace(4e-9, a0=20e-3, level=0.002)
    # at 40 ns: pb exp(-25/4) x 10 mV = 0.019 mV over the 2 ns before it, xj 0.074 mV at 38 ns
    d = mm.settle_check(t, pb, xj, (0.55, 0.002), 40e-9)
    assert d[0] * 1e3 == pytest.approx(10 * math.exp(-23 / 4), abs=0.002)
    assert d[1] * 1e3 == pytest.approx(20 * math.exp(-23 / 4), abs=0.004)
    # at 24 ns: pb 2.3 mV from its level at 22 ns: not settled
    with pytest.raises(spice.SimulationError, match="not settled"):
        mm.settle_check(t, pb, xj, (0.55, 0.002), 24e-9)
    # a level read wrong by 3 mV (another die's) fails however long the die had
    with pytest.raises(spice.SimulationError, match="not settled"):
        mm.settle_check(t, pb, xj, (0.553, 0.002), 50e-9)
    with pytest.raises(spice.SimulationError):
        mm.settle_check(t[:3], pb[:3], xj[:3], (0.55, 0.002), 40e-9)   # no points before it


def test_idle_levels_known_and_missing():
    cols = {"x": np.array([0.35, 0.375, 0.4]),
            "v(xcinom.pb)": np.array([0.5, 0.552, 0.6]),
            "v(xcinom.xj)": np.array([0.351, 0.3771, 0.401]),
            "v(xcis1.pb)": np.array([0.5, 0.549, 0.6]),
            "v(xcis1.xj)": np.array([0.351, 0.3735, 0.401])}
    lv = mm.idle_levels(cols, ["nom", "s1"], 0.375)
    assert lv["nom"] == (pytest.approx(0.552, abs=1e-12), pytest.approx(0.0021, abs=1e-12))
    assert lv["s1"] == (pytest.approx(0.549, abs=1e-12), pytest.approx(-0.0015, abs=1e-12))
    with pytest.raises(spice.SimulationError):
        mm.idle_levels(cols, ["nom", "s2"], 0.375)
    with pytest.raises(spice.SimulationError):
        mm.idle_levels(cols, ["nom"], 0.38)


def test_die_settle_bias_start_and_settle():
    t, pb = _settle_trace(4e-9, level=0.55)
    _, xj = _settle_trace(4e-9, a0=20e-3, level=0.002)
    _, ib = _settle_trace(2e-9, start=5e-9, a0=10e-6, level=10e-6)   # from 0 to 10 uA
    cols = {"v(xcs1.pb)": pb, "v(xcs1.xj)": xj + 0.375, "v(vctrls1)": np.full_like(t, 0.375),
            "i(vibs1)": ib}
    st, bs = mm.die_settle(t, cols, "s1", (0.55, 0.002))
    # pb within 1 mV at 15 + 4 ln 10, xj within 2 mV at 15 + 4 ln 10; bias within 2 % at
    # 5 + 2 ln 50
    assert st * 1e9 == pytest.approx(15 + 4 * math.log(10), abs=0.011)
    assert bs * 1e9 == pytest.approx(5 + 2 * math.log(50), abs=0.011)
    cols["i(vibs1)"] = ib * 0
    with pytest.raises(spice.SimulationError):
        mm.die_settle(t, cols, "s1", (0.55, 0.002))


def test_settle_deck_one_die():
    c = {"name": "tt", "header": "h.sp", "fref": 250e6, "vdd": 0.7}
    name, deck, vecs = mm.settle_deck(c, "n.sp", "cells.sp", "s3", 1)
    assert name == "mm_settle_s3"
    assert "bias_s3" in deck and "cp_s3" in deck and "bias_s4" not in deck
    assert vecs == ["v(xcs3.pb)", "v(xcs3.xj)", "v(vctrls3)", "i(vibs3)"]
    assert ".tran 0.5p %.6e 0 %s uic" % (mm.SETTLE_STOP, mm.MAX_STEP) in deck


def test_early_deck_first_edge_and_breakpoints():
    c = {"name": "tt", "header": "h.sp", "fref": 250e6, "vdd": 0.7}
    deck, vecs, ncyc = mm.early_deck(c, "n.sp", "cells.sp", "x", ["s1"], {"s1": [0.0, 1e-12]}, 1,
                                     40e-9, 19e-9)
    assert "v(xcs1.pb)" in vecs and "v(xcs1.xj)" in vecs and "v(vctrls1)" in vecs
    assert "4.000000e-08 0 4.001500e-08 {vdd}" in deck         # the first ref edge at 40 ns
    bp = mm.breakpoints([40e-9], [[40e-9]], 4e-9, 41e-9, 40e-9, 19e-9)
    start = [x for x in bp if x < 39e-9]
    # every 10 ps to 2 ns, every 40 ps from 2 ns up to 19 ns, none from there to the edge
    assert max(start) == pytest.approx(19e-9 - 40e-12, abs=1e-15)
    assert len(start) == 199 + int(round((19e-9 - 2e-9) / 40e-12))
    with pytest.raises(ValueError):
        mm.early_deck(c, "n.sp", "cells.sp", "x", ["s1"], {"s1": [0.0]}, 1, 0.0)


def _settle_res():
    dies = {"nom": {"seed": None, "lock_residual_c": 0.011e-15},
            "s1": {"seed": 1, "lock_residual_c": 0.032e-15},
            "s2": {"seed": 2, "lock_residual_c": 0.021e-15}}
    return {"dies": dies, "settle_s": {"nom": 36.1e-9, "s1": 35.2e-9, "s2": 37.4e-9},
            "bias_start_s": {"nom": 13.6e-9, "s1": 15.3e-9, "s2": 12.1e-9},
            "first_edge_s": 40e-9, "start2_end_s": 17.3e-9,
            "settle_dev_v": {"nom": (0.11e-3, 0.21e-3), "s1": (0.31e-3, 0.12e-3),
                             "s2": (0.05e-3, 0.41e-3)}}


def test_settle_figures_each_name_its_own_quantity():
    f = dict(mm.settle_figures(_settle_res()))
    assert f["first_edge_ns"] == pytest.approx(40.0, abs=1e-9)
    assert f["start_breakpoints_end_ns"] == pytest.approx(17.3, abs=1e-9)
    assert f["s1_settle_ns"] == pytest.approx(35.2, abs=1e-9)
    assert f["s2_bias_start_ns"] == pytest.approx(12.1, abs=1e-9)
    assert f["worst_settle_ns"] == pytest.approx(37.4, abs=1e-9) and f["worst_settle_seed"] == 2
    assert f["settle_pb_mv"] == pytest.approx(0.31, abs=1e-9)
    assert f["settle_xj_mv"] == pytest.approx(0.41, abs=1e-9)
    assert f["s1_lock_residual_fc"] == pytest.approx(0.032, abs=1e-12)
    assert f["worst_lock_residual_fc"] == pytest.approx(0.032, abs=1e-12)
    r = _settle_res()
    r["settle_s"]["nom"] = 39.0e-9                   # the nominal die the latest: seed 0
    f = dict(mm.settle_figures(r))
    assert f["worst_settle_ns"] == pytest.approx(39.0, abs=1e-9) and f["worst_settle_seed"] == 0


# ---- the trim on each die and the calibration's code (segment_shares .. cal_figures) ----

def _shares(a):
    """{bal: i_up (uA)} of a die whose trim segments have shares A (k = 0..5) of 50 uA at mid."""
    out = {}
    for b in range(64):
        x = 1 - sum(a[k] for k in range(5) if (b >> k) & 1)
        u = 1 - (0 if (b >> 5) & 1 else a[5])
        out[b] = 50e-6 * u / x
    return out


A_NOM = {0: 1 / 231, 1: 2 / 231, 2: 4 / 231, 3: 8 / 231, 4: 16 / 231, 5: 32 / 231}
A_DRAWN = {0: 1.4 / 231, 1: 1.7 / 231, 2: 4.3 / 231, 3: 7.6 / 231, 4: 16.9 / 231, 5: 31.2 / 231}


def test_segment_shares_and_ratio_known():
    got = mm.segment_shares(_shares(A_DRAWN))
    for k in range(6):
        assert got[k] == pytest.approx(A_DRAWN[k], abs=1e-12)
    # the nominal trim: code 33 one unit up (1 / 230 of it), code 0 32 units down (32 / 231)
    assert mm.trim_ratio(A_NOM, 33) == pytest.approx(231 / 230, abs=1e-12)
    assert mm.trim_ratio(A_NOM, 0) == pytest.approx(199 / 231, abs=1e-12)
    assert mm.trim_ratio(A_NOM, 31) == pytest.approx(199 / 200, abs=1e-12)
    assert mm.trim_ratio(A_NOM, 63) == pytest.approx(231 / 200, abs=1e-12)
    assert mm.trim_ratio(A_NOM, 32) == 1.0
    err = mm.check_trim_model(got, _shares(A_DRAWN))
    assert set(err) == set(mm.TRIM_CHECKS) and max(abs(v) for v in err.values()) < 1e-9
    # an additive reading of the same segments (the current of each bit added) misses code 63
    add = dict(_shares(A_NOM))
    add[63] = 50e-6 * (1 + sum(A_NOM[k] for k in range(5)))
    with pytest.raises(spice.SimulationError, match="63"):
        mm.check_trim_model(mm.segment_shares(add), add)


def test_segment_shares_garbled_and_model_miss_fail():
    i = _shares(A_NOM)
    del i[36]
    with pytest.raises(spice.SimulationError):
        mm.segment_shares(i)
    i = _shares(A_NOM)
    i[40] = i[32] * 0.99                            # an add segment that takes current away
    with pytest.raises(spice.SimulationError):
        mm.segment_shares(i)
    i = _shares(A_NOM)
    i[63] *= 1.006                                  # 0.6 % off the model at code 63
    with pytest.raises(spice.SimulationError, match="63"):
        mm.check_trim_model(mm.segment_shares(i), i)
    with pytest.raises(ValueError):
        mm.trim_ratio(A_NOM, 64)


def test_lock_at_code_known_and_sign():
    # 1 % more up current, 40 uA up, 35 ps up pulse, 50 uA slope: +0.28 ps (fb earlier)
    a = mm.lock_at_code(-1.0e-12, -50e-6, 35e-12, 40e-6, 1.01)
    assert a * 1e12 == pytest.approx(-1.0 + 0.01 * 40 * 35 / 50, abs=1e-9)
    b = mm.lock_at_code(-1.0e-12, -50e-6, 35e-12, 40e-6, 0.98)
    assert b * 1e12 == pytest.approx(-1.0 - 0.02 * 40 * 35 / 50, abs=1e-9)
    for args in ((0.0, 50e-6, 35e-12, 40e-6, 1.0), (0.0, -50e-6, float("nan"), 40e-6, 1.0),
                 (float("nan"), -50e-6, 35e-12, 40e-6, 1.0)):
        with pytest.raises(spice.SimulationError):
            mm.lock_at_code(*args)


def test_cal_walk_known_paths():
    # lock - threshold = 0.2 ps a code from +1.3 ps at the mid code: down to 26 (+0.1) and 25
    # (-0.1); it turns at 25 and ends between 26 and 25; of the two 26 is the farther (0.1 vs
    # 0.1: the tie goes to the larger code)
    w = mm.cal_walk(lambda b: (1.3 + 0.2 * (b - 32)) * 1e-12)
    assert w["end"] == "cycle" and set(w["codes"]) == {25, 26}
    assert w["path"] == list(range(32, 24, -1))
    w = mm.cal_walk(lambda b: (1.25 + 0.2 * (b - 32)) * 1e-12)   # 26: +0.05, 25: -0.15
    assert w["code"] == 25
    # the other way: lock below the threshold by 0.9 ps: up to 37 (+0.1) from 36 (-0.1)
    w = mm.cal_walk(lambda b: (-0.95 + 0.2 * (b - 32)) * 1e-12)  # 36: -0.15, 37: +0.05
    assert w["end"] == "cycle" and w["codes"] == (36, 37) and w["code"] == 36
    # beyond the trim's reach: ends at 63 (cal_end) or at 0
    w = mm.cal_walk(lambda b: (-20.0 + 0.2 * (b - 32)) * 1e-12)
    assert w["end"] == "reach" and w["code"] == 63
    w = mm.cal_walk(lambda b: (20.0 + 0.2 * (b - 32)) * 1e-12)
    assert w["end"] == "reach" and w["code"] == 0
    # a tie: early's mean 1/2, done where it stands
    w = mm.cal_walk(lambda b: 0.0 if b == 30 else (b - 30) * 1e-13)
    assert w["end"] == "done" and w["code"] == 30
    with pytest.raises(ValueError):
        mm.cal_walk(lambda b: float("nan"))


def _cal_die(thr_ps, lock_ps, slope=-50e-6, w_up=35e-12):
    return {"threshold_s": thr_ps * 1e-12, "lock_s": lock_ps * 1e-12,
            "lock_slope_a_per_s": slope, "w_up_s": w_up}


def test_calibrate_die_known_answer():
    # nominal trim: 1 unit of 231 at 33 = 0.4348 %; 50 uA up, 35 ps, slope 50 uA: a code moves the
    # lock by 35 ps x 50 / 50 x 0.4348 % = 0.152 ps near the mid code
    i = _shares(A_NOM)
    r = mm.calibrate_die(_cal_die(-0.4, -2.0), i, 2.0e-12)       # lock 1.6 ps below early
    lock = lambda b: -2.0e-12 + (mm.trim_ratio(A_NOM, b) - 1) * 50e-6 * 35e-12 / 50e-6  # noqa
    assert r["end"] == "cycle"
    b0, b1 = r["codes"]
    assert (lock(b0) - -0.4e-12) * (lock(b1) - -0.4e-12) < 0       # the two codes straddle it
    assert r["code"] == max((b0, b1), key=lambda b: abs(lock(b) + 0.4e-12))
    assert r["early_minus_lock_s"] == pytest.approx(-0.4e-12 - lock(r["code"]), abs=1e-18)
    assert r["lsb"] == pytest.approx(abs(r["early_minus_lock_s"]) / 2.0e-12, abs=1e-12)
    assert r["code"] > 32                                          # more up: fb earlier
    assert r["step_s"] * 1e12 == pytest.approx(0.5 * (lock(33) - lock(31)) * 1e12, abs=1e-9)
    with pytest.raises(spice.SimulationError):
        mm.calibrate_die(_cal_die(-0.4, -2.0), i, 0.0)             # no LSB


@pytest.mark.parametrize("order", [1, -1])
def test_cal_figures_both_orders_and_names(order):
    i = _shares(A_NOM)
    dies = [("nom", mm.calibrate_die(_cal_die(-0.4, -0.5), i, 2.0e-12)),
            ("s1", mm.calibrate_die(_cal_die(-0.4, -2.0), i, 2.0e-12)),
            # beyond the reach: 30 ps below early, the trim's +15.5 % gives 5.4 ps
            ("s2", mm.calibrate_die(_cal_die(1.0, -29.0), _shares(A_DRAWN), 2.5e-12))]
    cal = dict(dies[::order])
    f = dict(mm.cal_figures(cal))
    assert f["s2_cal_code"] == 63 and f["s2_cal_reach_end"] == 1 and f["s1_cal_reach_end"] == 0
    s2 = cal["s2"]
    assert f["s2_early_minus_lock_cal_ps"] == pytest.approx(s2["early_minus_lock_s"] * 1e12,
                                                            abs=1e-9)
    assert f["s2_early_minus_lock_cal_lsb"] == pytest.approx(
        abs(s2["early_minus_lock_s"]) / 2.5e-12, abs=1e-9)
    assert f["s2_dtc_lsb_ps"] == pytest.approx(2.5, abs=1e-9)
    assert f["s1_dtc_lsb_ps"] == pytest.approx(2.0, abs=1e-9)
    assert f["worst_early_lock_cal_lsb"] == pytest.approx(f["s2_early_minus_lock_cal_lsb"], abs=0)
    assert f["worst_early_lock_cal_lsb_seed"] == 2
    assert f["worst_early_lock_cal_ps"] == pytest.approx(abs(f["s2_early_minus_lock_cal_ps"]),
                                                         abs=0)
    assert f["cal_reach_ends"] == 1
    assert f["s1_cal_step_ps"] == pytest.approx(cal["s1"]["step_s"] * 1e12, abs=1e-12)
    assert f["s1_cal_step_ps"] != f["s2_cal_step_ps"]
    # s1 the worse in ps, s2 in LSB: each worst reads its own figure
    cal["s1"] = dict(cal["s1"], early_minus_lock_s=-40e-12, lsb=0.5)
    f = dict(mm.cal_figures(cal))
    assert f["worst_early_lock_cal_ps_seed"] == 1 and f["worst_early_lock_cal_lsb_seed"] == 2


def test_lock_fit_slope_residual_and_up_width():
    # reads with an up width of 35 ps - a where fb lags (a < 0), 35 ps where it leads
    r = [x + (35e-12 - min(x[0], 0.0),) for x in _reads(-1.3e-12, i_up=60e-6)]
    f = mm.lock_fit(r)
    assert f["lock_s"] * 1e12 == pytest.approx(-1.3, abs=1e-6)
    assert f["slope_a_per_s"] == pytest.approx(-60e-6, abs=1e-12)
    assert f["residual_c"] < 1e-21
    assert f["w_up_s"] * 1e12 == pytest.approx(36.3, abs=1e-6)
    r2 = [x[:4] for x in r]                         # reads without the up width
    assert math.isnan(mm.lock_fit(r2)["w_up_s"])
    assert mm.lock_fit(r2)["lock_s"] == f["lock_s"]


def test_figures_each_name_its_own_quantity():
    """Every figure of figures() against its own known value: the dies of _res carry distinct
    thresholds (1, 3, -1.5 ps), locks (0.5, -2, 1 ps), PFD offsets (0, 0.2, -0.4 ps) and
    currents, so a figure that read another's quantity (the threshold's spread printed as the
    PFD offset's, say) fails here."""
    res = mm.summarise(_res(1))
    res.update(sigma={"per_fin_v": 0.02, "min_v": 0.011, "max_v": 0.019, "devices": 145},
               early_runs=3)
    f = dict(mm.figures(res))
    assert f["sigma_per_fin_mv"] == pytest.approx(20.0, abs=1e-9)
    assert f["sigma_min_mv"] == pytest.approx(11.0, abs=1e-9)
    assert f["sigma_max_mv"] == pytest.approx(19.0, abs=1e-9)
    assert f["devices_drawn"] == 145 and f["seeds"] == 2 and f["early_runs"] == 3
    assert f["lock_vctrl_v"] == 0.375 and f["pump_code"] == 1
    assert f["s1_i_up_ua"] == pytest.approx(12.0, abs=1e-9)
    assert f["s1_i_dn_ua"] == pytest.approx(9.0, abs=1e-9)
    assert f["s2_updn_pct"] == pytest.approx(-20.0, abs=1e-9)
    assert f["s2_updn_range_pct"] == pytest.approx(-40.0, abs=1e-9)
    assert f["s1_early_threshold_ps"] == pytest.approx(3.0, abs=1e-9)
    assert f["s1_lock_ps"] == pytest.approx(2.0, abs=1e-9)          # fb - ref: minus the advance
    assert f["s2_early_minus_lock_ps"] == pytest.approx(-2.5, abs=1e-9)
    assert f["s2_pfd_offset_ps"] == pytest.approx(-0.4, abs=1e-9)
    assert f["s1_early_resolution_ps"] == pytest.approx(0.1, abs=1e-9)
    assert f["worst_updn_pct"] == pytest.approx(3 / 10.5 * 100, abs=1e-9)
    assert f["worst_updn_seed"] == 1
    assert f["worst_updn_range_pct"] == pytest.approx(40.0, abs=1e-9)
    assert f["worst_icp_change_pct"] == pytest.approx(5.0, abs=1e-9)
    assert f["worst_early_minus_lock_ps"] == pytest.approx(5.0, abs=1e-9)
    assert f["worst_early_minus_lock_seed"] == 1
    assert f["worst_early_shift_ps"] == pytest.approx(4.5, abs=1e-9)
    assert f["worst_early_shift_seed"] == 1
    assert f["worst_threshold_shift_ps"] == pytest.approx(2.5, abs=1e-9)
    assert f["worst_pfd_offset_ps"] == pytest.approx(0.4, abs=1e-9)
    assert f["sigma_threshold_ps"] == pytest.approx(math.sqrt((2.0 ** 2 + 2.5 ** 2) / 2), abs=1e-9)
    assert f["worst_threshold_ps"] == pytest.approx(2.5, abs=1e-9)
    assert f["worst_threshold_seed"] == 2
    assert f["sigma_pfd_offset_ps"] == pytest.approx(math.sqrt((0.2 ** 2 + 0.4 ** 2) / 2),
                                                     abs=1e-9)
    assert f["worst_pfd_offset_shift_ps"] == pytest.approx(0.4, abs=1e-9)
    assert f["worst_pfd_offset_seed"] == 2
    assert f["nom_early_minus_balance_ps"] == pytest.approx(1.0, abs=1e-9)
    assert f["worst_early_minus_balance_ps"] == pytest.approx(2.1, abs=1e-9)
    assert f["sigma_early_minus_balance_ps"] == pytest.approx(
        math.sqrt((1.8 ** 2 + 2.1 ** 2) / 2), abs=1e-9)


def test_dtc_failed_die_kept_apart_and_no_partial_worst(monkeypatch, tmp_path):
    """A die whose DTC run fails: dtc_measure raises without ERRORS, and with it leaves the die
    out and keeps its error; the figures then hold each measured die's full scale and no worst
    over a part of the dies (nor a worst of the calibration)."""
    from benches import dtc as dtcb
    text = (ROOT / "circuits" / "bias.sp").read_text() + (ROOT / "circuits" / "dtc.sp").read_text()
    net = tmp_path / "cells.sp"
    net.write_text(text)

    def fake(c, netlist_path, folder, name, codes, fclk, cells=None):
        if name.endswith("s2"):
            raise spice.SimulationError("%s: out at 7.7e-09 not before the code change" % name)
        return [300e-12, 300e-12 + (500 + len(name)) * 1e-12]
    monkeypatch.setattr(dtcb, "run_codes", fake)
    c = {"vt_sigma": 0.02}
    with pytest.raises(spice.SimulationError, match="s2"):
        mm.dtc_measure(c, str(net), tmp_path, seeds=(1, 2, 3), workers=1)
    err = {}
    fs = mm.dtc_measure(c, str(net), tmp_path, seeds=(1, 2, 3), workers=2, errors=err)
    assert set(fs) == {"nom", "s1", "s3"} and set(err) == {"s2"}
    assert fs["s1"] * 1e12 == pytest.approx(509.0, abs=1e-6)      # mm_dtc_s1: 9 characters
    f = dict(mm.dtc_figures(fs, complete=False))
    assert f["s3_dtc_full_scale_ps"] == pytest.approx(509.0, abs=1e-6)
    assert "dtc_full_scale_ps" not in f and "dtc_full_scale_seed" not in f
    i = _shares(A_NOM)
    cal = {t: mm.calibrate_die(_cal_die(-0.4, -2.0), i, fs[t] / 255) for t in fs}
    f = dict(mm.cal_figures(cal, complete=False))
    assert "s1_early_minus_lock_cal_lsb" in f and "worst_early_lock_cal_lsb" not in f


def test_pfd_idle_check():
    t = np.linspace(0, 40e-9, 4001)
    low = np.full_like(t, 0.001)
    mm.pfd_idle_check(t, low, low, 0.7, 40e-9)
    dn = np.where(t > 20e-9, 0.69, 0.001)              # dn held high from its power-up
    with pytest.raises(spice.SimulationError, match="dn high"):
        mm.pfd_idle_check(t, low, dn, 0.7, 40e-9)
    with pytest.raises(spice.SimulationError, match="up high"):
        mm.pfd_idle_check(t, dn, low, 0.7, 40e-9)
    mm.pfd_idle_check(t, low, dn, 0.7, 19e-9)          # high only after the span read
    with pytest.raises(spice.SimulationError):
        mm.pfd_idle_check(t[:2], low[:2], low[:2], 0.7, 40e-9)


def test_early_deck_resets_the_pfd_before_the_bias():
    c = {"name": "tt", "header": "h.sp", "fref": 250e6, "vdd": 0.7}
    deck, _, _ = mm.early_deck(c, "n.sp", "cells.sp", "x", ["s1"], {"s1": [0.0]}, 1, 40e-9)
    ref = [ln for ln in deck.splitlines() if ln.startswith("vref ")][0]
    fb = [ln for ln in deck.splitlines() if ln.startswith("vfbs1 ")][0]
    # one pulse from 1.0 to 1.5 ns on ref and fb alike, then the cycles from the first edge at
    # 40 ns
    for ln in (ref, fb):
        assert "pwl(0 0 1.000000e-09 0 1.015000e-09 {vdd} 1.500000e-09 {vdd} 1.515000e-09 0 " \
            "4.000000e-08 0 4.001500e-08 {vdd}" in ln
    # the breakpoints follow both of its edges: 2 ps after the rise, 4 ps after the fall
    bp = [ln for ln in deck.splitlines() if ln.startswith("vbp ")][0]
    for t in (1.006e-9, 1.058e-9, 1.504e-9, 1.556e-9):
        assert "%.6e 0" % t in bp
    with pytest.raises(ValueError):
        mm._clock_pwl([1.2e-9], 4e-9, (1.0e-9, 1.5e-9))      # a reset pulse after an edge


@pytest.mark.xfail(strict=True, reason="listed miss: the case as first written, one edge at 1.5 ns; the "
                   "bench now resets each PFD with a pulse from 1.0 to 1.5 ns (an edge falling at 3.5 ns "
                   "on the 40 ps grid stopped the nominal die's first early run at ss_hot and ff_cold)")
def test_early_deck_resets_the_pfd_with_one_edge_as_first_written():
    c = {"vdd": 0.7, "header": "h.sp", "name": "tt", "fref": 250e6}
    deck, _, _ = mm.early_deck(c, "n.sp", "cells.sp", "x", ["s1"], {"s1": [0.0]}, 1, 40e-9)
    ref = [ln for ln in deck.splitlines() if ln.startswith("vref ")][0]
    fb = [ln for ln in deck.splitlines() if ln.startswith("vfbs1 ")][0]
    for ln in (ref, fb):
        assert "1.500000e-09 0 1.515000e-09 {vdd}" in ln
        assert "4.000000e-08 0 4.001500e-08 {vdd}" in ln

"""The model bench's jitter figures beside the row (benches/model.py, benches/noise_vco.py): the
VCO noise points, the VCO's supply power from its noise run, the figure of merit and the printed
lines, each against a known answer."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import model, noise_vco, spice
from model import rows

CASE = Path(__file__).resolve().parent / "cases" / "params_tt_example.json"


def test_fom_known_answer():
    """2.4 ps at 1 mW: 10 log10((2.4e-12)^2 x 1) = -232.40 dB; 1 ps at 10 mW: -230.00 dB (a
    missing square or a power in W fails); nothing not positive and finite."""
    assert model.fom_db(2.4, 1e-3) == pytest.approx(-232.396, abs=0.001)
    assert model.fom_db(1.0, 10e-3) == pytest.approx(-230.0, abs=1e-9)
    for j, p in ((0.0, 1e-3), (2.4, -1e-3), (float("nan"), 1e-3), (2.4, float("inf")),
                 ("2.4", 1e-3)):
        with pytest.raises(ValueError):
            model.fom_db(j, p)


def test_vco_noise_points():
    """The lock point and both ends of the vctrl range, sorted; an end within 10 mV of the lock
    point is measured once; a lock point outside the range or an empty range raises."""
    assert model.vco_noise_points(0.25, 0.50, 0.3573) == [0.25, 0.3573, 0.5]
    assert model.vco_noise_points(0.25, 0.50, 0.495) == [0.25, 0.495]
    assert model.vco_noise_points(0.25, 0.50, 0.255) == [0.255, 0.5]
    for lo, hi, v in ((0.25, 0.50, 0.6), (0.25, 0.50, 0.2), (0.5, 0.25, 0.3)):
        with pytest.raises(ValueError):
            model.vco_noise_points(lo, hi, v)


def test_supply_power_known_answer():
    """A source that delivers 1.0 mA with a 0.4 mA ripple at the cycle's rate, and one of
    0.25 mA, at 0.7 V: 0.70 mW and 0.175 mW over whole cycles (ngspice's branch current is
    negative when a source delivers; a sign slip gives a negative power and raises)."""
    t = np.linspace(0, 3e-9, 30001)
    per = 2.5e-10
    i_vco = -(1.0e-3 + 0.4e-3 * np.sin(2 * np.pi * t / per))
    i_buf = np.full_like(t, -0.25e-3)
    edges = np.arange(0.2e-9, 2.9e-9, per)
    pv, pb = noise_vco.supply_power(t, i_vco, i_buf, edges, 0.7)
    assert pv == pytest.approx(0.70e-3, rel=1e-3, abs=0)
    assert pb == pytest.approx(0.175e-3, rel=1e-6, abs=0)
    with pytest.raises(spice.SimulationError):
        noise_vco.supply_power(t, -i_vco, i_buf, edges, 0.7)
    with pytest.raises(spice.SimulationError):
        noise_vco.supply_power(t, i_vco, i_buf, edges[:1], 0.7)


def _with_points(p):
    q = json.loads(json.dumps(p))
    base = q["noise"]["vco"]
    pts = []
    for v, k, pw in ((0.25, 1.5, 0.5e-3), (0.36, 1.0, 0.7e-3), (0.50, 1.2, 0.9e-3)):
        pts.append({"band": 7, "vctrl_v": v, "f_osc_hz": base["f_osc_hz"],
                    "s_phi_white": base["s_phi_white"] * k,
                    "s_phi_flicker": base["s_phi_flicker"] * k,
                    "s_phi_flicker_bias": 0.5 * base["s_phi_flicker"] * k,
                    "p_vco_w": pw, "p_buf_w": 0.1e-3})
    q["noise"]["vco_points"] = pts
    return q


def test_jitter_notes_print_points_power_and_fom():
    """The bench's lines on a hand-written file with three VCO points: the row, both
    sensitivity figures (white x2 above the row, flicker x4 above it), every point with the
    count of grid points that took it (all of them), and the power of the worst point's VCO
    point with the FOM computed from the printed row."""
    p = _with_points(json.loads(CASE.read_text()))
    r = rows.jitter_rows(p, grid=rows.F_GRID_HZ[::20], band_edges=False)
    lines = model.jitter_notes(p, r)
    figs = {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in lines if " = " in ln
            and not ln.startswith("note")}
    assert set(figs) == {"jitter_ps", "jitter_white_x2_ps", "jitter_flicker_x4_ps",
                         "power_vco_buf_mw", "fom_vco_buf_db"}
    assert figs["jitter_white_x2_ps"] > figs["jitter_ps"]
    assert figs["jitter_flicker_x4_ps"] > figs["jitter_ps"]
    assert sum(r["vco_points_used"].values()) == r["points"]
    vp = r["worst"]["vco_point"]
    assert figs["power_vco_buf_mw"] == pytest.approx((vp["p_vco_w"] + vp["p_buf_w"]) * 1e3,
                                                     abs=1e-4)
    assert figs["fom_vco_buf_db"] == pytest.approx(
        10 * math.log10((figs["jitter_ps"] * 1e-12) ** 2 * figs["power_vco_buf_mw"]), abs=0.01)
    text = "\n".join(lines)
    assert "BSIM-CMG" in text and "left out" in text and "bias path" in text
    assert text.count("taken by") == 3


def test_jitter_notes_without_power_say_so():
    p = json.loads(CASE.read_text())
    r = rows.jitter_rows(p, grid=rows.F_GRID_HZ[::20], band_edges=False)
    lines = model.jitter_notes(p, r)
    assert not any(ln.startswith("power_vco_buf_mw") or ln.startswith("fom_") for ln in lines)
    assert any("no power beside the jitter" in ln for ln in lines)


def test_scaled_rows_take_the_worst_point_in_either_order():
    """jitter_rows' scaled figures are the largest over the grid's points (each point's own
    jitter_estimate), whatever the grid's order."""
    from model import noise
    p = _with_points(json.loads(CASE.read_text()))
    grid = rows.F_GRID_HZ[::20]
    want = {}
    fref = float(p["fref_hz"])
    for f in grid:
        icp = rows.icp_for(rows.program(f, fref)[0])
        for b in rows.serving_bands(p, f):
            r = noise.jitter_estimate(p, b, f, icp, scaled=rows.SENSITIVITY)
            for k, v in r["scaled_ps"].items():
                want[k] = max(want.get(k, 0.0), v)
    for g in (grid, grid[::-1]):
        got = rows.jitter_rows(p, grid=g, band_edges=False)["scaled"]
        assert set(got) == set(want)
        for k in want:
            assert got[k] == pytest.approx(want[k], rel=1e-12, abs=0)

"""model/rows.py: the programmed ratio, the settle measurement, and the picking of each row's worst
(in both orders), on hand-made traces and the hand-written parameter file."""
import json
from pathlib import Path

import numpy as np
import pytest

from model import rows

CASE = Path(__file__).resolve().parent / "cases" / "params_tt_example.json"
FREF = 250e6


@pytest.mark.parametrize("f,want", [(3.0e9, (12, 0)), (3.6e9, (14, 102)), (4.0e9, (16, 0)),
                                    (3.59375e9, (14, 96)), (3.9999e9, (16, 0))])
def test_program_known_answers(f, want):
    assert rows.program(f, FREF) == want


@pytest.mark.parametrize("f", [2.9e9, 4.01e9, 4.3e9])
def test_program_outside_the_divider_raises(f):
    with pytest.raises(rows.RowError):
        rows.program(f, FREF)


def trace(f_of_t, n=3000, f_target=3.6e9):
    """A trace of reference edges whose VCO phase follows the frequency f_of_t(t)."""
    t = np.arange(n) / FREF
    f = f_of_t(t)
    phi = np.concatenate(([0.0], np.cumsum(f[:-1]) / FREF))
    return {"t": list(t), "phi": list(phi)}


def test_settle_time_known_answer():
    """The frequency error falls as 1000 ppm exp(-t / 1 us): it is 100 ppm at ln(10) us, and
    the windowed reading (50 cycles = 200 ns, ending at the reading) crosses 100 ppm about
    half a window later."""
    ft = 3.6e9
    tr = trace(lambda t: ft * (1 + 1e-3 * np.exp(-t / 1e-6)), n=5000)
    us = rows.settle_time(tr, ft, 0.0) * 1e6
    assert us == pytest.approx(np.log(10) + 0.100, abs=0.01)
    # measured from a later start, the same settle point
    assert rows.settle_time(tr, ft, 1e-6) * 1e6 == pytest.approx(us - 1.0, abs=0.01)


def test_settle_time_takes_the_last_excursion():
    """A loop inside 100 ppm early that leaves it again (300 ppm from 3 to 4 us) settles at the
    later return: the 50-cycle mean falls below 100 ppm once under a third of its window lies
    before 4 us, at 4 us + 2/3 of 200 ns."""
    ft = 3.6e9
    f = lambda t: ft * (1 + np.where((t > 3e-6) & (t < 4e-6), 300e-6, 0.0))
    tr = trace(f, n=3000)
    us = rows.settle_time(tr, ft, 0.0) * 1e6
    assert us == pytest.approx(4.0 + 2 / 3 * 50 / FREF * 1e6, abs=0.005)


def test_settle_time_never_raises():
    ft = 3.6e9
    tr = trace(lambda t: ft * (1 + 200e-6 + 0 * t))
    with pytest.raises(rows.RowError):
        rows.settle_time(tr, ft, 0.0)
    tr = trace(lambda t: ft * (1 + np.where(t > 11.0e-6, 0.0, 1e-3)), n=3000)   # too late
    with pytest.raises(rows.RowError):
        rows.settle_time(tr, ft, 0.0)


@pytest.mark.xfail(strict=True, reason="listed miss: the case as written before the cold start "
                   "took a GAIN start error; cold_start_rows now calls cold_start(p, f, "
                   "start_error=e), which this stand-in does not take")
@pytest.mark.parametrize("times", [(2.0, 7.0, 3.0), (7.0, 2.0, 3.0), (3.0, 2.0, 7.0)])
def test_cold_start_worst_picked_in_every_order_as_written_before(monkeypatch, times):
    targets = (3.0e9, 3.6e9, 4.0e9)
    fake = dict(zip(targets, times))
    monkeypatch.setattr(rows, "cold_start", lambda p, f: (fake[f], {"band": [5]}, None))
    r = rows.cold_start_rows({}, targets)
    assert r["cold_start_us"] == 7.0
    assert r["worst_target_hz"] == targets[times.index(7.0)]


@pytest.mark.parametrize("times", [(2.0, 7.0, 3.0), (7.0, 2.0, 3.0), (3.0, 2.0, 7.0)])
def test_cold_start_worst_picked_in_every_order(monkeypatch, times):
    targets = (3.0e9, 3.6e9, 4.0e9)
    fake = dict(zip(targets, times))
    monkeypatch.setattr(rows, "cold_start",
                        lambda p, f, start_error: (fake[f], {"band": [5]}, None))
    r = rows.cold_start_rows({}, targets, start_errors=(0.05,))
    assert r["cold_start_us"] == 7.0
    assert r["worst_target_hz"] == targets[times.index(7.0)]


@pytest.mark.parametrize("order", [(0.05, -0.05), (-0.05, 0.05)])
def test_cold_start_worst_start_error_both_orders(monkeypatch, order):
    fake = {(3.6e9, 0.05): 3.1, (3.6e9, -0.05): 4.2, (3.0e9, 0.05): 3.9, (3.0e9, -0.05): 2.0}
    monkeypatch.setattr(rows, "cold_start",
                        lambda p, f, start_error: (fake[(f, start_error)], {"band": [5]}, None))
    r = rows.cold_start_rows({}, (3.0e9, 3.6e9), start_errors=order)
    assert r["cold_start_us"] == 4.2 and r["worst_target_hz"] == 3.6e9
    assert r["worst_start_error"] == -0.05 and len(r["each"]) == 4


def test_cold_start_row_names_the_target_that_does_not_settle(monkeypatch):
    def fake(p, f, start_error):
        if f == 3.6e9 and start_error < 0:
            raise rows.RowError("the loop did not settle")
        return 3.0, {"band": [5]}, None
    monkeypatch.setattr(rows, "cold_start", fake)
    with pytest.raises(rows.RowError, match=r"3\.600000 GHz from a GAIN word -5 % off"):
        rows.cold_start_rows({}, (3.0e9, 3.6e9))


def test_grid_targets_hold_the_stated_points():
    g = rows.grid_targets()
    assert g == rows.grid_targets()                  # the same list on every call (fixed seed)
    pts = [(n, f) for n, f, _ in g]
    assert len(pts) == len(set(pts)) == 5 + 4 * 3 + 16
    for n in (12, 13, 14, 15, 16):
        assert (n, 0) in pts
    for n in (12, 13, 14, 15):
        for f in (1, 255, 128):
            assert (n, f) in pts
    assert (16, 1) not in pts and (16, 255) not in pts and (16, 128) not in pts
    drawn = [(n, f) for n, f, why in g if why.startswith("drawn")]
    assert len(drawn) == 16 and all(12 <= n <= 15 and 0 < f < 256 for n, f in drawn)
    assert [(n, f) for n, f, _ in rows.grid_targets(seed=7)] != pts   # the seed draws them


def test_cold_targets_are_the_fixed_points_then_the_grid():
    t = rows.cold_targets(FREF)
    assert tuple(t[:5]) == rows.COLD_TARGETS_HZ
    progs = [rows.program(f, FREF) for f in t]
    assert len(progs) == len(set(progs))             # 3.0 and 4.0 GHz are not taken twice
    assert {(n, f) for n, f, _ in rows.grid_targets()} <= set(progs)
    assert (15, 255) in progs and (12, 1) in progs


def test_relock_pairs_come_from_the_far_end():
    pairs = rows.relock_pairs(FREF)
    assert tuple(pairs[:3]) == rows.RELOCK_PAIRS_HZ
    for f1, f2 in pairs[3:]:
        assert f1 == (4.0e9 if f2 < 3.5e9 else 3.0e9)
        assert abs(f2 - f1) >= 0.5e9 - 1
    assert (3.0e9, (15 + 255 / 256) * FREF) in pairs and (4.0e9, (12 + 1 / 256) * FREF) in pairs


def test_expected_gain_and_the_cold_start_writes():
    p = {"dtc": {"lsb_s": 2.5e-12}}
    assert rows.expected_gain(p, 4.0e9) == pytest.approx(100.0)          # 250 ps / 2.5 ps
    assert rows.expected_gain(p, 4.0e9, 0.05) == pytest.approx(105.0)
    assert rows.expected_gain(p, 3.2e9, -0.05) == pytest.approx(118.75)
    from model import ctrl as c
    w = rows._start_writes(c, 14, 96, gain=125.0)
    assert [a for _, a, _ in w] == [c.RATE, c.GAIN, c.CTRL] and [k for k, _, _ in w] == [0, 1, 2]
    assert w[1][2] == c.gain_word(125.0) and w[0][2] == c.rate_word(14, 96)
    assert [a for _, a, _ in rows._start_writes(c, 14, 96)] == [c.RATE, c.CTRL]


@pytest.mark.parametrize("order", [(0.05, -0.05), (-0.05, 0.05)])
def test_relock_worst_picked_both_orders(monkeypatch, order):
    pairs = ((3.0e9, 4.0e9), (4.0e9, 3.1e9))
    fake = {(4.0e9, 0.05): 3.3, (4.0e9, -0.05): 2.1, (3.1e9, 0.05): 2.9, (3.1e9, -0.05): 4.4}
    monkeypatch.setattr(rows, "_cold_run", lambda p, n, f, e, seed: (
        None, None, {"t": [0.0] * 2000}, (n + f / 256) * FREF))
    monkeypatch.setattr(rows, "settle_time", lambda tr, f, t0: 1e-6)
    monkeypatch.setattr(rows, "relock", lambda p, f1, f2, start_error, start: (
        fake[(f2, start_error)], {"band_from": 9, "band_to": 5, "k_write": 0}, None))
    r = rows.relock_rows({"fref_hz": FREF}, pairs, start_errors=order)
    assert r["relock_us"] == 4.4 and r["worst_pair_hz"] == (4.0e9, 3.1e9)
    assert r["worst_start_error"] == -0.05 and len(r["each"]) == 4


def test_relock_without_a_band_change_raises(monkeypatch):
    monkeypatch.setattr(rows, "_cold_run", lambda p, n, f, e, seed: (
        None, None, {"t": [0.0] * 2000}, (n + f / 256) * FREF))
    monkeypatch.setattr(rows, "settle_time", lambda tr, f, t0: 1e-6)
    monkeypatch.setattr(rows, "relock", lambda p, f1, f2, start_error, start: (
        3.0, {"band_from": 6, "band_to": 6, "k_write": 0}, None))
    with pytest.raises(rows.RowError, match="did not change band"):
        rows.relock_rows({"fref_hz": FREF}, ((3.0e9, 3.1e9),))


@pytest.mark.parametrize("spurs,gains", [((-50.0, -40.0), (0.1, 0.3)),
                                         ((-40.0, -50.0), (0.3, 0.1))])
def test_trim_worst_picked_both_orders(monkeypatch, spurs, gains):
    pts = ((14, 96), (12, 1))
    fake = {k: ({"dbc": s}, {"pct": g}, None) for k, s, g in zip(pts, spurs, gains)}
    monkeypatch.setattr(rows, "trim_run", lambda p, n, f, e: fake[(n, f)])
    r = rows.trim_rows({}, pts, start_errors=(0.05,))
    assert r["spur_dbc"] == -40.0 and r["gain_error_pct"] == 0.3
    assert r["spur_worst"][:2] == pts[spurs.index(-40.0)]


@pytest.mark.parametrize("order", [(0.05, -0.05), (-0.05, 0.05)])
def test_trim_worst_start_error_both_orders(monkeypatch, order):
    fake = {0.05: ({"dbc": -45.0}, {"pct": 0.2}, None), -0.05: ({"dbc": -41.0}, {"pct": 0.4}, None)}
    monkeypatch.setattr(rows, "trim_run", lambda p, n, f, e: fake[e])
    r = rows.trim_rows({}, ((14, 96),), start_errors=order)
    assert r["spur_dbc"] == -41.0 and r["gain_error_pct"] == 0.4
    assert r["spur_worst"] == (14, 96, -0.05)


def test_trim_without_trim_done_is_listed_and_still_measured(monkeypatch):
    # the case without trim_done has the worse gain error: it is listed, and it is the figure
    fake = lambda p, n, f, e: ({"dbc": -50.0 if e > 0 else -40.0},
                               {"pct": 0.1 if e > 0 else 0.7, "trim_done": e > 0}, None)
    monkeypatch.setattr(rows, "trim_run", fake)
    r = rows.trim_rows({}, ((14, 96),), start_errors=(0.05, -0.05))
    assert not r["errors"] and len(r["not_done"]) == 1 and len(r["each"]) == 2
    assert r["gain_error_pct"] == 0.7 and r["spur_dbc"] == -40.0


def test_trim_point_that_fails_is_listed(monkeypatch):
    def fake(p, n, f, e):
        if n == 12:
            raise rows.RowError("no trim")
        return {"dbc": -50.0}, {"pct": 0.1}, None
    monkeypatch.setattr(rows, "trim_run", fake)
    r = rows.trim_rows({}, ((14, 96), (12, 1)), start_errors=(0.05, -0.05))
    assert "spur_dbc" not in r and len(r["errors"]) == 2


def flat_gain_params():
    """Every band the same slope (2 GHz/V) and a flat pump: the bandwidth rests on N alone, so
    the lowest is at 4.0 GHz (N = 16) and the highest at 3.0 GHz (N = 12)."""
    p = json.loads(CASE.read_text())
    v = p["vco"]["vctrl_v"]
    p["vco"]["f_hz"] = [[2.5e9 + 0.12e9 * (15 - b) + 2e9 * x for x in v] for b in range(16)]
    p["cp"]["i_up_a"] = [[42e-6 * (c + 1) / 4] * len(p["cp"]["vctrl_v"]) for c in range(4)]
    p["cp"]["i_dn_a"] = [[42e-6 * (c + 1) / 4] * len(p["cp"]["vctrl_v"]) for c in range(4)]
    return p


def test_loop_rows_pick_the_ends_of_n():
    r = rows.loop_rows(flat_gain_params(), grid=(3.0e9, 3.5e9, 4.0e9), band_edges=False)
    assert "4.000 GHz" in r["where"]["bandwidth_lowest"]
    assert "3.000 GHz" in r["where"]["bandwidth_highest"]
    # bandwidth about proportional to Icp Kvco / N for a fixed filter: 16 / 12 apart, roughly
    assert 1.15 < r["bandwidth_mhz_highest"] / r["bandwidth_mhz_lowest"] < 1.45


def test_loop_rows_missing_band_raises():
    p = flat_gain_params()
    with pytest.raises(rows.RowError):
        rows.loop_rows(p, grid=(5.5e9,), band_edges=False)


# ---- integer mode -------------------------------------------------------------------------------

def test_integer_nints_known_answers():
    assert rows.integer_nints(250e6) == (12, 13, 14, 15, 16)
    # 3.0 .. 4.0 GHz from 300 MHz: N = 10 .. 13, of which the divider gives 12 and 13
    assert rows.integer_nints(300e6) == (12, 13)
    with pytest.raises(rows.RowError):
        rows.integer_nints(1e9)          # N = 3 or 4: outside the divider


def test_integer_rows_pick_the_ends_of_n():
    p = flat_gain_params()
    r = rows.integer_rows(p)
    assert r["nints"] == (12, 13, 14, 15, 16)
    assert "4.000 GHz" in r["where"]["bandwidth_lowest"]
    assert "3.000 GHz" in r["where"]["bandwidth_highest"]
    # the same sampled loop as the fractional rows at the same output frequencies
    f = rows.loop_rows(p, grid=(3.0e9, 4.0e9), band_edges=False)
    assert r["int_bandwidth_mhz_lowest"] == pytest.approx(
        f["bandwidth_mhz_lowest"], rel=1e-9, abs=0)
    assert r["int_bandwidth_mhz_highest"] == pytest.approx(
        f["bandwidth_mhz_highest"], rel=1e-9, abs=0)
    assert 1.15 < r["int_bandwidth_mhz_highest"] / r["int_bandwidth_mhz_lowest"] < 1.45


@pytest.mark.parametrize("order", [(12, 16), (16, 12)])
def test_integer_rows_worst_jitter_both_orders(monkeypatch, order):
    """The worst jitter is the largest, whichever N comes first."""
    p = flat_gain_params()
    real = rows.noise.jitter_estimate

    def fake(params, band, f, icp):
        r = dict(real(params, band, f, icp))
        r["jitter_ps"] = 3.0 if abs(f - 4.0e9) < 1 else 1.5
        return r
    monkeypatch.setattr(rows.noise, "jitter_estimate", fake)
    r = rows.integer_rows(p, nints=order)
    assert r["int_jitter_ps"] == 3.0
    assert "4.000 GHz" in r["where"]["jitter"]


def test_integer_rows_missing_band_raises():
    p = flat_gain_params()
    with pytest.raises(rows.RowError):
        rows.integer_rows(p, nints=(22,))


# ---- band ends ---------------------------------------------------------------------------------

def test_band_edge_grid_known_answer():
    """flat_gain_params: band b runs 2.5 + 0.12 (15 - b) + 2 x GHz at vctrl x; the loop's range
    is 0.25 .. 0.50 V, so band b's ends are 3.0 + 0.12 (15 - b) and 3.5 + 0.12 (15 - b) GHz."""
    p = flat_gain_params()
    lo, hi = rows.loop_vctrl(p)
    assert (lo, hi) == (0.25, 0.50)
    g = rows.band_edge_grid(p)
    want = sorted({round(3.0 + 0.12 * k, 6) for k in range(16) if 3.0 + 0.12 * k <= 4.0}
                  | {round(3.5 + 0.12 * k, 6) for k in range(16) if 3.5 + 0.12 * k <= 4.0})
    assert [round(f / 1e9, 6) for f in g] == want


def test_loop_rows_take_a_band_end_between_grid_points(monkeypatch):
    """The lowest bandwidth at a band's end that no grid point hits: found with band_edges,
    missed without. The slope falls to a quarter at the top of band 3's range only."""
    p = flat_gain_params()
    v = p["vco"]["vctrl_v"]
    top = 3.5e9 + 0.12e9 * 12                                   # band 3 at 0.50 V: 4.94 GHz
    # band 3: 2 GHz/V up to 0.45 V, then 0.5 GHz/V: its top end moves below the grid's 4.0 GHz
    f3 = []
    for x in v:
        f3.append(2.5e9 + 0.12e9 * 12 + 2e9 * min(x, 0.45) + 0.5e9 * max(x - 0.45, 0.0) - 1.0e9)
    p["vco"]["f_hz"][3] = f3
    g = rows.band_edge_grid(p)
    edge = max(f for f in g if abs(f - (2.5e9 + 0.12e9 * 12 + 0.9e9 + 0.025e9 - 1.0e9)) < 1e6)
    assert 3.0e9 < edge < 4.0e9 and top > 4.0e9
    grid = (3.0e9, 3.5e9, 4.0e9)
    with_e = rows.loop_rows(p, grid=grid, band_edges=True)
    without = rows.loop_rows(p, grid=grid, band_edges=False)
    assert with_e["bandwidth_mhz_lowest"] < 0.8 * without["bandwidth_mhz_lowest"]
    assert "band 3 at %.3f GHz" % (edge / 1e9) in with_e["where"]["bandwidth_lowest"]

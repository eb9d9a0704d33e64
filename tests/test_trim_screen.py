"""model/rows.py: the static screen of every fraction (residues, codes, the DTC's pattern error,
its tones through the loop), the local-slope reference of the gain, the ranking and the choice of
trim points, on hand-made DTC tables built on the hand-written parameter file
tests/cases/params_tt_example.json (a test input, not a measurement)."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import ctrl as mc
from model import loop, rows

CASE = Path(__file__).resolve().parent / "cases" / "params_tt_example.json"
FREF = 250e6
NINT, FRAC = 14, 128                       # N = 14.5: 3.625 GHz
F_OUT = (NINT + FRAC / 256) * FREF
LSB = 1.0 / (100 * F_OUT)                  # one VCO period is exactly 100 codes: GAIN word 12800
D0 = 400e-12


def linear_dtc(step_s=0.0, step_code=40, slope=1.0):
    """The example file with a DTC of `slope` times LSB a code, a step of step_s at step_code
    and above (a planted INL step), and lsb_s = LSB (so the ideal gain is 100 codes exactly)."""
    p = json.loads(CASE.read_text())
    c = np.arange(256)
    p["dtc"]["delay_s"] = list(D0 + slope * LSB * c + step_s * (c >= step_code))
    p["dtc"]["lsb_s"] = LSB
    return p


# ---- residues, codes, pattern error, tones ------------------------------------------------------

def test_residue_patterns_every_start_phase():
    a0, r = rows.residue_patterns(96)             # gcd 32: 32 phases of 8 residues
    assert r.shape == (32, 256) and list(a0) == list(range(32))
    for i in range(32):
        assert set(r[i]) == {(i + 32 * j) % 256 for j in range(8)}
    a0, r = rows.residue_patterns(1)
    assert r.shape == (1, 256) and list(r[0]) == list(range(256))
    assert list(rows.residue_patterns(255)[1][0][:3]) == [0, 255, 254]


@pytest.mark.parametrize("bad", [0, 256, -3, 1.5])
def test_residue_patterns_bad_fraction_fails(bad):
    with pytest.raises(rows.RowError):
        rows.residue_patterns(bad)


def test_codes_follow_the_logic():
    """(r gw + 2^14) >> 15 with gw = 128 g: r = 64 at 100 codes a period is code 25, r = 128 is
    50, and the code saturates at 255."""
    assert list(rows.dtc_codes(np.array([0, 64, 128, 192]), 100.0)) == [0, 25, 50, 75]
    assert int(rows.dtc_codes(np.array([255]), 400.0)[0]) == 255
    with pytest.raises(rows.RowError):
        rows.dtc_codes(np.array([1]), 600.0)


def test_pattern_tone_of_a_planted_inl_step():
    """N + 64/256 from phase 0: residues 0, 64, 128, 192, codes 0, 25, 50, 75; a 1 ps step at
    code 40 gives the error 0, 0, 1, 1 ps: its tone at fref / 4 has the peak sqrt(2) / 2 ps
    (|X_1| = |-1 + j| over 4, twice), and none at fref / 2."""
    p = linear_dtc(step_s=1e-12)
    r = rows.residue_patterns(64)[1][:1]
    e = rows.pattern_error(p["dtc"]["delay_s"], r, rows.dtc_codes(r, 100.0), F_OUT)
    assert e[0, :4] * 1e12 == pytest.approx([0, 0, 1, 1], abs=1e-9)
    a = rows.tone_amplitudes(e)[0] * 1e12
    assert a[64] == pytest.approx(math.sqrt(2) / 2, abs=1e-9)
    assert a[128] == pytest.approx(0.0, abs=1e-9)
    assert a[0] == 0.0
    assert np.sum(a > 1e-9) == 1                  # that tone alone (fref / 4 = bin 64)


def test_pattern_error_sign_of_a_slow_dtc():
    """A DTC 2 % slower a code than the LSB the gain takes is late at the half residue by
    50 x 2 % = one LSB: +LSB there (a fb edge later than the even grid), an alternation of peak
    LSB / 2 at fref / 2."""
    p = linear_dtc(slope=1.02)
    r = rows.residue_patterns(128)[1][:1]
    e = rows.pattern_error(p["dtc"]["delay_s"], r, rows.dtc_codes(r, 100.0), F_OUT)
    assert e[0, :2] / LSB == pytest.approx([0.0, 1.0], abs=1e-9)
    assert rows.tone_amplitudes(e)[0, 128] / LSB == pytest.approx(0.5, abs=1e-9)


def test_tone_amplitudes_wrong_length_fails():
    with pytest.raises(rows.RowError):
        rows.tone_amplitudes(np.zeros(255))


# ---- the screen at one point: a known spur ------------------------------------------------------

def test_closed_loop_magnitude_ends():
    """Far inside the bandwidth the output follows the fb edge's error (|H| -> 1); at fref / 2
    it is the small sampled loop gain."""
    p = linear_dtc()
    h, band = rows.closed_loop_magnitude(p, F_OUT, np.array([1e3, FREF / 2]))
    assert h[0] == pytest.approx(1.0, abs=1e-3)
    assert 0 < h[1] < 0.05
    assert band in rows.serving_bands(p, F_OUT)


def test_screen_point_known_spur_and_slope():
    """14 + 128/256 at the ideal gain (100 codes a period, GAIN word 12800): codes c1 and c1 + 50
    from every start phase a0 (c1 = round(a0 100 / 256)); their quantisation error is the same,
    so with a 1 ps step at code 40 the error alternates by 1 ps where c1 < 40: a tone of 0.5 ps
    peak at fref / 2, through |H(fref / 2)|. There the slope of delay against code over the two
    codes is LSB + 1 ps / 50, so the local-slope gain is 100 / (1 + 1 ps / (50 LSB)): -0.7198 %
    against the end-point LSB's."""
    p = linear_dtc(step_s=1e-12)
    s = rows.screen_point(p, NINT, FRAC)
    h, _ = rows.closed_loop_magnitude(p, F_OUT, np.array([FREF / 2]))
    want = 20 * math.log10(2 * math.pi * F_OUT * 0.5e-12 * h[0] / 2)
    assert s["spur_dbc_endpoint"] == pytest.approx(want, abs=1e-6)
    dev = -1e-12 / (50 * LSB + 1e-12) * 100
    assert s["slope_dev_pct"] == pytest.approx(dev, abs=1e-6)
    assert dev == pytest.approx(-0.7198, abs=1e-4)
    assert s["residues"] == 2 and s["phases"] == 128 and s["codes"] == 2
    # twice the step, twice the tone: +6.02 dB
    s2 = rows.screen_point(linear_dtc(step_s=2e-12), NINT, FRAC)
    assert s2["spur_dbc_endpoint"] - s["spur_dbc_endpoint"] == pytest.approx(
        20 * math.log10(2), abs=1e-6)


def test_screen_of_a_linear_dtc_is_quantisation_only():
    """With no INL and the gain exact, what is left is the code's rounding: at most half an LSB
    a edge, so no tone above 20 log10(2 pi f LSB / 2 / 2) (|H| <= 1.2 with its peaking)."""
    p = linear_dtc()
    s = rows.screen_point(p, NINT, 1)
    bound = 20 * math.log10(2 * math.pi * F_OUT * LSB / 2 * 1.2 / 2)
    assert s["spur_dbc_endpoint"] < bound
    assert s["slope_dev_pct"] == pytest.approx(0.0, abs=0.01)


# ---- the local-slope reference --------------------------------------------------------------------

def test_local_slope_known_answers():
    """d = d0 + a c + b c^2: over codes 0 .. M, each once, the least-squares slope is a + b M
    (c^2 less its symmetric part about M / 2); over two distinct codes, however often each is
    used, it is their chord (0, 0, 0, 10: a + 10 b)."""
    a, b = 2.5e-12, 1e-15
    c = np.arange(256)
    d = D0 + a * c + b * c ** 2
    assert rows.local_slope(d, np.arange(101)) == pytest.approx(a + 100 * b, rel=1e-9, abs=0)
    assert rows.local_slope(d, [0, 0, 0, 10]) == pytest.approx(a + 10 * b, rel=1e-9, abs=0)
    # the weights count: codes 0, 5, 10 once each fit a + 10 b; with 10 used twice (mean
    # 6.25), cov(c, c^2) / var(c) = 718.75 / 68.75 = 115 / 11
    assert rows.local_slope(d, [0, 5, 10]) == pytest.approx(a + 10 * b, rel=1e-9, abs=0)
    assert rows.local_slope(d, [0, 5, 10, 10]) == pytest.approx(a + 115 / 11 * b, rel=1e-9,
                                                                abs=0)
    with pytest.raises(rows.RowError):
        rows.local_slope(d, [7, 7, 7])
    with pytest.raises(rows.RowError):
        rows.local_slope(d, [])


# ---- ranking and the trim points, in both orders --------------------------------------------------

def fake(n, f, spur, dev):
    return {"nint": n, "frac": f, "spur_dbc": spur, "slope_dev_pct": dev}


SCREEN = [fake(12, 5, -50.0, 0.1), fake(13, 7, -41.0, -0.3), fake(14, 9, -45.0, 0.05),
          fake(15, 3, -43.0, 0.2), fake(12, 128, -80.0, -0.6)]


@pytest.mark.parametrize("order", [1, -1])
def test_screen_rank_both_orders(order):
    s = SCREEN[::order]
    assert [(x["nint"], x["frac"]) for x in rows.screen_rank(s, rows.by_spur)] == [
        (13, 7), (15, 3), (14, 9), (12, 5), (12, 128)]
    assert [(x["nint"], x["frac"]) for x in rows.screen_rank(s, rows.by_gain)][:2] == [
        (12, 128), (13, 7)]


@pytest.mark.parametrize("order", [1, -1])
def test_trim_points_skip_the_fixed_and_walk_on(order):
    """The worst by spur (13+7) is a fixed point already: the next two are taken; the worst by
    gain (12+128) is new."""
    got = rows.trim_points(SCREEN[::order], fixed=((13, 7),), n_spur=2, n_gain=1)
    assert got == [((13, 7), "fixed"), ((15, 3), "screen spur"), ((14, 9), "screen spur"),
                   ((12, 128), "screen gain")]


@pytest.mark.parametrize("order", [1, -1])
def test_trim_rows_from_the_screen_both_orders(monkeypatch, order):
    """trim_rows without points runs the fixed points and the screen's picks; the end-point
    figure's worst is picked on its own, in either order of the cases."""
    ran = []

    def run(p, n, f, e):
        ran.append((n, f))
        ep = 0.9 if (n, f) == (15, 3) else 0.2
        return {"dbc": -40.0 if (n, f) == (13, 7) else -50.0}, {"pct": 0.3, "pct_endpoint": ep}, None
    monkeypatch.setattr(rows, "trim_run", run)
    monkeypatch.setattr(rows, "TRIM_POINTS", ((12, 1),))
    r = rows.trim_rows({}, screen=SCREEN[::order], start_errors=(0.05,))
    assert r["points"] == [(12, 1), (13, 7), (15, 3), (14, 9), (12, 5), (12, 128)]
    assert ran == r["points"]
    assert r["spur_dbc"] == -40.0 and r["spur_worst"] == (13, 7, 0.05)
    assert r["gain_error_endpoint_pct"] == 0.9 and r["endpoint_worst"] == (15, 3, 0.05)


# ---- a garbled parameter file fails ---------------------------------------------------------------

@pytest.mark.parametrize("garble", ["short", "nan", "text", "missing"])
def test_screen_garbled_params_fail(garble):
    p = linear_dtc()
    if garble == "short":
        p["dtc"]["delay_s"] = p["dtc"]["delay_s"][:255]
    elif garble == "nan":
        p["dtc"]["delay_s"][17] = float("nan")
    elif garble == "text":
        p["dtc"]["delay_s"][3] = "4e-10x"
    else:
        del p["dtc"]["lsb_s"]
    with pytest.raises(loop.ParamsError):
        rows.trim_screen(p, points=[(NINT, FRAC)])


def test_screen_points_cover_the_range():
    pts = rows.screen_points(FREF)
    assert len(pts) == 4 * 255 and pts[0] == (12, 1) and pts[-1] == (15, 255)
    with pytest.raises(rows.RowError):
        rows.screen_points(1e9)


# ---- known answers the screen and the trim run's gain must give --------------------------------

def test_screen_spur_is_taken_at_the_local_slope_codes():
    """A DTC of 1.25 LSB a code (no INL; lsb_s is LSB, so the ideal word is 100 codes and the
    local slope 80 codes a period, exactly: GAIN word 10240). At 14 + 128/256 the local-slope
    codes c and c + 40 fit the residues a0 and a0 + 128 with the same error at every start
    phase: no tone, nothing but the arithmetic's rounding (below -150 dBc). The end-point codes
    c and c + 50 are 12.5 LSB apart in their error: a tone of 6.25 LSB peak at fref / 2. The
    spur figure is the local-slope one; the end-point one is given beside it."""
    p = linear_dtc(slope=1.25)
    s = rows.screen_point(p, NINT, FRAC)
    assert s["spur_dbc"] < -150.0
    h, _ = rows.closed_loop_magnitude(p, F_OUT, np.array([FREF / 2]))
    want = 20 * math.log10(2 * math.pi * F_OUT * 6.25 * LSB * h[0] / 2)
    assert s["spur_dbc_endpoint"] == pytest.approx(want, abs=1e-6)
    assert s["slope_dev_pct"] == pytest.approx(-20.0, abs=1e-9)


class _FakePlant:
    def __init__(self):
        self.t = 5e-6
        self.rec = {"tc": [0.0] * 7, "tc_phi": [0.0] * 7}
        self.ctl = {"icp": 1}
        self.bal_mid = 32.0


def test_trim_run_gain_is_the_mean_of_the_records_last_cycles(monkeypatch):
    """trim_run with the loop replaced by a made-up record: the gain word at trim_done is 161.0;
    over the 4096-cycle record it is 160.0 for the first 3072 cycles and 157.0 / 159.0 in turn
    over the last 1024 (GAIN_AVG_CYCLES): the record's gain is their mean, 158.0 (160.0 would be
    the first 1024 cycles', 159.25 the whole record's). The figures against the local slope of
    the record's codes and against the end-point LSB follow from it."""
    p = json.loads(CASE.read_text())
    codes = [int(x) for x in np.arange(4096) * 37 % 160]
    calls = []

    def fake_run(params, ctrl, writes, n_ref, plant=None, stop=None, **kw):
        calls.append(n_ref)
        if plant is None:
            # ACQ for 100 edges, CAL for 100 (the word from 32 to 30), then TRACK
            tr = {"t": [0.0] * 1200, "trim": [0] * 1199 + [1], "gain": [150.0] * 1199 + [161.0],
                  "state": [mc.ACQ] * 100 + [mc.CAL] * 100 + [mc.TRACK] * 1000,
                  "bal": [32] * 150 + [31] * 49 + [30] * 1001, "vctrl": [0.375] * 1200}
            assert stop is not None and stop(tr)
            return _FakePlant(), tr
        ctrl.codes.extend(codes)
        plant.rec["tc"] += list(np.arange(n_ref) * 4e-9)
        plant.rec["tc_phi"] += [0.0] * n_ref
        g = [160.0] * (n_ref - rows.GAIN_AVG_CYCLES) + [157.0, 159.0] * (rows.GAIN_AVG_CYCLES // 2)
        return plant, {"gain": g, "state": [mc.TRACK] * n_ref, "bal": [30] * n_ref,
                       "vctrl": [0.375] * n_ref}
    spurs = []

    def fake_spur(t, c, f_min):
        spurs.append((len(t), f_min))
        return {"dbc": -50.0, "f_hz": 1e6}
    monkeypatch.setattr(rows, "run_closed", fake_run)
    monkeypatch.setattr(rows.spectrum, "largest_spur", fake_spur)
    assert rows.GAIN_AVG_CYCLES == 1024 and rows.SPUR_CYCLES == 4096
    sp, ge, _ = rows.trim_run(p, 12, 1, 0.05)
    assert calls == [rows.TRIM_MAX_CYCLES, rows.SPUR_CYCLES]
    assert spurs == [(rows.SPUR_CYCLES, rows.SPUR_F_MIN_HZ)]      # the record's edges alone
    assert ge["gain"] == pytest.approx(158.0, abs=1e-12)
    assert ge["gain_done"] == 161.0 and ge["trim_done"] and ge["k_trim"] == 1200
    f = (12 + 1 / 256) * FREF
    local = 1.0 / (f * rows.local_slope(p["dtc"]["delay_s"], codes))
    ideal = 1.0 / (f * p["dtc"]["lsb_s"])
    assert ge["ideal_local"] == pytest.approx(local, rel=1e-12)
    assert ge["pct_record_local"] == pytest.approx(abs(158.0 / local - 1) * 100, rel=1e-9)
    assert ge["pct_done_local"] == pytest.approx(abs(161.0 / local - 1) * 100, rel=1e-9)
    assert ge["pct_record_endpoint"] == pytest.approx(abs(158.0 / ideal - 1) * 100, rel=1e-9)
    assert ge["codes"] == (0, 159, 160)
    assert ge["cal"]["stays"] == [(100, 200, 30)] and ge["cal"]["through_cal"]
    assert ge["cal"]["bal"] == 30

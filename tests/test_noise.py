"""model/noise.py: each source's transfer to the output against its hand-worked limits, the sum,
and the time-domain cross-check with the loop model's seeded noise (hand-written parameter file
tests/cases/params_tt_example.json, a test input)."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.loop import ParamsError

CASE = Path(__file__).resolve().parent / "cases" / "params_tt_example.json"
F_OUT = 14.375 * 250e6


@pytest.fixture(scope="module")
def params():
    return json.loads(CASE.read_text())


def test_transfers_at_their_limits(params):
    """Far inside the bandwidth |T| = 1: ref and dtc timing reach the output as (2 pi f_out)^2
    S_t, the pump as (2 pi f_out)^2 S_i / (Icp fref)^2; far outside it the VCO is free-running
    and the others are filtered. A swapped low-pass/high-pass or a factor of 2 fails here."""
    nz = params["noise"]
    f = np.array([1e4, 1e8])
    psd, d = noise.source_psds(params, 7, F_OUT, 2, f)
    w2 = (2 * math.pi * F_OUT) ** 2
    s_ref = nz["ref"]["s_t_white_s2_hz"] + nz["ref"]["s_t_flicker_s2"] / 1e4
    assert psd["ref"][0] == pytest.approx(w2 * s_ref, rel=0.02, abs=0)
    s_dtc = 2 * nz["dtc"]["sigma_edge_s"] ** 2 / 2.5e8 + nz["dtc"]["s_t_flicker_s2"] / 1e4
    assert psd["dtc"][0] == pytest.approx(w2 * s_dtc, rel=0.02, abs=0)
    s_i = (nz["cp"]["s_i_white_a2_hz"] + nz["cp"]["s_i_flicker_a2"] / 1e4) * nz["cp"]["on_fraction"]
    assert psd["cp"][0] == pytest.approx(w2 * s_i / (d["icp_a"] * 2.5e8) ** 2, rel=0.02, abs=0)
    scale = (F_OUT / nz["vco"]["f_osc_hz"]) ** 2
    free = (nz["vco"]["s_phi_white"] / 1e16 + nz["vco"]["s_phi_flicker"] / 1e24) * scale
    assert psd["vco"][1] == pytest.approx(free, rel=0.05, abs=0)
    free_lo = (nz["vco"]["s_phi_white"] / 1e8 + nz["vco"]["s_phi_flicker"] / 1e12) * scale
    assert psd["vco"][0] < 1e-3 * free_lo                # high-passed
    assert psd["ref"][1] < 1e-3 * w2 * nz["ref"]["s_t_white_s2_hz"]   # low-passed


def test_sum_in_quadrature(params):
    r = noise.jitter_estimate(params, 7, F_OUT, 2)
    parts = r["by_source_ps"]
    assert set(parts) == {"ref", "dtc", "cp", "vco", "lpf"}
    assert r["jitter_ps"] == pytest.approx(math.sqrt(sum(v * v for v in parts.values())),
                                          rel=1e-3, abs=0)
    assert "estimate" in r["label"] and "impulse sensitivity" in r["label"]


def test_vco_white_fm_in_a_loop_known_answer(params):
    """White FM alone (S = w / f^2): a brick-wall high-pass at the crossover fc would give a
    phase variance of w (1/fc - 1/f_hi); the loop's high-pass lets a little through below fc
    and peaks near it (1.5 times it with this file), so the estimate lies within 1.3 .. 1.7 of
    that: a factor of 2 in the PSD's convention (sqrt 2 in jitter) or a missing loop fails."""
    p = json.loads(json.dumps(params))
    p["noise"]["vco"]["s_phi_flicker"] = 0.0
    for k in ("ref", "dtc"):
        for key in p["noise"][k]:
            p["noise"][k][key] = 0.0
    p["noise"]["cp"]["s_i_white_a2_hz"] = 0.0
    p["noise"]["cp"]["s_i_flicker_a2"] = 0.0
    r = noise.jitter_estimate(p, 7, F_OUT, 2)
    w = p["noise"]["vco"]["s_phi_white"] * (F_OUT / p["noise"]["vco"]["f_osc_hz"]) ** 2
    fc = r["design"]["crossover_hz"]
    brick = math.sqrt(w * (1 / fc - 1 / 1e8)) / (2 * math.pi * F_OUT) * 1e12
    assert 1.3 * brick < r["jitter_ps"] < 1.7 * brick


def test_time_domain_cross_check(params):
    """The loop model's seeded noise (the same sources and sizes) gives, from its output edges,
    the PSD estimate's integrated jitter within 10 % over the same band."""
    j_td, info = noise.time_domain_jitter(params, 7, 14, 96, 133, 2, cycles=2 ** 14, f_lo=6e4)
    est = noise.jitter_estimate(params, 7, F_OUT, 2, f_lo=6e4)
    assert j_td == pytest.approx(est["jitter_ps"], rel=0.10, abs=0)


def test_garbled_noise_raises(params):
    p = json.loads(json.dumps(params))
    del p["noise"]["vco"]["s_phi_white"]
    with pytest.raises(ParamsError):
        noise.jitter_estimate(p, 7, F_OUT, 2)
    p = json.loads(json.dumps(params))
    p["noise"]["cp"]["on_fraction"] = float("nan")
    with pytest.raises(ParamsError):
        noise.jitter_estimate(p, 7, F_OUT, 2)
    with pytest.raises(ValueError):
        noise.jitter_estimate(params, 7, 9e9, 2)        # no band gives 9 GHz


def test_dtc_source_psd_from_one_edge_rms(params):
    """The DTC's white part alone (flicker 0), far inside the bandwidth (|T| = 1 at 1 kHz ..
    10 kHz): one edge a reference period of rms sigma is a white one-sided PSD S = 2 sigma^2 /
    fref (its variance S fref / 2 = sigma^2), which the loop takes to the output phase as
    (2 pi f_out)^2 S: with sigma = 0.15 ps, (2 pi 3.59375 GHz)^2 x 1.8e-34 = 9.177e-14 rad^2/Hz.
    A halved S (sigma^2 / fref) fails."""
    p = json.loads(json.dumps(params))
    p["noise"]["dtc"]["s_t_flicker_s2"] = 0.0
    psd, _ = noise.source_psds(p, 7, F_OUT, 2, np.array([1e3, 1e4]))
    sigma = p["noise"]["dtc"]["sigma_edge_s"]
    want = (2 * math.pi * F_OUT) ** 2 * 2 * sigma ** 2 / 2.5e8
    assert want == pytest.approx(9.177e-14, rel=1e-3, abs=0)
    assert psd["dtc"][0] == pytest.approx(want, rel=0.01, abs=0)


def test_jitter_band_is_the_specifications(params):
    """The jitter row's band is the specification's, 10 kHz to 100 MHz: the default estimate is
    the one over that band, and its part above 10 MHz is not negligible with this file (the VCO's
    white FM there, w (1/10 MHz - 1/100 MHz) of phase variance), so a band that ends at 10 MHz
    reads lower: the default must equal the explicit 1e4 .. 1e8 Hz figure within 1e-9 and exceed
    the 1e4 .. 1e7 Hz one by more than 1 %."""
    r = noise.jitter_estimate(params, 7, F_OUT, 2)
    full = noise.jitter_estimate(params, 7, F_OUT, 2, f_lo=1e4, f_hi=1e8)
    short = noise.jitter_estimate(params, 7, F_OUT, 2, f_lo=1e4, f_hi=1e7)
    assert r["jitter_ps"] == pytest.approx(full["jitter_ps"], rel=1e-9, abs=0)
    assert r["jitter_ps"] > 1.01 * short["jitter_ps"]
    # the VCO's part from 30 MHz to 100 MHz, where the loop passes it: |1/(1+L)|^2 is 1.082 at
    # 30 MHz, 1.029 at 50 MHz and 1.007 at 100 MHz with this file (linear.loop_gain), so about
    # 1.04 of w (1/f1 - 1/f2) + k (1/f1^2 - 1/f2^2) / 2 of phase variance, white and flicker FM
    nz = params["noise"]["vco"]
    scale = (F_OUT / nz["f_osc_hz"]) ** 2
    w, k = nz["s_phi_white"] * scale, nz["s_phi_flicker"] * scale
    lo = noise.jitter_estimate(params, 7, F_OUT, 2, f_lo=1e4, f_hi=3e7)
    hi = full["by_source_ps"]["vco"] ** 2 - lo["by_source_ps"]["vco"] ** 2
    var = w * (1 / 3e7 - 1 / 1e8) + k * (1 / 3e7 ** 2 - 1 / 1e8 ** 2) / 2
    assert hi == pytest.approx(1.04 * var / (2 * math.pi * F_OUT) ** 2 * 1e24, rel=0.02, abs=0)
    assert r["band_hz"] == (1e4, 1e8) and (noise.F_LO, noise.F_HI) == (1e4, 1e8)


# ---------------------------------------------------------------------------------------------
# R1's thermal noise (the lpf source)
# ---------------------------------------------------------------------------------------------

def test_lpf_voltage_psd_is_4ktr():
    """4 k T R1 at the file's 25 C and R1 = 3820 ohm: 4 x 1.380649e-23 x 298.15 x 3820 =
    6.2899e-17 V^2/Hz (2 k T R, a missing 4 or the temperature in C fails); a file without
    temp_c, or below absolute zero, raises."""
    p = json.loads(CASE.read_text())
    assert noise.lpf_voltage_psd(p) == pytest.approx(6.2899e-17, rel=1e-4, abs=0)
    p["temp_c"] = 105.0
    assert noise.lpf_voltage_psd(p) == pytest.approx(6.2899e-17 * 378.15 / 298.15, rel=1e-4,
                                                     abs=0)
    del p["temp_c"]
    with pytest.raises(ParamsError):
        noise.lpf_voltage_psd(p)
    p["temp_c"] = -300.0
    with pytest.raises(ParamsError):
        noise.lpf_voltage_psd(p)
    q = json.loads(CASE.read_text())
    del q["temp_c"]
    with pytest.raises(ParamsError):
        noise.jitter_estimate(q, 7, F_OUT, 2)


def test_lpf_transfer_at_its_limits(params):
    """R1's noise at the output phase, against the hand-worked limits of model/noise.py's text
    (R1 3820 ohm, C1 48.7 pF, C2 3.74 pF, 25 C, N = 14.375):
    deep inside the loop (1 kHz, far below the zero at 855 kHz) (2 pi N C1 2 pi f / Icp)^2
    4 k T R1 = 2.6768e-17 rad^2/Hz at the file's Icp of code 2 there (42.365 uA); outside it
    (100 MHz, |L| = 0.0035) the open-loop 4 k T R1 (C1 / Ct)^2 / (1 + (f / f_p)^2) (Kvco / f)^2
    with the pole f_p = 12.0 MHz and Kvco 1.909 GHz/V: 2.8047e-16 rad^2/Hz. A factor 2 or 4,
    C2 for C1, or a low-pass for the high-pass fails."""
    psd, d = noise.source_psds(params, 7, F_OUT, 2, np.array([1e3, 1e8]))
    assert d["icp_a"] == pytest.approx(42.365e-6, rel=1e-4, abs=0)
    assert d["kvco_hz_per_v"] == pytest.approx(1.9091e9, rel=1e-4, abs=0)
    deep = (2 * math.pi * 14.375 * 48.7e-12 * 2 * math.pi * 1e3 / 42.365e-6) ** 2 * 6.2899e-17
    assert deep == pytest.approx(2.6768e-17, rel=1e-3, abs=0)
    assert psd["lpf"][0] == pytest.approx(2.6768e-17, rel=0.01, abs=0)
    assert psd["lpf"][1] == pytest.approx(2.8047e-16, rel=0.02, abs=0)
    # high-pass: per hertz of offset the deep in-band value grows as f^2
    lo, _ = noise.source_psds(params, 7, F_OUT, 2, np.array([2e3]))
    assert lo["lpf"][0] == pytest.approx(4 * psd["lpf"][0], rel=0.01, abs=0)


def test_lpf_in_the_time_domain(params):
    """R1's noise alone in the loop model's seeded noise (model/loop.py, a voltage in series
    with R1 held over each reference period) against the PSD estimate's lpf part over the same
    band: within 15 % (a factor 2 in the PSD is 41 % in jitter)."""
    j_td, _ = noise.time_domain_jitter(params, 7, 14, 96, 133, 2, cycles=2 ** 14, f_lo=6e4,
                                       sources={"lpf"})
    est = noise.jitter_estimate(params, 7, F_OUT, 2, f_lo=6e4)
    assert j_td == pytest.approx(est["by_source_ps"]["lpf"], rel=0.15, abs=0)


# ---------------------------------------------------------------------------------------------
# The VCO's noise points and the sensitivity to the device noise
# ---------------------------------------------------------------------------------------------

def _with_points(params, whites):
    p = json.loads(json.dumps(params))
    p["noise"]["vco_points"] = [
        {"band": 7, "vctrl_v": v, "f_osc_hz": 3.5e9, "s_phi_white": w, "s_phi_flicker": 1e9}
        for v, w in whites]
    return p


def test_vco_point_nearest_vctrl_both_orders(params):
    """Each output frequency takes the VCO point nearest its vctrl, whatever the points' order
    or which is noisier; with no points the file's one point; a garbled point raises."""
    from model import linear
    v = linear.vctrl_for(params, 7, F_OUT)
    pts = [(v - 0.1, 5e4), (v + 0.02, 1e3), (v + 0.15, 9e4)]
    for order in (pts, pts[::-1]):
        q = noise.vco_point(_with_points(params, order), 7, F_OUT)
        assert q["s_phi_white"] == 1e3
    # the nearest point's figures reach the VCO's PSD (x10 in white: the free-running PSD at
    # 100 MHz follows it)
    a, _ = noise.source_psds(_with_points(params, [(v, 1e3), (v + 0.2, 1e5)]), 7, F_OUT, 2,
                             np.array([1e8]))
    b, _ = noise.source_psds(_with_points(params, [(v, 1e4), (v + 0.2, 1e5)]), 7, F_OUT, 2,
                             np.array([1e8]))
    assert b["vco"][0] / a["vco"][0] == pytest.approx(
        (1e4 / 1e16 + 1e9 / 1e24) / (1e3 / 1e16 + 1e9 / 1e24), rel=1e-6, abs=0)
    assert noise.vco_point(params, 7, F_OUT) is params["noise"]["vco"]
    bad = _with_points(params, [(v, 1e3)])
    del bad["noise"]["vco_points"][0]["s_phi_flicker"]
    with pytest.raises(ParamsError):
        noise.jitter_estimate(bad, 7, F_OUT, 2)
    bad = _with_points(params, [(v, -1.0)])
    with pytest.raises(ParamsError):
        noise.jitter_estimate(bad, 7, F_OUT, 2)


def test_vco_point_tie_takes_the_noisier(params):
    from model import linear
    v = linear.vctrl_for(params, 7, F_OUT)
    pts = [(v - 0.05, 1e3), (v + 0.05, 4e3)]
    for order in (pts, pts[::-1]):
        assert noise.vco_point(_with_points(params, order), 7, F_OUT)["s_phi_white"] == 4e3


def test_sensitivity_scales_white_and_flicker_parts(params):
    """White parts alone (every flicker 0): x2 on the white parts doubles the device sources'
    variance and leaves R1's, so jitter_x2^2 = 2 (total^2 - lpf^2) + lpf^2, and x4 on the
    flicker parts changes nothing; flicker parts alone the other way round (x4: 4 (total^2 -
    lpf^2) + lpf^2)."""
    p = json.loads(json.dumps(params))
    for src, key in (("ref", "s_t_flicker_s2"), ("dtc", "s_t_flicker_s2"),
                     ("cp", "s_i_flicker_a2"), ("vco", "s_phi_flicker")):
        p["noise"][src][key] = 0.0
    r = noise.jitter_estimate(p, 7, F_OUT, 2, scaled=((2, 1), (1, 4)))
    tot, lpf = r["jitter_ps"], r["by_source_ps"]["lpf"]
    assert r["scaled_ps"][(2.0, 1.0)] == pytest.approx(math.sqrt(2 * (tot ** 2 - lpf ** 2)
                                                                 + lpf ** 2), rel=1e-6, abs=0)
    assert r["scaled_ps"][(1.0, 4.0)] == pytest.approx(tot, rel=1e-9, abs=0)
    # the same through source_psds' own factors
    r2 = noise.jitter_estimate(p, 7, F_OUT, 2, white=2.0)
    assert r2["jitter_ps"] == pytest.approx(r["scaled_ps"][(2.0, 1.0)], rel=1e-6, abs=0)
    q = json.loads(json.dumps(params))
    for src, key in (("ref", "s_t_white_s2_hz"), ("dtc", "sigma_edge_s"),
                     ("cp", "s_i_white_a2_hz"), ("vco", "s_phi_white")):
        q["noise"][src][key] = 0.0
    r = noise.jitter_estimate(q, 7, F_OUT, 2, scaled=((2, 1), (1, 4)))
    tot, lpf = r["jitter_ps"], r["by_source_ps"]["lpf"]
    assert r["scaled_ps"][(1.0, 4.0)] == pytest.approx(math.sqrt(4 * (tot ** 2 - lpf ** 2)
                                                                 + lpf ** 2), rel=1e-6, abs=0)
    assert r["scaled_ps"][(2.0, 1.0)] == pytest.approx(tot, rel=1e-9, abs=0)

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
    assert set(parts) == {"ref", "dtc", "cp", "vco"}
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

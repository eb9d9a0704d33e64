"""The pump's noise with the self-balanced pump's balance-loop peak: benches/noise_cp.py's
three-term fit (white + flicker / f + a second-order band-pass peak) on synthetic spectra of
known terms, cp_noise on a known spectrum file, a garbled or missing spectrum; model/noise.py's
jitter share of a known peak term against the hand-worked integral; model/loop.py check_params
on files with the peak, without it (the pump before the self-balanced one) and with part of it
(hand-written test input tests/cases/params_tt_example.json)."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import blocks, noise_cp, spice
from model import noise
from model.loop import ParamsError, check_params

CASE = Path(__file__).resolve().parent / "cases" / "params_tt_example.json"
F_OUT = 14.375 * 250e6
F = np.logspace(3, 9, 61)               # the sweep's points: dec 10 1k 1g
# terms of the size the tt pump gave (code 1 at 0.375 V, schematic .noise)
W, FL, P, F0, Q = 6.3e-22, 1.1e-17, 2.9e-21, 1.65e8, 0.46


def spectrum(w=W, fl=FL, p=P, f0=F0, q=Q, f=F):
    return w + fl / f + p / (1 + q ** 2 * (f / f0 - f0 / f) ** 2)


def check_fit(r, w, fl, p, f0, q, rel=0.02):
    assert r["white"] == pytest.approx(w, rel=rel, abs=0)
    assert r["flicker"] == pytest.approx(fl, rel=rel, abs=0)
    assert r["peak"] == pytest.approx(p, rel=rel, abs=0)
    assert r["f0"] == pytest.approx(f0, rel=rel, abs=0)
    assert r["q"] == pytest.approx(q, rel=rel, abs=0)
    assert r["err"] < 0.01


def test_peak_shape_known_values():
    """1 at f0, 1/2 at the -3 dB edges f0 (sqrt(1 + 1 / (4 Q^2)) +- 1 / (2 Q)), and the
    f^2 / f^-2 skirts: at f0 / 100 and 100 f0 about 1 / (Q^2 10^4)."""
    q, f0 = 5.0, 1e6
    assert noise_cp.peak_shape(f0, f0, q) == pytest.approx(1.0, abs=1e-12)
    half = f0 * (math.sqrt(1 + 1 / (4 * q * q)) + np.array([-1, 1]) / (2 * q))
    assert noise_cp.peak_shape(half, f0, q) == pytest.approx([0.5, 0.5], abs=1e-9)
    assert noise_cp.peak_shape(f0 / 100, f0, q) == pytest.approx(1 / (1 + 25 * 99.99 ** 2),
                                                                 rel=1e-9, abs=0)
    assert noise_cp.peak_shape(100 * f0, f0, q) == pytest.approx(
        noise_cp.peak_shape(f0 / 100, f0, q), rel=1e-12, abs=0)


def test_three_terms_fitted_back():
    """The tt pump's sizes of white, flicker and peak fitted back within 2 % each (centre and Q
    too), and a narrow peak (Q 4 at 30 MHz) as well."""
    check_fit(noise_cp.fit_white_flicker_peak(F, spectrum()), W, FL, P, F0, Q)
    check_fit(noise_cp.fit_white_flicker_peak(F, spectrum(p=5e-22, f0=3e7, q=4.0)),
              W, FL, 5e-22, 3e7, 4.0)


@pytest.mark.parametrize("term", ["w", "fl", "p"])
def test_a_factor_of_two_in_each_term_shows(term):
    """Each term doubled alone: that term's fit doubles and the others stay within 2 %."""
    base = {"w": W, "fl": FL, "p": P}
    big = dict(base, **{term: 2 * base[term]})
    r = noise_cp.fit_white_flicker_peak(F, spectrum(**big))
    check_fit(r, big["w"], big["fl"], big["p"], F0, Q)


def test_a_spectrum_without_peak_gives_none():
    """White + flicker alone: the peak term comes back below 1 % of the white level."""
    r = noise_cp.fit_white_flicker_peak(F, W + FL / F)
    assert r["white"] == pytest.approx(W, rel=0.02, abs=0)
    assert r["flicker"] == pytest.approx(FL, rel=0.02, abs=0)
    assert r["peak"] < 0.01 * W


def test_above_the_band_an_upper_estimate_only():
    """Above the fit band (500 MHz .. 1 GHz) the measured spectrum may fall below the fit (the
    pump's white falls there: accepted) but not rise above it by more than the bound."""
    s = spectrum()
    low = s.copy()
    low[F > 5.01e8] *= 0.5
    r = noise_cp.fit_white_flicker_peak(F, low)
    check_fit(r, W, FL, P, F0, Q)
    high = s.copy()
    high[F > 5.01e8] *= 2.0
    with pytest.raises(ValueError):
        noise_cp.fit_white_flicker_peak(F, high)


def test_the_bound_holds():
    """A spectrum no three terms describe (rising as sqrt(f) over six decades) is refused, and
    so is the tt pump's spectrum with a 50 % notch at 10 MHz (the 35 % bound)."""
    with pytest.raises(ValueError):
        noise_cp.fit_white_flicker_peak(F, 1e-22 * np.sqrt(F / 1e3))
    s = spectrum()
    s[F == 1e7] *= 0.5
    with pytest.raises(ValueError, match="within"):
        noise_cp.fit_white_flicker_peak(F, s)
    assert noise_cp.FIT_TOL == 0.35


def test_garbled_spectrum_raises():
    s = spectrum()
    for f, x in ((F, np.full_like(F, np.nan)), (F[:5], s[:5]), (F, s[:-1]), (F[::-1], s[::-1]),
                 (np.append(F[:-1], -1.0), s), (F, np.where(F == 1e5, -1e-22, s)),
                 (F[F > 1e7], s[F > 1e7])):       # less than two decades of the band
        with pytest.raises(ValueError):
            noise_cp.fit_white_flicker_peak(f, x)


def _fake_c():
    return {"vdd": 0.7, "fref": 2.5e8}


def test_cp_noise_on_a_known_spectrum_file(tmp_path, monkeypatch):
    """cp_noise reads its ngspice spectrum (a density in A/sqrt(Hz) through the 1 ohm sense)
    and returns the three terms and the on-fraction (40 ps at 250 MHz: 0.01); the run itself is
    replaced by a file of known terms."""
    monkeypatch.setattr(blocks, "_run", lambda *a, **k: None)
    np.savetxt(tmp_path / "cp_noise_1_375.txt", np.column_stack([F, np.sqrt(spectrum())]))
    r = noise_cp.cp_noise(_fake_c(), "no-netlist", tmp_path, 1, 0.375, pulse_s=40e-12)
    assert r["on_fraction"] == pytest.approx(0.01, rel=1e-9, abs=0)
    check_fit({"white": r["s_i_white_a2_hz"], "flicker": r["s_i_flicker_a2"],
               "peak": r["s_i_peak_a2_hz"], "f0": r["f_peak_hz"], "q": r["q_peak"],
               "err": r["fit_err"]}, W, FL, P, F0, Q)


def test_cp_noise_missing_garbled_or_short_spectrum_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "_run", lambda *a, **k: None)
    with pytest.raises(spice.SimulationError):                      # missing
        noise_cp.cp_noise(_fake_c(), "no-netlist", tmp_path, 1, 0.375, pulse_s=40e-12)
    (tmp_path / "cp_noise_1_375.txt").write_text("1e3 2e-11\nnot a number\n")
    with pytest.raises(spice.SimulationError):                      # garbled
        noise_cp.cp_noise(_fake_c(), "no-netlist", tmp_path, 1, 0.375, pulse_s=40e-12)
    short = F <= 1e8
    np.savetxt(tmp_path / "cp_noise_1_375.txt",
               np.column_stack([F[short], np.sqrt(spectrum()[short])]))
    with pytest.raises(spice.SimulationError, match="ends at"):     # stops before the peak
        noise_cp.cp_noise(_fake_c(), "no-netlist", tmp_path, 1, 0.375, pulse_s=40e-12)


# ---------------------------------------------------------------------------------------------
# the peak in the jitter estimate (model/noise.py) and in the parameter check (model/loop.py)
# ---------------------------------------------------------------------------------------------

@pytest.fixture()
def params():
    return json.loads(CASE.read_text())


def with_peak(p, s, f0, q):
    p = json.loads(json.dumps(p))
    p["noise"]["cp"].update({"s_i_peak_a2_hz": s, "f_peak_hz": f0, "q_peak": q})
    return p


def test_peak_share_against_the_hand_integral(params):
    """A peak of 1e-20 A^2/Hz at 50 kHz with Q 5, deep inside the loop's bandwidth (|T|^2 is
    1.000 to 1.003 from 10 to 60 kHz with this file): its share is
    sqrt(on P pi f0 / (2 Q)) / (Icp fref) = sqrt(0.0092 x 1e-20 x pi x 5e4 / 10) /
    (42.365 uA x 250 MHz) = 0.11350 ps (the band-pass's noise bandwidth pi f0 / (2 Q); the
    tails outside 10 kHz .. 100 MHz hold 0.03 % of it). Q for 1 / Q, a missing on-fraction or
    pi / 2 each fail; doubling the peak gives sqrt(2) times."""
    p = with_peak(params, 1e-20, 5e4, 5.0)
    r = noise.jitter_estimate(p, 7, F_OUT, 2)
    icp = r["design"]["icp_a"]
    assert icp == pytest.approx(42.365e-6, rel=1e-4, abs=0)
    hand = math.sqrt(0.0092 * 1e-20 * math.pi * 5e4 / (2 * 5.0)) / (icp * 2.5e8) * 1e12
    assert hand == pytest.approx(0.11350, rel=1e-3, abs=0)
    assert r["cp_terms_ps"]["peak"] == pytest.approx(hand, rel=0.01, abs=0)
    r2 = noise.jitter_estimate(with_peak(params, 2e-20, 5e4, 5.0), 7, F_OUT, 2)
    assert r2["cp_terms_ps"]["peak"] == pytest.approx(math.sqrt(2) * hand, rel=0.01, abs=0)
    # the pump's terms add in power to its share, and the share to the total (within the
    # integrator's power-law interpolation, which is not linear in the PSD: 4e-6 here)
    t = r["cp_terms_ps"]
    assert r["by_source_ps"]["cp"] ** 2 == pytest.approx(
        t["white"] ** 2 + t["flicker"] ** 2 + t["peak"] ** 2, rel=1e-4, abs=0)
    base = noise.jitter_estimate(params, 7, F_OUT, 2)
    assert base["cp_terms_ps"]["peak"] == 0.0
    assert r["jitter_ps"] ** 2 == pytest.approx(base["jitter_ps"] ** 2 + hand ** 2, rel=2e-3,
                                                abs=0)


def test_the_balance_peak_is_low_passed_but_counted(params):
    """The tt pump's peak (166 MHz, Q 0.46, above the row's 100 MHz): its share is computed,
    not zero, and below the unfiltered integral of its part within 10 kHz .. 100 MHz (the loop
    low-passes the pump); it takes the white factor of the sensitivity (x2 on white: x sqrt 2
    on the peak's share), not the flicker one."""
    p = with_peak(params, P, 1.66e8, Q)
    r = noise.jitter_estimate(p, 7, F_OUT, 2, scaled=((2, 1), (1, 4)))
    pk = r["cp_terms_ps"]["peak"]
    f = np.logspace(4, 8, 4001)
    s = P / (1 + Q ** 2 * (f / 1.66e8 - 1.66e8 / f) ** 2)
    open_ps = math.sqrt(0.0092 * np.trapezoid(s, f)) / (r["design"]["icp_a"] * 2.5e8) * 1e12
    assert 0 < pk < 0.5 * open_ps
    psd, _ = noise.source_psds(p, 7, F_OUT, 2, np.array([1e6]), white=2.0, flicker=1.0)
    psd1, _ = noise.source_psds(p, 7, F_OUT, 2, np.array([1e6]))
    assert psd["cp_peak"][0] == pytest.approx(2 * psd1["cp_peak"][0], rel=1e-12, abs=0)
    psd4, _ = noise.source_psds(p, 7, F_OUT, 2, np.array([1e6]), white=1.0, flicker=4.0)
    assert psd4["cp_peak"][0] == pytest.approx(psd1["cp_peak"][0], rel=1e-12, abs=0)


def test_two_term_files_read_partial_peak_refused(params):
    """A file without the peak keys (the pump before the self-balanced one) is read, with no
    peak; one with some of the three keys, or a garbled one, is refused."""
    check_params(params)
    assert "s_i_peak_a2_hz" not in params["noise"]["cp"]
    zero = noise.jitter_estimate(with_peak(params, 0.0, 1.66e8, Q), 7, F_OUT, 2)
    two = noise.jitter_estimate(params, 7, F_OUT, 2)
    assert two["jitter_ps"] == pytest.approx(zero["jitter_ps"], rel=1e-12, abs=0)
    full = with_peak(params, P, 1.66e8, Q)
    check_params(full)
    for k in noise.CP_PEAK_KEYS:
        p = json.loads(json.dumps(full))
        del p["noise"]["cp"][k]
        with pytest.raises(ParamsError, match="peak"):
            check_params(p)
    for k, bad in (("s_i_peak_a2_hz", -1e-21), ("f_peak_hz", 0.0), ("q_peak", float("nan")),
                   ("q_peak", "x"), ("f_peak_hz", None)):
        p = json.loads(json.dumps(full))
        p["noise"]["cp"][k] = bad
        with pytest.raises(ParamsError):
            check_params(p)
        with pytest.raises(ParamsError):
            noise.jitter_estimate(p, 7, F_OUT, 2)

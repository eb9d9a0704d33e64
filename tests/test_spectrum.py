"""model.spectrum on signals whose answer is known."""
import math

import numpy as np
import pytest

from model.measure import MeasurementError
from model.spectrum import (integrated_jitter_from_edges, integrated_jitter_from_psd,
                            largest_spur, tie_from_edges)

F0 = 3.6e9
FREF = 250e6


# ---- from a PSD ----

def test_psd_power_law_known_answer():
    """S = a / f^2 integrates to a (1/f_lo - 1/f_hi); a coarse grid is exact for a power law."""
    a = 1e4
    f = np.logspace(3, 9, 13)                       # 2 points a decade
    j = integrated_jitter_from_psd(f, a / f ** 2, F0, 1e4, 1e8)
    want = math.sqrt(a * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * F0)
    assert j == pytest.approx(want, rel=1e-9, abs=0)
    assert 44.1e-12 < j < 44.3e-12                  # 44.21 ps: not twice, not half


def test_psd_white_and_flicker_known_answer():
    f = np.logspace(2, 9, 50)
    s = 1e-12 + 1e-6 / f                            # white plus 1/f
    j = integrated_jitter_from_psd(f, s, F0, 1e4, 1e8)
    var = 1e-12 * (1e8 - 1e4) + 1e-6 * math.log(1e4)
    # 0.46199 ps; the sum of two power laws is not one, so the grid's power-law segments are
    # within 2e-4 of it here (7 points a decade), not exact
    assert j == pytest.approx(math.sqrt(var) / (2 * math.pi * F0), rel=1e-3, abs=0)


def test_psd_band_is_honoured():
    f = np.logspace(3, 9, 61)
    s = np.where(f < 1e6, 1e-8, 0.0)               # noise only below 1 MHz
    j_all = integrated_jitter_from_psd(f, s, F0, 1e4, 1e8)
    j_hi = integrated_jitter_from_psd(f, s, F0, 2e6, 1e8)
    assert j_hi == 0.0
    assert j_all > 0


@pytest.mark.parametrize("case", ["nan", "negative", "short grid", "shape", "f0", "band",
                                  "unordered"])
def test_psd_garbled_raises(case):
    f = np.logspace(3, 9, 61)
    s = 1e-8 / f ** 2
    args = dict(f=f, s_phi=s, f0=F0, f_lo=1e4, f_hi=1e8)
    if case == "nan":
        s = s.copy(); s[10] = np.nan; args["s_phi"] = s
    elif case == "negative":
        s = s.copy(); s[10] = -1e-20; args["s_phi"] = s
    elif case == "short grid":
        args["f"] = f[f < 1e7]; args["s_phi"] = s[f < 1e7]
    elif case == "shape":
        args["s_phi"] = s[:-1]
    elif case == "f0":
        args["f0"] = 0.0
    elif case == "band":
        args["f_lo"], args["f_hi"] = 1e8, 1e4
    elif case == "unordered":
        args["f"] = f[::-1]
    with pytest.raises(MeasurementError):
        integrated_jitter_from_psd(**args)


# ---- from edge times ----

def fractional_edges(n_ref, tie_fn, n_frac=14.375):
    """Output edges once a divider cycle (14 or 15 VCO cycles, first-order pattern), with a TIE."""
    cyc = np.floor(np.arange(n_ref) * n_frac)
    t = cyc / F0
    return t + tie_fn(t), cyc


def test_tie_known_answer():
    tone = lambda t: 3e-12 * np.sin(2 * np.pi * 5e6 * t)
    t, cyc = fractional_edges(1000, tone)
    tie, f0 = tie_from_edges(t + 7e-9, cyc)         # a start offset is no error
    assert f0 == pytest.approx(F0, rel=1e-6, abs=0)
    # the known TIE: the 3 ps sine less its own least-squares line over the cycle numbers (the
    # line takes a slope from a sine of 20 whole periods that starts at 0: the peak is 3.129 ps)
    x = tone(cyc / F0)
    want = x - np.polyval(np.polyfit(cyc, x, 1), cyc)
    assert np.max(np.abs(tie - want)) * 1e12 < 1e-3                  # within 0.001 ps
    assert np.max(np.abs(tie)) * 1e12 == pytest.approx(3.129, abs=0.002)


def test_jitter_from_edges_tone_in_and_out_of_band():
    """2 ps peak at 3 MHz (in 1..100 MHz) and 5 ps peak at 200 kHz (out): 2/sqrt(2) ps."""
    tone = lambda t: 2e-12 * np.sin(2 * np.pi * 3e6 * t) + 5e-12 * np.sin(2 * np.pi * 2e5 * t)
    t, cyc = fractional_edges(2 ** 14, tone)
    j, info = integrated_jitter_from_edges(t, cyc, f_lo=1e6, f_hi=1e8)
    assert j == pytest.approx(2e-12 / math.sqrt(2), rel=0.03, abs=0)
    assert info["fs_hz"] == pytest.approx(F0 / 14.375, rel=1e-3, abs=0)
    j_all, _ = integrated_jitter_from_edges(t, cyc, f_lo=1e5, f_hi=1e8)
    assert j_all == pytest.approx(math.sqrt(2e-24 + 12.5e-24), rel=0.03, abs=0)


def test_jitter_from_edges_white_known_answer():
    rng = np.random.default_rng(3)
    t, cyc = fractional_edges(2 ** 15, lambda t: 0.0 * t)
    t = t + rng.standard_normal(t.size) * 1e-12     # white TIE, 1 ps rms over 0 .. fref/2
    j, _ = integrated_jitter_from_edges(t, cyc, f_lo=1e6, f_hi=1e8, segments=8)
    assert j == pytest.approx(1e-12 * math.sqrt((1e8 - 1e6) / (FREF / 2)), rel=0.05, abs=0)


@pytest.mark.parametrize("case", ["nan", "too short", "f_hi above nyquist", "few", "cycles"])
def test_jitter_from_edges_garbled_raises(case):
    t, cyc = fractional_edges(4096, lambda t: 0.0 * t)
    kw = dict(f_lo=1e6, f_hi=1e8)
    if case == "nan":
        t = t.copy(); t[5] = np.nan
    elif case == "too short":
        kw["f_lo"] = 1e4
    elif case == "f_hi above nyquist":
        kw["f_hi"] = 2e8
    elif case == "few":
        t, cyc = t[:5], cyc[:5]
    elif case == "cycles":
        cyc = cyc + 0.5
    with pytest.raises(MeasurementError):
        integrated_jitter_from_edges(t, cyc, **kw)


# ---- spurs ----

def phase_tones(tones, n_ref=2 ** 14):
    """Edges whose phase (rad at F0) carries sinusoids [(peak_rad, f_hz), ...]."""
    fn = lambda t: sum(a * np.sin(2 * np.pi * f * t + 0.3) for a, f in tones) / (2 * np.pi * F0)
    return fractional_edges(n_ref, fn)


def test_spur_known_answer():
    """A peak phase of 0.02 rad: sidebands of 0.01, -40 dBc (not -34 nor -46)."""
    t, cyc = phase_tones([(0.02, 976.5625e3 * 3.3)])
    r = largest_spur(t, cyc, f_min=1e5)
    assert r["dbc"] == pytest.approx(-40.0, abs=0.1)
    assert r["f_hz"] == pytest.approx(976.5625e3 * 3.3, abs=r["rbw_hz"])


@pytest.mark.parametrize("a1,a2", [(0.02, 0.006), (0.006, 0.02)])
def test_spur_worst_picked_both_orders(a1, a2):
    t, cyc = phase_tones([(a1, 1.1e6), (a2, 23.4e6)])
    r = largest_spur(t, cyc, f_min=1e5)
    assert r["dbc"] == pytest.approx(20 * math.log10(max(a1, a2) / 2), abs=0.1)
    assert r["f_hz"] == pytest.approx(1.1e6 if a1 > a2 else 23.4e6, abs=r["rbw_hz"])


def test_spur_band_is_honoured():
    t, cyc = phase_tones([(0.02, 1.1e6), (0.006, 23.4e6)])
    r = largest_spur(t, cyc, f_min=5e6)
    assert r["dbc"] == pytest.approx(20 * math.log10(0.003), abs=0.1)


@pytest.mark.parametrize("case", ["nan", "band above nyquist", "too short", "inverted band"])
def test_spur_garbled_raises(case):
    t, cyc = phase_tones([(0.02, 1.1e6)], n_ref=4096)
    kw = dict(f_min=1e6)
    if case == "nan":
        t = t.copy(); t[7] = np.nan
    elif case == "band above nyquist":
        kw["f_max"] = 2e8
    elif case == "too short":
        kw["f_min"] = 1e5
    elif case == "inverted band":
        kw["f_max"] = 5e5
    with pytest.raises(MeasurementError):
        largest_spur(t, cyc, **kw)


# ---- spurs at fs / 2 and in an ordinary bin: the one-sided amplitude of each ----

def uniform_phase_edges(phase, n_int=14):
    """Integer-N edges (one every n_int VCO cycles, so the TIE's uniform grid is the edges
    themselves) whose phase at F0 is phase[k] rad at edge k."""
    cyc = np.arange(len(phase)) * float(n_int)
    return cyc / F0 + np.asarray(phase) / (2 * np.pi * F0), cyc


@pytest.mark.parametrize("n", [2 ** 14, 2 ** 14 + 1])
def test_spur_at_half_the_edge_rate_known_answer(n):
    """The pattern of N + 1/2: phase 0.02 (-1)^k rad, a tone of peak 0.02 rad at fs / 2, whose
    sidebands are 0.01 each: -40 dBc. At fs / 2 the tone is its own mirror image, so
    |X| = A sum(w) (not A sum(w) / 2) and A = |X| / sum(w); the ordinary bins' 2 |X| / sum(w)
    reads it 6.02 dB high (-33.98), and the bins beside it within the flat-top lobe 5.7 dB high.
    An odd record drops a sample and reads the same."""
    k = np.arange(n)
    t, cyc = uniform_phase_edges(0.02 * np.cos(np.pi * k))
    r = largest_spur(t, cyc, f_min=1e6)
    fs = F0 / 14
    assert r["dbc"] == pytest.approx(-40.0, abs=0.01)
    assert r["f_hz"] == pytest.approx(fs / 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("peak", [0.02, 0.002])
def test_spur_in_an_ordinary_bin_known_answer(peak):
    """A tone of peak A exactly on bin 1000 (of 2^14) with a phase of 0.3 rad: 20 log10(A / 2)
    dBc, -40 and -60 dBc, within 0.01 dB; the fs / 2 component taken out first is 0 here."""
    n = 2 ** 14
    fs = F0 / 14
    fb = 1000 * fs / n
    k = np.arange(n)
    t, cyc = uniform_phase_edges(peak * np.sin(2 * np.pi * fb * k / fs + 0.3))
    r = largest_spur(t, cyc, f_min=1e6)
    assert r["dbc"] == pytest.approx(20 * math.log10(peak / 2), abs=0.01)
    assert r["f_hz"] == pytest.approx(fb, rel=1e-6, abs=0)


@pytest.mark.parametrize("a_ny,a_tone", [(0.02, 0.006), (0.006, 0.02)])
def test_spur_at_half_rate_against_an_ordinary_tone_both_orders(a_ny, a_tone):
    """A tone at fs / 2 and one at bin 3000 together: the larger is reported, at its own
    frequency, in both orders (the fs / 2 component's removal leaves the other tone as it was)."""
    n = 2 ** 14
    fs = F0 / 14
    fb = 3000 * fs / n
    k = np.arange(n)
    t, cyc = uniform_phase_edges(a_ny * np.cos(np.pi * k)
                                 + a_tone * np.sin(2 * np.pi * fb * k / fs + 1.1))
    r = largest_spur(t, cyc, f_min=1e6)
    assert r["dbc"] == pytest.approx(20 * math.log10(max(a_ny, a_tone) / 2), abs=0.01)
    assert r["f_hz"] == pytest.approx(fs / 2 if a_ny > a_tone else fb, rel=1e-6, abs=0)


# ---- fractional-N edges: one TIE sample an edge, not an interpolation ----

def fractional_phase_edges(phase, f0=3.125e9):
    """Edges of N = 12.5 at f0 (12 and 13 VCO cycles in turn, so an edge lies a quarter of a VCO
    period, 2 % of a sample, off the uniform grid of the mean spacing), phase[k] rad at edge k."""
    n = len(phase)
    cyc = np.r_[0, np.cumsum(np.tile([12, 13], n)[:n - 1])].astype(float)
    return cyc / f0 + np.asarray(phase) / (2 * np.pi * f0), cyc, f0


@pytest.mark.parametrize("bins_below", [0, 50])
def test_spur_of_fractional_edges_near_half_the_rate(bins_below):
    """A tone of peak 0.02 rad at fs / 2 and 50 bins below it, on edges of N = 12.5: -40 dBc
    within 0.02 dB. Linear interpolation of the TIE onto the uniform grid read these 0.34 dB
    low (the interpolation's low-pass at a 2 % offset: 1 - 2 x 0.02)."""
    n = 2 ** 14
    k = np.arange(n)
    fs_bins = n / 2 - bins_below
    t, cyc, f0 = fractional_phase_edges(0.02 * np.cos(np.pi * k * fs_bins / (n / 2)))
    r = largest_spur(t, cyc, f_min=1e6)
    assert r["dbc"] == pytest.approx(-40.0, abs=0.02)


def test_spur_of_fractional_edges_with_an_edge_lost_fails():
    n = 2 ** 12
    t, cyc, f0 = fractional_phase_edges(0.001 * np.sin(np.arange(n)))
    keep = np.ones(n, dtype=bool)
    keep[1000] = False                               # one divider edge lost: two cycles in one gap
    with pytest.raises(MeasurementError):
        largest_spur(t[keep], cyc[keep], f_min=1e6)
    with pytest.raises(MeasurementError):
        integrated_jitter_from_edges(t[keep], cyc[keep], f_lo=1e6, f_hi=1e8)

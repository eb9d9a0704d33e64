"""The block benches' measurements on signals with known answers (benches/blocks.py,
benches/noise_cp.py): edge crossings, pulse widths, the early search's bracket, the noise fit."""
import numpy as np
import pytest

from benches import blocks, noise_cp, spice


def ramp_pulse(t0, width, edge=10e-12, vdd=0.7):
    t = np.linspace(0, 1e-9, 20001)
    v = np.clip((t - t0) / edge, 0, 1) - np.clip((t - t0 - width) / edge, 0, 1)
    return t, v * vdd


def test_pulse_width_known():
    t, v = ramp_pulse(200e-12, 40e-12)
    w = blocks.pulse_widths(t, v, 0.7, 0.0, 1e-9)
    assert len(w) == 1 and abs(w[0] - 40e-12) < 0.05e-12
    t, v = ramp_pulse(200e-12, 80e-12)            # a factor of 2 shows
    assert abs(blocks.pulse_widths(t, v, 0.7, 0.0, 1e-9)[0] - 80e-12) < 0.05e-12


def test_crossings_direction():
    t, v = ramp_pulse(200e-12, 40e-12)
    r = blocks.crossings(t, v, 0.35, True)
    f = blocks.crossings(t, v, 0.35, False)
    assert abs(r[0] - 205e-12) < 0.05e-12 and abs(f[0] - 245e-12) < 0.05e-12


def test_bracket_clean_and_mixed():
    res = [(x * 1e-12, x > 0.3) for x in (-2, -1, 0, 1, 2)]
    assert blocks._bracket(res) == (0.0, 1e-12)
    mixed = [(-1e-12, False), (-0.5e-12, True), (0.0, False), (0.5e-12, True), (1e-12, True)]
    hi0, lo1 = blocks._bracket(mixed)
    assert hi0 == 0.0 and lo1 == -0.5e-12
    assert blocks._threshold([mixed])[0] == pytest.approx(-0.25e-12, rel=1e-6, abs=0)


def test_bracket_fails():
    with pytest.raises(spice.SimulationError):
        blocks._bracket([(x * 1e-12, False) for x in range(5)])      # never flips
    with pytest.raises(spice.SimulationError):
        blocks._bracket([(-5e-12, True), (0.0, False), (5e-12, False), (6e-12, True)])


def test_noise_fit_known():
    f = np.logspace(3, 9, 61)
    s = 7e-23 + 1.5e-17 / f
    w, fl = noise_cp.fit_white_flicker(f, s)
    assert w == pytest.approx(7e-23, rel=0.02, abs=0)
    assert fl == pytest.approx(1.5e-17, rel=0.02, abs=0)
    w2, fl2 = noise_cp.fit_white_flicker(f, 2 * s)   # a factor of 2 shows in both
    assert w2 == pytest.approx(2 * w, rel=0.02, abs=0)
    assert fl2 == pytest.approx(2 * fl, rel=0.02, abs=0)


def test_noise_fit_garbled():
    f = np.logspace(3, 9, 61)
    with pytest.raises(ValueError):
        noise_cp.fit_white_flicker(f, np.full_like(f, np.nan))
    with pytest.raises(ValueError):
        noise_cp.fit_white_flicker(f[:2], np.ones(2))
    with pytest.raises(ValueError):                   # a resonance: no white + 1/f shape
        noise_cp.fit_white_flicker(f, 1e-22 * (1 + 100 * np.exp(-np.log(f / 1e6) ** 2)))


def test_pump_code_checked():
    with pytest.raises(ValueError):
        blocks._check_code(4)
    with pytest.raises(ValueError):
        blocks._check_code(1.0)


def test_updn_pct_known_and_swapped():
    """up 101, dn 99: +2 % of their mean; swapped, -2 %; a factor of 2 shows."""
    assert blocks.updn_pct(101e-6, 99e-6) == pytest.approx(2.0, abs=1e-9)
    assert blocks.updn_pct(99e-6, 101e-6) == pytest.approx(-2.0, abs=1e-9)
    assert blocks.updn_pct(102e-6, 98e-6) == pytest.approx(4.0, abs=1e-9)


def test_updn_pct_garbled():
    for iu, idn in ((0.0, 1e-6), (1e-6, -1e-6), (float("nan"), 1e-6), (1e-6, float("inf"))):
        with pytest.raises(spice.SimulationError):
            blocks.updn_pct(iu, idn)


def trim_line(step, lo_extra=0.0):
    """up/down (%) of an ideal trim: STEP % a code around the mid code 32."""
    return {k: (k - 32) * step + (lo_extra if k < 32 else 0.0) for k in (0, 31, 32, 33, 63)}


def test_reach_figures_known():
    r = blocks.reach_figures(trim_line(0.5))
    assert r["cp_trim_lo_pct"] == pytest.approx(-16.0)
    assert r["cp_trim_hi_pct"] == pytest.approx(15.5)
    assert r["cp_trim_step_pct"] == pytest.approx(0.5)
    assert r["cp_trim_step_below_mid_pct"] == pytest.approx(0.5)
    assert r["cp_trim_step_above_mid_pct"] == pytest.approx(0.5)
    r2 = blocks.reach_figures(trim_line(1.0))      # a factor of 2 shows
    assert r2["cp_trim_step_pct"] == pytest.approx(1.0)


def test_reach_figures_sign_and_mid():
    """A trim that works the other way gives a negative step; an offset at the mid code does not
    move the reach (read against the mid code); a non-monotonic MSB change shows at 31 -> 32."""
    r = blocks.reach_figures(trim_line(-0.5))
    assert r["cp_trim_lo_pct"] == pytest.approx(16.0) and r["cp_trim_step_pct"] < 0
    shifted = {k: v + 3.0 for k, v in trim_line(0.5).items()}
    assert blocks.reach_figures(shifted)["cp_trim_hi_pct"] == pytest.approx(15.5)
    r = blocks.reach_figures(trim_line(0.5, lo_extra=1.0))
    assert r["cp_trim_step_below_mid_pct"] == pytest.approx(-0.5)


def test_reach_figures_missing_code_fails():
    d = trim_line(0.5)
    del d[63]
    with pytest.raises(spice.SimulationError):
        blocks.reach_figures(d)


def test_bal_code_checked():
    for bad in (-1, 64, 1.5, "32"):
        with pytest.raises(ValueError):
            blocks._bal_lines("", bad)
    lines, ports = blocks._bal_lines("u", 32)
    assert ports.split() == ["bal%du" % k for k in range(6)]
    assert "vbal5u bal5u_s 0 {vdd}" in lines and "vbal0u bal0u_s 0 0" in lines


def test_balanced_pumps_hold_the_up_pump_at_the_idle_pumps_levels():
    deck = blocks.balanced_pumps(1)
    assert "epb xcu.pb 0 xci.pb 0 1" in deck
    assert "exu xcu.xj 0 xci.xj 0 1" in deck and "exd xcd.xj 0 xci.xj 0 1" in deck
    # u pumps up, d pumps down, i idles
    assert "vupu upu 0 {vdd}" in deck and "vdnu dnu 0 0" in deck
    assert "vupd upd 0 0" in deck and "vdnd dnd 0 {vdd}" in deck
    assert "vupi upi 0 0" in deck and "vdni dni 0 0" in deck

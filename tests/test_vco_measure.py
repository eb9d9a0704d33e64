"""The VCO bench's and the phase-noise estimate's own measurements (benches/vco.py,
benches/noise_vco.py) on signals whose answer is known."""
import math

import numpy as np
import pytest

from benches import noise_vco, spice, vco


def ring_waves(period=280e-12, n=12, phase_deg=None, vdd=0.7, dt=1e-12, duty_deg=0.0):
    """Eight trapezoid waves; node k rises at phase_deg[k] and falls 180 + duty_deg later."""
    phase_deg = phase_deg or [45.0 * k for k in range(8)]
    t = np.arange(0.0, n * period, dt)
    waves = []
    for ph in phase_deg:
        x = np.mod(t / period * 360.0 - ph, 360.0)
        hi = x < 180.0 + duty_deg
        edge = 10.0
        v = np.where(hi, 1.0, 0.0)
        v = np.where(x < edge, x / edge, v)
        v = np.where((x >= 180.0 + duty_deg) & (x < 180.0 + duty_deg + edge),
                     1.0 - (x - 180.0 - duty_deg) / edge, v)
        waves.append(vdd * v)
    return t, waves


def test_freq_in_known_period_and_too_few():
    tc = np.arange(20) * 250e-12 + 3e-12
    f, _ = vco.freq_in([tc, tc + 125e-12], 0.0, 5e-9)
    assert f == pytest.approx(4e9, rel=1e-9, abs=0)
    f, _ = vco.freq_in([tc], 0.0, 0.2e-9)
    assert f is None


def test_mode_check_right_and_swapped():
    t, w = ring_waves()
    worst, duty, f = vco.mode_check(t, w, 0.7)
    assert worst < 1.0 and abs(duty) < 1.0
    assert f == pytest.approx(1 / 280e-12, rel=1e-3, abs=0)
    ph = [45.0 * k for k in range(8)]
    ph[2], ph[3] = ph[3], ph[2]                       # two phases swapped
    t, w = ring_waves(phase_deg=ph)
    assert vco.mode_check(t, w, 0.7)[0] > 40.0
    ph = [45.0 * k for k in range(8)]
    ph[4] = 0.0                                       # p4 in phase with p0: not complementary
    t, w = ring_waves(phase_deg=ph)
    assert vco.mode_check(t, w, 0.7)[0] > 150.0
    t, w = ring_waves(duty_deg=-12.0)                 # a common duty offset is returned apart
    worst, duty, _ = vco.mode_check(t, w, 0.7)
    assert worst < 1.0 and duty == pytest.approx(-12.0, abs=1.0)
    with pytest.raises(spice.SimulationError):
        vco.mode_check(t, w[:7], 0.7)
    with pytest.raises(spice.SimulationError):
        vco.mode_check(t[:50], [x[:50] for x in w], 0.7)


def test_fit_jumps_recovers_signed_unequal_jumps():
    period = 280e-12
    kicks = [5.1037e-9, 5.9123e-9, 6.6071e-9]     # off the crossings' grid
    jumps = [0.4e-12, -0.9e-12, 0.15e-12]
    cross = []
    for typ in range(16):
        for n in range(40):
            t = 1e-9 + typ * period / 16 + n * period
            t += sum(j for k, j in zip(kicks, jumps) if t > k + period)
            cross.append((typ, t))
    got, per, rms, _ = noise_vco.fit_jumps(cross, kicks, period * 1.0001, 1.0)
    assert per == pytest.approx(period, rel=1e-9, abs=0)
    for g, j in zip(got, jumps):
        assert g == pytest.approx(j, abs=1e-15)
    with pytest.raises(spice.SimulationError):
        noise_vco.fit_jumps(cross[:10], kicks, period, 1.0)


def test_split_wk_and_combine():
    f = np.array([1e5, 1e6, 1e7, 1e8])
    w, k = noise_vco.split_wk(f, 3e-23 + 2e-17 / f)
    assert w == pytest.approx(3e-23, rel=1e-6, abs=0)
    assert k == pytest.approx(2e-17, rel=1e-6, abs=0)
    # one device, h = 2 rad/C everywhere: white 4 W; flicker h^2 K
    white, flick = noise_vco.combine({"a": [(2.0, 3.0, 5.0)] * 4}, {"a": "c"})
    assert white == pytest.approx(12.0, rel=1e-6, abs=0)
    assert flick == pytest.approx(20.0, rel=1e-6, abs=0)
    # two devices of one class with ISFs of opposite sign over the cycle: the coherent mean
    # cancels, the white sum does not
    s = {"a": [(1.0, 1.0, 1.0), (-1.0, 1.0, 1.0)], "b": [(1.0, 1.0, 1.0), (-1.0, 1.0, 1.0)]}
    white, flick = noise_vco.combine(s, {"a": "c", "b": "c"})
    assert white == pytest.approx(2.0, rel=1e-6, abs=0) and flick == pytest.approx(0.0, abs=1e-12)


def test_periodic_interp_wraps():
    assert noise_vco.periodic_interp([0.1, 0.6], [1.0, 3.0], 0.85) == pytest.approx(
        2.0, rel=1e-6, abs=0)
    assert noise_vco.periodic_interp([0.1, 0.6], [1.0, 3.0], -0.15) == pytest.approx(
        2.0, rel=1e-6, abs=0)


def test_loop_jitter_white_fm_closed_form():
    # integral of s/f^2 |1 - H|^2 over all f is s pi / (4 zeta fn) for this |1 - H|^2
    s, bw, zeta, f0 = 1e3, 3e6, 0.8, 3.6e9
    x = 1 + 2 * zeta ** 2
    fn = bw / math.sqrt(x + math.sqrt(x * x + 1))
    want = math.sqrt(s * math.pi / (4 * zeta * fn)) / (2 * math.pi * f0)
    got = noise_vco.loop_jitter(s, 0.0, f0, bw, zeta, f_lo=1e2, f_hi=1e11)
    assert got == pytest.approx(want, rel=0.01, abs=0)
    assert noise_vco.loop_jitter(4 * s, 0.0, f0, bw, zeta, 1e2, 1e11) == pytest.approx(2 * got,
                                                                                    rel=1e-6, abs=0)


# ---- vco_noise end to end on a made-up ring: the ISF's fit and Hajimiri's 1 / (2 pi f)^2 ----

def test_vco_noise_known_isf_and_device_noise(tmp_path, monkeypatch):
    """vco_noise with its simulations replaced by a made-up ring whose answer is known: eight
    trapezoid nodes 45 degrees apart, T = 280 ps; every kick of charge q into p0 delays every
    later edge by J = -H q T / (2 pi) (an ISF of H = 1e13 rad/C at every phase; vsn's kicks
    2e12 rad/C), spread over the 6 ps after the kick; one ring device from p0 to vdd (ISF
    difference h = 0 - H) whose drain current noise is W + K / f, W = 1e-22 A^2/Hz,
    K = 1e-16 A^2, and no bias noise. Hajimiri: S_phi = h^2 W / (2 pi f)^2 + h^2 K / (f (2 pi f)^2),
    so s_phi_white = H^2 W / (4 pi^2) = 253.30 and s_phi_flicker = H^2 K / (4 pi^2) = 2.5330e8
    (rad^2 Hz and rad^2 Hz^2). A 2 pi^2 in place of the 4 pi^2, or a factor of 2 in the kicks'
    fit or in the device noise, fails here."""
    period, h_p, h_s, vdd = 280e-12, 1e13, 2e12, 0.7
    white, flick = 1e-22, 1e-16
    state = {}

    def warp(t, kicks):
        u = t.copy()
        for node, t0, q in kicks:
            kc = t0 + noise_vco.KICK_W / 2
            jump = -(h_p if node == "p0" else h_s) * q * period / (2 * math.pi)
            u -= jump * np.clip((t - kc) / noise_vco.KICK_W, 0.0, 1.0)
        return u

    def waves(tstop, kicks, n):
        t = np.arange(0.0, tstop, 0.25e-12)
        u = warp(t, kicks)
        cols = []
        for k in range(8):
            x = np.mod(u / period - k / 8.0, 1.0)
            v = np.clip(np.minimum(x / 0.1, (0.6 - x) / 0.1), 0.0, 1.0) * vdd
            cols.append(v)
        cols.append(np.full_like(t, 0.05))        # vsn
        # then, as vco_bench.load gives them, i(vsup_vco), i(vsup_buf) (sources delivering
        # 1.0 and 0.5 mA: negative branch currents) and the four band drivers' i(vbm)
        return t, cols[:n] + [np.full_like(t, -1.0e-3), np.full_like(t, -0.5e-3)] + [
            np.zeros_like(t)] * 4

    def fake_kick_deck(c, cells, name, band, vctrl, tstop, kicks, save, tstep=None):
        state[name] = (tstop, list(kicks))
        return ""

    def fake_load(folder, name, nsave):
        tstop, kicks = state[name]
        return waves(tstop, kicks, nsave)

    names = ["frequency", "onoise_n.xvco.m1", "onoise_r.xvco.rib", "onoise_n.xbias.m1",
             "onoise_n.xbias.m2"]

    def fake_raw(path):
        f = np.array(noise_vco.F_NOISE)
        vals = np.zeros((f.size, len(names)))
        vals[:, 0] = f
        vals[:, 1] = np.sqrt(white + flick / f) * 1.0      # weight of p0 less that of vdd: 1
        return names, vals

    body = "m1 p0 g vdd vdd nmos_rvt l=20n nfin=4\nrib a b 1k\n"
    monkeypatch.setattr(noise_vco, "isf_netlist", lambda p, folder, tag: (tmp_path / "c", body))
    monkeypatch.setattr(noise_vco, "kick_deck", fake_kick_deck)
    monkeypatch.setattr(noise_vco, "op_deck", lambda *a: "")
    monkeypatch.setattr(noise_vco, "read_raw", fake_raw)
    monkeypatch.setattr(noise_vco.spice, "run", lambda folder, name, deck, *a, **k: None)
    monkeypatch.setattr(noise_vco.vco_bench, "load", fake_load)
    det = {}
    out = noise_vco.vco_noise({"vdd": vdd}, tmp_path / "cells.spice", tmp_path, 7, 0.35, det)
    # the supply power over the steady cycle: 0.7 V x 1.0 mA and 0.7 V x 0.5 mA
    assert det["p_vco_w"] == pytest.approx(0.70e-3, rel=1e-6, abs=0)
    assert det["p_buf_w"] == pytest.approx(0.35e-3, rel=1e-6, abs=0)
    assert det["kick_tstep_s"] == noise_vco.KICK_TSTEP       # no rerun: the 1 ps deck ran
    assert out["f_osc_hz"] == pytest.approx(1 / period, rel=1e-6, abs=0)
    assert out["s_phi_white"] == pytest.approx(h_p ** 2 * white / (4 * math.pi ** 2),
                                               rel=1e-4, abs=0)
    assert out["s_phi_white"] == pytest.approx(253.30, rel=1e-4, abs=0)
    assert out["s_phi_flicker"] == pytest.approx(h_p ** 2 * flick / (4 * math.pi ** 2),
                                                 rel=1e-4, abs=0)

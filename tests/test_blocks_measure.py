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


# ---- the bias cell's start and the first edge of the PFD's decks (first_edge, bias_settled) ----

def bias_trace(tau, level=10e-6, t_end=40e-9, n=8001):
    """A bias current that starts at 1 ns and approaches LEVEL with time constant TAU."""
    t = np.linspace(0, t_end, n)
    return t, level * (1 - np.exp(-np.clip(t - 1e-9, 0, None) / tau))


def test_bias_settled_known_answer():
    t, ib = bias_trace(2e-9)                       # at 20 ns: exp(-9.5) = 7.5e-5 away
    lv, fin, err = blocks.bias_settled(t, ib, 20e-9, (36e-9, 40e-9), span=1e-9)
    assert fin == pytest.approx(10e-6, abs=1e-12)
    assert err < 2e-4
    assert lv == pytest.approx(10e-6, abs=2e-9)


def test_bias_settled_unsettled_fails():
    t, ib = bias_trace(8e-9)                       # at 20 ns: exp(-2.4) = 9 % away
    with pytest.raises(spice.SimulationError, match="not settled"):
        blocks.bias_settled(t, ib, 20e-9, (36e-9, 40e-9), span=1e-9)
    # the same trace read later passes, at a looser tolerance too
    blocks.bias_settled(t, ib, 38e-9, (39e-9, 40e-9), span=0.5e-9, tol=0.2)


def test_bias_settled_garbled_fails():
    t, ib = bias_trace(2e-9)
    bad = ib.copy()
    bad[-100:] = np.nan
    with pytest.raises(spice.SimulationError):
        blocks.bias_settled(t, bad, 20e-9, (36e-9, 40e-9), span=1e-9)   # a level not finite
    with pytest.raises(spice.SimulationError):
        blocks.bias_settled(t, ib[:-1], 20e-9, (36e-9, 40e-9))           # shapes differ
    with pytest.raises(spice.SimulationError):
        blocks.bias_settled(t, ib, 20e-9, (45e-9, 50e-9))                # no points there
    with pytest.raises(spice.SimulationError):
        blocks.bias_settled(t, ib * 0, 20e-9, (36e-9, 40e-9))            # no running bias


def test_start_from_bias_known_answer():
    # 0.8 ns ramp + 1.5 x 13.61 ns = 21.215 ns, rounded up to 22 ns
    assert blocks.start_from_bias(13.61e-9) == pytest.approx(22e-9, abs=1e-15)
    # a start twice as long shows: 0.8 + 40.83 -> 42 ns
    assert blocks.start_from_bias(27.22e-9) == pytest.approx(42e-9, abs=1e-15)
    # a whole number stays: 0.8 + 1.5 x 8.8 = 14.0 ns
    assert blocks.start_from_bias(8.8e-9) == pytest.approx(14e-9, abs=1e-15)
    for bad in (0.0, -1e-9, float("nan"), 2e-6):
        with pytest.raises(ValueError):
            blocks.start_from_bias(bad)


def test_pfd_deck_needs_its_first_edge():
    c = {"name": "tt", "fref": 250e6, "vdd": 0.7}
    with pytest.raises(ValueError):
        blocks._pfd_cp_body(c, "x", [0.0] * 3, None)
    body = blocks._pfd_cp_body(c, "x", [0.0] * 3, None, t0=22e-9)
    # the first ref edge at 22 ns, the bias current saved for the settle check
    assert "2.200000e-08 0 2.201500e-08 {vdd}" in body
    assert "vib ibcpo ibcp 0" in body and "i(vib)" in body


def zero_error_cols(c, t0, width_up, width_dn):
    """Columns of a pfd_cp run: up and dn pulses of the given widths at each reference edge, the
    complements, the bias current settled."""
    tref = 1.0 / c["fref"]
    t = np.arange(0, t0 + blocks.NCYC * tref, 0.5e-12)       # steps: widths to half a sample
    vdd = c["vdd"]
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k in range(blocks.NCYC):
        tk = t0 + k * tref
        up[(t >= tk) & (t < tk + width_up)] = vdd
        dn[(t >= tk) & (t < tk + width_dn)] = vdd
    return t, {"up": up, "dn": dn, "upb": vdd - up, "dnb": vdd - dn, "ib": np.full_like(t, 1e-5)}


def test_bench_pfd_cp_each_figure_reads_its_own_quantity(monkeypatch):
    """Charges with distinct known values in each cycle and at each phase: every printed figure
    names its own quantity (a slip that printed one figure from another's quantity would fail)."""
    c = {"name": "tt", "fref": 250e6, "vdd": 0.7}
    t0 = 22e-9
    # settled charge a cycle (fC): q = 0.05 + 0.0052 x phase_ps (gain 52 uA, lock at -9.615 ps)
    settled = {p: (0.05 + 0.0052 * p) * 1e-15 for p in blocks.PHASES_PS}
    first = {-100: 0.9, 0: 1.0, 100: 1.1}          # first pulse: -10 % and +10 %
    second = {-100: 0.98, 0: 1.0, 100: 1.03}       # second: -2 % and +3 %
    off = {-100: 0.002e-15, 0: -0.004e-15, 100: 0.001e-15}

    def fake(c_, net, folder, dt, t0_, code=1, steps=None):
        assert t0_ == t0
        p = int(round(dt * 1e12))
        q = [0.0] * blocks.NCYC
        q[blocks.OFF_CYCLE] = off[p]
        q[blocks.EN_EDGE] = settled[p] * first[p]
        q[blocks.EN_EDGE + 1] = settled[p] * second[p]
        for k in blocks.SETTLED:
            q[k] = settled[p]
        t, cols = zero_error_cols(c, t0, 40e-12, 30e-12)
        return t, cols, q
    monkeypatch.setattr(blocks, "pfd_cp_run", fake)
    r = blocks.bench_pfd_cp(c, "n", "f", 50e-6, t0)
    assert r["cp_first_pulse_pct_m100"] == pytest.approx(-10.0, abs=1e-9)
    assert r["cp_first_pulse_pct_p100"] == pytest.approx(10.0, abs=1e-9)
    assert r["cp_second_pulse_pct_m100"] == pytest.approx(-2.0, abs=1e-9)
    assert r["cp_second_pulse_pct_p100"] == pytest.approx(3.0, abs=1e-9)
    assert r["cp_off_q_fc"] == pytest.approx(0.004, abs=1e-12)
    assert r["pfd_q0_fc"] == pytest.approx(0.05, abs=1e-12)
    assert r["pfd_gain_ua"] == pytest.approx(5.2, abs=1e-9)     # 0.0052 fC/ps = 5.2 uA
    assert r["pfd_gain_vs_icp_pct"] == pytest.approx((5.2e-6 / 50e-6 - 1) * 100, abs=1e-9)
    assert r["pfd_lock_ps"] == pytest.approx(-0.05 / 0.0052, abs=1e-9)
    assert r["pfd_q_fc_m100"] == pytest.approx(0.05 - 0.52, abs=1e-12)
    assert r["pfd_q_fc_p100"] == pytest.approx(0.05 + 0.52, abs=1e-12)
    assert r["pfd_up_pulse_ps"] == pytest.approx(40.0, abs=0.5)
    assert r["pfd_dn_pulse_ps"] == pytest.approx(30.0, abs=0.5)
    assert r["pfd_pulse_ps"] == pytest.approx(35.0, abs=0.5)
    assert r["pfd_min_pulse_ps"] == pytest.approx(30.0, abs=0.5)


def test_rnorm_known_answer_and_garbled():
    # the bias cell's ss_hot output (R x 1.2) and its ff_cold one (R x 0.8): the same current at
    # the nominal resistor when the cell follows 1 / R; a swapped scale gives 1.5 x apart
    assert blocks.rnorm(8.114, 1.2) == pytest.approx(9.7368, abs=1e-4)
    assert blocks.rnorm(12.11, 0.8) == pytest.approx(9.688, abs=1e-4)
    assert blocks.rnorm(12.11, 1.2) / blocks.rnorm(8.114, 0.8) == pytest.approx(2.239, abs=1e-3)
    for cur, rs in ((0.0, 1.0), (-9.7, 1.0), (float("nan"), 1.0), (9.7, 0.0), (9.7, -1.2),
                    (9.7, float("inf"))):
        with pytest.raises(ValueError):
            blocks.rnorm(cur, rs)

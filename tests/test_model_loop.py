"""model/loop.py (the edge-by-edge loop model) against hand-worked answers, on the hand-written
parameter file tests/cases/params_tt_example.json (a test input, not a measurement)."""
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import linear, loop

CASE = Path(__file__).resolve().parent / "cases" / "params_tt_example.json"


@pytest.fixture(scope="module")
def params():
    return json.loads(CASE.read_text())


def events(plant, n, kinds=None):
    out = []
    while len(out) < n:
        ev = plant.next_event()
        if kinds is None or ev.kind in kinds:
            out.append(ev)
    return out


# ---- open loop: the VCO, the divider, the DTC ----

@pytest.mark.parametrize("n", [12, 15, 17])
def test_open_loop_divider_and_vco(params, n):
    """cp off, vctrl preset: terminal counts N VCO periods apart, at the curve's frequency."""
    pl = loop.Plant(params, noise=False, vctrl0=0.35, record=True)
    pl.apply(dict(band=7, n=n, code=0, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1))
    events(pl, 40, ("ref",))
    f = pl.f_vco(0.35, 7)
    dt = np.diff(pl.rec["tc"])
    np.testing.assert_allclose(dt, n / f, rtol=1e-9)
    assert np.all(np.diff(pl.rec["tc_phi"]) == n)


@pytest.mark.parametrize("code", [0, 1, 128, 255])
def test_dtc_delay_of_every_code_and_bypass(params, code):
    """fb rises delay_s[code] after the ramp start (fb falls at the retiming VCO edge, one VCO
    period after the terminal count); dtc_en = 0 gives the bypass delay."""
    for dtc_en, want in ((1, params["dtc"]["delay_s"][code]), (0, params["dtc"]["bypass_s"])):
        pl = loop.Plant(params, noise=False, vctrl0=0.35, record=True)
        pl.apply(dict(band=7, n=14, code=code, icp=2, dtc_en=dtc_en, cp_en=0, hold=0, bias_en=1))
        evs = events(pl, 12, ("fb", "fb_fall"))
        falls = [e.t for e in evs if e.kind == "fb_fall"]
        rises = [e.t for e in evs if e.kind == "fb"]
        assert rises[2] - falls[2] == pytest.approx(want, abs=1e-16)
        tv = 1 / pl.f_vco(0.35, 7)
        assert falls[2] - pl.rec["tc"][2] == pytest.approx(tv, rel=1e-9, abs=0)


def test_code_is_taken_at_the_ramp_start(params):
    """A code applied after fb_fall is used by the next edge, not by this one."""
    pl = loop.Plant(params, noise=False, vctrl0=0.35)
    pl.apply(dict(band=7, n=14, code=10, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1))
    ev = events(pl, 1, ("fb_fall",))[0]
    pl.apply({"code": 200})
    rise = events(pl, 1, ("fb",))[0]
    assert rise.t - ev.t == pytest.approx(params["dtc"]["delay_s"][10], abs=1e-16)
    ev = events(pl, 1, ("fb_fall",))[0]
    rise = events(pl, 1, ("fb",))[0]
    assert rise.t - ev.t == pytest.approx(params["dtc"]["delay_s"][200], abs=1e-16)


# ---- the PFD and the pump: charge of one comparison, and its sign ----

def one_cycle_charge(params, lead_ref_s):
    """Charge into the filter over one comparison in which ref comes lead_ref_s before fb."""
    p = copy.deepcopy(params)
    pl = loop.Plant(p, noise=False, vctrl0=0.35, record=True)
    pl.apply(dict(band=7, n=14, code=0, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1))
    fb = events(pl, 3, ("fb",))[-1].t                        # open loop: the fb edge times
    period = 14 / pl.f_vco(0.35, 7)
    # a second plant whose reference edge lands lead_ref_s before the next fb edge
    t_ref = fb + period - lead_ref_s
    pl = loop.Plant(p, noise=False, vctrl0=0.35, t_first_ref=t_ref)
    pl.apply(dict(band=7, n=14, code=0, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1))
    while True:
        ev = pl.next_event()
        if ev.kind == "ref_fall" and abs(ev.t + pl.tref / 2 - t_ref) < 1e-12:
            break
    q0 = pl.c1 * pl.v1 + pl.c2 * pl.v2
    pl.apply({"cp_en": 1})
    events(pl, 1, ("ref_fall",))
    return pl.c1 * pl.v1 + pl.c2 * pl.v2 - q0


@pytest.mark.parametrize("lead_ps", [50.0, -80.0])
def test_pump_charge_of_one_comparison(params, lead_ps):
    """ref leading by d: up for d + w, dn for w (w the reset pulse), so the charge is
    I_up (d + w) - I_dn w; fb leading: I_up w - I_dn (|d| + w). Catches a swapped sign."""
    w = params["pfd"]["reset_pulse_s"]
    iu = np.interp(0.35, params["cp"]["vctrl_v"], params["cp"]["i_up_a"][2])
    idn = np.interp(0.35, params["cp"]["vctrl_v"], params["cp"]["i_dn_a"][2])
    d = lead_ps * 1e-12
    want = iu * (max(d, 0) + w) - idn * (max(-d, 0) + w)
    got = one_cycle_charge(params, d)
    assert got == pytest.approx(want, rel=0.01, abs=0)
    assert np.sign(got) == np.sign(lead_ps)


def plant_at_ref(p, lead_ps):
    """(plant, t_ref): a Plant (noise off, open loop, band 7, N = 14) whose first reference edge,
    at t_ref, comes lead_ps after the feedback edge it is compared with, run up to that edge."""
    pl = loop.Plant(p, noise=False, vctrl0=0.35)
    pl.apply(dict(band=7, n=14, code=0, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1))
    fb = events(pl, 3, ("fb",))[-1].t
    period = 14 / pl.f_vco(0.35, 7)
    t_ref = fb + period + lead_ps * 1e-12
    pl = loop.Plant(p, noise=False, vctrl0=0.35, t_first_ref=t_ref)
    pl.apply(dict(band=7, n=14, code=0, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1))
    while True:
        ev = pl.next_event()
        if ev.kind == "ref" and abs(ev.t - t_ref) < 1e-12:
            return pl, t_ref


@pytest.mark.parametrize("lead_ps,early", [(12.0, True), (2.0, False), (-12.0, False)])
def test_early_sampler(params, lead_ps, early):
    """early = 1 when fb comes before ref by more than the threshold (5 ps in this file)."""
    p = copy.deepcopy(params)
    pl, t_ref = plant_at_ref(p, lead_ps)
    assert events(pl, 1, ("ref_fall",))[0].early is early


# ---- the filter and hold ----

def test_filter_redistribution_closed_form(params):
    """No current: the charge stays, v2 - v1 decays with tau = R1 C1 C2 / (C1 + C2)."""
    pl = loop.Plant(params, noise=False)
    pl.apply(dict(band=7, n=14, cp_en=0, hold=0, bias_en=1))
    pl.v2, pl.v1 = 0.45, 0.30
    q0 = pl.c1 * pl.v1 + pl.c2 * pl.v2
    t0 = pl.t
    events(pl, 5, ("ref",))
    s = pl.t - t0
    tau = pl.r1 * pl.c1 * pl.c2 / (pl.c1 + pl.c2)
    assert pl.v2 - pl.v1 == pytest.approx(0.15 * math.exp(-s / tau), rel=1e-6, abs=0)
    assert pl.c1 * pl.v1 + pl.c2 * pl.v2 == pytest.approx(q0, rel=1e-12, abs=0)


@pytest.mark.parametrize("tau", [0.35e-6, 0.6e-6])
def test_hold_first_order(params, tau):
    """With hold.tau_s = tau the error to the hold level decays as exp(-t / tau) once the fast
    mode has gone: the ratio of the errors at two times is exp(-(t2 - t1) / tau)."""
    p = copy.deepcopy(params)
    p["hold"]["tau_s"] = tau
    pl = loop.Plant(p, noise=False, vctrl0=0.15)
    pl.apply(dict(band=7, n=14, cp_en=1, hold=1, bias_en=1))
    errs = []
    for t_stop in (0.3e-6, 0.8e-6):
        while pl.t < t_stop:
            pl.next_event()
        errs.append((pl.t, pl.v2 - p["hold"]["vctrl_v"]))
    (t1, e1), (t2, e2) = errs
    assert e2 / e1 == pytest.approx(math.exp(-(t2 - t1) / tau), rel=0.02, abs=0)
    assert e1 < 0                                   # from below: the level is approached


def test_hold_faster_than_the_filter_is_the_filter(params):
    """tau_s at or below R1 C1: a strong follower; the slow mode is R1 C1 within 2 %."""
    p = copy.deepcopy(params)
    p["hold"]["tau_s"] = 0.1e-6
    pl = loop.Plant(p, noise=False, vctrl0=0.55)
    lam = max(pl._hold_lam)
    assert -1 / lam == pytest.approx(pl.r1 * pl.c1, rel=0.02, abs=0)


# ---- closed loop ----

def test_locks_to_n_frac_fref(params):
    """Fixed N.f with the accumulator: the mean output frequency is N.f fref within 1 ppm and the
    edge error stays within a DTC LSB or two."""
    f = 14.375 * 2.5e8
    v0 = linear.vctrl_for(params, 7, f)
    pl = loop.run_fixed(params, 7, 14, 96, 133, 2, v0 + 0.01, 1500, noise=False)
    ref = np.array(pl.rec["ref"])
    phi = np.array(pl.rec["ref_phi"])
    fm = (phi[-1] - phi[-501]) / (ref[-1] - ref[-501])
    assert fm == pytest.approx(f, rel=1e-6, abs=0)
    fb = np.array(pl.rec["fb"])
    err = [tr - fb[np.argmin(abs(fb - tr))] for tr in ref[-200:-1]]
    assert max(abs(e) for e in err) < 2 * params["dtc"]["lsb_s"]


def test_accumulator_matches_the_rtl_rule():
    """code = round(R gain / 256) from the residue before the update; n = nint + carry."""
    a = loop.Accumulator(14, 96, 133)
    got = []
    for _ in range(8):
        a.clock()
        got.append((a.outputs()["n"], a.outputs()["code"]))
    r, want = 0, []
    for _ in range(8):
        s = r + 96
        want.append((14 + (s >> 8), min((r * 133 + 128) >> 8, 255)))
        r = s & 255
    assert got == want
    assert [c for _, c in got][:4] == [0, 50, 100, 17]


# ---- noise: seeded, and sized as the parameter file says ----

def test_noise_is_seeded(params):
    def edges(seed):
        pl = loop.run_fixed(params, 7, 14, 96, 133, 2, 0.379, 300, seed=seed)
        return np.array(pl.rec["fb"])
    a, b, c = edges(1), edges(1), edges(2)
    np.testing.assert_array_equal(a, b)
    # another seed may end the 300 cycles one fb edge short or over (with R1's noise in the
    # plant, seed 2 gives 299 edges against 300): the edges that both have must differ
    assert abs(len(a) - len(c)) <= 1
    n = min(len(a), len(c))
    assert np.max(np.abs(a[:n] - c[:n])) > 1e-14


def test_noise_stream_white_and_flicker_psd():
    rng = np.random.default_rng(5)
    fs = 2.5e8
    s = loop.NoiseStream(rng, fs, 4e-30, 0.0)
    x = np.array([s.next() for _ in range(20000)])
    assert np.var(x) == pytest.approx(4e-30 * fs / 2, rel=0.05, abs=0)
    s = loop.NoiseStream(np.random.default_rng(6), fs, 0.0, 1e-20)
    x = np.array([s.next() for _ in range(2 ** 17)])
    from scipy.signal import welch
    f, p = welch(x, fs=fs, nperseg=2 ** 15)
    for f0 in (1e5, 1e6, 1e7):
        band = (f > f0 / 1.5) & (f < f0 * 1.5)
        assert np.mean(p[band] * f[band]) == pytest.approx(1e-20, rel=0.25, abs=0)


# ---- garbled input ----

@pytest.mark.parametrize("case", ["missing", "shape", "nan", "fref in MHz", "fref x 10",
                                  "negative delay", "not a dict"])
def test_garbled_params_raise(params, case):
    p = copy.deepcopy(params)
    if case == "missing":
        del p["pfd"]
    elif case == "shape":
        p["vco"]["f_hz"] = p["vco"]["f_hz"][:15]
    elif case == "nan":
        p["lpf"]["c2_f"] = float("nan")
    elif case == "fref in MHz":
        p["fref_hz"] = 250.0
    elif case == "fref x 10":
        p["fref_hz"] = 2.5e9
    elif case == "negative delay":
        p["dtc"]["delay_s"][3] = -1e-12
    elif case == "not a dict":
        p = [p]
    with pytest.raises(loop.ParamsError):
        loop.Plant(p)


@pytest.mark.parametrize("ctl", [{"band": 16}, {"n": 11}, {"n": 18}, {"code": 256},
                                 {"icp": 4}, {"cp_en": 2}, {"band": 3.5}])
def test_controls_out_of_range_raise(params, ctl):
    pl = loop.Plant(params, noise=False)
    with pytest.raises(ValueError):
        pl.apply(ctl)


def test_optional_figures(params):
    """Without mmd.clk_to_div_s the divider is retimed on the next VCO edge; without
    dtc.bypass_s the bypass is the code-0 delay; a garbled optional figure still fails."""
    p = copy.deepcopy(params)
    del p["mmd"]["clk_to_div_s"]
    del p["dtc"]["bypass_s"]
    pl = loop.Plant(p, noise=False, vctrl0=0.35, record=True)
    pl.apply(dict(band=7, n=14, code=5, icp=2, dtc_en=0, cp_en=0, hold=0, bias_en=1))
    evs = events(pl, 6, ("fb", "fb_fall"))
    assert evs[0].t - pl.rec["tc"][0] == pytest.approx(1 / pl.f_vco(0.35, 7), rel=1e-9, abs=0)
    assert evs[1].t - evs[0].t == pytest.approx(p["dtc"]["delay_s"][0], abs=1e-16)
    p["mmd"]["clk_to_div_s"] = -1.0
    with pytest.raises(loop.ParamsError):
        loop.Plant(p)


def test_slow_divider_retimes_two_edges_later(params):
    """clk_to_div longer than a VCO period: the retiming edge is the second one after the
    terminal count."""
    p = copy.deepcopy(params)
    p["mmd"]["clk_to_div_s"] = 400e-12
    pl = loop.Plant(p, noise=False, vctrl0=0.35, record=True)
    pl.apply(dict(band=7, n=14, code=0, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1))
    ev = events(pl, 1, ("fb_fall",))[0]
    assert ev.t - pl.rec["tc"][0] == pytest.approx(2 / pl.f_vco(0.35, 7), rel=1e-9, abs=0)


# ---- the PFD's pairing with the pump off, the reference's start, stopping between edges ----

def pairing_at(params, offset_s, ref_start):
    """Open loop at n = 14 with vctrl where the curve gives 14 fref (fb edges a reference
    period apart), the reference offset_s after every fb edge: (up, dn) 1 ps before the fifth
    fb edge and 1 ps before its reference edge, in time order; the reference and fb edges."""
    v = linear.vctrl_for(params, 7, 14 * params["fref_hz"])
    pl = loop.Plant(params, noise=False, vctrl0=v)
    pl.apply(dict(band=7, n=14, code=0, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1))
    fbs = [e.t for e in events(pl, 5, ("fb",))]
    t_ref = fbs[4] + offset_s
    start = None if ref_start is None else fbs[0] - ref_start
    pl = loop.Plant(params, noise=False, vctrl0=v, t_first_ref=t_ref, ref_start=start,
                    record=True)
    pl.apply(dict(band=7, n=14, code=0, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1))
    out = []
    for t_look in sorted((fbs[4] - 1e-12, t_ref - 1e-12)):
        while pl.t < t_look:
            pl.next_event(until=t_look)
        out.append((pl.up, pl.dn))
    return out, pl.rec["ref"], fbs


def test_pfd_keeps_the_pairing_of_its_first_edges(params):
    """A tri-state PFD with the pump off: a reference that starts long before the first fb
    edge raises up, which waits for that fb edge, and every later reference edge pairs with
    the fb edge after it: up is high before an fb edge (since the reference edge 3.84 ns
    before it) and nothing before the reference edge 160 ps after it. Started half a period
    before the first fb edge, the pairing is the nearest one: dn waits from the fb edge for
    the reference edge 160 ps later; with the reference 160 ps before fb, up waits for fb."""
    half = 0.5 / params["fref_hz"]
    st, refs, fbs = pairing_at(params, 160e-12, None)
    assert refs[0] < fbs[0] - half
    assert st == [(True, False), (False, False)]
    st, refs, fbs = pairing_at(params, 160e-12, half)
    assert abs(refs[0] - fbs[0]) < half
    assert st == [(False, False), (False, True)]
    st, refs, fbs = pairing_at(params, -160e-12, half)
    assert st == [(False, False), (True, False)]


def test_ref_start_drops_earlier_edges(params):
    """ref_start: the first reference edge is the first of the grid at or after it."""
    tref = 1 / params["fref_hz"]
    pl = loop.Plant(params, noise=False, t_first_ref=0.3e-9, ref_start=9.0e-9, record=True)
    pl.apply(dict(band=7, n=14, cp_en=0, hold=0, bias_en=1))
    events(pl, 3, ("ref",))
    np.testing.assert_allclose(pl.rec["ref"], 0.3e-9 + np.arange(3, 6) * tref, atol=1e-18)
    with pytest.raises(ValueError):
        loop.Plant(params, ref_start=float("nan"))


def test_next_event_until(params):
    """next_event(until) stops between edges (None, t == until) and loses no edge: the edges
    are those of a run without stops (within 10 fs)."""
    def run(stop_every):
        pl = loop.Plant(params, noise=False, vctrl0=0.35)
        pl.apply(dict(band=7, n=14, code=20, icp=2, dtc_en=1, cp_en=1, hold=0, bias_en=1))
        out, t_stop = [], stop_every
        while len(out) < 40:
            ev = pl.next_event(until=t_stop if stop_every else None)
            if ev is None:
                assert pl.t == t_stop
                t_stop += stop_every
                continue
            out.append((ev.kind, ev.t))
        return out
    a, b = run(None), run(0.37e-9)
    assert [k for k, _ in a] == [k for k, _ in b]
    # the pump's sub-steps end at the stops, which moves the quadrature by a few fs
    np.testing.assert_allclose([t for _, t in a], [t for _, t in b], rtol=0, atol=1e-14)
    pl = loop.Plant(params, noise=False)
    pl.next_event()
    with pytest.raises(ValueError):
        pl.next_event(until=pl.t - 1e-9)


def test_run_fixed_enables_at_t_enable(params):
    """cp_en rises at t_enable itself, between edges: with dn waiting for a reference edge
    150 ps after its fb edge and the pump enabled 100 ps after that fb edge, the filter loses
    I_dn 50 ps by the reference edge (a pump enabled at the next edge instead would give
    none); enabled after the reference edge, nothing."""
    v0 = 0.35
    tref = 1 / params["fref_hz"]
    pl = loop.run_fixed(params, 7, 14, 96, 133, 2, v0, cycles=6, noise=False, t_enable=math.inf)
    assert pl.c1 * pl.v1 + pl.c2 * pl.v2 == pytest.approx((pl.c1 + pl.c2) * v0, rel=1e-12, abs=0)
    fb = np.array(pl.rec["fb"])
    t_ref = fb[3] + 150e-12
    start = fb[0] - 0.5 * tref
    n_ref = int(math.floor((t_ref - start) / tref + 1e-9)) + 1      # up to t_ref itself
    idn = np.interp(v0, params["cp"]["vctrl_v"], params["cp"]["i_dn_a"][2])
    for t_en, want in ((fb[3] + 100e-12, -idn * 50e-12), (t_ref + 0.2e-9, 0.0)):
        pl = loop.run_fixed(params, 7, 14, 96, 133, 2, v0, cycles=n_ref, noise=False,
                            t_enable=t_en, t_first_ref=t_ref, ref_start=start)
        assert pl.rec["ref"][-1] == pytest.approx(t_ref, abs=1e-15)
        dq = pl.c1 * pl.v1 + pl.c2 * pl.v2 - (pl.c1 + pl.c2) * v0
        assert dq == pytest.approx(want, rel=0.01, abs=1e-21)


# ---- the sampler's negative threshold, the DTC's delay noise ----

@pytest.mark.parametrize("lead_ps,early", [(12.0, True), (-3.0, True), (-8.0, False)])
def test_early_sampler_negative_threshold(params, lead_ps, early):
    """A threshold of -5 ps: early = 1 when fb comes before ref, or after it by less than 5 ps
    (the flop flips with fb up to 5 ps late); fb 8 ps late gives 0. The window runs from the
    reference edge to 5 ps after it: a window before the edge (the threshold's sign lost) gives
    0 at fb 3 ps late."""
    p = copy.deepcopy(params)
    p["early"]["threshold_s"] = -5e-12
    pl, t_ref = plant_at_ref(p, lead_ps)
    after = events(pl, 2, ("fb", "ref_fall"))
    # the placement: this cycle's fb edge where it was put (before or after ref), to 0.01 ps
    fb_t = [e.t for e in after if e.kind == "fb"]
    if lead_ps < 0:
        assert after[0].kind == "fb" and (fb_t[0] - t_ref) * 1e12 == pytest.approx(-lead_ps,
                                                                                 abs=0.01)
    ref_fall = [e for e in after if e.kind == "ref_fall"][0]
    assert ref_fall.early is early


def test_dtc_delay_noise_of_one_edge(params):
    """The DTC's white delay noise alone (flicker 0, open loop, code 0): sigma_edge_s = 0.15 ps
    of this file is the rms of one edge, i.e. a one-sided PSD S = 2 sigma^2 / fref whose
    variance over 0 .. fref / 2 is S fref / 2 = sigma^2. Over 4000 edges (fb rise less fb fall
    less delay_s[0]) the rms is 0.150 ps within 4 % (its standard error is 1.1 %): a halved
    variance gives 0.106 ps, a halved sigma 0.075 ps."""
    p = copy.deepcopy(params)
    p["noise"]["dtc"]["s_t_flicker_s2"] = 0.0
    pl = loop.Plant(p, seed=3, noise=("dtc",), vctrl0=0.35)
    pl.apply(dict(band=7, n=14, code=0, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1))
    fall, dev = None, []
    while len(dev) < 4000:
        ev = pl.next_event()
        if ev.kind == "fb_fall":
            fall = ev.t
        elif ev.kind == "fb" and fall is not None:
            dev.append(ev.t - fall - p["dtc"]["delay_s"][0])
    dev = np.array(dev) * 1e12                                  # ps
    assert abs(np.mean(dev)) < 0.02
    assert np.std(dev) == pytest.approx(p["noise"]["dtc"]["sigma_edge_s"] * 1e12, rel=0.04, abs=0)


# ---- vctrl within the supply rails ----

@pytest.mark.parametrize("band,n,v0,rail", [(15, 17, "top", "vdd"), (0, 12, "bottom", "0")])
def test_vctrl_clamped_to_the_rails(params, band, n, v0, rail):
    """A pump left on against a VCO far off its target drives vctrl into a rail and no further:
    fb far slower than the reference (band 15, n = 17: up pulses) into vdd, far faster (band 0,
    n = 12: dn pulses) into 0 V. Without the clamp the pump's current, held at its end values
    beyond the measured range, takes vctrl past the rail within these cycles."""
    vdd = float(params["vdd_v"])
    start = vdd - 0.02 if v0 == "top" else 0.02
    plant = loop.Plant(params, noise=False, vctrl0=start)
    plant.apply(dict(band=band, n=n, code=0, icp=3, dtc_en=0, cp_en=1, hold=0, bias_en=1))
    seen = []
    for _ in range(600):
        plant.next_event()
        seen.append(plant.state()["vctrl"])
    # at the rail, and near it at the end (between pump pulses C1 shares its charge with C2
    # through R1, so vctrl lifts off a rail by under a millivolt)
    if rail == "vdd":
        assert max(seen) == vdd and vdd - seen[-1] < 1e-3
    else:
        assert min(seen) == 0.0 and seen[-1] < 1e-3
    assert all(0.0 <= v <= vdd for v in seen)


# ---- next_event's written-out stepping against the block methods ----

def next_event_by_methods(pl, until=None):
    """next_event as it reads with the block methods (_timed, _pump, _coeffs, _phase, _solve,
    _advance): the reference for the stepping that next_event writes out on local names."""
    while True:
        t_ev, kind = pl._timed()
        if until is not None and until < t_ev:
            t_ev, kind = until, "until"
        i = pl._pump(pl.v2)
        t_cap = min(t_ev, pl.t + (loop.PUMP_STEP_S if i != 0.0 else loop.STEP_S))
        co = pl._coeffs(i)
        s_cap = t_cap - pl.t
        phi_target, vkind = pl._target()
        dphi = pl._phase(co, s_cap) if s_cap > 0 else 0.0
        if pl.phi + dphi >= phi_target:
            s = pl._solve(co, phi_target - pl.phi, s_cap, dphi)
            pl._advance(co, s)
            pl.phi = phi_target
            ev = pl._vco_edge(vkind)
            if ev is not None:
                return ev
            continue
        pl._advance(co, s_cap, dphi)
        if t_cap < t_ev:
            continue
        pl.t = t_ev
        if kind == "until":
            return None
        ev = pl._timed_event(kind)
        if ev is not None:
            return ev


# (controls from which edge) a schedule through every stepping path: the pump off with the
# filter settled and not, hold, the pump on (both codes ends), a band change, vctrl at a rail
SCHEDULE = [(0, dict(band=7, n=14, code=0, icp=2, dtc_en=1, cp_en=0, hold=0, bias_en=1)),
            (30, dict(cp_en=1, hold=1)),
            (150, dict(hold=0, icp=3, code=200)),
            (400, dict(band=9, n=13, icp=0, code=17)),
            (550, dict(band=15, n=17, icp=3)),
            (800, dict(cp_en=0))]


@pytest.mark.parametrize("noise", [False, True])
def test_next_event_is_its_block_methods(params, noise):
    """Every edge of next_event (kind, time, early) and the state after it equal, bit for bit,
    those of the stepping by the block methods, over a schedule through hold, the pump off and
    on, a band change and the top rail; and an until between edges."""
    a = loop.Plant(params, seed=3, noise=noise, vctrl0=0.2, record=True)
    b = loop.Plant(params, seed=3, noise=noise, vctrl0=0.2, record=True)
    sched = list(SCHEDULE)
    k, n_ev, ctl = 0, 0, {}
    kinds, rail = set(), False
    while k < 1000:
        if sched and sched[0][0] <= k:
            ctl.update(sched.pop(0)[1])
            a.apply(ctl)
            b.apply(ctl)
        until = a.t + 1.7e-9 if n_ev % 97 == 5 else None
        ea, eb = a.next_event(until), next_event_by_methods(b, until)
        assert (ea is None) == (eb is None)
        if ea is not None:
            assert (ea.kind, ea.t, ea.early) == (eb.kind, eb.t, eb.early)
            kinds.add(ea.kind)
            k += ea.kind == "ref"
        sa, sb = a.state(), b.state()
        assert sa == sb
        rail = rail or sa["vctrl"] == float(params["vdd_v"])
        n_ev += 1
    assert a.rec == b.rec and kinds == set(loop.EVENT_KINDS) and rail


def test_band_functions_are_f_vco_and_phase(params):
    """next_event's tuning curve and phase integrals of a band against f_vco and _phase, bit for
    bit: below, at and above the measured range, a table point, the top table interval."""
    pl = loop.Plant(params, noise=False)
    for band in (0, 7, 15):
        fv, phase, phase0, phase_h = pl._make_band_fns(band)
        pl.apply(dict(band=band))
        for v in (-0.05, pl.vt0, pl.vt0 + 0.2e-3, 0.3 + pl.dvt, 0.4123, pl.vt1 - 1e-9, pl.vt1,
                  pl.vt1 + 0.1):
            assert fv(v) == pl.f_vco(v) == pl.f_vco(v, band)
        for v2, v1, i, hold in ((0.3, 0.32, 3e-6, 0), (0.41, 0.4, -2e-6, 0), (0.3, 0.31, 0.0, 0),
                                (pl.vt1 + 0.05, pl.vt1, 1e-6, 0), (0.2, 0.35, 0.0, 1)):
            pl.v2, pl.v1 = v2, v1
            pl.df = 1234.5
            pl.apply(dict(hold=hold))
            co = pl._coeffs(i)
            for s in (1e-9, 0.2e-9, 3.3e-11):
                if hold:
                    got = phase_h(s, co[1], co[3], co[4], co[5], co[6], pl.df)
                else:
                    got = (phase if i != 0.0 else phase0)(s, co[1], co[2], co[3], i, pl.df)
                assert got == pl._phase(co, s)


def test_balance_word_moves_the_up_current_only_where_the_pump_has_the_trim(params):
    """A parameter file without cp.bal_step is of a pump without the balance trim: bal moves
    nothing. With cp.bal_step 0.005 bal 40 scales the up current by 1.04 and bal 24 by 0.96,
    the dn current by neither; bal_mid is 32 unless the file gives it."""
    assert "bal_step" not in params["cp"]
    pl = loop.Plant(params, noise=False)
    assert pl.bal_step == 0.0 and pl.bal_mid == 32.0
    assert pl.iup_row(1, 40) == pl.iup[1] and pl.iup_row(1, 0) == pl.iup[1]
    p = copy.deepcopy(params)
    p["cp"]["bal_step"] = loop.DESIGN_BAL_STEP
    pt = loop.Plant(p, noise=False)
    for bal, g in ((40, 1.04), (24, 0.96), (32, 1.0)):
        assert pt.iup_row(1, bal) == pytest.approx([g * x for x in pt.iup[1]], rel=1e-12, abs=0)
    assert pt.idn[1] == pl.idn[1]

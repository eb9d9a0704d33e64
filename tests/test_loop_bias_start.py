"""The loop bench's bias start and balance word (benches/loop.py) on known answers: the DC levels'
parsing, the droop's lowest point, the settle check (an unsettled trace fails), the schedule's
gap before the last write, the filter's deviation, the balance word's changes and its place in
rudi_ctrl_cosim's output vector (both bit orders), the trim's step, and the model's run with the
logic's bal changes (model/step.py bal_changes)."""
import json
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from benches import spice  # noqa: E402
from model import step  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "params_tt_example.json"
VDD = 0.7


# ---- the DC levels of the bias filters

LOG = """Circuit: * bias filter levels
dc_level_vco = 0.418964 0.418987
dc_level_dtc = 0.464831 0.464843
"""


def test_dc_levels_known_answer():
    out = loop.parse_dc_levels(LOG, ["vco", "dtc"], VDD)
    assert out["vco"] == (0.418964, 0.418987)
    assert out["dtc"] == (0.464831, 0.464843)


@pytest.mark.parametrize("log", [
    "dc_level_vco = 0.418964 0.418987\n",                                  # dtc missing
    LOG + "dc_level_vco = 0.418964 0.418987\n",                            # vco twice
    LOG.replace("0.464831", "nan(x)"),                                     # garbled
    LOG.replace("0.464831 0.464843", "0.464831"),                          # one figure
    LOG.replace("0.418964 0.418987", "0.418964 0.4201"),                   # filter != input
    LOG.replace("0.418964 0.418987", "-0.1 -0.1"),                         # outside the supply
    LOG.replace("0.418964 0.418987", "0.75 0.75"),
    ""])
def test_dc_levels_missing_or_garbled_fail(log):
    with pytest.raises(spice.SimulationError):
        loop.parse_dc_levels(log, ["vco", "dtc"], VDD)


def test_dc_levels_no_block_fails():
    with pytest.raises(spice.SimulationError):
        loop.parse_dc_levels(LOG, [], VDD)


# ---- the droop's lowest point and the settle check

def _droop_trace(t_back=19.4e-9, v_min=0.4126):
    """A filter that falls at 0.45 mV/ns until t_back and then rises at 0.01 mV/ns."""
    t = np.linspace(0, 35e-9, 3501)
    v = np.where(t < t_back, v_min + 0.45e6 * (t_back - t), v_min + 0.01e6 * (t - t_back))
    return t, v


def test_droop_minimum_known_answer():
    t, v = _droop_trace()
    tb, vm = loop.droop_minimum(t, v, 5e-9)
    assert tb * 1e9 == pytest.approx(19.4, abs=0.011)
    assert vm * 1e3 == pytest.approx(412.6, abs=0.001)


def test_droop_minimum_still_falling_fails():
    t, v = _droop_trace(t_back=40e-9)              # the bias never came back in the trace
    with pytest.raises(MeasurementError):
        loop.droop_minimum(t, v, 5e-9)


@pytest.mark.parametrize("case", ["short", "nan", "shape", "late"])
def test_droop_minimum_garbled_fails(case):
    t, v = _droop_trace()
    if case == "short":
        t, v = t[:2], v[:2]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "shape":
        v = v[:-1]
    with pytest.raises(MeasurementError):
        loop.droop_minimum(t, v, 40e-9 if case == "late" else 0.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_from_known_answer_both_sides(sign):
    """A bias input that approaches its level from below (or above) linearly, 10 mV away at
    5 ns, at the level at 20 ns: within 0.5 mV from 19.25 ns."""
    t = np.linspace(0, 35e-9, 3501)
    v = 0.42 - sign * np.clip((20e-9 - t) / 15e-9, 0, None) * 10e-3
    ts = loop.settled_from(t, v, 0.42, 0.5e-3, 5e-9)
    assert ts * 1e9 == pytest.approx(19.25, abs=0.011)


def test_settled_from_unsettled_trace_fails():
    t = np.linspace(0, 35e-9, 3501)
    rising = 0.30 + 0.1 * t / 35e-9                  # still moving at the end
    with pytest.raises(MeasurementError, match="not settled"):
        loop.settled_from(t, rising, 0.40, 0.5e-3, 5e-9)
    late = np.where(t < 33e-9, 0.30, 0.42)          # inside for 2 ns only, 5 asked
    with pytest.raises(MeasurementError, match="not settled"):
        loop.settled_from(t, late, 0.42, 0.5e-3, 5e-9)
    # a spike out of the band late in the trace restarts the settled run
    v = np.full(t.size, 0.42)
    v[3300] = 0.43
    with pytest.raises(MeasurementError, match="not settled"):
        loop.settled_from(t, v, 0.42, 0.5e-3, 5e-9)


@pytest.mark.parametrize("args", [(0.42, 0.0, 5e-9), (np.nan, 0.5e-3, 5e-9),
                                  (0.42, 0.5e-3, -1.0)])
def test_settled_from_garbled_fails(args):
    t = np.linspace(0, 35e-9, 351)
    with pytest.raises(MeasurementError):
        loop.settled_from(t, np.full(t.size, 0.42), *args)


def test_filter_deviation_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.40 + 1e-3 * (t > 6e-9) - 2e-3 * (t > 9.5e-9)
    assert loop.filter_deviation(t, v, 0.40, 1e-9, 5e-9) * 1e3 == pytest.approx(0.0, abs=1e-9)
    assert loop.filter_deviation(t, v, 0.40, 1e-9, 8e-9) * 1e3 == pytest.approx(1.0, abs=1e-6)
    assert loop.filter_deviation(t, v, 0.40, 1e-9, 10e-9) * 1e3 == pytest.approx(1.0, abs=1e-6)
    assert loop.filter_deviation(t, v, 0.4015, 1e-9, 5e-9) * 1e3 == pytest.approx(1.5, abs=1e-6)
    with pytest.raises(MeasurementError):
        loop.filter_deviation(t, v, 0.40, 1e-9, 11e-9)      # outside the trace


# ---- the schedule's gap before the last write

def test_start_gap_known_answers():
    # enable at 29 ns (+ 0.1 ns to the blocks) with no gap: ready earlier needs no gap
    assert loop.start_gap(1.0, 4.0, 20.0) == 0
    assert loop.start_gap(1.0, 4.0, 29.1) == 0
    assert loop.start_gap(1.0, 4.0, 29.2) == 1
    assert loop.start_gap(1.0, 4.0, 35.0) == 2
    with pytest.raises(ValueError):
        loop.start_gap(1.0, 4.0, float("nan"))


def test_schedule_gap_moves_the_last_write_and_the_enable():
    s0 = loop.ctrl_schedule(1.0, 4.0)
    s2 = loop.ctrl_schedule(1.0, 4.0, 2)
    assert s0["writes"] == [1.0, 5.0, 9.0, 13.0]
    assert s2["writes"] == [1.0, 5.0, 9.0, 21.0]
    assert s2["bias_on"] == s0["bias_on"] == 5.0
    assert s2["enable"] - s0["enable"] == pytest.approx(8.0, abs=1e-12)
    assert s2["compare"] - s2["enable"] == pytest.approx(4.0, abs=1e-12)
    with pytest.raises(ValueError):
        loop.ctrl_schedule(1.0, 4.0, -1)


def test_write_windows_no_gap_meet_and_gap_leaves_the_port_idle(tmp_path):
    w0 = loop.write_windows(loop.ctrl_schedule(1.0, 4.0), 4, 4.0)
    assert w0 == [(0.35, 3.0), (3.0, 7.0), (7.0, 11.0), (11.0, 15.0)]
    w2 = loop.write_windows(loop.ctrl_schedule(1.0, 4.0, 2), 4, 4.0)
    assert w2[3] == (19.0, 23.0)
    words = [(1, 0x1111), (2, 0x2222), (3, 0x3333), (4, 0x4444)]
    loop.write_stimulus(tmp_path / "s.txt", loop.ctrl_schedule(1.0, 4.0, 2), words, 4.0)
    rows = [r.split() for r in (tmp_path / "s.txt").read_text().splitlines()[1:]]
    times = [float(r[0]) * 1e9 for r in rows]
    wr = [r[2] for r in rows]
    assert times == pytest.approx([0.0, 0.3, 0.35, 3.0, 7.0, 11.0, 19.0, 23.0], abs=1e-9)
    assert wr == ["0s", "0s", "1s", "1s", "1s", "0s", "1s", "0s"]   # idle from 11 to 19 ns
    with pytest.raises(ValueError):
        loop.write_windows(loop.ctrl_schedule(1.0, 4.0), 3, 4.0)


# ---- the balance word in rudi_ctrl_cosim's output vector

def test_ctrl_out_bal_is_the_vector_s_low_six_bits_msb_first():
    assert loop.CTRL_OUT[-6:] == ["bal5", "bal4", "bal3", "bal2", "bal1", "bal0"]
    assert len(loop.CTRL_OUT) == sum(w for _, w in loop.CTRL_OUT_FIELDS) == 33
    bits = [0] * 27 + [1, 0, 0, 1, 1, 0]            # nodes bal5 .. bal0 = 100110
    assert loop.ctrl_out_fields(bits)["bal"] == 38
    # the other order (bal0 first) of the same levels reads 011001 = 25
    assert loop.ctrl_out_fields([0] * 27 + [0, 1, 1, 0, 0, 1])["bal"] == 25
    # bal's bits do not leak into the flags, nor the flags' into bal
    f = loop.ctrl_out_fields([0] * 26 + [1] + [0] * 6)
    assert f["trim_done"] == 1 and f["bal"] == 0
    with pytest.raises(ValueError):
        loop.ctrl_out_fields([0] * 32)
    with pytest.raises(ValueError):
        loop.ctrl_out_fields([0] * 32 + [2])


def test_ctrl_out_matches_the_cosim_wrapper():
    """The wrapper's output ports (rtl/rudi_ctrl_cosim.sv): dout's concatenation and widths,
    then bal_o = bal, give the fields in CTRL_OUT_FIELDS' order (the output nodes run through
    dout, top bit first, then bal_o, top bit first); no port is wider than 32 bits (a 33-bit
    dout hung the cosimulation)."""
    sv = (ROOT / "rtl" / "rudi_ctrl_cosim.sv").read_text()
    ports = re.findall(r"output\s+wire\s+\[(\d+):0\]\s+(\w+)", sv)
    assert [(int(w) + 1, n) for w, n in ports] == [(27, "dout"), (6, "bal_o")]
    assert sum(int(w) + 1 for w, _ in ports) == len(loop.CTRL_OUT)
    cat = re.search(r"assign\s+dout\s*=\s*\{([^}]*)\}", sv, re.S).group(1)
    names = [x.strip() for x in cat.split(",")]
    assert re.search(r"assign\s+bal_o\s*=\s*bal\s*;", sv)
    assert names + ["bal"] == [n for n, _ in loop.CTRL_OUT_FIELDS]
    for name, w in loop.CTRL_OUT_FIELDS:
        if w > 1:
            assert re.search(r"wire\s+\[%d:0\]\s+%s\b" % (w - 1, name), sv), name


def test_loop_deck_drives_bal_from_the_logic():
    """With rudi_ctrl the macro's bal lines come from d_bal5..d_bal0 (the cosim's last nodes)
    through lg_drv1, no longer from the bench's constants."""
    c = {"header": "h.sp", "vdd": VDD, "name": "tt", "fref": 250e6}
    ports = loop.subckt_ports(ROOT / "circuits" / "rudi.sp", "rudi")
    p = {"filters": {"vco": 0.42, "dtc": 0.46}, "band": 7}
    deck = loop.loop_deck(c, "cells.sp", p, 130.0, 0.35, None, 1.0, 40.0, "x.dat",
                          {"kind": "ctrl", "stim": "s.txt", "vvp": "x.vvp"}, ports,
                          "lg_drv_band", True)
    actrl = re.search(r"^actrl \[[^\]]*\] \[([^\]]*)\] null ctrl$", deck, re.M).group(1).split()
    assert actrl == ["d_" + q for q in loop.CTRL_OUT]
    for k in range(6):
        assert "adac_bal%d [d_bal%d] [bal%d_b] lg_dac_inv" % (k, k, k) in deck
        assert "xdrv_bal%d vdd 0 bal%d_b bal%d lg_drv1" % (k, k, k) in deck
    assert "k_hi" not in deck and "k_lo" not in deck
    # the pass saves the bal lines (the mirror check reads them) and the filters
    save = re.search(r"^\.save (.*)$", deck, re.M).group(1).split()
    for k in range(6):
        assert "v(bal%d)" % k in save
    assert "v(xrudi.xvco.ibf)" in save


def test_word_changes_known_answer():
    """bal 32 -> 33 at 3 ns (bal0 rises), 33 -> 30 at 6 ns with its bits 50 ps apart: two
    changes, each at its group's first crossing and read after its last."""
    t = np.linspace(0, 10e-9, 1001)

    def col(edges, start=0):
        v, lvl = np.full(t.size, VDD * start), start
        for e in edges:
            lvl = 1 - lvl
            v[t >= e] = VDD * lvl
        return v
    cols = [col([6.02e-9], 1), col([6.0e-9]), col([6.05e-9]), col([6.01e-9]), col([6.03e-9]),
            col([3e-9, 6.04e-9])]
    ch = loop.word_changes(t, cols, VDD, 0.5e-9)
    assert [w for _, w in ch] == [33, 30]
    assert [x * 1e9 for x, _ in ch] == pytest.approx([2.995, 5.995], abs=0.006)
    assert loop.word_changes(t, cols, VDD, 7e-9) == []
    # a pulse that comes back within the group leaves the word as it was: no change
    glitch = [col([], 1)] + [col([]) for _ in range(4)] + [col([4e-9, 4.05e-9])]
    assert loop.word_changes(t, glitch, VDD, 0.5e-9) == []
    with pytest.raises(MeasurementError):
        loop.word_changes(t, [], VDD, 0.0)
    with pytest.raises(MeasurementError):
        loop.word_changes(t, [cols[0][:-1]], VDD, 0.0)


# ---- the trim's step, and the model with the logic's bal

def _pump(scale):
    v = [0.15, 0.25, 0.35, 0.45, 0.55]
    return v, [20e-6 * scale * (1 + 0.1 * (x - 0.35)) for x in v], [20e-6] * 5


def test_bal_step_known_answer():
    mid, lo, hi = _pump(1.0), _pump(0.995), _pump(1.005)
    assert loop.bal_step(0.35, mid, lo, hi) * 100 == pytest.approx(0.5, abs=1e-9)
    assert loop.bal_step(0.30, mid, lo, hi) * 100 == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(spice.SimulationError):          # swapped: the step would be negative
        loop.bal_step(0.35, mid, hi, lo)
    with pytest.raises(spice.SimulationError):          # outside the sweep
        loop.bal_step(0.60, mid, lo, hi)


def test_model_params_carry_the_measured_step():
    p = {"curve_f": [3.4e9, 3.5e9, 3.6e9, 3.7e9, 3.8e9], "curve_v": [0.25, 0.3, 0.35, 0.4, 0.45],
         "dtc_offset_clk": 10e-12, "lsb": 1.1e-12, "vctrl": 0.35}
    c = {"name": "tt", "vdd": VDD, "temp": 25.0, "fref": 250e6}
    pr = loop.model_params(c, p, _pump(1.0), 40e-12, 30e-12, (1e3, 1e-10, 1e-12), 0.0052)
    assert pr["cp"]["bal_step"] == 0.0052 and pr["cp"]["bal_mid"] == 32
    assert "bal_step" not in loop.model_params(c, p, _pump(1.0), 40e-12, 30e-12,
                                               (1e3, 1e-10, 1e-12))["cp"]


def _model(bal_changes, step_pct=0.5):
    params = json.loads(CASE.read_text())
    params["cp"]["bal_step"] = step_pct / 100
    params["cp"]["bal_mid"] = 32
    return step.model_step_trajectory(params, band=8, gain=130, nint=14, frac=96,
                                      initial_error_s=60e-12, cycles=40, icp=0,
                                      bal_changes=bal_changes)["err_s"]


def test_model_follows_the_logic_s_bal():
    """bal to 63 (more up current) just after the 10th compared edge: the same trajectory up
    to that edge, a later fb (ref - fb larger) after it; bal to 0 moves it the other way; no
    change is the run without bal, and a 'change' to 32 too, to within 0.001 ps (the plant's
    step is split at the change's time)."""
    tref = 4e-9
    plain = _model(None)
    assert np.array_equal(_model([]), plain)
    assert np.max(np.abs(_model([(3 * tref + 0.1e-9, 32)]) - plain)) < 1e-15
    up = _model([(10 * tref + 0.1e-9, 63)])
    dn = _model([(10 * tref + 0.1e-9, 0)])
    assert np.max(np.abs(up[:11] - plain[:11])) < 1e-15
    assert np.max(np.abs(dn[:11] - plain[:11])) < 1e-15
    assert np.all((up - plain)[13:] > 0.1e-12)
    assert np.all((dn - plain)[13:] < -0.1e-12)


# ---- the mirror check covers the balance word

def _ctrl_run(bal_from=None, bal_word=33):
    """A synthetic pass: ref and fb square waves (4 ns, fb 1 ns after ref), early low, the
    writes of a direct start, and every output line at the mirror's level from 30 ps after each
    group of edges (model/ctrl.py replayed as check_ctrl replays it). bal_from (s): from then
    on the bal lines show bal_word instead of the mirror's bal."""
    from model.ctrl import RudiCtrl
    tref_ns = 4.0
    sc = loop.ctrl_schedule(loop.PASS1_PHASE_NS, tref_ns)
    sch_s = {k: ([x * 1e-9 for x in v] if isinstance(v, list) else v * 1e-9)
             for k, v in sc.items()}
    writes = loop.ctrl_words({"band": 7}, 130.0, True)
    t = np.arange(0, 60e-9, 2e-12)
    d = np.zeros((t.size, 1 + len(loop.COL)))
    d[:, 0] = t
    ph = (t - 1e-9) % 4e-9
    d[:, loop.COL["ref"]] = VDD * (ph < 2e-9)
    d[:, loop.COL["fb"]] = VDD * (((t - 2e-9) % 4e-9) < 2e-9)
    ev = sorted([(1e-9 + k * 4e-9, "ref") for k in range(15)]
                + [(3e-9 + k * 4e-9, "ref_fall") for k in range(15)]
                + [(2e-9 + k * 4e-9, "fb") for k in range(15)]
                + [(4e-9 + k * 4e-9, "fb_fall") for k in range(15)])
    ev = [e for e in ev if sch_s["reset"] < e[0] < t[-1]]
    win = loop.write_windows(sc, len(writes), tref_ns)
    ctrl = RudiCtrl()
    names_fb = loop.WORD_NETS
    names_ref = loop.REF_NETS

    def levels(o):
        fbw = o["n"] << 8 | o["code"]
        refw = (o["band"] << 12 | o["icp"] << 10 | o["dtc_en"] << 9 | o["cp_en"] << 8
                | o["hold"] << 7 | o["bias_en"] << 6 | o["bal"])
        out = {}
        for k, n in enumerate(names_fb):
            out[n] = (fbw >> (len(names_fb) - 1 - k)) & 1
        for k, n in enumerate(names_ref):
            out[n] = (refw >> (len(names_ref) - 1 - k)) & 1
        return out

    def put(t0, o):
        for n, b in levels(o).items():
            d[t >= t0, loop.COL["%s_b" % n]] = VDD * b
    put(0.0, ctrl.outputs())
    for te, kind in ev:
        if kind == "ref":
            for (a0, a1), (a, v) in zip(win, writes):
                if a0 * 1e-9 <= te < a1 * 1e-9:
                    ctrl.write(a, v)
        ctrl.clock(kind, False)
        put(te + 30e-12, ctrl.outputs())
    if bal_from is not None:
        for k, n in enumerate(loop.BAL_NETS):
            d[t >= bal_from, loop.COL["%s_b" % n]] = VDD * ((bal_word >> (5 - k)) & 1)
    return t, d, sch_s, writes


def test_check_ctrl_compares_the_bal_word():
    t, d, sch_s, writes = _ctrl_run()
    late_ps, n_late, n_wrong, n_ev = loop.check_ctrl(t, d, sch_s, writes, 4e-9, VDD)
    assert (n_late, n_wrong) == (0, 0) and n_ev > 40
    assert late_ps == pytest.approx(30.0, abs=3.0)
    # bal 33 on the lines from just after a reference edge, where the mirror holds 32: wrong
    t, d, sch_s, writes = _ctrl_run(bal_from=33.03e-9)
    late_ps, n_late, n_wrong, _ = loop.check_ctrl(t, d, sch_s, writes, 4e-9, VDD)
    assert n_wrong > 0 and n_late == 0
    # the same change 1.5 ns after the reference edge: late, and wrong
    t, d, sch_s, writes = _ctrl_run(bal_from=34.5e-9)
    late_ps, n_late, n_wrong, _ = loop.check_ctrl(t, d, sch_s, writes, 4e-9, VDD)
    assert n_late >= 1 and n_wrong > 0 and late_ps > loop.LOGIC_LATE_PS


def test_filter_levels_runs_the_blocks_deck_and_fails_on_a_failed_run(monkeypatch):
    c = {"header": "h.sp", "vdd": VDD, "name": "ff_cold"}
    runs = []
    # the deck's guess for the bias cell's core (spice.bias_levels, its own run) stands apart
    monkeypatch.setattr(spice, "bias_levels", lambda c, net: (0.4582, 0.4322))

    def fake(fail):
        def run(folder, name, deck, max_points=None):
            runs.append(name)
            if fail:
                raise spice.SimulationError("%s: ngspice exit 1, log says %s; see x" % (name, fail))
            return LOG
        return run
    monkeypatch.setattr(spice, "run", fake(None))
    assert loop.filter_levels(c, "cells.sp", "f", ["vco", "dtc"], 0.39) == (
        {"vco": 0.418964, "dtc": 0.464831}, "DC operating point of the bias cell and its blocks")
    assert runs == ["filters_dc_blocks"]
    monkeypatch.setattr(spice, "run", fake("timestep too small, simulation(s) aborted"))
    with pytest.raises(spice.SimulationError):
        loop.filter_levels(c, "cells.sp", "f", ["vco", "dtc"], 0.39)
    assert loop.filter_levels(c, "cells.sp", "f", [], 0.39) == ({}, "none")


def test_dc_blocks_deck(monkeypatch):
    seen = []

    def levels(c, net):
        seen.append(str(net))
        return (0.4582, 0.4322)
    monkeypatch.setattr(spice, "bias_levels", levels)
    c = {"header": "h.sp", "vdd": VDD, "name": "ff_cold"}
    deck = loop.dc_blocks_deck(c, "cells.sp", 0.39, ["vco", "dtc"])
    assert ".option rshunt=1e10" in deck and "vc vctrl 0 0.39" in deck
    # the bias cell's own levels at the corner (spice.bias_levels), not the fixed guess
    assert ".nodeset v(xbias.pg)=0.4582 v(xbias.n1)=0.4322" in deck and seen == ["cells.sp"]
    assert re.search(r"^op$", deck, re.M) and ".tran" not in deck
    assert 'echo dc_level_vco = "$&f_vco" "$&i_vco"' in deck


# ---- the filter's mean over each reference period (its own block's ripple is no settling)

def test_period_mean_deviation_known_answers():
    t = np.linspace(0, 12e-9, 12001)
    period = 4e-9
    # a 1 mV square ripple with zero mean in each period: its peak is 1 mV, its means 0
    ripple = 1e-3 * np.where((t % period) < period / 2, 1.0, -1.0)
    v = 0.40 + ripple
    assert loop.filter_deviation(t, v, 0.40, 0.0, 12e-9) * 1e3 == pytest.approx(1.0, abs=1e-6)
    assert loop.period_mean_deviation(t, v, 0.40, 0.0, 12e-9, period) * 1e3 == pytest.approx(
        0.0, abs=2e-3)
    # 0.3 mV below the level in the second period only: the worst mean is that period's
    v2 = v - 0.3e-3 * ((t >= 4e-9) & (t < 8e-9))
    assert loop.period_mean_deviation(t, v2, 0.40, 0.0, 12e-9, period) * 1e3 == pytest.approx(
        0.3, abs=3e-3)
    # a level 0.6 mV off: every mean 0.6 mV off (twice 0.3 shows)
    assert loop.period_mean_deviation(t, v, 0.4006, 0.0, 12e-9, period) * 1e3 == pytest.approx(
        0.6, abs=3e-3)
    # only the whole periods from t_a: [0, 10] ns holds two, the third's 0.3 mV offset is not read
    v3 = v - 0.3e-3 * (t >= 8e-9)
    assert loop.period_mean_deviation(t, v3, 0.40, 0.0, 10e-9, period) * 1e3 == pytest.approx(
        0.0, abs=2e-3)


@pytest.mark.parametrize("args", [(0.40, 0.0, 3e-9, 4e-9),       # shorter than a period
                                  (0.40, 0.0, 13e-9, 4e-9),      # past the trace
                                  (float("nan"), 0.0, 12e-9, 4e-9),
                                  (0.40, 0.0, 12e-9, 0.0)])
def test_period_mean_deviation_garbled_fails(args):
    t = np.linspace(0, 12e-9, 1201)
    with pytest.raises(MeasurementError):
        loop.period_mean_deviation(t, np.full(t.size, 0.40), *args)

"""The loop bench's settling (model/step.py settle_index, mean_error, slow_mode_offset; the
bench's settle_plan and schedule) on known answers, garbled input failing, and the bench's refusal
of study settings under signoff."""
import json
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from model import ctrl as mctrl  # noqa: E402
from model import step  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "params_tt_example.json"


def test_settle_index_known_answer():
    e = np.array([50.0, 30.0, 10.0, 5.0, -2.0, 1.0, 0.0, 0.5, -0.5, 0.0])
    assert step.settle_index(e, 6.0, 3) == 3            # 10 at entry 2 is the last outside
    assert step.settle_index(e, 11.0, 3) == 2
    assert step.settle_index(e, 60.0, 3) == 0           # inside from the start
    # a negative excursion counts as much as a positive one
    e2 = e.copy()
    e2[5] = -7.0
    assert step.settle_index(e2, 6.0, 3) == 6


@pytest.mark.parametrize("early,late", [(20.0, -8.0), (-20.0, 8.0)])
def test_settle_index_takes_the_last_excursion_both_orders(early, late):
    e = np.zeros(30)
    e[2], e[12] = early, late           # the big one first, a smaller one later
    assert step.settle_index(e, 5.0, 10) == 13
    e = np.zeros(30)
    e[2], e[12] = late, early           # the small one first, the big one later
    assert step.settle_index(e, 5.0, 10) == 13


def test_settle_index_no_whole_window_fails():
    e = np.array([50.0, 30.0, 10.0, 5.0, 1.0, 0.0])
    with pytest.raises(MeasurementError):
        step.settle_index(e, 6.0, 3)                    # settled from 3: 3 + 3 = 6 not in 6 entries
    assert step.settle_index(e, 6.0, 2) == 3


@pytest.mark.parametrize("err,band,last", [
    ([], 1.0, 1), ([1.0], 1.0, 1), ([1.0, np.nan, 0.0], 1.0, 1), ([[1.0, 2.0]], 1.0, 1),
    ([1.0, 0.0, 0.0], 0.0, 1), ([1.0, 0.0, 0.0], -1.0, 1), ([1.0, 0.0, 0.0], np.inf, 1),
    ([1.0, 0.0, 0.0], 1.0, 0), ([1.0, 0.0, 0.0], 1.0, 1.5)])
def test_settle_index_garbled_fails(err, band, last):
    with pytest.raises(MeasurementError):
        step.settle_index(err, band, last)


def test_mean_error_known_answer():
    e = np.arange(30, dtype=float)
    assert step.mean_error(e, 0, 10) == pytest.approx(4.5, abs=0)
    assert step.mean_error(e, 20, 10) == pytest.approx(24.5, abs=0)    # the last ten
    assert step.mean_error(-e, 20, 10) == pytest.approx(-24.5, abs=0)  # the sign kept
    with pytest.raises(MeasurementError):
        step.mean_error(e, 21, 10)                      # runs past the end
    with pytest.raises(MeasurementError):
        step.mean_error(e, -1, 10)
    with pytest.raises(MeasurementError):
        step.mean_error(np.array([1.0] * 5 + [np.nan] * 5), 0, 10)


def test_slow_mode_offset_linear_known_answer():
    """A tail of -5 ps over the span that rises by 20 ps a mV: 0 at +0.25 mV; the trajectory
    returned is the run at that offset."""
    calls = []

    def run(off):
        calls.append(off)
        e = np.zeros(100)
        e[:10] = 50.0
        e[10:] = -5.0 + 20.0 * off / 1e-3
        return e

    off, e = step.slow_mode_offset(run, dv=1e-3, span=(40, 80))
    assert off * 1e3 == pytest.approx(0.25, abs=1e-9)    # not -0.25, not 0.5
    assert np.max(np.abs(e[10:])) < 1e-9
    assert calls[-1] == off
    # the other sign of the tail gives the other sign of the offset
    off2, _ = step.slow_mode_offset(lambda o: -run(o) + 0 * o, dv=1e-3)
    assert off2 * 1e3 == pytest.approx(0.25, abs=1e-9)
    off3, _ = step.slow_mode_offset(lambda o: run(o) - 10.0, dv=1e-3)
    assert off3 * 1e3 == pytest.approx(0.75, abs=1e-9)


def test_slow_mode_offset_fails_on_a_tail_that_does_not_move_or_is_short():
    with pytest.raises(MeasurementError):
        step.slow_mode_offset(lambda o: np.full(100, -5.0))
    with pytest.raises(MeasurementError):
        step.slow_mode_offset(lambda o: np.full(50, -5.0 + o * 1e4))     # shorter than the span
    with pytest.raises(ValueError):
        step.slow_mode_offset(lambda o: np.zeros(100), span=(80, 40))


def test_settle_plan_on_the_example_parameters():
    """The tt example parameters: the model's trajectory with the slow-mode offset settles within
    3 LSB, and earlier than the plain step's."""
    params = json.loads(CASE.read_text())
    band = 7
    p = {"band": band, "lsb": params["dtc"]["lsb_s"]}
    gain = 1 / (14.375 * params["fref_hz"]) / p["lsb"]
    plan = loop.settle_plan(params, p, gain, 1, 33.5e-9, 1 / params["fref_hz"], "ctrl")
    e = plan["err_s"]
    s = plan["settle"]
    assert s >= loop.SETTLE_MIN
    assert np.max(np.abs(e[s:s + loop.LAST + 1])) <= loop.SETTLE_LSB * p["lsb"]
    assert abs(e[0] * 1e12 - loop.START_ERROR_PS) < 0.5
    plain = plan["settle_plain"]
    assert plain.startswith("over") or int(plain) >= s


def test_schedule_four_writes():
    sc = loop.ctrl_schedule(loop.PASS1_PHASE_NS, 4.0)
    assert sc["write0"] == pytest.approx(1.0, abs=1e-12)
    assert sc["write_last"] == pytest.approx(1.0 + 3 * 4.0, abs=1e-12)
    assert sc["enable"] - sc["write_last"] == pytest.approx(4 * 4.0, abs=1e-12)
    assert sc["compare"] - sc["enable"] == pytest.approx(4.0, abs=1e-12)


def test_lock_flag_rises_in_the_mirror_with_the_window_written(monkeypatch):
    """The writes give the lock detector an 8-cycle window: with early toggling from the start
    the mirror's lock rises 4 windows (32 reference cycles) after the pump's enable, not after
    the reset's 4 x 64."""
    monkeypatch.setattr(loop, "MODE", "frac")
    w = loop.ctrl_words({"band": 7}, 130.5, True)
    assert w[2] == (mctrl.WIN, 0x0108)
    m = mctrl.RudiCtrl()
    cp_at = lock_at = None
    for k in range(80):
        if k < len(w):
            m.write(*w[k])
        early = bool(k % 2)
        for kind in ("ref", "fb", "ref_fall", "fb_fall"):
            m.clock(kind, early)
        o = m.outputs()
        if o["cp_en"] and cp_at is None:
            cp_at = k
        if o["lock"] and lock_at is None:
            lock_at = k
    assert m.err == 0
    assert cp_at is not None and lock_at is not None
    assert 30 <= lock_at - cp_at <= 34


def test_study_settings_listed():
    env = {"RUDI_WIRES": "1", "RUDI_LOOP_MAX_STEP": "4p", "RUDI_BEHAVIOURAL": "", "PATH": "/x"}
    assert loop.study_settings(env) == ["RUDI_BEHAVIOURAL", "RUDI_LOOP_MAX_STEP"]
    assert loop.study_settings({"RUDI_WIRES": "1"}) == []
    assert loop.study_settings({}, "pfd,cp") == ["--behavioural pfd,cp"]


def _bench(env_extra, args=()):
    env = {k: v for k, v in os.environ.items()
           if not (k.startswith("RUDI_LOOP_") or k == "RUDI_BEHAVIOURAL" or k.startswith("SIGNOFF_"))}
    env.update(env_extra)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")] + list(args),
                          capture_output=True, text=True, env=env, timeout=120)


@pytest.mark.parametrize("extra,args", [
    ({"RUDI_LOOP_SETTLE_CYCLES": "5"}, ()),
    ({"RUDI_LOOP_MAX_STEP": "5p"}, ()),
    ({"RUDI_LOOP_SLOW_PRESET": "0"}, ()),
    ({"RUDI_BEHAVIOURAL": "pfd"}, ()),
    ({}, ("--behavioural", "pfd")),
])
def test_study_settings_refused_under_signoff(tmp_path, extra, args):
    r = _bench(dict(extra, SIGNOFF_DIR=str(tmp_path)), args)
    assert r.returncode != 0
    assert "study settings under signoff" in (r.stdout + r.stderr)


def test_no_study_setting_is_not_refused(tmp_path):
    """Without a study setting the refusal does not fire (the run then stops for want of the
    rest of signoff's environment, a failure of its own)."""
    r = _bench({"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode != 0
    assert "study settings under signoff" not in (r.stdout + r.stderr)


def test_saved_node_one_stage_lines():
    """A one-stage line saves the line (its bridge carries the inverted level); a band line, the
    lock output and a line the macro lacks keep their bridge's node."""
    ports = ["vdd", "vss", "cp_en", "n0", "band0", "ref"]
    assert loop.saved_node("cp_en_b", ports) == "cp_en"
    assert loop.saved_node("n0_b", ports) == "n0"
    assert loop.saved_node("band0_b", ports) == "band0_b"
    assert loop.saved_node("lock_b", ports) == "lock_b"
    assert loop.saved_node("hold_b", ports) == "hold_b"          # not a port of the macro
    assert loop.saved_node("ref", ports) == "ref"


"""benches/loop.py --mode int (bench loop_int): the integer-mode check of the words the blocks saw
(time_off_word), the register writes of integer mode, and the DTC's integer-mode step, on known
answers; garbled input fails."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from model import ctrl as mctrl  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

VDD = 0.7


def bit(t, on_from=None, on_to=None):
    """A bridged level: 0 V, or VDD between on_from and on_to (s)."""
    v = np.zeros_like(t)
    if on_from is not None:
        v[(t >= on_from) & (t < on_to)] = VDD
    return v


def test_time_off_word_known_answer():
    t = np.arange(0, 100.001, 0.5) * 1e-9               # 0 .. 100 ns, 0.5 ns samples
    hi = np.full_like(t, VDD)
    lo = bit(t, 40e-9, 42e-9)                            # the LSB wrong for 2 ns
    # word 0b10 expected, MSB first: off only while lo is high
    off = loop.time_off_word(t, [hi, lo], 0b10, VDD, 0.0)
    assert off == pytest.approx(2e-9, abs=0.5e-9)        # within a sample
    assert off > 1.4e-9                                  # not half, nor none
    # columns swapped (LSB first): the word is 0b01 nearly all the time: off nearly everywhere
    assert loop.time_off_word(t, [lo, hi], 0b10, VDD, 0.0) == pytest.approx(100e-9, abs=1e-9)
    # the window after t_from leaves the 2 ns out
    assert loop.time_off_word(t, [hi, lo], 0b10, VDD, 50e-9) == 0.0
    # a word that is right everywhere: exactly 0
    assert loop.time_off_word(t, [hi, np.zeros_like(t)], 0b10, VDD, 0.0) == 0.0


def test_time_off_word_dtc_en_high():
    t = np.linspace(0, 50e-9, 501)
    en = bit(t, 10e-9, 30e-9)                            # dtc_en high for 20 ns
    assert loop.time_off_word(t, [en], 0, VDD, 0.0) == pytest.approx(20e-9, abs=0.2e-9)
    assert loop.time_off_word(t, [en], 1, VDD, 0.0) == pytest.approx(30e-9, abs=0.2e-9)


@pytest.mark.parametrize("case", ["nan", "short_col", "no_cols", "wide", "unordered", "late",
                                  "vdd"])
def test_time_off_word_garbled_fails(case):
    t = np.linspace(0, 10e-9, 101)
    cols, exp, t_from, vdd = [np.zeros_like(t)], 0, 0.0, VDD
    if case == "nan":
        cols[0][5] = np.nan
    elif case == "short_col":
        cols = [np.zeros(50)]
    elif case == "no_cols":
        cols = []
    elif case == "wide":
        exp = 2                                          # two bits from one column
    elif case == "unordered":
        t = t[::-1].copy()
    elif case == "late":
        t_from = 20e-9                                   # no samples after it
    elif case == "vdd":
        vdd = float("nan")
    with pytest.raises(MeasurementError):
        loop.time_off_word(t, cols, exp, vdd, t_from)


def test_int_mode_writes(monkeypatch):
    monkeypatch.setattr(loop, "MODE", "int")
    monkeypatch.setattr(loop, "NINT", 14)
    monkeypatch.setattr(loop, "FRAC", 0)
    w = loop.ctrl_words({"band": 7}, 130.5, True)
    assert [a for a, _ in w] == [mctrl.CTRL, mctrl.RATE, mctrl.WIN, mctrl.CTRL]
    assert w[1][1] == 0x0E00                             # N = 14, frac 0
    assert w[2][1] == 0x0108                             # lock window 8 cycles, tolerance 1
    for _, v in (w[0], w[3]):
        assert v & mctrl.FRAC == 0 and v & mctrl.RUN and (v >> 8) & 15 == 7
    assert w[0][1] & mctrl.OPEN and not w[0][1] & mctrl.DIRECT
    assert w[3][1] & mctrl.DIRECT and not w[3][1] & mctrl.OPEN
    # the mirror given these writes: dtc_en 0 throughout, n 14 and code 0 once the fb domain has
    # the mode, cp_en at the 4th reference edge after the one that takes the last write
    m = mctrl.RudiCtrl()
    cp = []
    for k in range(10):
        if k < 4:
            m.write(*w[k])
        for kind in ("ref", "fb", "ref_fall", "fb_fall"):
            m.clock(kind, False)
        o = m.outputs()
        assert o["dtc_en"] == 0 and m.err == 0
        cp.append(o["cp_en"])
        if k >= 6:
            assert (o["n"], o["code"]) == (14, 0)
    assert cp.index(1) == 3 + mctrl.DIRECT_CYCLES


def test_frac_mode_writes_unchanged(monkeypatch):
    monkeypatch.setattr(loop, "MODE", "frac")
    w = loop.ctrl_words({"band": 7}, 130.5, True)
    assert [a for a, _ in w] == [mctrl.CTRL, mctrl.GAIN, mctrl.WIN, mctrl.CTRL]
    assert w[1][1] == mctrl.gain_word(130.5)
    assert w[0][1] & mctrl.FRAC and w[3][1] & mctrl.FRAC


def test_dtc_int_mode_order(monkeypatch):
    # known answer: bypass 345.8 ps, code 0 345.7 ps (and code 255 far away): the pair comes
    # back as (bypass, code 0), each from its own run
    calls = []

    def fake_bypass(c, netlist_path, folder, f):
        calls.append(("bypass", f))
        return 345.8e-12

    def fake_run(c, netlist_path, folder, name, codes, f, en):
        calls.append((name, tuple(codes), en))
        return [345.7e-12 + 2e-12 * k for k in codes]

    monkeypatch.setattr(loop.dtc_bench, "bypass_delay", fake_bypass)
    monkeypatch.setattr(loop.dtc_bench, "run_codes", fake_run)
    by, c0 = loop.dtc_int_mode({}, "n", "f", 3.5e9)
    assert by == pytest.approx(345.8e-12, rel=1e-6, abs=0) and c0 == pytest.approx(345.7e-12, rel=1e-6, abs=0)
    assert ("bypass", 3.5e9) in calls and ("dtc_3500m_en1", (0, 255), 1) in calls


def test_model_step_at_frac_0_ignores_the_dtc_delay():
    # the bench's model comparison in integer mode runs model/step.py at frac = 0 (code 0 at
    # every edge, the DTC's code-0 delay) where the transistors run the bypass: a constant delay
    # moves every feedback edge alike, so the trajectory must not move with it (here by 50 ps,
    # far more than the bypass's 0.02 ps step), while it does follow the initial error
    import json
    from model import step
    case = ROOT / "tests" / "cases" / "params_tt_example.json"
    p = json.loads(case.read_text())
    q = json.loads(case.read_text())
    q["dtc"]["delay_s"] = [x + 50e-12 for x in q["dtc"]["delay_s"]]
    kw = dict(band=7, gain=130, nint=14, frac=0, cycles=40, icp=1, t_open_s=30e-9, noise=False)
    a = step.model_step_trajectory(p, initial_error_s=60e-12, **kw)["err_s"]
    b = step.model_step_trajectory(q, initial_error_s=60e-12, **kw)["err_s"]
    assert a[0] == pytest.approx(60e-12, abs=1e-15)
    assert np.max(np.abs(a - b)) < 0.2e-12
    c = step.model_step_trajectory(p, initial_error_s=30e-12, **kw)["err_s"]
    assert c[0] == pytest.approx(30e-12, abs=1e-15) and np.max(np.abs(a - c)) > 10e-12

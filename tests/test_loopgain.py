"""benches/loopgain.py: the parameter parts it assembles from its block functions (stubbed here
with known figures), its printed rows against model/rows.py loop_rows on the same figures, a
loop gain doubled, and inputs that are missing or garbled, which must fail."""
import copy
import json
import re

import pytest

from benches import loopgain as lg
from benches import spice
from model import rows

ROOT = lg.ROOT
TT = json.loads((ROOT / "model" / "params" / "tt.json").read_text())


def part(p):
    """The parts of a parameter file that the bench measures."""
    return {k: copy.deepcopy(p[k]) for k in ("corner", "vdd_v", "fref_hz", "vco", "cp", "lpf")} | {
        "dtc": {"delay_s": [p["dtc"]["delay_s"][0]]}}


def figures(lines):
    out = {}
    for ln in lines:
        m = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", ln)
        if m:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
    return out


def test_rows_are_loop_rows_lowest_then_highest():
    p = part(TT)
    r = rows.loop_rows(p)
    f = figures(lg.row_lines(p))
    assert f["bandwidth_mhz"] == [pytest.approx(r["bandwidth_mhz_lowest"], abs=1e-4),
                                  pytest.approx(r["bandwidth_mhz_highest"], abs=1e-4)]
    assert f["bandwidth_mhz"][0] < f["bandwidth_mhz"][1]
    assert f["phase_margin_deg"] == [pytest.approx(r["phase_margin_deg"], abs=1e-3)]
    # the committed tt file's figures, as bench model printed them (model, README results)
    assert f["bandwidth_mhz"][0] == pytest.approx(2.133, abs=0.01)
    assert f["bandwidth_mhz"][1] == pytest.approx(4.859, abs=0.01)


def test_doubled_pump_current_raises_every_bandwidth():
    p = part(TT)
    q = copy.deepcopy(p)
    for key in ("i_up_a", "i_dn_a"):
        q["cp"][key] = [[2 * x for x in row] for row in q["cp"][key]]
    a, b = figures(lg.row_lines(p)), figures(lg.row_lines(q))
    # twice the loop gain: the crossover and the bandwidth go up by about 1.6 to 2.2 times
    for x, y in zip(a["bandwidth_mhz"], b["bandwidth_mhz"]):
        assert 1.5 < y / x < 2.3


@pytest.mark.parametrize("drop", [("cp",), ("lpf",), ("vco", "f_hz"), ("dtc", "delay_s")])
def test_missing_part_fails(drop):
    p = part(TT)
    d = p
    for k in drop[:-1]:
        d = d[k]
    del d[drop[-1]]
    with pytest.raises((KeyError, rows.RowError, ValueError)):
        lg.row_lines(p)


def test_garbled_curve_fails():
    p = part(TT)
    p["vco"]["f_hz"][5] = list(reversed(p["vco"]["f_hz"][5]))    # a band whose f falls
    with pytest.raises((rows.RowError, ValueError)):
        lg.row_lines(p)


def _stub(monkeypatch, delays):
    monkeypatch.setattr(lg.vco, "all_tuning_curves",
                        lambda c, net, folder, v: [list(map(float, r)) for r in TT["vco"]["f_hz"]])
    monkeypatch.setattr(lg.dtc, "code_delays", lambda c, net, folder, codes, f: list(delays))
    monkeypatch.setattr(lg.blocks, "pump_currents",
                        lambda c, net, folder, k, v: (TT["cp"]["i_up_a"][k], TT["cp"]["i_dn_a"][k]))


def _corner(tmp_path):
    return {"name": "tt", "vdd": 0.7, "temp": 25.0, "fref": 250e6, "rscale": 1.0,
            "cscale": 1.0, "netlist": str(ROOT / "circuits" / "lpf.sp"), "dir": tmp_path}


def test_measure_assembles_the_parts(monkeypatch, tmp_path):
    _stub(monkeypatch, [TT["dtc"]["delay_s"][0]])
    c = _corner(tmp_path)
    p = lg.measure(c, c["netlist"], tmp_path)
    assert p["vco"]["f_hz"] == TT["vco"]["f_hz"]
    assert p["cp"]["i_up_a"] == TT["cp"]["i_up_a"] and p["cp"]["i_dn_a"] == TT["cp"]["i_dn_a"]
    assert p["lpf"] == pytest.approx(TT["lpf"])
    assert p["dtc"]["delay_s"] == [TT["dtc"]["delay_s"][0]]
    assert p["vco"]["loop_vctrl_v"] == [0.25, 0.5]
    f = figures(lg.row_lines(p))
    assert f["bandwidth_mhz"][1] == pytest.approx(4.859, abs=0.01)


@pytest.mark.parametrize("delays", [[], [0.0], [-1e-10], [2e-8], [1e-10, 2e-10]])
def test_measure_refuses_a_bad_code0_delay(monkeypatch, tmp_path, delays):
    _stub(monkeypatch, delays)
    c = _corner(tmp_path)
    with pytest.raises(spice.SimulationError):
        lg.measure(c, c["netlist"], tmp_path)


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    assert lg.main() == 1
    assert "error: block measurement failed" in capsys.readouterr().out

"""benches/dtc.py all_code_delays and benches/spice.py once_a_run: one 256-code run a signoff
run, shared by the benches that need it."""
import pathlib
import sys
import threading

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import dtc, spice  # noqa: E402


def corner(tmp, bench, header="* tt\n.param vdd=0.7\n"):
    run = tmp / "build" / "signoff" / "rudi" / "spec" / bench / "tt"
    run.mkdir(parents=True, exist_ok=True)
    h = tmp / ("header_%s.spice" % bench)
    h.write_text(header)
    net = tmp / ("cells_%s.spice" % bench)
    extra = ".subckt vco a b\n.ends vco\n" if bench == "model" else ""
    net.write_text(".subckt dtc a b\nm1 a b\n.ends dtc\n" + extra + ".subckt bias a\n.ends bias\n")
    return {"name": "tt", "header": str(h), "netlist": str(net), "dir": run}, net


def fake_runs(monkeypatch, calls):
    def fake(c, netlist_path, folder, codes, fclk_hz, stats=None):
        calls.append(str(folder))
        # a known answer: 100 ps + code x 2 ps
        return [100e-12 + 2e-12 * k for k in codes]
    monkeypatch.setattr(dtc, "code_delays", fake)


def test_two_benches_share_one_run(tmp_path, monkeypatch):
    calls = []
    fake_runs(monkeypatch, calls)
    ca, na = corner(tmp_path, "dtc")
    cb, nb = corner(tmp_path, "model")
    out = {}

    def go(tag, c, n):
        out[tag] = dtc.all_code_delays(c, n, c["dir"], 4.0e9)
    th = [threading.Thread(target=go, args=("a", ca, na)),
          threading.Thread(target=go, args=("b", cb, nb))]
    for t in th:
        t.start()
    for t in th:
        t.join()
    assert len(calls) == 1
    da, sa = out["a"]
    db, sb = out["b"]
    assert da == db and sa == sb == calls[0]
    # indexed by code, not by the scrambled order of the run
    assert da[0] == pytest.approx(100e-12) and da[255] == pytest.approx(610e-12)
    assert da[167] == pytest.approx(434e-12)


def test_a_changed_cell_is_measured_again(tmp_path, monkeypatch):
    calls = []
    fake_runs(monkeypatch, calls)
    ca, na = corner(tmp_path, "dtc")
    cb, nb = corner(tmp_path, "model", header="* tt\n.param vdd=0.65\n")
    dtc.all_code_delays(ca, na, ca["dir"], 4.0e9)
    dtc.all_code_delays(cb, nb, cb["dir"], 4.0e9)
    assert len(calls) == 2
    # and another clock is another run
    dtc.all_code_delays(ca, na, ca["dir"], 3.0e9)
    assert len(calls) == 3


@pytest.mark.parametrize("text", ['{"result": [1.0, 2.0], "folder": "x"}',   # not 256 delays
                                  '{"result": [1.0,'])                       # unreadable
def test_garbled_shared_file_fails(tmp_path, monkeypatch, text):
    calls = []
    fake_runs(monkeypatch, calls)
    ca, na = corner(tmp_path, "dtc")
    key = spice.shared_key(ca, na, ["dtc", "bias"], [dtc.ROOT / "benches" / "drivers.sp",
                                                     dtc.__file__], 4.0e9)
    shared = spice.run_folder_top(ca) / "shared"
    shared.mkdir(parents=True)
    (shared / ("dtc_codes_%s.json" % key)).write_text(text)
    with pytest.raises(spice.SimulationError):
        dtc.all_code_delays(ca, na, ca["dir"], 4.0e9)
    assert calls == []


def test_no_spec_folder_measures_alone(tmp_path, monkeypatch):
    calls = []
    fake_runs(monkeypatch, calls)
    c, n = corner(tmp_path, "dtc")
    c["dir"] = tmp_path / "elsewhere" / "spec" / "dtc" / "tt"
    d, src = dtc.all_code_delays(c, n, c["dir"], 4.0e9)
    assert len(calls) == 1 and src == str(c["dir"]) and len(d) == 256


def test_missing_cell_fails(tmp_path):
    c, n = corner(tmp_path, "dtc")
    n.write_text(".subckt bias a\n.ends bias\n")
    with pytest.raises(spice.SimulationError):
        dtc.all_code_delays(c, n, c["dir"], 4.0e9)


def test_a_fault_copy_shares_the_run_folder(tmp_path):
    c, _ = corner(tmp_path, "dtc")
    f = dict(c, dir=tmp_path / "build" / "signoff" / "rudi" / "faults" / "x" / "run" / "spec"
             / "model" / "tt")
    assert spice.run_folder_top(c) == spice.run_folder_top(f) == \
        (tmp_path / "build" / "signoff" / "rudi").resolve()


def test_a_failed_run_writes_nothing(tmp_path, monkeypatch):
    ca, na = corner(tmp_path, "dtc")

    def broken(*a, **k):
        raise spice.SimulationError("ngspice failed")
    monkeypatch.setattr(dtc, "code_delays", broken)
    with pytest.raises(spice.SimulationError):
        dtc.all_code_delays(ca, na, ca["dir"], 4.0e9)
    calls = []
    fake_runs(monkeypatch, calls)
    d, _ = dtc.all_code_delays(ca, na, ca["dir"], 4.0e9)
    assert len(calls) == 1 and d[1] == pytest.approx(102e-12)


def test_vco_and_model_benches_ask_for_the_same_curves():
    # all_tuning_curves is shared only when both benches ask for the same levels
    from benches import model, vco
    assert list(vco.VCTRL) == list(model.VCO_VCTRL_V)
    assert model.DTC_FCLK_HZ == dtc.FCLKS[0]

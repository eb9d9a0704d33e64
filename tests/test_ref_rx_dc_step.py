"""benches/noise_cp.py ref_noise_detail, the receiver's DC sweep: a sweep that stops on its time
step is run again at the finer step of REF_DC_STEPS_V (its failed log kept), a failure of
another kind is not, and a stop at the finer step fails. The ngspice runs are replaced: each
call records the sweep's step and answers as the case asks."""
import re

import numpy as np
import pytest

from benches import blocks, noise_cp, spice


class Done(Exception):
    """Raised at the first run after the sweep: the rest of the function is not under test."""


def fake_runs(tmp_path, monkeypatch, answers):
    steps = []

    def run(c, netlist_path, folder, name, body):
        if name != "ref_rx_dc":
            raise Done
        steps.append(float(re.search(r"\.dc vrefs 0 \S+ (\S+)", body).group(1)))
        what = answers[len(steps) - 1]
        (tmp_path / "ref_rx_dc.log").write_text("log of run %d\n" % len(steps))
        if what != "ok":
            raise spice.SimulationError("ref_rx_dc: ngspice exit 1, log says %s" % what)
        vin = np.arange(0, 0.7 + 1e-9, steps[-1])
        vout = 0.7 / (1 + np.exp(-(vin - 0.35) / 0.01))   # a switching point at 0.35 V
        np.savetxt(tmp_path / "ref_rx_dc.txt", np.column_stack([vin, vout, vin, vout]))
    monkeypatch.setattr(blocks, "_run", run)
    return steps


C = {"vdd": 0.7, "fref": 2.5e8}


def test_the_finer_step_after_a_step_stop(tmp_path, monkeypatch):
    steps = fake_runs(tmp_path, monkeypatch, ["timestep too small", "ok"])
    with pytest.raises(Done):
        noise_cp.ref_noise_detail(C, "no-netlist", tmp_path)
    assert steps == list(noise_cp.REF_DC_STEPS_V) == [1e-3, 2e-4]
    assert (tmp_path / "ref_rx_dc.step0.log").read_text() == "log of run 1\n"
    assert (tmp_path / "ref_rx_dc.log").read_text() == "log of run 2\n"


def test_one_sweep_when_it_runs_whole(tmp_path, monkeypatch):
    steps = fake_runs(tmp_path, monkeypatch, ["ok"])
    with pytest.raises(Done):
        noise_cp.ref_noise_detail(C, "no-netlist", tmp_path)
    assert steps == [1e-3] and not (tmp_path / "ref_rx_dc.step0.log").exists()


def test_another_failure_or_a_second_stop_fails(tmp_path, monkeypatch):
    steps = fake_runs(tmp_path, monkeypatch, ["unknown subckt"])
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        noise_cp.ref_noise_detail(C, "no-netlist", tmp_path)
    assert steps == [1e-3]
    steps = fake_runs(tmp_path, monkeypatch, ["timestep too small", "timestep too small"])
    with pytest.raises(spice.SimulationError, match="too small"):
        noise_cp.ref_noise_detail(C, "no-netlist", tmp_path)
    assert steps == [1e-3, 2e-4]

"""The model bench's own runs and their cheaper forms, on inputs whose answer is known:
benches/model.py cpu_by_part, benches/vco.py all_tuning_curves (its check and its window),
benches/noise_cp.py cp_noise's pulse width."""
import numpy as np
import pytest

from benches import model, noise_cp, noise_vco, spice, vco


def write_run(folder, name, cpu_s=None):
    (folder / (name + ".sp")).write_text("* deck\n")
    tail = "" if cpu_s is None else "\nspice.run: ngspice cpu_s = %.2f\n" % cpu_s
    (folder / (name + ".log")).write_text("ngspice log" + tail)


def test_cpu_by_part_sums_by_name(tmp_path):
    write_run(tmp_path, "vco_b00", 12.5)
    write_run(tmp_path, "vco_b15", 7.5)
    write_run(tmp_path, "dtc_4000m_s0", 100.0)
    write_run(tmp_path, "dtc_3600m_bypass", 8.0)
    write_run(tmp_path, "nz_b07_v3533_kick", 40.0)
    write_run(tmp_path, "pfd_early_0", 30.0)
    write_run(tmp_path, "pfd_cp_p0_c1", 20.0)
    write_run(tmp_path, "something_new", 1.0)
    (tmp_path / "command.log").write_text("the bench's own output, no CPU line\n")
    p = model.cpu_by_part(tmp_path)
    assert p["vco curves"] == (20.0, 2)
    assert p["dtc codes"] == (100.0, 1)          # the bypass run is not a code run
    assert p["dtc bypass"] == (8.0, 1)
    assert p["vco noise"] == (40.0, 1)
    assert p["early threshold"] == (30.0, 1) and p["pfd pulse"] == (20.0, 1)
    assert p["other"] == (1.0, 1)
    assert "pump currents" not in p                # parts with no run are left out


def test_cpu_by_part_fails_on_a_log_without_cpu(tmp_path):
    write_run(tmp_path, "vco_b00", 12.5)
    write_run(tmp_path, "vco_b01")                 # a run whose log lost its CPU line
    with pytest.raises(spice.SimulationError):
        model.cpu_by_part(tmp_path)


def test_check_curves_shape():
    good = [[3.0e9 + 1e7 * k for k in range(6)] for _ in range(vco.NBANDS)]
    vco.check_curves(good, 6)
    with pytest.raises(spice.SimulationError):
        vco.check_curves(good[:-1], 6)             # a band missing
    with pytest.raises(spice.SimulationError):
        vco.check_curves(good, 5)                  # a level too many
    bad = [row[:] for row in good]
    bad[3][2] = 3.5                                # GHz where Hz is meant
    with pytest.raises(spice.SimulationError):
        vco.check_curves(bad, 6)


def test_freq_in_eight_phases_each_over_its_own_cycles():
    # eight phases of a 400 ps period, unevenly spaced (the spacing must not enter), in a window
    # of 1.2 periods: each phase has one whole cycle of its own there
    per = 400e-12
    offs = [0.0, 47e-12, 101e-12, 149e-12, 203e-12, 251e-12, 297e-12, 352e-12]
    tcs = [np.arange(10) * per + o + 1e-12 for o in offs]
    f, _ = vco.freq_in(tcs, 1.0e-9, 1.0e-9 + 1.2 * per)
    assert f * per == pytest.approx(1.0, abs=1e-9)
    # ck0 and ck4 alone in the same window: only some of them have a whole cycle, same answer
    f2, _ = vco.freq_in([tcs[0], tcs[4]], 1.0e-9, 1.0e-9 + 1.2 * per)
    assert f2 * per == pytest.approx(1.0, abs=1e-9)
    # a window shorter than a period: no whole cycle of any phase
    f3, _ = vco.freq_in(tcs, 1.0e-9, 1.0e-9 + 0.9 * per)
    assert f3 is None


def test_sweep_window_holds_whole_cycles():
    # ck0 and ck4 pooled need 1.5 periods in the window after each step; the slowest point seen
    # is 1.88 GHz (ss_hot, band 15 at 0.25 V)
    win = vco.SEG - vco.SETTLE
    assert win > 1.5 / 1.88e9
    assert vco.T_FIRST + win > 1.5 / 1.88e9


def test_cp_noise_pulse_width_checked_before_any_run():
    c = {"vdd": 0.7, "fref": 250e6}
    for bad in (0.0, -1e-12, float("nan"), 5e-9):
        with pytest.raises(ValueError):
            noise_cp.cp_noise(c, "no-netlist", "no-folder", 1, 0.35, pulse_s=bad)


def test_mismatch_refuses_a_parameter_file(tmp_path):
    """--mismatch measures dies on the corner's netlist: with --params it must refuse, not run
    without them."""
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    r = subprocess.run([sys.executable, str(root / "benches" / "model.py"), "--mismatch",
                        "--params", str(root / "model" / "params" / "tt.json")],
                       capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert r.returncode == 2
    assert "--mismatch needs the block runs" in r.stderr


def test_parameter_file_refused_under_signoff(tmp_path):
    """--params (a study on a committed file) under signoff: refused before anything is read or
    written; without SIGNOFF_DIR the same option is taken (the run is not made here)."""
    import os
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, str(root / "benches" / "model.py"),
                        "--params", str(root / "model" / "params" / "tt.json")],
                       capture_output=True, text=True, cwd=tmp_path, timeout=120, env=env)
    assert r.returncode == 2
    assert "--params is a study setting: refused under signoff" in r.stderr
    assert list(tmp_path.iterdir()) == []

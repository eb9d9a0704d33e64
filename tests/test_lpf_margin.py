"""benches/lpf_margin.py: the fit of R1, C1, C2 on a synthetic Z, its reader of wrdata files, the
script on the real cell at tt, and on a copy with tests/faults/lpf_c2_decade.patch applied.
The two script runs need ngspice: where it is missing they fail, they are not skipped."""
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from benches import lpf_margin as lm

ROOT = lm.ROOT
R1, C1, C2 = 2.50e3, 115e-12, 3.03e-12          # circuits/lpf.sp's nominal values
F = np.logspace(0, 11, lm.N_POINTS)             # the script's sweep: dec 20, 1 Hz .. 100 GHz


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def test_fit_recovers_known_values():
    r1, c1, c2, err = lm.fit(F, lm.impedance(F, R1, C1, C2))
    assert r1 == pytest.approx(R1, rel=1e-5)
    assert c1 == pytest.approx(C1, rel=1e-5)
    assert c2 == pytest.approx(C2, rel=1e-5)
    assert err < 1e-5


@pytest.mark.parametrize("wrong", [(2 * R1, C1, C2), (R1 / 2, C1, C2), (R1, 2 * C1, C2),
                                   (R1, C1 / 2, C2), (R1, C1, 2 * C2), (R1, C1, C2 / 2),
                                   (R1, C2, C1)])
def test_check_catches_wrong_values(wrong):
    # a factor of 2 in each of R1, C1, C2 and C1 swapped with C2 each miss |Z| by more than
    # the script's tolerance
    assert lm.fit_error(F, lm.impedance(F, R1, C1, C2), *wrong) > lm.FIT_TOL


def test_fit_fails_on_another_topology():
    # a 100 ohm resistor in series: not the header's topology, so it is outside the tolerance
    with pytest.raises(lm.Failed, match="miss"):
        lm.fit(F, lm.impedance(F, R1, C1, C2) + 100.0)


@pytest.mark.parametrize("text", [
    "", "\n\n", " 1.0e+00  2.37e+03 -1.35e+09\n 1.1e+00  x  -1.2e+09\n", " 1.0e+00  2.37e+03\n",
    "ngspice error\n", " 1.0e+00  2.37e+03 -1.35e+09 7\n"])
def test_read_wrdata_refuses_garbled_or_empty(tmp_path, text):
    path = tmp_path / "z.txt"
    path.write_text(text)
    with pytest.raises(lm.Failed):
        lm.read_wrdata(path)


def test_read_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(lm.Failed):
        lm.read_wrdata(tmp_path / "none.txt")


def run(script, out):
    assert shutil.which("ngspice"), "ngspice is not on PATH: the check can't run"
    return subprocess.run([sys.executable, str(script), "--out", str(out)], capture_output=True,
                          text=True, timeout=120)


def test_real_cell_at_tt(tmp_path):
    p = run(ROOT / "benches" / "lpf_margin.py", tmp_path / "run")
    assert p.returncode == 0, p.stdout + p.stderr
    v = figures(p.stdout)
    assert v["lpf_r1_ohm"] == pytest.approx(2500, rel=0.01)
    assert v["lpf_c1_pf"] == pytest.approx(115, rel=0.01)
    assert v["lpf_c2_pf"] == pytest.approx(3.03, rel=0.01)
    assert v["lpf_fit_err_pct"] <= 1
    assert v["phase_margin_deg"] >= 50
    assert p.stdout.splitlines()[-1].startswith("lpf_margin: PASS")


def test_fault_lpf_c2_decade_fails(tmp_path):
    copy = tmp_path / "copy"
    for d in ("circuits", "model", "benches"):
        shutil.copytree(ROOT / d, copy / d, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "rudi.limits.toml", copy / "signoff")
    shutil.copytree(ROOT / "tests" / "faults", copy / "tests" / "faults")
    with open(copy / "tests" / "faults" / "lpf_c2_decade.patch") as fh:
        subprocess.run(["patch", "-p1"], cwd=copy, stdin=fh, check=True, capture_output=True)
    p = run(copy / "benches" / "lpf_margin.py", tmp_path / "run")
    assert p.returncode == 1, p.stdout + p.stderr
    v = figures(p.stdout)
    assert v["lpf_c2_pf"] == pytest.approx(30.3, rel=0.01)
    assert v["phase_margin_deg"] < 50
    assert p.stdout.splitlines()[-1].startswith(
        "lpf_margin: FAIL: phase margin %.3f deg below the 50 deg of loop_phase_margin"
        % v["phase_margin_deg"])

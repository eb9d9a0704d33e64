"""The loop model as an installed package (pyproject.toml, model/cli.py, model/__main__.py).

A fresh virtual environment (with the system's site packages, so numpy, scipy, matplotlib and pip
are there and nothing is fetched), the checkout installed into it by pip with --no-index (no
registry is asked; the build backend, pybuild/rudi_build.py, needs no package), and the command run
from another working directory without PYTHONPATH: at tt 3.6 GHz it must print every figure,
labelled as from the model with the parameter file named, read the parameter file from the
installed package, and draw the three plots; its cold start and jitter must be the figures of
model/rows.py and model/noise.py at the same point. Bad arguments must fail with a message and a
non-zero exit.
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from model import cli, noise, rows

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)  \((.*)\)$")


def _env():
    env = dict(os.environ)
    env.pop("PYTHONPATH", None)
    env["PIP_DISABLE_PIP_VERSION_CHECK"] = "1"
    return env


@pytest.fixture(scope="module")
def venv(tmp_path_factory):
    base = tmp_path_factory.mktemp("pkg")
    env_dir = base / "venv"
    # without a pip of its own: the system's pip (a site package) installs into the venv
    subprocess.run([sys.executable, "-m", "venv", "--system-site-packages", "--without-pip",
                    str(env_dir)], check=True, env=_env())
    py = env_dir / "bin" / "python"
    r = subprocess.run([str(py), "-m", "pip", "install", "--no-index", "--no-build-isolation",
                        "--disable-pip-version-check", str(ROOT)],
                       capture_output=True, text=True, env=_env(), cwd=base)
    assert r.returncode == 0, r.stdout + r.stderr
    work = base / "elsewhere"
    work.mkdir()
    return {"dir": env_dir, "py": py, "bin": env_dir / "bin", "work": work}


def _run(venv, args, entry=False):
    cmd = ([str(venv["bin"] / "rudi-model")] if entry else [str(venv["py"]), "-m", "model"])
    return subprocess.run(cmd + list(args), capture_output=True, text=True, env=_env(),
                          cwd=venv["work"], timeout=600)


def test_installed_in_the_venv_not_the_checkout(venv):
    r = subprocess.run([str(venv["py"]), "-c", "import model, model.cli as c; "
                        "print(model.__file__); print(c.params_dir()); print(c.corners())"],
                       capture_output=True, text=True, env=_env(), cwd=venv["work"])
    assert r.returncode == 0, r.stderr
    mod, pdir, corners = r.stdout.splitlines()
    assert Path(mod).resolve().is_relative_to(venv["dir"].resolve())
    assert Path(pdir).resolve().is_relative_to(venv["dir"].resolve())
    assert corners == "['ff_cold', 'ss_hot', 'tt']"
    # the parameter files went in as package data, byte for byte
    for c in ("tt", "ss_hot", "ff_cold"):
        assert (Path(pdir) / ("%s.json" % c)).read_bytes() == \
            (ROOT / "model" / "params" / ("%s.json" % c)).read_bytes()
    assert not list(ROOT.glob("*.egg-info")), "the install wrote into the checkout"


@pytest.fixture(scope="module")
def run_3p6(venv, tmp_path_factory):
    """The installed command at tt, 3.6 GHz, with its plots: (result, plots folder), run once
    for the tests that read it."""
    out = tmp_path_factory.mktemp("plots_3p6") / "plots"
    return _run(venv, ["tt", "3.6", "--plots", str(out)]), out


def _figures(text):
    figs = {}
    for ln in text.splitlines():
        f = FIGURE.match(ln)
        if f:
            figs[f.group(1)] = (float(f.group(2)), f.group(3))
    return figs


# The check as written before the command's cold start took the worse of the GAIN word's start
# errors; rows.cold_start alone runs +5 %. It was a listed miss (xfail, strict) on the parameter
# files before, where -5 % was the slower start at tt 3.6 GHz; on the files of today (the bias
# cell with a diode under its reference device) +5 % is at least as slow, and it passes: taken off the
# listed misses. It fails again where -5 % is the slower.
def test_run_tt_3p6_cold_start_as_written_before(run_3p6):
    r, _ = run_3p6
    assert r.returncode == 0, r.stdout + r.stderr
    figs = _figures(r.stdout)
    p = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
    nint, frac = rows.program(3.6e9, p["fref_hz"])
    f1 = (nint + frac / 256) * p["fref_hz"]
    us, tr, _ = rows.cold_start(p, f1)
    assert figs["cold_start_us"][0] == pytest.approx(us, abs=1e-3)


def test_run_tt_3p6(venv, run_3p6):
    r, out = run_3p6
    assert r.returncode == 0, r.stdout + r.stderr
    text = r.stdout
    # the parameter file is the installed package's, named
    m = re.search(r"^parameter file: tt\.json .*read from (\S+)$", text, re.M)
    assert m, text
    assert Path(m.group(1)).resolve().is_relative_to(venv["dir"].resolve())
    assert "every figure below is from the model" in text
    figs = {}
    for ln in text.splitlines():
        f = FIGURE.match(ln)
        if f:
            figs[f.group(1)] = (float(f.group(2)), f.group(3))
    want = ("cold_start_us", "relock_us", "jitter_ps", "jitter_worst_band_ps", "spur_dbc",
            "gain_error_pct")
    assert set(want) <= set(figs), text
    for k in want:
        v, label = figs[k]
        assert math.isfinite(v), (k, v)
        assert "parameter file tt.json" in label, (k, label)
        if k.startswith("jitter"):
            assert label.startswith("estimate from simulated sensitivities"), (k, label)
            assert "device noise (.noise)" in label, (k, label)
        else:
            assert label.startswith("model,"), (k, label)
    assert figs["jitter_worst_band_ps"][0] >= figs["jitter_ps"][0] > 0
    assert figs["spur_dbc"][0] < 0 and figs["cold_start_us"][0] > 0 and figs["relock_us"][0] > 0
    assert "RATE write 3.599609 -> 3.000000 GHz" in figs["relock_us"][1]   # the default target
    # the figures are model/rows.py's and model/noise.py's at the same point
    p = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
    nint, frac = rows.program(3.6e9, p["fref_hz"])
    f1 = (nint + frac / 256) * p["fref_hz"]
    each = [rows.cold_start(p, f1, start_error=e) for e in rows.GAIN_START_ERRORS]
    us, tr, _ = max(each, key=lambda x: x[0])
    assert figs["cold_start_us"][0] == pytest.approx(us, abs=1e-3)
    assert "docs/sequence.md's cold start" in figs["cold_start_us"][1]
    j = noise.jitter_estimate(p, tr["band"][-1], f1, rows.icp_for(nint))
    assert figs["jitter_ps"][0] == pytest.approx(j["jitter_ps"], abs=1e-3)
    for name in ("cold_start.png", "rate_change.png", "phase_noise.png"):
        data = (out / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 10000, name


@pytest.mark.parametrize("args, msg", [
    (["nokit", "3.6"], "corner 'nokit' is not in the package"),
    (["tt_w2", "3.6"], "corner 'tt_w2' is not in the package"),
    (["tt", "2.9"], "outside the output range, 3.0 to 4.0 GHz"),
    (["tt", "4.1"], "outside the output range, 3.0 to 4.0 GHz"),
    (["tt", "3600"], "outside the output range"),
    (["tt", "nan"], "outside the output range"),
    (["tt", "fast"], "is not a number"),
    (["tt", "3.6", "--to", "5"], "outside the output range"),
    (["tt", "3.6", "--to", "3.6"], "programs the same N"),
    (["tt"], "required"),
])
def test_bad_arguments(venv, args, msg):
    r = _run(venv, args, entry=True)
    assert r.returncode == 2, r.stdout + r.stderr
    assert msg in r.stderr, r.stderr
    assert "cold_start_us" not in r.stdout


def test_bad_params_file(venv, tmp_path):
    bad = tmp_path / "tt.json"
    bad.write_text("{not json")
    r = _run(venv, ["tt", "3.6", "--params", str(bad)])
    assert r.returncode == 2 and "parameter file" in r.stderr, r.stderr
    p = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
    del p["dtc"]
    bad.write_text(json.dumps(p))
    r = _run(venv, ["tt", "3.6", "--params", str(bad)])
    assert r.returncode == 2 and "parameter file" in r.stderr, r.stderr
    r = _run(venv, ["ss_hot", "3.6", "--params", str(ROOT / "model" / "params" / "tt.json")])
    assert r.returncode == 2 and "is for corner 'tt', not 'ss_hot'" in r.stderr, r.stderr


def test_default_second_and_range():
    assert cli.default_second(3.0) == 4.0 and cli.default_second(3.49) == 4.0
    assert cli.default_second(3.6) == 3.0 and cli.default_second(4.0) == 3.0
    assert cli.ghz("3.0") == 3.0 and cli.ghz("4.0") == 4.0
    for bad in ("2.999", "4.001", "inf", "-3.5"):
        with pytest.raises(Exception):
            cli.ghz(bad)
    with pytest.raises(ValueError, match="not in the package"):
        cli.corner_file("nokit")
    assert cli.corner_file("tt") == ROOT / "model" / "params" / "tt.json"

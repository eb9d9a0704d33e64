"""benches/noise_vco.py's study switches VCO_BAND and VCO_VCTRL (a lock point given) are refused
under signoff (SIGNOFF_DIR set and not empty: benches/study.py), before any run and with nothing
written into SIGNOFF_DIR, as benches/logic.py refuses RUDI_CASES; outside signoff the switch is
still taken. No ngspice run is made here: the corner, the tuning sweep and vco_noise are
stand-ins that record their calls."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import noise_vco as nv
from benches import study

ROOT = Path(__file__).resolve().parents[1]
SWITCHES = ("VCO_BAND", "VCO_VCTRL")


@pytest.fixture
def clean_env(monkeypatch):
    """No SIGNOFF_* variable and no VCO_* study switch from the caller's environment."""
    for k in list(os.environ):
        if k.startswith("SIGNOFF_") or k in SWITCHES:
            monkeypatch.delenv(k)
    return monkeypatch


@pytest.fixture
def no_runs(clean_env, tmp_path):
    """Stand-ins for every step of main that would simulate or write: each records its call."""
    calls = []

    def corner():
        calls.append("corner")
        return {"dir": tmp_path / "run", "netlist": "nokit_cells.spice"}

    def tuning_curves(*a, **k):
        calls.append("tuning_curves")
        raise AssertionError("tuning sweep run")

    def vco_noise(c, netlist, folder, band, vctrl, detail=None, op_workers=4):
        calls.append(("vco_noise", band, vctrl))
        detail.update({"s_flicker_bias": 1e9, "fit_rms_s": 1e-16, "by_class": {},
                       "isf_p0": [], "isf_vsn": [], "bias_f": []})
        return {"f_osc_hz": 3.6e9, "s_phi_white": 1e3, "s_phi_flicker": 2e9}

    clean_env.setattr(nv.spice, "corner", corner)
    clean_env.setattr(nv.vco_bench, "tuning_curves", tuning_curves)
    clean_env.setattr(nv, "vco_noise", vco_noise)
    return calls


def test_the_switches_are_the_study_switches():
    assert nv.STUDY_SWITCHES == SWITCHES


@pytest.mark.parametrize("name", SWITCHES)
@pytest.mark.parametrize("value", ["7", "0.353", ""])
def test_reading_the_switch_under_signoff_is_refused(clean_env, tmp_path, name, value):
    clean_env.setenv("SIGNOFF_DIR", str(tmp_path))
    clean_env.setenv(name, value)
    with pytest.raises(study.StudyRefused, match="study settings under signoff.*%s" % name):
        nv.study_lock_point()
    assert list(tmp_path.iterdir()) == []


def test_both_switches_under_signoff_are_named(clean_env, tmp_path):
    clean_env.setenv("SIGNOFF_DIR", str(tmp_path))
    clean_env.setenv("VCO_BAND", "7")
    clean_env.setenv("VCO_VCTRL", "0.353")
    with pytest.raises(study.StudyRefused, match="VCO_BAND, VCO_VCTRL"):
        nv.study_lock_point()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", SWITCHES)
@pytest.mark.parametrize("value", ["7", ""])
def test_main_refuses_before_any_run(no_runs, clean_env, tmp_path, name, value):
    """main under signoff with a switch: refused before the corner (which writes the wired
    header into SIGNOFF_DIR), the tuning sweep or vco_noise is called."""
    clean_env.setenv("SIGNOFF_DIR", str(tmp_path))
    clean_env.setenv(name, value)
    with pytest.raises(study.StudyRefused, match=name):
        nv.main()
    assert no_runs == []
    assert list(tmp_path.iterdir()) == []


def test_main_under_signoff_without_a_switch_is_not_refused(no_runs, clean_env, tmp_path):
    """Without a switch main goes on to the corner and the tuning sweep (stand-ins here)."""
    clean_env.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(AssertionError, match="tuning sweep run"):
        nv.main()
    assert no_runs == ["corner", "tuning_curves"]


@pytest.mark.parametrize("name", SWITCHES)
def test_the_script_under_signoff_exits_non_zero_naming_the_switch(tmp_path, name):
    """python3 benches/noise_vco.py with SIGNOFF_DIR and a switch set (even empty): exit 1, the
    refusal on stderr, nothing written into SIGNOFF_DIR."""
    env = {k: v for k, v in os.environ.items()
           if not (k.startswith("SIGNOFF_") or k in SWITCHES)}
    env.update({"SIGNOFF_DIR": str(tmp_path), name: ""})
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_vco.py")],
                       capture_output=True, text=True, env=env, timeout=120)
    assert r.returncode != 0
    assert "study settings under signoff" in r.stderr and name in r.stderr
    assert list(tmp_path.iterdir()) == []


# ---- outside signoff the switch is taken ----

@pytest.mark.parametrize("signoff_dir", [None, ""])
def test_outside_signoff_the_switch_is_taken(clean_env, signoff_dir):
    if signoff_dir is not None:
        clean_env.setenv("SIGNOFF_DIR", signoff_dir)      # set but empty: not under signoff
    clean_env.setenv("VCO_BAND", "7")
    clean_env.setenv("VCO_VCTRL", "0.353")
    assert nv.study_lock_point() == (7, 0.353)


def test_outside_signoff_from_a_given_environment():
    assert nv.study_lock_point({"VCO_BAND": "11", "VCO_VCTRL": "0.383"}) == (11, 0.383)
    assert nv.study_lock_point({}) is None
    with pytest.raises(study.StudyRefused, match="VCO_VCTRL"):
        nv.study_lock_point({"SIGNOFF_DIR": "/nokit", "VCO_VCTRL": "0.383"})


def test_outside_signoff_one_switch_alone_is_no_lock_point(clean_env):
    """As before the refusal: a lock point needs both (one alone leaves the tuning sweep)."""
    clean_env.setenv("VCO_BAND", "7")
    assert nv.study_lock_point() is None


def test_main_outside_signoff_takes_the_lock_point(no_runs, clean_env, capsys):
    """main with both switches and no SIGNOFF_DIR (the corner a stand-in): vco_noise gets the
    given band and vctrl and no tuning sweep is run."""
    clean_env.setenv("VCO_BAND", "7")
    clean_env.setenv("VCO_VCTRL", "0.353")
    nv.main()
    assert no_runs == ["corner", ("vco_noise", 7, 0.353)]
    out = capsys.readouterr().out
    assert "band = 7\n" in out and "vctrl_v = 0.3530\n" in out

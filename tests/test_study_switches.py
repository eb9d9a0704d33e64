"""Study switches are refused under signoff (benches/study.py): the shared rule, and each bench
that has them (benches/logic.py RUDI_CASES, benches/mmd.py MMD_FREQS_GHZ and MMD_JOBS; the loop
bench's in tests/test_loop_settle.py); the packaged loop model (model/ctrl.py) holds no study
switch (the dither's stop at trim_done, once a study patch, is now the product's logic: the study
patch and its check are gone, docs/notes/logic-calibration.md)."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import study
from model import ctrl as mc

ROOT = Path(__file__).resolve().parents[1]


def test_set_switches_names_and_prefixes():
    env = {"RUDI_CASES": "", "MMD_JOBS": "1", "RUDI_LOOP_X": "2", "PATH": "/x",
           "RUDI_WIRES": "1"}
    assert study.set_switches(("RUDI_CASES", "MMD_JOBS"), env) == ["MMD_JOBS", "RUDI_CASES"]
    assert study.set_switches((), env, ("RUDI_LOOP_",)) == ["RUDI_LOOP_X"]
    assert study.set_switches(("MMD_FREQS_GHZ",), env) == []


def test_refused_under_signoff_only():
    with pytest.raises(study.StudyRefused, match="study settings under signoff.*RUDI_CASES"):
        study.refuse_under_signoff(("RUDI_CASES",), {"SIGNOFF_DIR": "/r", "RUDI_CASES": ""})
    with pytest.raises(study.StudyRefused, match="--behavioural pfd"):
        study.refuse_under_signoff((), {"SIGNOFF_DIR": "/r"}, extra=["--behavioural pfd"])
    # outside signoff: the switches are returned, not refused
    assert study.refuse_under_signoff(("RUDI_CASES",), {"RUDI_CASES": "a"}) == ["RUDI_CASES"]
    assert study.refuse_under_signoff(("RUDI_CASES",), {"SIGNOFF_DIR": "", "RUDI_CASES": "a"}) \
        == ["RUDI_CASES"]
    # under signoff without a switch: nothing refused
    assert study.refuse_under_signoff(("RUDI_CASES",), {"SIGNOFF_DIR": "/r"}) == []


def _mmd(env_extra):
    env = {k: v for k, v in os.environ.items()
           if not (k.startswith("MMD_") or k.startswith("SIGNOFF_"))}
    env.update(env_extra)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "mmd.py")],
                          capture_output=True, text=True, env=env, timeout=120)


@pytest.mark.parametrize("extra", [{"MMD_JOBS": "1"}, {"MMD_FREQS_GHZ": "6.5"},
                                   {"MMD_FREQS_GHZ": "4.4,3.0", "MMD_JOBS": "2"}])
def test_mmd_refuses_its_study_switches_under_signoff(tmp_path, extra):
    r = _mmd(dict(extra, SIGNOFF_DIR=str(tmp_path)))
    assert r.returncode != 0
    assert "study settings under signoff" in r.stdout + r.stderr
    for k in extra:
        assert k in r.stdout + r.stderr
    assert list(tmp_path.iterdir()) == []          # refused before any run


def test_mmd_without_a_study_switch_is_not_refused(tmp_path):
    """Without a switch the refusal does not fire (the run then stops for want of the rest of
    signoff's environment, a failure of its own)."""
    r = _mmd({"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode != 0
    assert "study settings under signoff" not in r.stdout + r.stderr
    assert "missing environment" in r.stdout + r.stderr


def test_the_packaged_model_has_no_track_dither_switch():
    assert not hasattr(mc, "TRACK_DITHER")
    assert "TRACK_DITHER" not in (ROOT / "model" / "ctrl.py").read_text()


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending logic_changed_cases): the study patch was removed when its "
    "variant (the dither stopped at trim_done) became the logic, so there is no patch to apply"))
def test_the_track_dither_study_patch_applies(tmp_path):
    """The study that stops the dither and the offset trim at trim_done is a patch to a scratch
    copy of model/ctrl.py, and applies to the present one."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed: the study patch cannot be checked")
    (tmp_path / "model").mkdir()
    shutil.copy(ROOT / "model" / "ctrl.py", tmp_path / "model" / "ctrl.py")
    r = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i",
                        str(ROOT / "docs" / "studies" / "track-dither-off.patch")],
                       cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    text = (tmp_path / "model" / "ctrl.py").read_text()
    assert "trimming = self.lms_arm_f and not self.trim_f\n" in text
    assert "if self.lms_run_f and not self.trim_f and sel:" in text

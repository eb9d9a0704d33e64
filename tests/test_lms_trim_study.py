"""docs/studies/lms_trim_study.py: the parameter changes its runs rest on (the pump's up current
scaled, early's threshold moved) and its refusal of an unknown mirror constant."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs" / "studies"))

import lms_trim_study as st  # noqa: E402


def test_up_current_and_threshold_moved():
    base = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
    p = st.load("tt", iup=0.10, thr_ps=-3.0)
    assert p["cp"]["i_up_a"][1][4] == pytest.approx(base["cp"]["i_up_a"][1][4] * 1.10,
                                                    rel=1e-12, abs=0)
    assert p["cp"]["i_dn_a"] == base["cp"]["i_dn_a"]
    assert p["early"]["threshold_s"] == pytest.approx(base["early"]["threshold_s"] - 3e-12,
                                                      abs=1e-18)


def test_unknown_constant_refused(monkeypatch):
    monkeypatch.setenv("LMS_SET", "NO_SUCH_CONSTANT=3")
    with pytest.raises(SystemExit):
        st._overrides()


def test_rng_parses_ranges():
    assert st.rng(["0-3", "7"]) == [0, 1, 2, 3, 7]

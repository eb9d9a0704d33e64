"""docs/studies/mode_switch_study.py: its lock reading (the first rise of lock after it has
fallen, from the CTRL write) on made-up traces, in which a lock held on from before the write is
not read as the new lock."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs" / "studies"))

import mode_switch_study as st  # noqa: E402


def test_lock_after_the_fall():
    t = [1e-6 + 4e-9 * k for k in range(10)]
    # lock held from before the write for two edges, falls, rises at edge 6
    tr = {"t": t, "lock": [1, 1, 0, 0, 0, 0, 1, 1, 1, 1]}
    assert st.lock_after(tr, 1e-6) == pytest.approx(24e-9, abs=1e-15)
    # already low at the write: the first rise
    tr = {"t": t, "lock": [0, 0, 0, 1, 1, 1, 1, 1, 1, 1]}
    assert st.lock_after(tr, 1e-6) == pytest.approx(12e-9, abs=1e-15)
    # never falls, or never rises again: no lock after the write
    assert st.lock_after({"t": t, "lock": [1] * 10}, 1e-6) is None
    assert st.lock_after({"t": t, "lock": [1, 0] + [0] * 8}, 1e-6) is None

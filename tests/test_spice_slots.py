"""benches/spice.py: the machine-wide ngspice slots (_Slot), the loop bench's priority, and the log reader of the iteration count."""
import os
import pathlib
import sys
import threading
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402


@pytest.fixture
def one_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.tempfile, "gettempdir", lambda: str(tmp_path))
    monkeypatch.setattr(spice, "cores", lambda: 1)
    return tmp_path


def test_priority_run_goes_first(one_slot):
    order = []
    holder = spice._Slot()
    holder.__enter__()                       # the one slot is taken

    def wait(tag, prio):
        with spice._Slot(prio):
            order.append(tag)
            time.sleep(0.3)
    normal = threading.Thread(target=wait, args=("normal", False))
    normal.start()
    time.sleep(0.5)                          # the plain run waits first ...
    prio = threading.Thread(target=wait, args=("loop", True))
    prio.start()
    time.sleep(0.5)                          # ... then the loop's run
    holder.__exit__(None, None, None)
    normal.join(5)
    prio.join(5)
    assert order == ["loop", "normal"]


def test_two_slots_never_three_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.tempfile, "gettempdir", lambda: str(tmp_path))
    monkeypatch.setattr(spice, "cores", lambda: 2)
    live, peak, lock = [0], [0], threading.Lock()

    def go(prio):
        with spice._Slot(prio):
            with lock:
                live[0] += 1
                peak[0] = max(peak[0], live[0])
            time.sleep(0.2)
            with lock:
                live[0] -= 1
    th = [threading.Thread(target=go, args=(k % 2 == 0,)) for k in range(6)]
    for t in th:
        t.start()
    for t in th:
        t.join(10)
    assert peak[0] == 2


def test_stale_marker_is_removed(one_slot):
    folder = spice._Slot.folder()
    # a process id that is not running: its marker must not hold the other runs back
    dead = 2 ** 22 + 12345
    while True:
        try:
            os.kill(dead, 0)
            dead += 1
        except ProcessLookupError:
            break
    (folder / ("prio.%d.1" % dead)).write_text("")
    (folder / "prio.garbled").write_text("")
    assert not spice._Slot.priority_waiting(folder)
    assert list(folder.glob("prio.*")) == []
    with spice._Slot():
        pass


def test_live_marker_holds_plain_runs_back(one_slot):
    folder = spice._Slot.folder()
    (folder / ("prio.%d.1" % os.getpid())).write_text("")
    assert spice._Slot.priority_waiting(folder)
    got = []
    t = threading.Thread(target=lambda: (spice._Slot().__enter__(), got.append(1)), daemon=True)
    t.start()
    time.sleep(0.6)
    assert got == []                          # still waiting behind the marker
    (folder / ("prio.%d.1" % os.getpid())).unlink()
    t.join(3)
    assert got == [1]


def test_transient_iterations_from_a_log():
    """ngspice's accounting line gives the count; a log without it, or with a garbled count,
    gives None (never a made-up number: '16x40' is not read as 16)."""
    from benches import spice as sp
    log = ("Transient timepoints = 5380\nTransient iterations = 16140\n"
           "Transient iterations for the last time point = 0\n")
    assert sp.transient_iterations(log) == 16140
    assert sp.transient_iterations("Transient timepoints = 5380\n") is None
    assert sp.transient_iterations("Transient iterations = 16x40\n") is None
    assert sp.transient_iterations("") is None

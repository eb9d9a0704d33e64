"""benches/spice.py: the ngspice slots of a run (_Slot, in the run's own build folder), the loop
bench's priority, and the log reader of the iteration count."""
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
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))     # the slots of the run in tmp_path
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
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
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


def _dead_pid():
    dead = 2 ** 22 + 12345
    while True:
        try:
            os.kill(dead, 0)
            dead += 1
        except ProcessLookupError:
            return dead


def test_stale_marker_is_removed(one_slot):
    folder = spice._Slot.folder()
    # a process id that is not running: its marker must not hold the other runs back
    dead = _dead_pid()
    (folder / ("wait.%d.1.%d.1" % (spice.PRIORITY_LOOP, dead))).write_text("")
    (folder / "wait.garbled").write_text("")
    (folder / ("wait.x.1.%d.1" % os.getpid())).write_text("")
    assert not spice._Slot.priority_waiting(folder)
    assert list(folder.glob("wait.*")) == []
    with spice._Slot():
        pass


def test_live_marker_holds_plain_runs_back(one_slot):
    folder = spice._Slot.folder()
    mark = folder / ("wait.%d.1.%d.1" % (spice.PRIORITY_LOOP, os.getpid()))
    mark.write_text("")
    assert spice._Slot.priority_waiting(folder)
    assert not spice._Slot.priority_waiting(folder, spice.PRIORITY_LOOP)
    got = []
    t = threading.Thread(target=lambda: (spice._Slot().__enter__(), got.append(1)), daemon=True)
    t.start()
    time.sleep(0.6)
    assert got == []                          # still waiting behind the marker
    mark.unlink()
    t.join(3)
    assert got == [1]


def test_the_loop_goes_first_in_either_arrival_order(one_slot):
    """One slot, held; a plain run and a loop run begin to wait, in either order: the loop's
    gets the slot first."""
    for arrivals in (["plain", "loop"], ["loop", "plain"]):
        order = []
        holder = spice._Slot()
        holder.__enter__()
        level = {"plain": False, "loop": spice.PRIORITY_LOOP}

        def wait(tag):
            with spice._Slot(level[tag]):
                order.append(tag)
                time.sleep(0.3)
        th = []
        for tag in arrivals:
            th.append(threading.Thread(target=wait, args=(tag,)))
            th[-1].start()
            time.sleep(0.5)
        holder.__exit__(None, None, None)
        for t in th:
            t.join(5)
        assert order == ["loop", "plain"], arrivals


def test_a_level_goes_first_come_first_served(one_slot):
    """One slot, held; five plain runs begin to wait 0.3 s apart: they get it in that order."""
    order = []
    holder = spice._Slot()
    holder.__enter__()

    def wait(tag):
        with spice._Slot():
            order.append(tag)
            time.sleep(0.1)
    th = []
    for k in range(5):
        th.append(threading.Thread(target=wait, args=(k,)))
        th[-1].start()
        time.sleep(0.3)
    holder.__exit__(None, None, None)
    for t in th:
        t.join(5)
    assert order == [0, 1, 2, 3, 4]


def test_priority_levels():
    assert spice.priority_level(True) == spice.PRIORITY_LOOP
    assert spice.priority_level(False) == spice.PRIORITY_NONE
    assert spice.priority_level(None) == spice.PRIORITY_NONE
    assert spice.priority_level(spice.PRIORITY_LOOP) == spice.PRIORITY_LOOP
    assert spice.PRIORITY_NONE < spice.PRIORITY_LOOP
    for bad in (2, -1, "1", 1.0):
        with pytest.raises(ValueError):
            spice.priority_level(bad)


def test_the_loop_bench_sets_its_level():
    # the loop bench's main sets its level for all its runs (read from its source: running the
    # bench takes most of an hour of ngspice)
    loop = (ROOT / "benches" / "loop.py").read_text()
    assert "spice.set_priority(spice.PRIORITY_LOOP)" in loop


def _signoff_run(root, name):
    """A signoff run's folder as signoff makes it: build/signoff/NAME with its mark, and a bench
    run's SIGNOFF_DIR inside it (spec/BENCH/POINT)."""
    out = root / "build" / "signoff" / name
    bench = out / "spec" / "mmd" / "tt"
    bench.mkdir(parents=True)
    (out / ".signoff").write_text("")
    return out, bench


def test_run_folder_is_the_signoff_runs(tmp_path, monkeypatch):
    out, bench = _signoff_run(tmp_path / "copy1", "rudi-w1")
    assert spice.run_folder(str(bench)) == out.resolve()
    # a fault's run, made with --out inside the main run's folder: the main run's slots
    fout = out / "faults" / "lpf_r1" / "run"
    fbench = fout / "spec" / "model" / "tt"
    fbench.mkdir(parents=True)
    (fout / ".signoff").write_text("")
    assert spice.run_folder(str(fbench)) == out.resolve()
    # no mark: the build/signoff/NAME folder above; else SIGNOFF_DIR itself
    bare = tmp_path / "copy2" / "build" / "signoff" / "x.sim.mmd" / "spec" / "mmd" / "tt"
    bare.mkdir(parents=True)
    assert spice.run_folder(str(bare)) == (tmp_path / "copy2" / "build" / "signoff" /
                                           "x.sim.mmd").resolve()
    assert spice.run_folder(str(tmp_path / "elsewhere")) == (tmp_path / "elsewhere").resolve()
    # outside signoff: the bench's own folder; with neither, it cannot run
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spice.run_folder(own=tmp_path / "mine") == (tmp_path / "mine").resolve()
    with pytest.raises(spice.SimulationError):
        spice.run_folder()
    # SIGNOFF_DIR is what the benches see
    monkeypatch.setenv("SIGNOFF_DIR", str(bench))
    assert spice.run_folder(own=tmp_path / "mine") == out.resolve()
    assert spice._Slot.folder() == out.resolve() / spice.SLOTS_FOLDER


def test_two_run_folders_do_not_share_slots(tmp_path, monkeypatch):
    """Two signoff runs (two copies of the project, or two runs of one copy) each have their
    own slots: with one core, a run of the second goes while the first's one slot is held; a
    second run of the first waits."""
    monkeypatch.setattr(spice, "cores", lambda: 1)
    _, bench1 = _signoff_run(tmp_path / "copy1", "rudi-w1")
    _, bench2 = _signoff_run(tmp_path / "copy2", "rudi-w1")
    monkeypatch.setenv("SIGNOFF_DIR", str(bench1))
    holder = spice._Slot()
    holder.__enter__()                       # run 1's one slot is taken
    got = []

    def go(tag):
        with spice._Slot():
            got.append(tag)
    monkeypatch.setenv("SIGNOFF_DIR", str(bench2))
    t2 = threading.Thread(target=go, args=("run 2",), daemon=True)
    t2.start()
    t2.join(3)
    assert got == ["run 2"]                  # not held back by run 1's slot
    monkeypatch.setenv("SIGNOFF_DIR", str(bench1))
    t1 = threading.Thread(target=go, args=("run 1 again",), daemon=True)
    t1.start()
    time.sleep(0.6)
    assert got == ["run 2"]                  # run 1's second run waits for its own slot
    holder.__exit__(None, None, None)
    t1.join(3)
    assert got == ["run 2", "run 1 again"]
    assert (tmp_path / "copy1" / "build" / "signoff" / "rudi-w1" / spice.SLOTS_FOLDER).is_dir()
    assert (tmp_path / "copy2" / "build" / "signoff" / "rudi-w1" / spice.SLOTS_FOLDER).is_dir()


def test_outside_signoff_the_slots_are_the_benchs_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(spice, "cores", lambda: 1)
    with spice._Slot(where=tmp_path / "a"):
        with spice._Slot(where=tmp_path / "b"):      # another folder: not held back
            pass
    assert (tmp_path / "a" / spice.SLOTS_FOLDER / "slot0").exists()
    assert (tmp_path / "b" / spice.SLOTS_FOLDER / "slot0").exists()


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


def test_priority_lowers_the_childs_niceness_where_allowed():
    # the child of a priority run: its niceness lowered by PRIORITY_NICE's amount (as root), else
    # left as it was; a run without priority keeps the parent's
    import os
    import subprocess
    import sys
    base = os.getpriority(os.PRIO_PROCESS, 0)
    code = "import os; print(os.getpriority(os.PRIO_PROCESS, 0))"
    got = int(subprocess.run([sys.executable, "-c", code], preexec_fn=spice._nice_priority,
                             capture_output=True, text=True, check=True).stdout)
    if os.geteuid() == 0:
        assert got == base + spice.PRIORITY_NICE
    else:
        assert got in (base, base + spice.PRIORITY_NICE)
    plain = int(subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                               check=True).stdout)
    assert plain == base
    assert spice.PRIORITY_NICE < 0

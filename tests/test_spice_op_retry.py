"""benches/spice.py run(): a deck whose operating point fails is run again with op_retry_decks'
decks in turn (noopiter, then without its nodesets, then both), each failed log kept; a failure
that is not the operating point's is not retried, and a deck that fails in every one fails. The
ngspice here is a stand-in script on PATH that fails the operating point unless its deck holds
what the case asks for."""
import os
import pathlib
import stat
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import spice  # noqa: E402

FAKE = """#!/bin/sh
# stand-in ngspice: $2 is the deck; WANT (grep pattern) or UNWANTED decide the operating point
deck="$2"
if [ -n "$MODE" ] && [ "$MODE" = transient ]; then
  echo "doAnalyses: TRAN:  Timestep too small; time = 1e-9"; exit 0
fi
ok=1
if [ -n "$WANT" ] && ! grep -q -- "$WANT" "$deck"; then ok=0; fi
if [ -n "$UNWANTED" ] && grep -q -- "$UNWANTED" "$deck"; then ok=0; fi
if [ $ok = 1 ]; then echo "Circuit: t"; echo "done"; exit 0; fi
echo "Warning: source stepping failed"
echo "Error: The operating point could not be simulated successfully."
exit 0
"""

DECK = "a test deck\n.option method=trap\n.nodeset v(x)=0.4\nr1 x 0 1k\n.end\n"


@pytest.fixture
def fake(tmp_path, monkeypatch):
    b = tmp_path / "bin"
    b.mkdir()
    f = b / "ngspice"
    f.write_text(FAKE)
    f.chmod(f.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", "%s:%s" % (b, os.environ["PATH"]))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(spice, "write_spiceinit", lambda folder: None)
    for k in ("WANT", "UNWANTED", "MODE"):
        monkeypatch.delenv(k, raising=False)
    d = tmp_path / "run"
    d.mkdir()
    return d, monkeypatch


def test_retry_decks_known_answer():
    got = spice.op_retry_decks(DECK)
    assert [x for x, _ in got] == ["noopiter", "no nodeset", "noopiter, no nodeset"]
    assert got[0][1].splitlines()[:2] == ["a test deck", ".option noopiter"]
    assert ".nodeset" not in got[1][1] and ".option noopiter" not in got[1][1]
    assert ".nodeset" not in got[2][1] and got[2][1].splitlines()[1] == ".option noopiter"
    # a deck without nodesets has the one retry; a deck with no title line is refused
    assert [x for x, _ in spice.op_retry_decks("t\nr1 x 0 1\n.end\n")] == ["noopiter"]
    with pytest.raises(spice.SimulationError):
        spice.op_retry_decks(".option klu\nr1 x 0 1\n")


def test_as_written_when_it_converges(fake):
    d, mp = fake
    log = spice.run(d, "a", DECK, max_points=0)
    assert "operating point failed" not in log and not list(d.glob("a.op*.log"))
    assert spice.cpu_seconds(log) >= 0


def test_noopiter_taken_and_the_failed_log_kept(fake):
    d, mp = fake
    mp.setenv("WANT", "noopiter")
    log = spice.run(d, "a", DECK, max_points=0)
    assert "this run's deck: noopiter\n" in log and "as written (a.op0.log)" in log
    assert (d / "a.op0.log").is_file() and "could not be simulated" in (d / "a.op0.log").read_text()
    assert ".option noopiter" in (d / "a.sp").read_text()
    assert log.count("spice.run: ngspice cpu_s = ") == 1


def test_without_the_nodeset_when_noopiter_does_not_help(fake):
    d, mp = fake
    mp.setenv("UNWANTED", ".nodeset")
    log = spice.run(d, "b", DECK, max_points=0)
    assert "this run's deck: no nodeset\n" in log
    assert sorted(p.name for p in d.glob("b.op*.log")) == ["b.op0.log", "b.op1.log"]


def test_fails_when_every_deck_fails(fake):
    d, mp = fake
    mp.setenv("WANT", "no such option anywhere")
    with pytest.raises(spice.SimulationError):
        spice.run(d, "c", DECK, max_points=0)
    assert "which failed too" in (d / "c.log").read_text()
    assert len(list(d.glob("c.op*.log"))) == 3


def test_a_failure_not_of_the_operating_point_is_not_retried(fake):
    d, mp = fake
    mp.setenv("MODE", "transient")
    with pytest.raises(spice.SimulationError):
        spice.run(d, "e", DECK, max_points=0)
    assert not list(d.glob("e.op*.log"))


def test_a_failed_attempts_log_is_not_counted_twice(tmp_path):
    """benches/mismatch.py run_cpu_s: the CPU of every taken run's log (beside its deck); a
    failed attempt's log (NAME.op0.log: no CPU line of its own, no deck of its name) is left
    out, and a taken run's log without its CPU line fails."""
    from benches import mismatch
    (tmp_path / "mm_a.sp").write_text("t\n")
    (tmp_path / "mm_a.log").write_text("x\nspice.run: ngspice cpu_s = 2.50\n")
    (tmp_path / "mm_b.sp").write_text("t\n")
    (tmp_path / "mm_b.log").write_text("y\nspice.run: ngspice cpu_s = 1.25\n")
    (tmp_path / "mm_b.op0.log").write_text("could not be simulated\n")
    assert mismatch.run_cpu_s(tmp_path) == pytest.approx(3.75, abs=1e-12)
    (tmp_path / "mm_b.log").write_text("no cpu line\n")
    with pytest.raises(spice.SimulationError):
        mismatch.run_cpu_s(tmp_path)

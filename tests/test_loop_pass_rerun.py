"""The loop bench's one rerun of a macro pass that stopped with 'timestep too small'
(benches/loop.py run_pass): known answers with a stand-in for spice.run."""
import pytest

from benches import loop, spice

DECK = "* pass\nx\n.tran 1p 38.3n 0 %s\n.control\nrun\nlet npoints = length(time)\n.endc\n" % loop.MAX_STEP


def _runner(outcomes):
    """Each call pops the next outcome (None: a log with 1234 time points, else the message of a
    SimulationError) and records (name, deck, max_points)."""
    calls = []

    def run(folder, name, deck, max_points=None):
        calls.append((name, deck, max_points))
        out = outcomes.pop(0)
        if out is not None:
            raise spice.SimulationError(out)
        return "time_points = 1234\n"
    return run, calls


def test_a_pass_that_runs_is_run_once():
    run, calls = _runner([None])
    assert loop.run_pass("f", "pass1", DECK, 38.3, run=run) == 1234
    assert [c[0] for c in calls] == ["pass1"]
    assert calls[0][1] == DECK
    # the step-count guard: 4 points a 3 ps step over 38.3 ns, plus 20000
    assert calls[0][2] == int(4 * 38.3e-9 / 3e-12) + 20000


def test_a_timestep_stop_reruns_once_at_2p5_ps(capsys):
    run, calls = _runner(["pass1: ngspice exit 1, log says timestep too small, error", None])
    assert loop.run_pass("f", "pass1", DECK, 38.3, run=run) == 1234
    assert [c[0] for c in calls] == ["pass1", "pass1_fine"]
    assert ".tran 1p 38.3n 0 2.5p" in calls[1][1]
    assert ".tran 1p 38.3n 0 3p" not in calls[1][1]
    assert calls[1][2] == int(4 * 38.3e-9 / 2.5e-12) + 20000
    assert "pass1_max_step = 2.5p" in capsys.readouterr().out


def test_other_failures_and_a_second_stop_raise():
    run, calls = _runner(["pass2: ngspice exit 1, log says could not find"])
    with pytest.raises(spice.SimulationError):
        loop.run_pass("f", "pass2", DECK, 38.3, run=run)
    assert len(calls) == 1
    run, calls = _runner(["timestep too small", "timestep too small"])
    with pytest.raises(spice.SimulationError):
        loop.run_pass("f", "pass2", DECK, 38.3, run=run)
    assert len(calls) == 2


def test_a_deck_without_its_tran_line_fails():
    run, calls = _runner([None])
    with pytest.raises(spice.SimulationError):
        loop.run_pass("f", "pass1", DECK.replace("38.3n", "40n"), 38.3, run=run)
    assert calls == []

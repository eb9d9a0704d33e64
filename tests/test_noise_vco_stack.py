"""benches/noise_vco.py with stacks (a longer gate drawn as two gates in series): each device of a
stack is an element between the stack's outer nodes, in a class of its own position; a node that
two devices of different gates share is refused."""
import pytest

from benches import noise_vco as nv
from benches import spice

BODY = """
mp0_1 p5 p0 xp0 vdd pmos_lvt l=20n nfin=64
mp0_2 xp0 p0 vdd vdd pmos_lvt l=20n nfin=64
mn0_1 p5 p0 xn0 vss nmos_lvt l=20n nfin=64
mn0_2 xn0 p0 vsn vss nmos_lvt l=20n nfin=64
mfd1 ib ib xfd vss nmos_slvt l=20n nfin=1
mfd2 xfd ib vss vss nmos_slvt l=20n nfin=1
mvp0b0 b0 p0 b0 vdd pmos_slvt l=20n nfin=144
mlp0a p4 p0 vdd vdd pmos_lvt l=40n nfin=32
"""
HELD = ["vsn"] + ["p%d" % k for k in range(8)]


def test_stack_devices_span_the_outer_nodes():
    trans, _ = nv.devices(BODY)
    got = {e[0]: e[1:] for e in nv.stack_elements(trans, HELD)}
    assert got["mp0_1"][:2] == ("p5", "vdd")
    assert got["mp0_2"][:2] == ("p5", "vdd")
    assert got["mn0_1"][:2] == ("p5", "vsn")
    assert got["mn0_2"][:2] == ("p5", "vsn")
    assert got["mn0_1"][4:] == ("p5", "stack")       # drain side: ring node, then the stack
    assert got["mn0_2"][4:] == ("stack", "vsn")      # source side: the other class
    assert got["mfd1"][:2] == ("ib", "vss")
    assert got["mvp0b0"][:2] == ("b0", "b0")         # a capacitor stays one
    assert got["mlp0a"][:2] == ("p4", "vdd")         # a single device as it was
    assert got["mlp0a"][4:] == ("p4", "vdd")


def test_a_node_of_two_gates_is_refused():
    trans, _ = nv.devices("ma a g1 x vss nmos_lvt l=20n nfin=1\n"
                          "mb x g2 vss vss nmos_lvt l=20n nfin=1\n")
    with pytest.raises(spice.SimulationError):
        nv.stack_elements(trans, HELD)


def test_a_node_that_is_both_drains_is_refused():
    trans, _ = nv.devices("ma x g a vss nmos_lvt l=20n nfin=1\n"
                          "mb x g b vss nmos_lvt l=20n nfin=1\n")
    with pytest.raises(spice.SimulationError):
        nv.stack_elements(trans, HELD)


# ---- the kick deck's one rerun at a finer step (benches/noise_vco.py run_kicks) ----

def _runner(outcomes):
    """A stand-in for spice.run: each call pops the next outcome (None: success, else the
    message of a SimulationError) and records (name, deck)."""
    calls = []

    def run(folder, name, deck):
        calls.append((name, deck))
        out = outcomes.pop(0)
        if out is not None:
            raise spice.SimulationError(out)
        return "log"
    return run, calls


def test_kicks_run_once_at_the_step_when_they_pass():
    run, calls = _runner([None])
    name, step = nv.run_kicks("f", "nz_", lambda n, s: "%s %g" % (n, s), run=run)
    assert (name, step) == ("nz_kick", nv.KICK_TSTEP)
    assert calls == [("nz_kick", "nz_kick %g" % nv.KICK_TSTEP)]


def test_a_timestep_stop_reruns_once_finer():
    run, calls = _runner(["nz_kick: ngspice exit 1, log says timestep too small, error", None])
    name, step = nv.run_kicks("f", "nz_", lambda n, s: "%s %g" % (n, s), run=run)
    assert (name, step) == ("nz_kick_fine", nv.KICK_TSTEP_RETRY)
    assert nv.KICK_TSTEP_RETRY == pytest.approx(0.75e-12, rel=1e-9, abs=0)
    assert nv.KICK_TSTEP == pytest.approx(1.0e-12, rel=1e-9, abs=0)
    assert [c[0] for c in calls] == ["nz_kick", "nz_kick_fine"]
    assert calls[1][1] == "nz_kick_fine %g" % nv.KICK_TSTEP_RETRY


def test_a_second_stop_reruns_finer_again():
    run, calls = _runner(["timestep too small", "timestep too small", None])
    name, step = nv.run_kicks("f", "nz_", lambda n, s: "%s %g" % (n, s), run=run)
    assert (name, step) == ("nz_kick_fine2", nv.KICK_TSTEP_RETRY2)
    assert nv.KICK_TSTEP_RETRY2 == pytest.approx(0.5e-12, rel=1e-9, abs=0)
    assert [c[0] for c in calls] == ["nz_kick", "nz_kick_fine", "nz_kick_fine2"]
    assert calls[2][1] == "nz_kick_fine2 %g" % nv.KICK_TSTEP_RETRY2


def test_other_failures_and_a_third_stop_raise():
    run, calls = _runner(["nz_kick: ngspice exit 1, log says could not find"])
    with pytest.raises(spice.SimulationError):
        nv.run_kicks("f", "nz_", lambda n, s: "", run=run)
    assert len(calls) == 1
    run, calls = _runner(["timestep too small", "could not find"])
    with pytest.raises(spice.SimulationError):
        nv.run_kicks("f", "nz_", lambda n, s: "", run=run)
    assert len(calls) == 2
    run, calls = _runner(["timestep too small"] * 3)
    with pytest.raises(spice.SimulationError):
        nv.run_kicks("f", "nz_", lambda n, s: "", run=run)
    assert len(calls) == 3

"""benches/params_from_run.py: the run's parameter files copied with the run named, and refused
when one is missing, garbled, of another corner or generator, or of a doubled-wire run."""
import json
import pathlib
import shutil

import pytest

from benches import params_from_run as pr

ROOT = pathlib.Path(__file__).resolve().parents[1]


def _run(tmp_path, name="rudi-w1", edit=None):
    run = tmp_path / name
    for c in pr.CORNERS:
        d = run / "spec" / "model" / c / "model" / "params"
        d.mkdir(parents=True)
        p = json.loads((ROOT / "model" / "params" / ("%s.json" % c)).read_text())
        p.pop("run", None)
        if edit and c == "ss_hot":
            edit(p)
        (d / ("%s.json" % c)).write_text(json.dumps(p, indent=1) + "\n")
    return run


def test_named_puts_the_run_after_source_and_keeps_the_rest():
    p = {"corner": "tt", "generator": "benches/model.py", "source": "schematic", "vdd_v": 0.7}
    q = pr.named(p, "clean-clone CI run of commit abc1234")
    assert list(q) == ["corner", "generator", "source", "run", "vdd_v"]
    assert q["run"] == "clean-clone CI run of commit abc1234" and q["vdd_v"] == 0.7
    assert "run" not in p
    # a file that already names a run gets the new name, once
    assert list(pr.named(q, "another run")) == list(q) and pr.named(q, "another run")["run"] == "another run"
    with pytest.raises(pr.Refused):
        pr.named(p, "  ")


def test_read_run_reads_every_corner(tmp_path):
    files = pr.read_run(_run(tmp_path))
    assert sorted(files) == sorted(pr.CORNERS)
    assert all(files[c]["corner"] == c for c in pr.CORNERS)


@pytest.mark.parametrize("edit, why", [
    (lambda p: p.update(corner="tt"), "names corner"),
    (lambda p: p.update(generator="by hand"), "generator"),
    (lambda p: p["dtc"].update(delay_s=[1e-10] * 12), "dtc.delay_s"),
])
def test_read_run_refuses_a_wrong_file(tmp_path, edit, why):
    with pytest.raises(pr.Refused, match=why):
        pr.read_run(_run(tmp_path, edit=edit))


def test_read_run_refuses_a_missing_or_garbled_file(tmp_path):
    run = _run(tmp_path)
    f = run / "spec" / "model" / "ff_cold" / "model" / "params" / "ff_cold.json"
    f.write_text('{"corner": "ff_cold",')
    with pytest.raises(pr.Refused):
        pr.read_run(run)
    f.unlink()
    with pytest.raises(pr.Refused):
        pr.read_run(run)


def test_read_run_refuses_a_doubled_wire_run(tmp_path):
    run = _run(tmp_path, name="rudi-w2")
    with pytest.raises(pr.Refused, match="wire loads"):
        pr.read_run(run)
    shutil.rmtree(run)
    assert sorted(pr.read_run(_run(tmp_path, name="rudi-w1")))


def test_main_writes_nothing_when_refused(tmp_path, monkeypatch):
    run = _run(tmp_path, edit=lambda p: p.update(corner="nokit"))
    out = tmp_path / "root"
    (out / "model" / "params").mkdir(parents=True)
    monkeypatch.setattr(pr, "ROOT", out)
    assert pr.main([str(run), "a run"]) == 1
    assert list((out / "model" / "params").iterdir()) == []
    assert pr.main([str(_run(tmp_path / "b")), "a run"]) == 0
    for c in pr.CORNERS:
        p = json.loads((out / "model" / "params" / ("%s.json" % c)).read_text())
        assert p["run"] == "a run" and p["corner"] == c

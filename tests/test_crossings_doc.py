"""docs/crossings.py: the model's rows at the crossings from a made-up values.csv (every model row
of the locked limits at the twelve crossings, one figure past its limit), a point that is not a
crossing, a row missing at a crossing, a garbled figure and a missing file."""
import importlib.util
import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("docs_crossings", ROOT / "docs" / "crossings.py")
crossings = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crossings)

LIMITS = tomllib.loads((ROOT / "signoff" / "rudi.limits.toml").read_text())
MODEL = [r for r in LIMITS["spec"] if r["figure"].startswith("model.")]
HEADER = "row,where,value,unit,netlist"


def inside(r):
    """A figure inside the row's limits: the middle of two, or 10 % inside one."""
    if "min" in r and "max" in r:
        return 0.5 * (r["min"] + r["max"])
    if "min" in r:
        return r["min"] + abs(r["min"]) * 0.1 + 1
    return r["max"] - abs(r["max"]) * 0.1 - 1


def lines_for(skip=None, bad=None):
    out = []
    for r in MODEL:
        for c, t, v in crossings.points():
            where = "%s temp=%g vdd=%g" % (c, t, v)
            if skip == (r["name"], where):
                continue
            x = inside(r)
            if bad == (r["name"], where):
                x = r["max"] + 1 if "max" in r else r["min"] - 1
            out.append("%s,%s,%r,%s,schematic" % (r["name"], where, x, r.get("unit", "")))
    return out


def write(tmp_path, lines):
    p = tmp_path / "values.csv"
    p.write_text("\n".join([HEADER] + lines) + "\n")
    return p


def test_every_row_at_every_crossing_and_the_one_missed(tmp_path):
    bw = [r for r in MODEL if r["name"] == "loop_bandwidth"][0]
    p = write(tmp_path, lines_for(bad=("loop_bandwidth", "ff_cold temp=105 vdd=0.735")))
    text = crossings.report(p, "a made-up run")
    rows = {x.split(" | ")[0][2:]: x for x in text.splitlines() if x.startswith("| ")}
    assert "loop_bandwidth (every corner)" in rows and "loop_phase_margin (every corner)" in rows
    assert "missed at ff_cold 105 C 0.735 V" in rows["loop_bandwidth (every corner)"]
    assert rows["loop_phase_margin (every corner)"].endswith("| met at every crossing |")
    cells = rows["loop_bandwidth (every corner)"].split(" | ")
    # the columns: row, limit, the twelve points in order (tt, ss_hot, ff_cold; -20 then 105 C;
    # 0.665 then 0.735 V), status: the miss is the last point's
    assert cells[2 + 11] == "%.4g (missed)" % (bw["max"] + 1)
    assert cells[2] == "%.4g" % inside(bw)
    assert "Missed at a crossing: loop_bandwidth" in text


def test_a_point_that_is_not_a_crossing_fails(tmp_path):
    for where in ("tt", "tt temp=25 vdd=0.7", "ss_hot temp=-20 vdd=0.7", "nokit temp=-20 vdd=0.665",
                  "tt vdd=0.665 temp=-20"):
        ls = lines_for() + ["loop_bandwidth,%s,3.0,MHz,schematic" % where]
        with pytest.raises(SystemExit):
            crossings.report(write(tmp_path, ls), "r")


def test_a_row_missing_at_a_crossing_or_garbled_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings.report(write(tmp_path, lines_for(skip=("jitter", "ss_hot temp=-20 vdd=0.735"))),
                         "r")
    ls = lines_for()
    ls[3] = ls[3].rsplit(",", 3)[0] + ",nan,MHz,schematic"
    with pytest.raises(SystemExit):
        crossings.report(write(tmp_path, ls), "r")


def test_a_missing_file_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "c.md"
    with pytest.raises(SystemExit):
        crossings.main([str(tmp_path / "none.csv"), "--run", "r", "-o", str(out)])
    assert not out.exists()


LOOP = [r for r in LIMITS["spec"] if r["figure"].startswith("loop.") and "corners" not in r]


def loop_lines(bad=None):
    out = []
    for r in LOOP:
        for c, t, v in crossings.points():
            where = "%s temp=%g vdd=%g" % (c, t, v)
            x = inside(r)
            if bad == (r["name"], where):
                x = r["max"] + 1 if "max" in r else r["min"] - 1
            out.append("%s,%s,%r,%s,schematic" % (r["name"], where, x, r.get("unit", "")))
    return out


def test_two_benches_from_two_files(tmp_path):
    a = write(tmp_path, lines_for())
    (tmp_path / "loop").mkdir()
    b = write(tmp_path / "loop", loop_lines(bad=("lock_phase", "ss_hot temp=-20 vdd=0.665")))
    text = crossings.report([a, b], "made-up runs", ("model", "loop"))
    rows = {x.split(" | ")[0][2:]: x for x in text.splitlines() if x.startswith("| ")}
    # the loop's rows at every corner are in, the typical corner's alone (lock_tt_*) are not
    assert "lock_phase (every corner)" in rows and "model_agreement" in rows
    assert not any(k.startswith("lock_tt_") for k in rows)
    assert "missed at ss_hot -20 C 0.665 V" in rows["lock_phase (every corner)"]
    assert rows["lock_freq (every corner)"].endswith("| met at every crossing |")
    assert "loop_bandwidth (every corner)" in rows
    # the loop's rows asked for but its file not given: a row with no figure, exit 1
    with pytest.raises(SystemExit):
        crossings.report([a], "r", ("model", "loop"))


def test_the_same_figure_in_two_files_or_an_unknown_bench_fails(tmp_path):
    a = write(tmp_path, lines_for())
    (tmp_path / "again").mkdir()
    b = write(tmp_path / "again", lines_for()[:5])
    with pytest.raises(SystemExit):
        crossings.report([a, b], "r")
    with pytest.raises(SystemExit):
        crossings.report([a], "r", ("model", "nokit"))

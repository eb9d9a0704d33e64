"""Check flow_sta (benches/flow_sta.py): its report parser on small reports with known answers, a
run on this tree (must pass with a positive setup slack), and a run on a copy with the fault
tests/faults/flow_fb_low_ns.patch applied (must exit 1 with the FAIL line). The two runs need
yosys, sta (or openroad) and $FLOW_HOME; when one is missing they fail, they do not skip. About
20 s each on one core.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import flow_sta

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path("benches") / "flow_sta.py"
PATCH = Path("tests") / "faults" / "flow_fb_low_ns.patch"

UNITS = """\
 time 1ps
 capacitance 1fF
 resistance 1kohm
"""
PATH = """\
Startpoint: a (rising edge-triggered flip-flop clocked by clk_fb')
Endpoint: b (rising edge-triggered flip-flop clocked by clk_fb)
Path Group: clk_fb
Path Type: max
        3965.72   data required time
        -3902.87   data arrival time
---------------------------------------------------------
{slack:>15}   slack ({state})

"""


def report(setup, hold, paths=None, order=("max", "min"), units=UNITS):
    """A report as sta.tcl writes it: units, the two worst slack lines, the paths."""
    lines = {"max": "worst slack max %s\n" % setup, "min": "worst slack min %s\n" % hold}
    paths = [setup] if paths is None else paths
    body = "".join(PATH.format(slack=p, state="VIOLATED" if float(p) < 0 else "MET")
                   for p in paths)
    return units + "".join(lines[k] for k in order) + body


def test_positive_slack():
    s = flow_sta.sta_slacks(report("62.85", "9.27", paths=["1170.02", "62.85", "1212.47"]))
    assert s == {"setup": 62.85, "hold": 9.27, "unit_ps": 1.0}


def test_negative_slack():
    s = flow_sta.sta_slacks(report("-186.90", "-18.61", paths=["-186.90", "1170.02"]))
    assert s["setup"] == pytest.approx(-186.9)
    assert s["hold"] == pytest.approx(-18.61)


@pytest.mark.parametrize("order", [("max", "min"), ("min", "max")])
def test_either_order_of_max_and_min(order):
    s = flow_sta.sta_slacks(report("12.50", "31.25", order=order))
    assert (s["setup"], s["hold"]) == (12.5, 31.25)


def test_ns_report_is_scaled_to_ps():
    s = flow_sta.sta_slacks(report("0.0125", "0.03125", units=" time 1ns\n"))
    assert s["setup"] == pytest.approx(12.5)
    assert s["hold"] == pytest.approx(31.25)
    assert s["unit_ps"] == 1000.0


@pytest.mark.parametrize("text", [
    "",
    "garbled\nnothing here\n",
    report("INF", "9.27", paths=["1.0"]),                       # nothing timed
    report("62.85", "INF"),
    report("6x.85", "9.27", paths=["62.85"]),
    report("62.85", "9.27").replace("worst slack min 9.27\n", ""),
    report("62.85", "9.27").replace("worst slack max 62.85\n", ""),
    report("62.85", "9.27") + "worst slack max 62.85\n",         # repeated
    report("62.85", "9.27").replace(" time 1ps\n", ""),          # no unit
    report("62.85", "9.27") + " time 1ns\n",                     # two units
    report("62.85", "9.27", paths=[]),                           # no path section
    report("62.85", "9.27", paths=["70.00"]),                    # path disagrees
])
def test_garbled_or_empty_raises(text):
    with pytest.raises(flow_sta.CannotRun):
        flow_sta.sta_slacks(text)


def need_tools():
    missing = [t for t in ("make", "yosys", "patch") if shutil.which(t) is None]
    if shutil.which("sta") is None and shutil.which("openroad") is None:
        missing.append("sta (or openroad)")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        missing.append("FLOW_HOME")
    assert not missing, "cannot run flow_sta: missing %s" % ", ".join(missing)


def run(root, *args):
    p = subprocess.run([sys.executable, str(root / SCRIPT)] + list(args), cwd=root,
                       capture_output=True, text=True, timeout=300)
    return p.returncode, p.stdout + p.stderr


def figure(out, name):
    m = re.findall(r"^%s = (\S+)$" % name, out, re.M)
    assert len(m) == 1, out
    return float(m[0])


def test_tree_passes(tmp_path):
    need_tools()
    rc, out = run(ROOT, "--out", str(tmp_path / "flow_sta"))
    assert rc == 0, out
    assert not re.search(r"^error:", out, re.M), out
    assert out.strip().splitlines()[-1].startswith("flow_sta: PASS"), out
    assert figure(out, "sta_setup_slack_ps") > 0
    figure(out, "sta_hold_slack_ps")


def test_fault_flow_fb_low_ns_fails(tmp_path):
    need_tools()
    copy = tmp_path / "copy"
    for d in ("rtl", "flow", "benches", "tests/faults"):
        shutil.copytree(ROOT / d, copy / d, ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "-i", str(copy / PATCH)], cwd=copy,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    rc, out = run(copy)
    assert rc == 1, out
    assert not re.search(r"^error:", out, re.M), out
    last = out.strip().splitlines()[-1]
    assert re.fullmatch(r"flow_sta: FAIL: setup slack -\d+\.\d+ ps below 0", last), out
    assert figure(out, "sta_setup_slack_ps") < 0

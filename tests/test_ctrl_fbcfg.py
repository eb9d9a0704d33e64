"""The register words' crossing into the fb domain (rtl/rudi_fbcfg.sv, rtl/rudi_xfer.sv) in
Icarus: tests/cases/fbcfg_tb.sv writes the documented start and the switch to integer mode with
fb stopped, slow (9.2 ns) and near the reference (4.2 to 4.6 ns) at 21 phases, and checks that
the fb side ends with every last written word and the pending flag clear. The bench must also
see a channel that drops a write made while a request is out. A missing iverilog or vvp is a
failure, never a skip.
"""
import re
import subprocess
from pathlib import Path

import pytest

from tests.cocotb import ctrl_sim as cs

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "cases" / "fbcfg_tb.sv"
RUNS = 1 + 21 + 21 + 5 * 21          # the scenarios of the bench (its header)


def parse(text):
    """(runs, failures, miss lines) from the bench's output; raises ValueError when a summary
    line is missing, repeated or garbled, or the bench did not reach DONE."""
    runs = re.findall(r"^fbcfg_runs = (\d+)$", text, re.M)
    fails = re.findall(r"^fbcfg_failures = (\d+)$", text, re.M)
    if len(runs) != 1 or len(fails) != 1 or not re.search(r"^DONE$", text, re.M):
        raise ValueError("the bench's summary is missing or garbled")
    misses = re.findall(r"^MISS .*$", text, re.M)
    if len(misses) != int(fails[0]):
        raise ValueError("%d MISS lines for %s failures" % (len(misses), fails[0]))
    return int(runs[0]), int(fails[0]), misses


def run_bench(folder, sources):
    cs.need("iverilog")
    cs.need("vvp")
    out = Path(folder) / "fbcfg_tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out), str(TB)] +
                       [str(s) for s in sources], capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("iverilog failed: %s" % p.stderr)
    p = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("the bench did not run: %s" % p.stderr)
    return parse(p.stdout)


def test_every_write_reaches_the_fb_domain(tmp_path):
    runs, fails, misses = run_bench(tmp_path, cs.RTL_FILES)
    assert runs == RUNS
    assert fails == 0, misses[:10]


def test_bench_sees_a_lost_write(tmp_path):
    """A channel that forgets a write made while its request is out (no dirty flag) must fail
    the bench: the documented start's CTRL write after RATE, and RATE after CTRL."""
    src = (ROOT / "rtl" / "rudi_xfer.sv").read_text()
    keep = "        end else if (ld) begin\n            dirty <= 1'b1;\n        end\n"
    assert src.count(keep) == 1
    (tmp_path / "rudi_xfer.sv").write_text(src.replace(keep, "        end\n"))
    sources = [s for s in cs.RTL_FILES if not s.endswith("rudi_xfer.sv")]
    runs, fails, misses = run_bench(tmp_path, sources + [tmp_path / "rudi_xfer.sv"])
    assert runs == RUNS and fails > 0
    assert any("fb words" in m for m in misses)


def test_parse_refuses_garbled_output():
    good = "fbcfg_runs = 3\nfbcfg_failures = 1\nMISS a 0 0 x\nDONE\n"
    assert parse(good) == (3, 1, ["MISS a 0 0 x"])
    for bad in ("fbcfg_runs = 3\nfbcfg_failures = 0\n",           # no DONE
                "fbcfg_failures = 0\nDONE\n",                       # no run count
                "fbcfg_runs = 3\nfbcfg_failures = 2\nMISS a\nDONE\n",   # one MISS for 2
                "fbcfg_runs = x\nfbcfg_failures = 0\nDONE\n"):
        with pytest.raises(ValueError):
            parse(bad)

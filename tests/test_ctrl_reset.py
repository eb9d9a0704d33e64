"""The Icarus reset test of rudi_ctrl (tests/cases/ctrl_reset_tb.sv): no output bit unknown
after reset, and the test's counter itself counts an unknown bit when there is one."""
import re
import subprocess
from pathlib import Path

from tests.cocotb import ctrl_sim as cs

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "cases" / "ctrl_reset_tb.sv"


def run_reset_test(folder, sources):
    """Compile and run the reset test; return (pre_reset_unknown_bits, reset_unknown_bits).
    Raises RuntimeError when it does not compile, run or print both figures."""
    cs.need("iverilog")
    cs.need("vvp")
    out = Path(folder) / "ctrl_reset_tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out), str(TB)] +
                       [str(s) for s in sources], capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("iverilog failed: %s" % p.stderr)
    p = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    pre = re.search(r"^pre_reset_unknown_bits = (\d+)$", p.stdout, re.M)
    post = re.search(r"^reset_unknown_bits = (\d+)$", p.stdout, re.M)
    if p.returncode != 0 or not pre or not post or "DONE" not in p.stdout:
        raise RuntimeError("the reset test did not finish: %s %s" % (p.stdout, p.stderr))
    return int(pre.group(1)), int(post.group(1))


def test_reset_leaves_no_unknown_output(tmp_path):
    pre, post = run_reset_test(tmp_path, cs.RTL_FILES)
    assert pre > 0          # before the reset the test sees the unknown registers
    assert post == 0


def test_reset_test_counts_an_unreset_flop(tmp_path):
    pre, post = run_reset_test(tmp_path, [ROOT / "tests" / "cases" / "ctrl_reset_probe.sv"])
    # 8 bits of code at each of the 65 moments
    assert post == 8 * 65

#!/usr/bin/env python3
"""Bench `logic`: rudi_ctrl's self-checking bench (no transistor corner bears on it).

    signoff sim signoff/rudi.toml logic        (or: python3 benches/logic.py [--params FILE])

What it does, all in its own folder ($SIGNOFF_DIR, else a fresh temporary one):
1. Compiles the RTL (rtl/rudi_*.sv) with Icarus and runs the reset test
   (tests/cases/ctrl_reset_tb.sv): reset_unknown_bits, the output bits of rudi_ctrl that are x
   or z in reset and at every edge of the first reference and fb cycles after it, rdata read at
   every address.
2. Runs the cocotb bench (tests/cocotb/bench_rudi_ctrl.py, cocotb with Icarus): every case of
   tests/cocotb/cases.py, the logic closed around the loop model's Plant (model/loop.py) with
   the parameter file model/params/tt.json (the hand-written tests/cases/params_tt_example.json
   while that file is not there; the bench prints which; --params FILE takes another parameter
   file, e.g. the example, to run the cases on both), each judged by its own criterion.
3. Runs the Python mirror (model/ctrl.py) on the same Plant and cases, and requires it to agree
   with the RTL on band, gain word, lock time (and the other first times of the summary).
Prints `case NAME: PASS|MISS ...` for each case, then
    failures = N          cases that missed their criterion or where RTL and mirror disagree
    cases = N             cases run (the out-of-range references among them)
    reset_unknown_bits = N
It exits non-zero when something cannot run (a missing tool, a compile error, a bench that does
not finish, a missing or garbled result): that is never a pass. Every figure is from the model
(the Plant) and the RTL, none from the schematic.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

RTL = sorted(p for p in (ROOT / "rtl").glob("rudi_*.sv") if p.name != "rudi_accum.sv")
RESET_TB = ROOT / "tests" / "cases" / "ctrl_reset_tb.sv"


class CannotRun(RuntimeError):
    pass


def need(tool):
    if shutil.which(tool) is None:
        raise CannotRun("%s is not installed" % tool)


def reset_test(folder):
    need("iverilog")
    need("vvp")
    vvp = folder / "ctrl_reset_tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(RESET_TB)] +
                       [str(x) for x in RTL], capture_output=True, text=True)
    (folder / "reset_compile.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise CannotRun("iverilog failed on the RTL: %s" % p.stderr.strip()[:2000])
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (folder / "reset_test.log").write_text(p.stdout + p.stderr)
    pre = re.search(r"^pre_reset_unknown_bits = (\d+)$", p.stdout, re.M)
    post = re.search(r"^reset_unknown_bits = (\d+)$", p.stdout, re.M)
    if p.returncode != 0 or not pre or not post or "DONE" not in p.stdout:
        raise CannotRun("the reset test did not finish: %s" % (p.stdout + p.stderr)[-2000:])
    if int(pre.group(1)) == 0:
        raise CannotRun("the reset test saw no unknown bit before reset: it cannot see one")
    return int(post.group(1))


def cocotb_bench(folder, params_file):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise CannotRun("cocotb is not installed: %s" % e)
    need("iverilog")
    build = folder / "cocotb_build"
    results = folder / "cocotb_results.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=[str(x) for x in RTL], hdl_toplevel="rudi_ctrl",
                 build_args=["-g2012"], build_dir=str(build), always=True,
                 timescale=("1ps", "1ps"), log_file=str(folder / "cocotb_build.log"))
    env = {"RUDI_RESULTS": str(results), "RUDI_PARAMS": str(params_file),
           "PYTHONPATH": os.pathsep.join([str(ROOT)] + [x for x in sys.path if x])}
    if os.environ.get("RUDI_CASES"):
        env["RUDI_CASES"] = os.environ["RUDI_CASES"]
    xml = runner.test(hdl_toplevel="rudi_ctrl", test_module="bench_rudi_ctrl",
                      test_dir=str(ROOT / "tests" / "cocotb"), build_dir=str(build),
                      extra_env=env, results_xml=str(folder / "cocotb_results.xml"),
                      log_file=str(folder / "cocotb_test.log"))
    if not results.exists():
        raise CannotRun("the cocotb bench wrote no results (see %s)" % (folder / "cocotb_test.log"))
    data = json.loads(results.read_text())
    if not isinstance(data, dict) or not data.get("cases"):
        raise CannotRun("the cocotb results are empty or garbled")
    text = Path(xml).read_text() if xml and Path(xml).exists() else ""
    if 'failures="0"' not in text and "<failure" in text:
        raise CannotRun("the cocotb test itself failed (see %s)" % xml)
    return data


def main(argv=None):
    ap = argparse.ArgumentParser(description="rudi_ctrl's logic bench (see the module text)")
    ap.add_argument("--params", type=Path, default=None,
                    help="parameter file (default: model/params/tt.json, else the example)")
    args = ap.parse_args(argv)
    t0 = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rudi_logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    from tests.cocotb import cases as cc
    params_file = (args.params.resolve() if args.params else cc.params_path())
    if not params_file.exists():
        raise CannotRun("no parameter file %s" % params_file)
    params = cc.load_params(params_file)
    try:
        shown = params_file.relative_to(ROOT)
    except ValueError:
        shown = params_file.name
    print("parameter file: %s (source: %s)" % (shown,
                                                params.get("source", "unknown")))
    sys.stdout.flush()

    unknown = reset_test(folder)
    data = cocotb_bench(folder, params_file)

    only = [x for x in os.environ.get("RUDI_CASES", "").split(",") if x]
    want = [c for c in cc.build_cases(params) if not only or c.name in only]
    got = {r["name"]: r for r in data["cases"]}
    missing = [c.name for c in want if c.name not in got]
    if missing:
        raise CannotRun("the cocotb bench did not report %s" % ", ".join(missing))
    failures = 0
    for case in want:
        r = got[case.name]
        try:
            rec, extra = cc.run_mirror(case, params)
            m_ok, m_text = cc.judge(case, rec, params, extra)
            m_sum = rec.summary()
        except (ValueError, RuntimeError) as e:      # a case that cannot run is a miss
            m_ok, m_text, m_sum = False, "could not run: %s" % e, {}
        agree = r["summary"] == m_sum
        ok = r["passed"] and agree
        failures += 0 if ok else 1
        print("case %s: %s  rtl: %s" % (case.name, "PASS" if ok else "MISS", r["text"]))
        if not agree:
            diff = [
                (k, (r["summary"] or {}).get(k), m_sum.get(k)) for k in m_sum
                if (r["summary"] or {}).get(k) != m_sum.get(k)]
            print("  rtl and mirror disagree (name, rtl, mirror): %s" % diff)
        print("  mirror: %s: %s; rtl cpu %.1f s" % ("PASS" if m_ok else "MISS", m_text,
                                                  r.get("cpu_s", -1)))
    print("failures = %d" % failures)
    print("cases = %d" % len(want))
    print("reset_unknown_bits = %d" % unknown)
    print("bench_minutes = %.2f" % ((time.time() - t0) / 60))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CannotRun, FileNotFoundError, json.JSONDecodeError) as e:
        print("error: %s" % e)
        sys.exit(1)

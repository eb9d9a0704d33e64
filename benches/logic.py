#!/usr/bin/env python3
"""Bench `logic`: rudi_ctrl's self-checking bench (no transistor corner bears on it).

    signoff sim signoff/rudi.toml logic        (or: python3 benches/logic.py [--params FILE ...]
                                                [--workers N])

What it does, all in its own folder ($SIGNOFF_DIR, else a fresh temporary one):
1. Compiles the RTL (rtl/rudi_*.sv) with Icarus and runs the reset test
   (tests/cases/ctrl_reset_tb.sv): reset_unknown_bits, the output bits of rudi_ctrl that are x
   or z in reset and at every edge of the first reference and fb cycles after it, rdata read at
   every address.
2. Runs the cocotb bench (tests/cocotb/bench_rudi_ctrl.py, cocotb with Icarus, one build, top
   tests/cocotb/rudi_ctrl_bench.sv): every run of tests/cocotb/cases.py, the logic closed around
   the loop model's Plant (model/loop.py), each judged by its case's own criterion. The runs:
   every case at each of the parameter files model/params/tt.json, ss_hot.json and ff_cold.json
   (--params FILE, repeatable, takes others in their place), and the cases whose result hangs
   on the start's phase (the cold starts, the rate change, the LMS trims) at each write offset
   of cases.OFFSETS (the case's whole schedule, every write, started 0 to 3 reference edges
   after reset) and noise seed of cases.SEEDS: expand_runs. A pool of simulator processes
   (--workers, default every core this process may use: default_workers; never more than
   the cores nor the runs) takes the runs, longest first, from one list.
3. Runs the Python mirror (model/ctrl.py) beside the RTL on every run, on the same edges, and
   requires its outputs to equal the RTL's after every edge, the reset and the final register
   reads (band, gain word, lock and every other output): a run where they differ is a miss,
   with the first difference printed, and stops there (--run-on: it goes on, the RTL alone
   driving the Plant, and its criterion is printed too). Every run is also held to CAL's
   stated bound (tests/cocotb/cases.py CAL_BOUND_CYCLES: 64 windows of at most 128 reference
   cycles): its longest stay in CAL, from the mirror's state as it runs in lockstep with the
   RTL, ends its text, and a run past the bound, or with no such record, misses.
4. Reads the listed misses (tests/cases/logic_listed_misses.txt: runs known to miss their
   criterion, each with the gain figure it missed by and its reason; read_listed): a listed run
   that misses its criterion on that figure, no worse than listed, with the RTL and the mirror
   the same at every edge, is printed as `MISS (listed)` and counted in listed_misses, not in
   failures (judge_listed). A listed run that passes is a failure (the list must say what
   misses: take it off), and so is a listed run where the RTL and the mirror differ, one whose
   gain figure is worse than listed (|figure| over the listed |figure| by more than
   LISTED_TOLERANCE_PCT), one whose gain is within the limit (it missed on something else), one
   with no trim_done as well, one that also misses another criterion (the judge ends its text
   with the criteria missed, `missed: gain`, and a listed run may name the gain alone, or
   trim_done and the gain where it is listed with no trim_done; a text that does not name them
   once is a failure too; so is a run past CAL's bound, and one whose text gives a lock later
   than 20 us or never, a frequency error above the cases' limit or a loss of lock:
   others_missed), and one whose text gives no single gain figure. A run may also be
   listed for no trim_done by its end (`trim_done none, gain +0.33 %`): it is a listed miss when
   it again has none, its gain no worse than listed, and a failure when trim_done came or its
   gain is worse. A listed name that is not a run of the bench, a line without a reason or whose
   reason does not start with its figure (`gain +0.54 %`, beyond the limit, or `trim_done none,
   gain +0.33 %`) cannot run.
Study switch: RUDI_CASES (names of cases, commas between them) runs those cases alone; it is
refused under signoff (SIGNOFF_DIR set: benches/study.py), where every run is made.
Prints `case NAME[params,offset,seed]: PASS|MISS ...` for each run, the misses again, then
    failures = N          runs that missed their criterion or where RTL and mirror differ, not
                          listed; and listed runs that passed, differ, got worse than listed
                          or missed on something else
    listed_misses = N     listed runs that missed their criterion as listed
    cases = N             runs (parameter file x offset x seed), the out-of-range references
                          among them
    reset_unknown_bits = N
It exits non-zero when something cannot run (a missing tool or parameter file, a compile error,
a simulator process that fails or does not finish, a missing, repeated or garbled result): that
is never a pass. A run whose own loop raises is a miss with its reason. Every figure is from
the model (the Plant) and the RTL, none from the schematic.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import study  # noqa: E402

RTL = sorted(p for p in (ROOT / "rtl").glob("rudi_*.sv") if p.name != "rudi_accum.sv")
RESET_TB = ROOT / "tests" / "cases" / "ctrl_reset_tb.sv"
BENCH_TOP = ROOT / "tests" / "cocotb" / "rudi_ctrl_bench.sv"
LISTED = ROOT / "tests" / "cases" / "logic_listed_misses.txt"
# numpy's BLAS would start a thread pool of every core in each process (the Plant's 2 x 2 solves
# do not need it): each simulator process keeps to one thread
ONE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
# cocotb rewrites the assertions of every module imported after it starts (scipy and numpy
# included) through pytest, recompiling them from source in each process (some 5 s of CPU): the
# bench asserts nothing, so no file is rewritten
NO_REWRITE = {"COCOTB_REWRITE_ASSERTION_FILES": ""}
STUDY_SWITCHES = ("RUDI_CASES",)   # refused under signoff (benches/study.py)
RESULT_KEYS = ("key", "passed", "text", "summary", "diff", "cpu_s")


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


# ---------------------------------------------------------------------------------------------
# the runs and the pool
# ---------------------------------------------------------------------------------------------

def usable_cores():
    try:
        return len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def default_workers(cores, n_runs):
    """Every core this process may use: at least 1 and at most the runs. The runs take some 15
    CPU-minutes (the Plant's edge-by-edge loop is most of it; 873 CPU-seconds in the run on the
    committed list of misses, docs/notes/logic-calibration.md); the bench had 10 minutes then
    (25 now: signoff/rudi.toml).
    signoff runs eight bench runs at once on 8 cores; with half the cores (4 processes) the
    bench took 7.66 minutes of its 10 in the clean-clone CI run of 5666641, and a machine with
    fewer cores would have given it fewer processes for the same runs. On two cores half of
    them is one process, which cannot finish in 10 minutes (under taskset -c 5,6 one process had
    done 119 of the 261 runs, 579 CPU-seconds, when signoff stopped the bench at its 10
    minutes). The pool adds no CPU and runs no ngspice, and the bench's signoff slot is free
    sooner; the benches beside it share the cores while it runs (in the clean-clone CI run of
    411a474 bench model's rows at tt, after its block runs, took 3.8 minutes, the last 3.7 of
    them beside its 8 processes; 2.9 in the CI run of 5666641, where the logic bench started
    as bench model at tt ended).
    """
    if cores < 1 or n_runs < 1:
        raise ValueError("cores %r, runs %r" % (cores, n_runs))
    return max(1, min(cores, n_runs))


def run_list(params_list, only=()):
    """[(run, params_file)] of every parameter file ([(name, path, params)]), in the order of
    the files and then of expand_runs; only (case names) keeps those cases' runs."""
    from tests.cocotb import cases as cc
    out = []
    for name, path, params in params_list:
        cases = cc.build_cases(params)
        for r in cc.expand_runs(cases, name):
            if not only or r.case.name in only:
                out.append((r, path))
    keys = [r.key for r, _ in out]
    if len(set(keys)) != len(keys):
        raise CannotRun("two runs share a name: two parameter files of one name?")
    return out


def order_for_pool(runs):
    """The runs as the pool takes them: longest first (the Plant's cost follows the cycles),
    then by name, so the processes end close together."""
    return sorted(runs, key=lambda rp: (-rp[0].cost, rp[0].key))


def runlist_json(runs):
    return [{"key": r.key, "case": r.case.name, "params": r.params, "params_file": str(p),
             "offset": r.offset, "seed": r.seed} for r, p in runs]


def parse_results(texts, keys):
    """{key: result} from the result files' texts (one JSON object a line). Raises CannotRun on
    a garbled line, a result without its fields, a key not asked for, a run reported twice or a
    run not reported."""
    got = {}
    want = set(keys)
    for n, text in enumerate(texts):
        for i, line in enumerate(text.splitlines()):
            if not line.strip():
                continue
            try:
                r = json.loads(line)
            except json.JSONDecodeError:
                raise CannotRun("results file %d, line %d is garbled: %r" % (n, i + 1,
                                                                              line[:200]))
            if not isinstance(r, dict) or any(k not in r for k in RESULT_KEYS) or \
                    not isinstance(r["passed"], bool) or not isinstance(r["text"], str):
                raise CannotRun("results file %d, line %d lacks a field: %r" % (n, i + 1,
                                                                                 line[:200]))
            if r["key"] not in want:
                raise CannotRun("a result for a run not asked for: %r" % r["key"])
            if r["key"] in got:
                raise CannotRun("run %s reported twice" % r["key"])
            got[r["key"]] = r
    missing = [k for k in keys if k not in got]
    if missing:
        raise CannotRun("%d runs not reported (the first: %s)" % (len(missing),
                                                                 ", ".join(missing[:5])))
    return got


# A listed run's gain figure may be this much (in % points) larger in magnitude than listed and
# still stand as its listed miss; anything more is a run that got worse, a failure. It was one
# step of the printed digit when the cases printed the figure to 0.01 %; they print it to
# 0.001 % since (a run at -0.502 % printed -0.50 %, a miss that no list line could carry; a miss
# between 0.5 and 0.5005 % still prints as 0.500 % and could not be listed either: the judge reads
# the figure from the run's text, not the case's unrounded one), and the tolerance stays 0.01 %
# points.
LISTED_TOLERANCE_PCT = 0.01
# the figure that starts a listed line's reason, e.g. `gain +0.541 % at 20 us (...)`: a sign and
# three decimals, as the cases print it (tests/cocotb/cases.py), or two, as they printed it before;
# or, for a run that missed on trim_done, `trim_done none, gain +0.329 %` (no trim_done by the
# run's end, and the gain word it ended with, which may lie within the limit)
_LISTED_FIGURE = re.compile(r"(trim_done none, )?gain ([+-]\d+\.\d{2,3}) %(?=[\s,;]|$)")
# a run's trim_done field: `trim_done at 16.02 us` or `trim_done at none us`
_RUN_DONE = re.compile(r"\btrim_done at (none|\d+(?:\.\d+)?) us")
# the gain figure in a run's text: `gain +0.54 %` (cold_start, rate_change) or
# `gain 159.871 against 159.005: +0.54 %` (lms)
_RUN_FIGURE = re.compile(r"\bgain (?:\d+\.\d+ against \d+\.\d+: )?([+-]\d+\.\d+) %")


class Listed(str):
    """A listed miss's reason (the text after the key), with its figures: gain_pct, the gain
    error in % the run missed by (or, with no_done, ended with) when it was listed; no_done, the
    run missed on trim_done (none by its end)."""

    def __new__(cls, why, gain_pct, no_done=False):
        o = str.__new__(cls, why)
        o.gain_pct = gain_pct
        o.no_done = bool(no_done)
        return o


def gain_limit_pct():
    """The gain criterion of the cases that a listed miss may stand on (tests/cocotb/cases.py
    GAIN_PCT, the specification's 0.5 %)."""
    from tests.cocotb import cases as cc
    return float(cc.GAIN_PCT)


def listed_figure(why, with_done=False):
    """The gain figure (%) that starts a listed line's reason; CannotRun when it is not there in
    the form `gain +0.54 %` (or `trim_done none, gain +0.33 %`), or, in the first form, is not
    beyond the cases' limit (then the run would pass). with_done: (figure, no_done)."""
    m = _LISTED_FIGURE.match(why)
    if not m:
        raise CannotRun("its reason does not start with the figure it missed by, as `gain "
                        "+0.54 %%` or `trim_done none, gain +0.33 %%`: %r" % why)
    no_done = m.group(1) is not None
    v = float(m.group(2))
    if not no_done and not abs(v) > gain_limit_pct():
        raise CannotRun("its figure %+.3f %% is within the limit of %.2f %%: %r" % (
            v, gain_limit_pct(), why))
    return (v, no_done) if with_done else v


# a run's other criteria, as the cold-start and rate-change cases print them
_RUN_LOCK = re.compile(r"\block at (never|none|\d+(?:\.\d+)?) us")
_RUN_PPM = re.compile(r"\b(?:freq error )?(\d+(?:\.\d+)?) ppm")
_RUN_LOL = re.compile(r"\blol (\d+|True|False)\b")


def run_others(text):
    """The criteria of a run's text besides its gain and trim_done, each that the text gives
    once: {"lock_us": float or None (never), "ppm": float, "lol": int}; a field the text does not
    give once is left out."""
    out = {}
    for key, rx in (("lock_us", _RUN_LOCK), ("ppm", _RUN_PPM), ("lol", _RUN_LOL)):
        got = rx.findall(text or "")
        if len(got) != 1:
            continue
        v = got[0]
        if key == "lock_us":
            out[key] = None if v in ("never", "none") else float(v)
        elif key == "lol":
            out[key] = 1 if v in ("1", "True") else 0
        else:
            out[key] = float(v)
    return out


_RUN_MISSED = re.compile(r"\bmissed: (none|[a-z_]+(?:, [a-z_]+)*)")


def run_missed(text):
    """The criteria that a run's text names as missed (the cases' missed_field, `missed: a, b`
    or `missed: none`): a set of names, empty for none; None when the text gives the field not
    once."""
    got = _RUN_MISSED.findall(text or "")
    if len(got) != 1:
        return None
    return set() if got[0] == "none" else set(got[0].split(", "))


def others_missed(text):
    """The criteria other than the gain and trim_done that a run's text shows missed: lock later
    than 20 us or never, a frequency error above the cases' FREQ_PPM, a loss of lock (lol set).
    A listed miss may miss none of them (it is listed on its gain, or on trim_done)."""
    from tests.cocotb import cases as cc
    o = run_others(text)
    bad = []
    if "lock_us" in o and (o["lock_us"] is None or o["lock_us"] > 20.0):
        bad.append("lock at %s us" % ("never" if o["lock_us"] is None else o["lock_us"]))
    if "ppm" in o and o["ppm"] > float(cc.FREQ_PPM):
        bad.append("%.1f ppm" % o["ppm"])
    if o.get("lol"):
        bad.append("lol %d" % o["lol"])
    return bad


def run_done(text):
    """A run's trim_done field: None where the text has none (or more than one), else "none"
    (no trim_done by the run's end) or the time in us as printed."""
    got = _RUN_DONE.findall(text or "")
    return got[0] if len(got) == 1 else None


def run_figure(text):
    """The gain figure (%) in a run's text, or None when the text gives none or more than one."""
    got = _RUN_FIGURE.findall(text or "")
    return float(got[0]) if len(got) == 1 else None


def read_listed(text, keys, files=None):
    """The listed misses: {run key: reason} from the list's text, one run a line, `KEY  reason`
    (the key as the bench prints it, e.g. cold_start_4p0[tt,0,1]; '#' starts a comment). Every
    key must be one of `keys` (the bench's runs) and listed once, with a reason that starts with
    the figure it missed by (`gain +0.54 %`: listed_figure; the reason is a Listed, its figure
    in .gain_pct): else CannotRun. files: the parameter files' names run now (None: all); a key
    of another file (its first field in the brackets) is not judged by this run and is left
    out."""
    out = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not parts[1].strip():
            raise CannotRun("listed misses, line %d: a run and its reason are wanted: %r" % (
                n, raw))
        key, why = parts[0], parts[1].strip()
        m = re.fullmatch(r"[a-z0-9_]+\[([A-Za-z0-9_.-]+),\d+,\d+\]", key)
        if not m:
            raise CannotRun("listed misses, line %d: %r is not a run's name" % (n, key))
        if files is not None and m.group(1) not in files:
            continue
        if key not in keys:
            raise CannotRun("listed misses, line %d: %s is not a run of the bench" % (n, key))
        if key in out:
            raise CannotRun("listed misses, line %d: %s is listed twice" % (n, key))
        try:
            fig, no_done = listed_figure(why, with_done=True)
        except CannotRun as e:
            raise CannotRun("listed misses, line %d: %s: %s" % (n, key, e))
        out[key] = Listed(why, fig, no_done)
    return out


def judge_listed(result, listed, tolerance=LISTED_TOLERANCE_PCT):
    """(counted as a failure, counted as a listed miss, note) for one result: a listed run that
    misses its criterion on its listed figure, no worse than listed (|gain| at most the listed
    |gain| + tolerance, in % points), with the RTL and the mirror the same at every edge, is a
    listed miss; a listed run that passes, whose RTL and mirror differ, whose gain is worse than
    listed, within the limit (it missed on something else), not in its text once, or that has no
    trim_done as well, is a failure. A run listed with no trim_done (`trim_done none, gain ...`)
    is a listed miss when its text again gives trim_done at none and its |gain| is at most the
    listed |gain| + tolerance; a failure when it has trim_done or a worse gain. A listed run that
    also misses another criterion is a failure: its text names the criteria it missed
    (`missed: gain`, the cases' missed_field; run_missed), which must be the gain alone, or
    trim_done and the gain for a run listed with no trim_done, and a text that does not name them
    once is a failure; so is a run past CAL's bound, and one whose text gives a lock later than
    20 us or never, a frequency error above the cases' limit, or lol (others_missed). An unlisted
    run is a failure when it misses (verdict). listed: read_listed's {key: Listed}."""
    miss, _, _ = verdict(result)
    if result["key"] not in listed:
        return miss, False, ""
    same = result["diff"] is None and result["summary"] is not None
    if not same:
        return True, False, "  listed, but the RTL and the mirror differ: a failure"
    if not miss:
        return True, False, "  listed as a miss, but it passed: a failure until it is taken off the list"
    want = listed[result["key"]]
    got = run_figure(result["text"])
    if got is None:
        return True, False, "  listed at gain %+.3f %%, but the run's text gives no single gain " \
                            "figure: a failure" % want.gain_pct
    done = run_done(result["text"])
    if "past its bound" in result["text"] or "no record of the stays in CAL" in result["text"]:
        return True, False, "  listed on its gain or trim_done, but the run also misses CAL's " \
                            "bound: a failure"
    crit = run_missed(result["text"])
    if crit is None:
        return True, False, "  listed, but the run's text does not name the criteria it missed " \
                            "once: a failure"
    allowed = {"gain", "trim_done"} if getattr(want, "no_done", False) else {"gain"}
    if crit - allowed:
        return True, False, "  listed on %s, but the run also misses %s: a failure" % (
            " and ".join(sorted(allowed)), ", ".join(sorted(crit - allowed)))
    other = others_missed(result["text"])
    if other:
        return True, False, "  listed on its gain or trim_done, but the run also misses %s: a " \
                            "failure" % ", ".join(other)
    if getattr(want, "no_done", False):
        # listed on trim_done: it must miss it again, its gain no worse than listed
        if done != "none":
            return True, False, "  listed with no trim_done, but the run gives trim_done at " \
                                "%s: it missed on something else or passed it, a failure" % done
        if abs(got) > abs(want.gain_pct) + tolerance + 1e-9:
            return True, False, "  listed with no trim_done at gain %+.3f %%, the run gives " \
                                "%+.3f %%: worse than listed, a failure" % (want.gain_pct, got)
        return False, True, "  listed miss (no trim_done, gain %+.3f %%, listed %+.3f %%): %s" % (
            got, want.gain_pct, want)
    if done == "none":
        return True, False, "  listed at gain %+.3f %%, but the run has no trim_done either: it " \
                            "missed on something else too, a failure" % want.gain_pct
    if not abs(got) > gain_limit_pct():
        return True, False, "  listed at gain %+.3f %%, but the run's gain %+.3f %% is within " \
                            "%.2f %%: it missed on something else, a failure" % (
                                want.gain_pct, got, gain_limit_pct())
    if abs(got) > abs(want.gain_pct) + tolerance + 1e-9:
        return True, False, "  listed at gain %+.3f %%, the run gives %+.3f %%: worse than listed " \
                            "(by more than %.2f %% points), a failure" % (want.gain_pct, got,
                                                                         tolerance)
    return False, True, "  listed miss (gain %+.3f %%, listed %+.3f %%): %s" % (
        got, want.gain_pct, want)


def verdict(result):
    """(missed, line, detail lines) of one result: a run passes when its criterion passed on the
    RTL and the mirror gave the same outputs at every edge."""
    d = result["diff"]
    same = d is None and result["summary"] is not None
    ok = result["passed"] and same
    line = "case %s: %s  rtl: %s" % (result["key"], "PASS" if ok else "MISS", result["text"])
    if d is not None:
        if not isinstance(d, dict):
            raise CannotRun("run %s: a garbled difference %r" % (result["key"], d))
        detail = ["  rtl and mirror differ from reference edge %s (%s) on (name, rtl, mirror): %s"
                  % (d.get("ref_edge"), d.get("request"), d.get("outputs"))]
    elif result["summary"] is None:
        detail = ["  mirror: not compared (the run did not finish)"]
    else:
        detail = ["  mirror: the same outputs at every edge; cpu %.1f s" % result["cpu_s"]]
    return (not ok), line, detail


def cocotb_pool(folder, runs, workers, run_on=False):
    """Build the cocotb top once and run `runs` ([(run, params_file)]) in `workers` simulator
    processes. Returns {key: result}."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise CannotRun("cocotb is not installed: %s" % e)
    need("iverilog")
    need("vvp")
    build = folder / "cocotb_build"
    runners = []
    for w in range(workers):
        # one compile (the first); each process's runner then finds the build up to date
        runner = get_runner("icarus")
        log = folder / ("cocotb_build.log" if w == 0 else "cocotb_build_%d.log" % w)
        try:
            runner.build(sources=[str(x) for x in RTL] + [str(BENCH_TOP)],
                         hdl_toplevel="rudi_ctrl_bench", build_args=["-g2012"],
                         build_dir=str(build), always=(w == 0), timescale=("1ps", "1ps"),
                         log_file=str(log))
        except (RuntimeError, SystemExit) as e:
            raise CannotRun("the cocotb build failed (see %s): %s" % (log, e))
        runners.append(runner)
    ordered = order_for_pool(runs)
    listfile = folder / "runs.json"
    listfile.write_text(json.dumps(runlist_json(ordered), indent=0))
    claims = folder / "claims"
    if claims.exists():
        shutil.rmtree(claims)
    claims.mkdir()
    pypath = os.pathsep.join([str(ROOT)] + [x for x in sys.path if x])
    errors = []
    result_files = [folder / ("cocotb_results_%d.jsonl" % w) for w in range(workers)]

    def worker(w):
        res = result_files[w]
        if res.exists():
            res.unlink()
        env = {"RUDI_RUNLIST": str(listfile), "RUDI_CLAIMS": str(claims),
               "RUDI_RESULTS": str(res), "PYTHONPATH": pypath}
        env.update(ONE_THREAD)
        env.update(NO_REWRITE)
        if run_on:
            env["RUDI_RUN_ON"] = "1"
        try:
            xml = runners[w].test(
                hdl_toplevel="rudi_ctrl_bench", test_module="bench_rudi_ctrl",
                test_dir=str(ROOT / "tests" / "cocotb"), build_dir=str(build), extra_env=env,
                results_xml=str(folder / ("cocotb_results_%d.xml" % w)),
                log_file=str(folder / ("cocotb_test_%d.log" % w)))
            text = Path(xml).read_text() if xml and Path(xml).exists() else ""
            if "<testcase" not in text or "<failure" in text or "<error" in text:
                errors.append("simulator process %d: the cocotb test failed or left no "
                              "result (see %s)" % (w, folder / ("cocotb_test_%d.log" % w)))
        except (Exception, SystemExit) as e:
            errors.append("simulator process %d: %s: %s (see %s)" % (
                w, type(e).__name__, e, folder / ("cocotb_test_%d.log" % w)))

    threads = [threading.Thread(target=worker, args=(w,)) for w in range(workers)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if errors:
        raise CannotRun("; ".join(errors))
    texts = [f.read_text() if f.exists() else "" for f in result_files]
    return parse_results(texts, [r.key for r, _ in runs])


def main(argv=None):
    ap = argparse.ArgumentParser(description="rudi_ctrl's logic bench (see the module text)")
    ap.add_argument("--params", type=Path, action="append", default=None,
                    help="a parameter file, repeatable (default: model/params/tt.json, "
                         "ss_hot.json and ff_cold.json)")
    ap.add_argument("--workers", type=int, default=None,
                    help="simulator processes (default: the usable cores, at most the runs)")
    ap.add_argument("--run-on", action="store_true",
                    help="a run where the RTL and the mirror differ goes on to its end and is "
                         "judged (default: it stops there, a miss either way)")
    args = ap.parse_args(argv)
    try:
        study.refuse_under_signoff(STUDY_SWITCHES)
    except study.StudyRefused as e:
        raise CannotRun(str(e))
    t0 = time.time()
    c0 = os.times()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rudi_logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    from tests.cocotb import cases as cc
    if args.params:
        files = [(p.stem, p.resolve()) for p in args.params]
    else:
        files = cc.params_files()
    params_list = []
    for name, path in files:
        if not path.exists():
            raise CannotRun("no parameter file %s" % path)
        params = cc.load_params(path)
        try:
            shown = path.relative_to(ROOT)
        except ValueError:
            shown = path.name
        print("parameter file %s: %s (source: %s)" % (name, shown, params.get("source",
                                                                              "unknown")))
        params_list.append((name, path, params))
    sys.stdout.flush()

    unknown = reset_test(folder)

    only = [x for x in os.environ.get("RUDI_CASES", "").split(",") if x]
    runs = run_list(params_list, only)
    if not runs:
        raise CannotRun("no run to make (RUDI_CASES %r)" % os.environ.get("RUDI_CASES"))
    cores = usable_cores()
    workers = args.workers if args.workers else default_workers(cores, len(runs))
    if not 1 <= workers <= max(1, cores):
        raise CannotRun("--workers %d: 1 to the %d usable cores" % (workers, cores))
    print("runs: %d (%d reference cycles) in %d simulator processes (%d usable cores)" % (
        len(runs), sum(r.cost for r, _ in runs), workers, cores))
    sys.stdout.flush()
    got = cocotb_pool(folder, runs, workers, args.run_on)

    if not LISTED.exists():
        raise CannotRun("no list of listed misses %s" % LISTED)
    listed = read_listed(LISTED.read_text(), {r.key for r, _ in run_list(params_list)},
                         {name for name, _, _ in params_list})
    failures = 0
    n_listed = 0
    missed = []
    for r, _ in runs:
        miss, line, detail = verdict(got[r.key])
        fail, lm, note = judge_listed(got[r.key], listed)
        failures += 1 if fail else 0
        n_listed += 1 if lm else 0
        if lm:
            line = line.replace(": MISS  ", ": MISS (listed)  ", 1)
        if miss or fail:
            missed.append(line)
        print(line)
        for d in detail:
            print(d)
        if note:
            print(note)
    print("missed runs: %d of %d (%d of them listed)" % (len(missed), len(runs), n_listed))
    for line in missed:
        print("  " + line)
    cpu = sum(x["cpu_s"] for x in got.values())
    c1 = os.times()
    print("cpu: %.0f s in the runs (RTL, mirror and Plant), %.0f s in all the bench's processes"
          % (cpu, (c1.user - c0.user) + (c1.children_user - c0.children_user) +
             (c1.system - c0.system) + (c1.children_system - c0.children_system)))
    print("failures = %d" % failures)
    print("listed_misses = %d" % n_listed)
    print("cases = %d" % len(runs))
    print("reset_unknown_bits = %d" % unknown)
    print("bench_minutes = %.2f" % ((time.time() - t0) / 60))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CannotRun, FileNotFoundError, json.JSONDecodeError) as e:
        print("error: %s" % e)
        sys.exit(1)

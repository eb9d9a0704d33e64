"""The logic bench's machinery (benches/logic.py, tests/cocotb/cases.py): which runs it makes, how
the pool takes them, how the results are read and judged, the packed output word that the RTL
and the mirror are compared on, the write offset, and one whole run of the bench (one short case
through cocotb and Icarus). A garbled, repeated, foreign or missing result must fail."""
import json
import os
import subprocess
import sys

import pytest

from benches import logic
from model import ctrl as mc
from tests.cocotb import cases as cc

SWEEPING = {"cold_start_3p0", "cold_start_3p6", "cold_start_4p0", "cold_start_3p001",
            "cold_start_3p501", "rate_change",
            "lms_gain_10pct_low", "lms_gain_10pct_high"}


@pytest.fixture(scope="module")
def params():
    return cc.load_params(cc.params_files()[0][1])


@pytest.fixture(scope="module")
def cases(params):
    return cc.build_cases(params)


# ---- the run list ----

def test_the_start_sensitive_cases_sweep(cases):
    names = {c.name for c in cases}
    assert SWEEPING <= names
    assert {c.name for c in cases if c.sweeps()} >= SWEEPING
    for name in ("integer_mode", "lol_phase_jump", "bad_writes", "ref_out_of_range_low",
                 "ref_out_of_range_high", "direct_start", "open_loop"):
        assert not [c for c in cases if c.name == name][0].sweeps()


@pytest.mark.xfail(strict=True, reason="listed miss: the case as written before the cold starts "
                   "near an integer (cold_start_3p001, cold_start_3p501) joined the bench's first "
                   "cases; its first 13 now hold eight sweeping cases, 101 runs")
def test_the_run_count_as_written_before(cases):
    runs = cc.expand_runs(cases, "tt")
    assert cc.OFFSETS == (0, 1, 2, 3) and cc.SEEDS == (1, 2, 3)
    want = sum(12 if c.sweeps() else 1 for c in cases)
    assert len(runs) == want
    assert len({r.key for r in runs}) == len(runs)
    # the 13 cases of the bench's first set: 6 x 4 x 3 + 7
    first = [c for c in cases if c.name in SWEEPING or not c.sweeps()][:13]
    assert len(cc.expand_runs(first, "tt")) == 6 * 12 + 7


def test_the_run_count(cases):
    runs = cc.expand_runs(cases, "tt")
    assert cc.OFFSETS == (0, 1, 2, 3) and cc.SEEDS == (1, 2, 3)
    want = sum(12 if c.sweeps() else 1 for c in cases)
    assert len(runs) == want
    assert len({r.key for r in runs}) == len(runs)
    # the bench's first 15 cases (five cold starts, the rate change, integer mode, the two LMS
    # cases, lol, the refused writes, the four out-of-range references): 8 x 4 x 3 + 7
    first = [c for c in cases if c.name in SWEEPING or not c.sweeps()][:15]
    assert len(cc.expand_runs(first, "tt")) == 8 * 12 + 7


def test_expand_runs_on_two_cases():
    a = cc.Case("a", 14, 96, 100, [], judge="cold_start")
    b = cc.Case("b", 14, 0, 50, [], judge="integer")
    c = cc.Case("c", 14, 0, 50, [], judge="integer", start_sensitive=True)
    d = cc.Case("d", 14, 0, 50, [], judge="lms", start_sensitive=False)
    runs = cc.expand_runs([a, b, c, d], "ss_hot", offsets=(0, 2), seeds=(1, 5, 7))
    assert [r.key for r in runs] == (
        ["a[ss_hot,%d,%d]" % (o, s) for o in (0, 2) for s in (1, 5, 7)] + ["b[ss_hot,0,1]"] +
        ["c[ss_hot,%d,%d]" % (o, s) for o in (0, 2) for s in (1, 5, 7)] + ["d[ss_hot,0,1]"])
    assert runs[4].cost == 102 and runs[6].cost == 50


def test_expand_runs_refuses_bad_input():
    a = cc.Case("a", 14, 96, 100, [], judge="cold_start")
    with pytest.raises(ValueError):
        cc.expand_runs([a, a], "tt")
    for offsets, seeds in (((), (1,)), ((0,), ()), ((0, 0), (1,)), ((0,), (1, 1)),
                           ((-1, 0), (1,))):
        with pytest.raises(ValueError):
            cc.expand_runs([a], "tt", offsets=offsets, seeds=seeds)


def test_run_list_of_three_files(params):
    pl = [(n, "f_%s" % n, params) for n in cc.PARAM_NAMES]
    runs = logic.run_list(pl, only=("integer_mode", "cold_start_4p0"))
    want = []
    for n in cc.PARAM_NAMES:
        want += ["cold_start_4p0[%s,%d,%d]" % (n, o, s) for o in range(4) for s in (1, 2, 3)]
        want += ["integer_mode[%s,0,1]" % n]
    assert [r.key for r, _ in runs] == want
    assert {p for _, p in runs} == {"f_tt", "f_ss_hot", "f_ff_cold"}
    with pytest.raises(logic.CannotRun):          # two files of one name
        logic.run_list([("tt", "a", params), ("tt", "b", params)], only=("open_loop",))


def test_the_pool_takes_the_longest_first(params):
    runs = logic.run_list([("tt", "f", params)], only=("open_loop", "lms_gain_10pct_low",
                                                       "cold_start_3p0"))
    order = [r.key for r, _ in logic.order_for_pool(runs)]
    assert order[0] == "lms_gain_10pct_low[tt,3,1]"
    assert order[-1] == "open_loop[tt,0,1]"
    costs = [r.cost for r, _ in logic.order_for_pool(runs)]
    assert costs == sorted(costs, reverse=True)
    assert len(order) == len(runs) == 25


@pytest.mark.parametrize("cores, runs, want", [(2, 237, 2), (1, 237, 1), (16, 3, 3),
                                               (12, 1, 1), (2, 1, 1)])
def test_default_workers(cores, runs, want):
    assert logic.default_workers(cores, runs) == want


@pytest.mark.parametrize("cores, runs, want", [(8, 237, 8), (3, 237, 3), (16, 237, 16),
                                               (7, 5, 5)])
def test_default_workers_takes_every_core(cores, runs, want):
    assert logic.default_workers(cores, runs) == want


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending logic_changed_cases): the bench now takes every core it may "
    "use (with half of them it took 7.66 of its 10 minutes in the clean-clone CI run of "
    "5666641), so 8, 3 and 16 cores give 8, 3 and 16 processes, not 4, 2 and 8"))
@pytest.mark.parametrize("cores, runs, want", [(8, 237, 4), (3, 237, 2), (16, 237, 8)])
def test_default_workers_half_the_cores_as_written_before(cores, runs, want):
    """Three expectations of test_default_workers as they were written (half the cores, at
    least two where two may be used)."""
    assert logic.default_workers(cores, runs) == want


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending logic_changed_cases): the bench now takes both cores where it "
    "may use two or three (one process could not finish the 261 runs in its 10 minutes on two "
    "cores: docs/notes/logic-calibration.md), so 2 and 3 cores give 2 processes, not 1"))
@pytest.mark.parametrize("cores, runs, want", [(2, 237, 1), (3, 237, 1)])
def test_default_workers_as_written_before(cores, runs, want):
    """The two expectations of test_default_workers as they were written (half the cores)."""
    assert logic.default_workers(cores, runs) == want


def test_default_workers_refuses_nothing():
    with pytest.raises(ValueError):
        logic.default_workers(0, 5)
    with pytest.raises(ValueError):
        logic.default_workers(8, 0)


# ---- the results ----

def as_judged(text):
    """A run's text with the field that the cases' judges end it with (cases.missed_field),
    the criteria named as the judge would name them from the figures the text gives: lock
    (never or later than 20 us), trim_done (none), gain (beyond 0.5 %)."""
    if text is None or "missed:" in text or "could not run" in text:
        return text
    checks = []
    o = logic.run_others(text)
    if "lock_us" in o:
        checks.append(("lock", o["lock_us"] is not None and o["lock_us"] <= 20.0))
    checks.append(("trim_done", logic.run_done(text) != "none"))
    g = logic.run_figure(text)
    checks.append(("gain", g is None or abs(g) <= 0.5))
    return text + "; " + cc.missed_field(checks)


def result(key, passed=True, diff=None, summary=None, text="t", raw=False):
    """One result line; its text as a judge ends it (as_judged) unless raw."""
    return {"key": key, "passed": passed, "text": text if raw else as_judged(text), "diff": diff,
            "cpu_s": 1.0, "summary": {"band": 3} if summary is None else summary}


def lines(*rs):
    return "".join(json.dumps(r) + "\n" for r in rs)


def test_parse_results_from_two_files():
    got = logic.parse_results([lines(result("a[tt,0,1]")),
                               lines(result("b[tt,0,1]", passed=False)) + "\n"],
                              ["a[tt,0,1]", "b[tt,0,1]"])
    assert set(got) == {"a[tt,0,1]", "b[tt,0,1]"}
    assert got["b[tt,0,1]"]["passed"] is False


@pytest.mark.parametrize("texts", [
    [lines(result("a")) + "{not json\n", lines(result("b"))],            # garbled
    [lines(result("a")), ""],                                             # b missing
    [lines(result("a"), result("b")), lines(result("a"))],                # a twice
    [lines(result("a"), result("b"), result("c"))],                       # c not asked for
    [lines(result("a")) + json.dumps({"key": "b", "passed": True}) + "\n"],  # fields missing
    [lines(result("a"), dict(result("b"), passed="yes"))],                # passed not a bool
    [lines(result("a")) + "[1, 2]\n", lines(result("b"))],                # not an object
    ["", ""],                                                             # nothing
])
def test_parse_results_refuses(texts):
    with pytest.raises(logic.CannotRun):
        logic.parse_results(texts, ["a", "b"])


def test_verdict():
    miss, line, detail = logic.verdict(result("a[tt,0,1]"))
    assert not miss and line.startswith("case a[tt,0,1]: PASS") and "same" in detail[0]
    miss, line, _ = logic.verdict(result("a[tt,0,1]", passed=False))
    assert miss and line.startswith("case a[tt,0,1]: MISS")
    d = {"ref_edge": 12, "request": "edge fb", "outputs": [("code", 3, 4)]}
    miss, line, detail = logic.verdict(result("a[tt,0,1]", diff=d))
    assert miss and "MISS" in line and "reference edge 12" in detail[0]
    miss, line, detail = logic.verdict(dict(result("a[tt,0,1]"), summary=None))
    assert miss and "not compared" in detail[0]
    # a run stopped at the first difference: no summary, the difference printed
    miss, line, detail = logic.verdict(dict(result("a[tt,0,1]", passed=False, diff=d),
                                            summary=None))
    assert miss and "reference edge 12" in detail[0] and "code" in detail[0]
    with pytest.raises(logic.CannotRun):
        logic.verdict(result("a[tt,0,1]", diff="garbled"))


# ---- the listed misses ----

KEYS = {"a[tt,0,1]", "a[tt,1,1]", "b[ss_hot,0,2]"}


def test_read_listed():
    text = ("# runs known to miss\na[tt,1,1]  gain -0.62 %, near an integer\n\n"
            "b[ss_hot,0,2] gain +0.54 % # why\n")
    got = logic.read_listed(text, KEYS)
    assert got == {"a[tt,1,1]": "gain -0.62 %, near an integer", "b[ss_hot,0,2]": "gain +0.54 %"}
    assert got["a[tt,1,1]"].gain_pct == -0.62 and got["b[ss_hot,0,2]"].gain_pct == 0.54
    # a key of a parameter file not run now is left out, not refused
    assert logic.read_listed(text, {"a[tt,1,1]"}, {"tt"}) == {
        "a[tt,1,1]": "gain -0.62 %, near an integer"}
    assert logic.read_listed("", KEYS) == {}


@pytest.mark.parametrize("text", [
    "a[tt,1,1]\n",                          # no reason
    "a[tt,9,9]  gain +0.60 % not a run\n",  # not a run of the bench
    "a[tt,1,1]  gain +0.60 %\na[tt,1,1]  gain +0.61 %\n",         # twice
    "a tt 1 1  gain +0.60 % garbled name\n",
    "a[tt,1,1]  x\n",                       # a reason without the figure
    "a[tt,1,1]  near an integer, gain +0.60 %\n",   # the figure not first
    "a[tt,1,1]  gain 0.60 %\n",             # no sign
    "a[tt,1,1]  gain +0.6 %\n",             # not as the bench prints it (three decimals, two before)
    "a[tt,1,1]  gain +0.6012 %\n",
    "a[tt,1,1]  gain +0.6x0 %\n",
    "a[tt,1,1]  gain +0.60%\n",
    "a[tt,1,1]  gain +0.60 percent\n",
    "a[tt,1,1]  gain +0.45 % within the limit\n",   # a figure that would pass
    "a[tt,1,1]  gain +0.50 %\n",
    "a[tt,1,1]  gain -0.500 %\n",
])
def test_read_listed_refuses(text):
    with pytest.raises(logic.CannotRun):
        logic.read_listed(text, KEYS)


def test_run_figure():
    assert logic.run_figure("lock at 4.52 us, trim_done at 15.76 us, band 13, freq error 3.1 "
                            "ppm, gain +0.54 %, lol 0") == 0.54
    assert logic.run_figure("first lock 4.1 us, relock 3.2 us after the write, band 8 -> 13, "
                            "2.0 ppm, gain -0.52 %, lol 0") == -0.52
    assert logic.run_figure("gain 159.871 against 159.005: +0.54 %, trim_done at 16.1 us, "
                            "lock 1") == 0.54
    assert logic.run_figure("lock at never us, band 3") is None
    assert logic.run_figure("gain +0.54 %, gain +0.60 %") is None     # two: which one?
    assert logic.run_figure(None) is None
    # the cases print three decimals: a miss at -0.502 % reads as such, not as -0.50
    assert logic.run_figure("lock at 3.192 us, trim_done at 17.04 us, band 1, freq error 1.1 ppm, "
                            "gain -0.502 %, lol 0") == -0.502
    assert logic.run_figure("gain 159.871 against 159.005: +0.545 %, trim_done at 16.1 us, "
                            "lock 1") == 0.545


def test_read_listed_three_decimals():
    got = logic.read_listed("a[tt,1,1]  gain -0.502 % at 20 us\nb[ss_hot,0,2]  gain +0.54 %\n",
                            KEYS)
    assert got["a[tt,1,1]"].gain_pct == -0.502 and got["b[ss_hot,0,2]"].gain_pct == 0.54


@pytest.mark.parametrize("run_text,want", [
    ("band 1, gain -0.502 %, lol 0", (False, True)),     # as listed
    ("band 1, gain -0.511 %, lol 0", (False, True)),     # within 0.01 % points
    ("band 1, gain -0.513 %, lol 0", (True, False)),     # worse: a failure
    ("band 1, gain +0.520 %, lol 0", (True, False)),     # the other sign, worse
    ("band 1, gain -0.499 %, lol 0", (True, False)),     # within the limit: something else
])
def test_judge_listed_three_decimals(run_text, want):
    listed = {"a[tt,0,1]": logic.Listed("gain -0.502 % at 20 us", -0.502)}
    assert logic.judge_listed(result("a[tt,0,1]", passed=False, text=run_text),
                              listed)[:2] == want


def test_judge_listed():
    listed = {"a[tt,0,1]": logic.Listed("gain +0.54 % why", 0.54)}
    d = {"ref_edge": 12, "request": "edge fb", "outputs": [("code", 3, 4)]}
    # unlisted: a miss is a failure, a pass is not
    assert logic.judge_listed(result("a[tt,1,1]", passed=False), listed)[:2] == (True, False)
    assert logic.judge_listed(result("a[tt,1,1]"), listed)[:2] == (False, False)
    # listed and missed as listed: a listed miss, not a failure
    fail, lm, note = logic.judge_listed(result("a[tt,0,1]", passed=False, text="gain +0.54 %"),
                                        listed)
    assert (fail, lm) == (False, True) and "why" in note
    # listed but passed, or the RTL and the mirror differ: a failure
    fail, lm, note = logic.judge_listed(result("a[tt,0,1]", text="gain +0.54 %"), listed)
    assert (fail, lm) == (True, False) and "passed" in note
    fail, lm, note = logic.judge_listed(result("a[tt,0,1]", passed=False, diff=d,
                                               text="gain +0.54 %"), listed)
    assert (fail, lm) == (True, False) and "differ" in note


def _listed_run(listed_pct, run_text, passed=False):
    listed = {"a[tt,0,1]": logic.Listed("gain %+.2f %% at 20 us" % listed_pct, listed_pct)}
    return logic.judge_listed(result("a[tt,0,1]", passed=passed, text=run_text), listed)


@pytest.mark.parametrize("listed_pct,run_text,want", [
    # equal: a listed miss
    (0.54, "band 13, gain +0.54 %, lol 0", (False, True)),
    (-0.51, "band 13, gain -0.51 %, lol 0", (False, True)),
    # better but still missing: a listed miss
    (0.54, "band 13, gain +0.52 %, lol 0", (False, True)),
    (0.54, "band 13, gain -0.51 %, lol 0", (False, True)),        # the other sign, smaller
    # within the stated tolerance (0.01 % points, the printed digit): a listed miss
    (0.54, "band 13, gain +0.55 %, lol 0", (False, True)),
    (-0.52, "band 13, gain -0.53 %, lol 0", (False, True)),
    # worse than listed beyond the tolerance: a failure
    (0.54, "band 13, gain +0.56 %, lol 0", (True, False)),
    (0.54, "band 13, gain -0.60 %, lol 0", (True, False)),        # the other sign, larger
    (-0.51, "band 13, gain -0.82 %, lol 0", (True, False)),
    # the run missed, but its gain is within the limit: it missed on something else
    (0.54, "lock at never us, gain +0.20 %, lol 0", (True, False)),
    # the run's text gives no gain figure, or two
    (0.54, "could not run: RuntimeError: x", (True, False)),
    (0.54, "gain +0.54 %, gain +0.54 %", (True, False)),
])
def test_judge_listed_against_its_figure(listed_pct, run_text, want):
    assert _listed_run(listed_pct, run_text)[:2] == want


def test_read_listed_takes_a_miss_on_trim_done():
    """`trim_done none, gain +0.329 %`: a run listed for no trim_done by its end; its gain may lie
    within the limit. Without the prefix such a figure is refused (the run would pass)."""
    got = logic.read_listed("a[tt,1,1]  trim_done none, gain +0.329 % at 20 us\n", KEYS)
    assert got["a[tt,1,1]"].no_done and got["a[tt,1,1]"].gain_pct == 0.329
    assert not logic.read_listed("a[tt,1,1]  gain +0.62 %\n", KEYS)["a[tt,1,1]"].no_done
    for bad in ("a[tt,1,1]  gain +0.329 %\n", "a[tt,1,1]  trim_done none gain +0.33 %\n",
                "a[tt,1,1]  trim_done none, gain 0.33 %\n", "a[tt,1,1]  trim_done none\n"):
        with pytest.raises(logic.CannotRun):
            logic.read_listed(bad, KEYS)


def test_run_done():
    assert logic.run_done("lock at 3.448 us, trim_done at none us, band 5, gain +0.329 %") == \
        "none"
    assert logic.run_done("lock at 3.192 us, trim_done at 17.04 us, band 1") == "17.04"
    assert logic.run_done("band 1, gain -0.502 %, lol 0") is None
    assert logic.run_done("trim_done at none us, trim_done at 3 us") is None
    assert logic.run_done(None) is None


_NO_DONE = "lock at 3.448 us, trim_done at none us, band 5, freq error 4.3 ppm, gain %s, lol 0"
_DONE = "lock at 3.448 us, trim_done at 18.06 us, band 5, freq error 4.1 ppm, gain %s, lol 0"


@pytest.mark.parametrize("listed,run_text,want", [
    # listed with no trim_done: it misses so again, its gain no worse (either sign): listed
    (("trim_done none, gain +0.329 %", 0.329, True), _NO_DONE % "+0.329 %", (False, True)),
    (("trim_done none, gain +0.329 %", 0.329, True), _NO_DONE % "-0.120 %", (False, True)),
    # its gain worse than listed, or trim_done came (it passed or missed on the gain): failure
    (("trim_done none, gain +0.329 %", 0.329, True), _NO_DONE % "+0.400 %", (True, False)),
    (("trim_done none, gain +0.329 %", 0.329, True), _DONE % "+0.700 %", (True, False)),
    # listed on the gain: a run that also has no trim_done missed on something else too
    (("gain -0.707 %", -0.707, False), _NO_DONE % "-0.700 %", (True, False)),
    (("gain -0.707 %", -0.707, False), _DONE % "-0.700 %", (False, True)),
])
def test_judge_listed_on_trim_done(listed, run_text, want):
    why, pct, no_done = listed
    got = logic.judge_listed(result("a[tt,0,1]", passed=False, text=run_text),
                             {"a[tt,0,1]": logic.Listed(why, pct, no_done)})
    assert got[:2] == want, got


def test_run_others():
    o = logic.run_others(_DONE % "-0.707 %")
    assert o == {"lock_us": 3.448, "ppm": 4.1, "lol": 0}
    assert logic.run_others("lock at never us, freq error 950.0 ppm, gain +0.6 %, lol 1") == {
        "lock_us": None, "ppm": 950.0, "lol": 1}
    assert logic.run_others("first lock 4.1 us, relock 3.2 us after the write, band 8 -> 13, "
                            "2.0 ppm, gain -0.52 %, lol 0") == {"ppm": 2.0, "lol": 0}
    assert logic.run_others("12 ppm, 13 ppm") == {}          # twice: which one?
    assert logic.run_others(None) == {}


@pytest.mark.parametrize("run_text,want", [
    # listed on its gain: missing another criterion too is a failure, each alone
    ("lock at never us, trim_done at 18.06 us, band 5, freq error 4.1 ppm, gain -0.700 %, lol 0",
     (True, False)),
    ("lock at 21.5 us, trim_done at 18.06 us, band 5, freq error 4.1 ppm, gain -0.700 %, lol 0",
     (True, False)),
    ("lock at 3.448 us, trim_done at 18.06 us, band 5, freq error 950.0 ppm, gain -0.700 %, lol 0",
     (True, False)),
    ("lock at 3.448 us, trim_done at 18.06 us, band 5, freq error 4.1 ppm, gain -0.700 %, lol 1",
     (True, False)),
    # the others within their limits (lock at 19.9 us, 99.9 ppm): a listed miss
    ("lock at 19.9 us, trim_done at 18.06 us, band 5, freq error 99.9 ppm, gain -0.700 %, lol 0",
     (False, True)),
])
def test_judge_listed_compares_the_other_criteria(run_text, want):
    got = logic.judge_listed(result("a[tt,0,1]", passed=False, text=run_text),
                             {"a[tt,0,1]": logic.Listed("gain -0.707 %", -0.707)})
    assert got[:2] == want, got


def test_judge_listed_worse_says_both_figures():
    fail, lm, note = _listed_run(0.54, "gain +0.61 %")
    assert (fail, lm) == (True, False)
    assert "+0.54" in note and "+0.61" in note and "worse" in note


def test_a_listed_run_that_passes_fails():
    """A listed run that now passes (its gain within 0.5 %) is a failure: take it off."""
    assert _listed_run(0.54, "gain +0.31 %", passed=True)[:2] == (True, False)


def test_the_committed_list_reads_with_its_figures():
    """tests/cases/logic_listed_misses.txt: every line's figure read, each beyond 0.5 % but for a
    run listed for no trim_done."""
    keys = set()
    for line in logic.LISTED.read_text().splitlines():
        k = line.split("#", 1)[0].split()
        if k:
            keys.add(k[0])
    got = logic.read_listed(logic.LISTED.read_text(), keys)
    assert got and all(abs(v.gain_pct) > cc.GAIN_PCT or v.no_done for v in got.values())


# ---- the output word, and the mirror beside another logic ----

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending logic_changed_cases): rudi_ctrl's outputs now carry bal[5:0] "
    "after icp, so lock and rdata sit 6 bits higher and CONTROL_BITS is 29 "
    "(test_pack_and_unpack_with_bal)"))
def test_pack_and_unpack():
    out = {k: (1 << w) - 1 for k, w in cc.OUT_FIELDS}
    assert cc.pack_outputs(out) == (1 << cc.OUT_BITS) - 1
    out = {k: 0 for k, _ in cc.OUT_FIELDS}
    out.update(band=5, n=14, code=200, icp=2, lock=1, rdata=0x4123)
    w = cc.pack_outputs(out)
    assert w == 5 | 14 << 4 | 200 << 9 | 2 << 17 | 1 << 23 | 0x4123 << 27
    assert cc.unpack_outputs(w) == out
    assert cc.CONTROL_BITS == 23
    for k, v in (("band", 16), ("code", -1), ("lock", 2)):
        with pytest.raises(ValueError):
            cc.pack_outputs(dict(out, **{k: v}))
    assert cc.differing_outputs(w, w ^ (1 << 9)) == [("code", 200, 201)]
    assert cc.differing_outputs(w, w) == []


def test_pack_and_unpack_with_bal():
    out = {k: (1 << w) - 1 for k, w in cc.OUT_FIELDS}
    assert cc.pack_outputs(out) == (1 << cc.OUT_BITS) - 1
    out = {k: 0 for k, _ in cc.OUT_FIELDS}
    out.update(band=5, n=14, code=200, icp=2, bal=37, lock=1, rdata=0x4123)
    w = cc.pack_outputs(out)
    assert w == 5 | 14 << 4 | 200 << 9 | 2 << 17 | 37 << 23 | 1 << 29 | 0x4123 << 33
    assert cc.unpack_outputs(w) == out
    assert cc.CONTROL_BITS == 29
    for k, v in (("band", 16), ("code", -1), ("lock", 2), ("bal", 64)):
        with pytest.raises(ValueError):
            cc.pack_outputs(dict(out, **{k: v}))
    assert cc.differing_outputs(w, w ^ (1 << 9)) == [("code", 200, 201)]
    assert cc.differing_outputs(w, w) == []


def test_mirror_word_is_the_packed_word():
    ctrl = mc.RudiCtrl()
    ctrl.write(mc.CTRL, mc.ctrl_word(open_loop=1, band=9))
    for k in range(8):
        ctrl.clock(("ref", "ref_fall", "fb_fall", "fb")[k % 4], k & 1)
        o = ctrl.outputs()
        o["rdata"] = ctrl.read(mc.GAIN)
        assert cc.mirror_word(ctrl) == cc.pack_outputs(o)
    assert cc.unpack_outputs(cc.mirror_word(ctrl))["band"] == 9


def test_lockstep_finds_the_first_difference(params):
    case = [c for c in cc.build_cases(params) if c.name == "open_loop"][0]
    run = cc.Run(case, "tt", 0, 1)
    ls = cc.Lockstep()
    mirror = cc.MirrorLogic()
    n_ref = [0]

    def slipped(req):                 # the mirror, but band 1 lower from reference edge 40 on
        w = mirror.answer(req)
        if req[0] == "edge" and req[1] == "ref":
            n_ref[0] += 1
        if n_ref[0] >= 40 and req[0] == "edge":
            w -= 1
        ls.check(req, w)
        return w

    cc.drive(cc.schedule(run, params), slipped)
    assert ls.first_diff["ref_edge"] == 40
    assert ls.first_diff["outputs"] == [("band", case.args["band"] - 1, case.args["band"])]
    ls2 = cc.Lockstep()
    m2 = cc.MirrorLogic()

    def same(req):
        w = m2.answer(req)
        ls2.check(req, w)
        return w

    cc.drive(cc.schedule(run, params), same)
    assert ls2.first_diff is None and ls2.n_ref == case.cycles


def test_mirror_logic_refuses_an_unknown_request():
    with pytest.raises(ValueError):
        cc.MirrorLogic().answer(("jump", 1))


# ---- the write offset ----

@pytest.mark.parametrize("offset", [0, 3])
def test_the_offset_starts_the_schedule_later(params, offset):
    case = [c for c in cc.build_cases(params) if c.name == "direct_start"][0]
    reqs = []
    mirror = cc.MirrorLogic()

    def logged(req):
        reqs.append(req)
        return mirror.answer(req)

    rec, extra = cc.drive(cc.schedule(cc.Run(case, "tt", offset, 1), params), logged)
    refs = [r for r in reqs if r[0] == "edge" and r[1] == "ref"]
    assert len(refs) == case.cycles + offset
    wrote = [i for i, r in enumerate(refs) if r[3] is not None]
    assert wrote == [k + offset for k, _, _ in case.writes]
    assert rec.n_ref == case.cycles                  # the record counts from the schedule
    tref = 1.0 / float(params["fref_hz"])
    assert abs(rec.t_ref[0] - (offset + 1) * tref) < 0.1 * tref
    ok, text = cc.judge(case, rec, params, extra)
    assert ok, text                                  # cp_en 4 edges after the write


def test_run_mirror_is_the_schedule_on_the_mirror(params):
    case = [c for c in cc.build_cases(params) if c.name == "open_loop"][0]
    a, _ = cc.run_mirror(case, params, seed=2, offset=1)
    b, _ = cc.drive(cc.schedule(cc.Run(case, "x", 1, 2), params), cc.MirrorLogic().answer)
    assert a.t_fb == b.t_fb and a.summary() == b.summary()
    c, _ = cc.run_mirror(case, params, seed=3, offset=1)
    assert c.t_fb != a.t_fb                          # the seed moves the Plant's noise


# ---- the whole bench on one short run (cocotb and Icarus) ----

def run_bench(tmp_path, *args, cases="open_loop"):
    """The bench outside signoff (RUDI_CASES, a study switch, is refused under signoff): its
    folder is a fresh temporary one, made under tmp_path (TMPDIR)."""
    # its own process: under pytest, tests/ is on sys.path and its cocotb/ would hide cocotb
    env = dict(os.environ, TMPDIR=str(tmp_path), RUDI_CASES=cases)
    env.pop("PYTEST_CURRENT_TEST", None)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(logic.ROOT / "benches" / "logic.py")] +
                          list(args), capture_output=True, text=True, env=env, timeout=600)


def bench_folder(tmp_path):
    got = sorted(tmp_path.glob("rudi_logic_*"))
    assert len(got) == 1, got
    return got[0]


def test_the_bench_runs_one_case(tmp_path):
    p = run_bench(tmp_path, "--params", str(cc.params_files()[0][1]), "--workers", "1")
    out = p.stdout
    assert p.returncode == 0, out + p.stderr
    assert "case open_loop[tt,0,1]: PASS" in out
    assert "mirror: the same outputs at every edge" in out
    assert "\ncases = 1\n" in out and "\nfailures = 0\n" in out
    assert "\nreset_unknown_bits = 0\n" in out


def test_the_bench_fails_when_a_result_is_lost(tmp_path):
    """A simulator process whose results file loses its line: the bench cannot judge the run.
    Two processes where the machine lets this one use two cores, else one (the bench refuses more
    processes than usable cores): the two runs' lines are in the files either way."""
    workers = min(2, len(os.sched_getaffinity(0)))
    p = run_bench(tmp_path, "--params", str(cc.params_files()[0][1]), "--workers", str(workers),
                  cases="open_loop,direct_start")
    assert p.returncode == 0, p.stdout + p.stderr
    files = sorted(bench_folder(tmp_path).glob("cocotb_results_*.jsonl"))
    texts = [f.read_text() for f in files]
    keys = ["open_loop[tt,0,1]", "direct_start[tt,0,1]"]
    assert set(logic.parse_results(texts, keys)) == set(keys)
    both = "".join(texts).splitlines(keepends=True)
    assert len(both) == 2
    with pytest.raises(logic.CannotRun):
        logic.parse_results([both[0]], keys)
    with pytest.raises(logic.CannotRun):
        logic.parse_results([both[0], both[1][:len(both[1]) // 2]], keys)


def test_the_bench_refuses_its_study_switch_under_signoff(tmp_path, monkeypatch):
    """RUDI_CASES (fewer runs) under signoff: the bench cannot run, before any run is made."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for value in ("open_loop", ""):
        monkeypatch.setenv("RUDI_CASES", value)
        with pytest.raises(logic.CannotRun, match="study settings under signoff"):
            logic.main(["--params", str(cc.params_files()[0][1])])
    assert list(tmp_path.iterdir()) == []


def test_the_bench_refuses_a_missing_parameter_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(logic.CannotRun):
        logic.main(["--params", str(tmp_path / "nokit.json")])


# ---- CAL's stated bound, held on every run (cases.judge_run, MirrorLogic) ----

class _Summ:
    def summary(self):
        return {}


@pytest.mark.parametrize("cal, passed, words", [
    (cc.CAL_BOUND_CYCLES, True, "longest stay in CAL 8192 cycles"),
    (0, True, "longest stay in CAL 0 cycles"),
    (cc.CAL_BOUND_CYCLES + 1, False, "past its bound of 8192"),
    (None, False, "no record of the stays in CAL"),
    ("512", False, "no record of the stays in CAL")])
def test_judge_run_holds_every_run_to_the_cal_bound(monkeypatch, cal, passed, words):
    assert cc.CAL_BOUND_CYCLES == 64 * 128
    monkeypatch.setattr(cc, "judge", lambda case, rec, params, extra: (True, "ok"))
    extra = {} if cal is None else {"cal_longest_cycles": cal}
    run = cc.Run(cc.Case("a", 14, 96, 100, [], judge="lms"), "tt", 0, 1)
    ok, text, _ = cc.judge_run(run, _Summ(), {}, extra)
    assert ok is passed and words in text and text.startswith("ok")


def test_judge_run_keeps_a_miss_of_the_case_within_the_bound(monkeypatch):
    monkeypatch.setattr(cc, "judge", lambda case, rec, params, extra: (False, "gain +0.6 %"))
    run = cc.Run(cc.Case("a", 14, 96, 100, [], judge="lms"), "tt", 0, 1)
    ok, text, _ = cc.judge_run(run, _Summ(), {}, {"cal_longest_cycles": 300})
    assert not ok and text.startswith("gain +0.6 %")


def test_mirror_logic_counts_the_longest_stay_in_cal(monkeypatch):
    """Reference edges that leave the mirror in CAL, counted in a row; fb edges do not count."""
    states = iter([cc.mc.TRACK, cc.mc.CAL, cc.mc.CAL, cc.mc.TRACK, cc.mc.CAL, cc.mc.CAL,
                   cc.mc.CAL, cc.mc.TRACK, cc.mc.CAL])

    class Stub:
        state = cc.mc.IDLE

        def write(self, *a):
            pass

        def clock(self, kind, early):
            if kind == "ref":
                self.state = next(states)
    monkeypatch.setattr(cc, "mirror_word", lambda c: 0)
    m = cc.MirrorLogic()
    m.ctrl = Stub()
    for k in range(9):
        m.answer(("edge", "ref", 0, None))
        m.answer(("edge", "fb", 0, None))
    assert m.cal_longest == 3 and m.cal_run == 1


def test_a_case_may_run_the_plant_without_noise(params):
    quiet = [c for c in cc.build_cases(params) if c.name == "cal_near_int_4p0_quiet"][0]
    loud = [c for c in cc.build_cases(params) if c.name == "cal_near_int_4p0_noise"][0]
    assert not cc.make_plant(quiet, params)[0].noise          # the Plant's noise sources: none
    assert cc.make_plant(loud, params)[0].noise
    assert (quiet.nint, quiet.frac, loud.nint, loud.frac) == (15, 255, 15, 255)
    assert quiet.args["early_minus_lock_ps"] == -4.0
    at63, at0 = cc.balance_reach(params, -4.0)
    assert at63 < -1.0 < 1.0 < at0                    # bal can centre it: the judge wants that


# ---- judge_listed holds a listed run to every criterion but the one it is listed on ----

def test_missed_field_names_the_criteria_in_order():
    assert cc.missed_field([("lock", True), ("gain", False)]) == "missed: gain"
    assert cc.missed_field([("lock", False), ("ppm", True), ("gain", False)]) == \
        "missed: lock, gain"
    assert cc.missed_field([("lock", True)]) == "missed: none"
    assert logic.run_missed("gain +0.6 %; missed: lock, gain; longest stay in CAL 3 cycles") == \
        {"lock", "gain"}
    assert logic.run_missed("gain +0.1 %; missed: none") == set()
    assert logic.run_missed("gain +0.6 %") is None
    assert logic.run_missed("missed: gain; missed: gain") is None


_LISTED_ON_GAIN = {"a[tt,0,1]": logic.Listed("gain +0.700 %", 0.700)}
_LISTED_ON_DONE = {"a[tt,0,1]": logic.Listed("trim_done none, gain +0.329 %", 0.329, True)}
_CAL = ("lock at 3.448 us, lol 0, bal 17, cal_end 0, state 7, early's mean over the last 512 "
        "cycles 0.4961; expected centred; trim_done 1, gain +0.70 %%; missed: %s; longest stay "
        "in CAL 1101 cycles")


@pytest.mark.parametrize("listed,text,want", [
    # listed on the gain: the gain alone may be missed
    (_LISTED_ON_GAIN, _CAL % "gain", (False, True)),
    (_LISTED_ON_GAIN, _CAL % "centred, gain", (True, False)),
    (_LISTED_ON_GAIN, _CAL % "trim_done, gain", (True, False)),
    (_LISTED_ON_GAIN, _CAL % "held, gain", (True, False)),
    (_LISTED_ON_GAIN, _CAL % "gain, search_fail", (True, False)),
    # listed on trim_done: trim_done and the gain may be missed, nothing else
    (_LISTED_ON_DONE, _NO_DONE % "+0.329 %" + "; missed: trim_done", (False, True)),
    (_LISTED_ON_DONE, _NO_DONE % "+0.329 %" + "; missed: ppm, trim_done", (True, False)),
    # the field absent, or twice: the bench cannot tell what the run missed, a failure
    (_LISTED_ON_GAIN, "lock at 3.2 us, trim_done at 18 us, gain +0.700 %, lol 0", (True, False)),
    (_LISTED_ON_GAIN, _CAL % "gain" + "; missed: gain", (True, False)),
    # past CAL's bound, or no record of it: a failure whatever else
    (_LISTED_ON_GAIN, (_CAL % "gain").replace(
        "longest stay in CAL 1101 cycles", "longest stay in CAL 9000 cycles, past its bound of "
        "8192: a miss"), (True, False)),
    (_LISTED_ON_GAIN, (_CAL % "gain").replace(
        "longest stay in CAL 1101 cycles", "no record of the stays in CAL: a miss"),
     (True, False)),
])
def test_judge_listed_holds_every_other_criterion(listed, text, want):
    got = logic.judge_listed(result("a[tt,0,1]", passed=False, text=text, raw=True), listed)
    assert got[:2] == want, got

"""The logic bench's cases and measurement (tests/cocotb/cases.py), on the Python mirror.

The frequency error that the cases judge is a measurement: it is checked on fb edges with a
known frequency offset, both signs, and fails on too few or garbled edges. A few short cases run
the mirror around the loop model's Plant (the whole set, RTL and mirror, is benches/logic.py).
"""
import math

import pytest

from tests.cocotb import cases as cc


def record_with_offset(ppm, n=400, tref=4e-9):
    rec = cc.Record(tref)
    period = tref * (1 + ppm * 1e-6)
    rec.t_fb = [1e-7 + k * period for k in range(n)]
    return rec


@pytest.mark.parametrize("ppm", [50.0, -50.0, 200.0, 0.0])
def test_freq_error_known_offset(ppm):
    got = record_with_offset(ppm).freq_error_ppm()
    assert abs(got - abs(ppm)) < 0.01


def test_freq_error_uses_the_last_periods():
    rec = record_with_offset(0.0, n=300)
    # a slow start (the first 100 periods 1000 ppm long) must not count
    t0 = rec.t_fb[0]
    rec.t_fb = [t0 + k * 4e-9 * 1.001 for k in range(100)] + \
        [t0 + 100 * 4e-9 * 1.001 + k * 4e-9 for k in range(1, 301)]
    assert rec.freq_error_ppm(250) < 0.01
    assert rec.freq_error_ppm(300) > 100


def test_freq_error_refuses_bad_input():
    with pytest.raises(ValueError):
        record_with_offset(0.0, n=100).freq_error_ppm(250)
    rec = record_with_offset(0.0)
    rec.t_fb[-5] = rec.t_fb[-6]
    with pytest.raises(ValueError):
        rec.freq_error_ppm()
    rec = record_with_offset(0.0)
    rec.t_fb[-3] = math.nan
    with pytest.raises(ValueError):
        rec.freq_error_ppm()


@pytest.fixture(scope="module")
def params():
    return cc.load_params()


@pytest.mark.parametrize("name", ["ref_out_of_range_low", "ref_out_of_range_high",
                                  "ref_near_edge_low", "ref_near_edge_high",
                                  "direct_start", "open_loop"])
def test_short_cases_on_the_mirror(params, name):
    case = [c for c in cc.build_cases(params) if c.name == name][0]
    rec, extra = cc.run_mirror(case, params)
    ok, text = cc.judge(case, rec, params, extra)
    assert ok, text


def test_search_fail_criterion_can_fail(params):
    """The out-of-range criterion is not vacuous: a reachable reference does not meet it."""
    case = [c for c in cc.build_cases(params) if c.name == "ref_out_of_range_low"][0]
    case.fref = None
    case.writes = [(0, cc.mc.RATE, cc.mc.rate_word(14, 96)), (1, cc.mc.CTRL, cc.mc.ctrl_word())]
    rec, extra = cc.run_mirror(case, params)
    ok, text = cc.judge(case, rec, params, extra)
    assert not ok, text


def test_near_edge_cases_sit_between_the_slack_and_the_tolerance(params):
    """The near-edge references are beyond the end band's hold-level curve by more than the one
    count that an end band may miss by, and by less than the tolerance (4 counts of 64), so that
    the end-band test alone flags them."""
    for case in cc.build_cases(params):
        if not case.name.startswith("ref_near_edge"):
            continue
        f_end = cc.band_freq(params, case.args["end"])
        counts = 64.0 * abs(f_end / case.f_out(params) - 1.0)
        assert 1.5 < counts < 4.0, (case.name, counts)


def bad_case_and_reads(params):
    case = [c for c in cc.build_cases(params) if c.name == "bad_writes"][0]
    before = [0] * 16
    before[cc.mc.CTRL] = case.args["ctrl"]
    before[cc.mc.RATE] = cc.mc.rate_word(14, 96)
    before[cc.mc.GAIN] = 0x4100
    before[cc.mc.LMS] = 5
    before[cc.mc.SEQ] = 0x0430
    before[cc.mc.WIN] = 0x0440
    before[cc.mc.LOCK] = cc.mc.lock_word(4, 1, 0, 40)
    before[cc.mc.STATUS] = cc.mc.TRACK | 6 << 4 | 1 << 9
    before[cc.mc.COUNT] = 64
    before[cc.mc.GPRE] = case.args["gain_word"]
    reads = {case.reads[0]: list(before)}
    for k in case.reads[1:]:
        r = list(before)
        r[cc.mc.STATUS] |= 1 << 12
        reads[k] = r
    return case, reads


def test_bad_write_reads_known_answers(params):
    case, reads = bad_case_and_reads(params)
    assert cc.bad_write_reads(case, reads) == []
    k = case.reads[3]
    # RATE taken by a refused write; err not set; GAIN rescaled; an unused address not 0
    for addr, value in ((cc.mc.RATE, cc.mc.rate_word(17, 0)),
                        (cc.mc.STATUS, reads[k][cc.mc.STATUS] & ~(1 << 12)),
                        (cc.mc.GAIN, 0x4100 - 1500), (0xC, 0xFFFF)):
        bad = {kk: list(v) for kk, v in reads.items()}
        bad[k][addr] = value
        got = cc.bad_write_reads(case, bad)
        assert [(x[0], x[1]) for x in got] == [(k, addr)], (addr, got)
    # the LMS's own coarsest step is allowed: 128 LSB a cycle at k = 5 (a rescale's 9 %, 1500
    # LSB, is not, above)
    ok = {kk: list(v) for kk, v in reads.items()}
    ok[case.reads[1]][cc.mc.GAIN] += 128
    assert cc.bad_write_reads(case, ok) == []


def test_bad_write_reads_missing_or_garbled(params):
    case, reads = bad_case_and_reads(params)
    assert cc.bad_write_reads(case, {}) != []
    assert cc.bad_write_reads(case, None) != []
    short = dict(reads)
    del short[case.reads[-1]]
    assert cc.bad_write_reads(case, short)[0][:2] == (case.reads[-1], "all")
    short = dict(reads)
    short[case.reads[2]] = reads[case.reads[2]][:15]
    assert cc.bad_write_reads(case, short)[0][:2] == (case.reads[2], "all")
    # a start that was not in lock is not a check of anything
    idle = {kk: list(v) for kk, v in reads.items()}
    for v in idle.values():
        v[cc.mc.STATUS] &= ~(1 << 9)
    assert cc.bad_write_reads(case, idle) != []


def test_cold_start_judge_names_what_it_missed(params):
    """A cold start cut to 1500 cycles (6 us) on the mirror: locked, but no trim_done yet. The
    judge's text ends with the criteria missed, trim_done alone (the GAIN word written is the
    DTC's own, so the gain is within 0.5 %), as the logic bench's judge_listed reads them."""
    import dataclasses
    case = [c for c in cc.build_cases(params) if c.name == "cold_start_3p6"][0]
    case = dataclasses.replace(case, cycles=1500)
    rec, extra = cc.run_mirror(case, params)
    ok, text = cc.judge(case, rec, params, extra)
    assert not ok and text.endswith("missed: trim_done"), text
    # the first calibration, at the 512th cycle in TRACK, has begun by the run's end
    assert 0 < extra["cal_longest_cycles"] <= cc.CAL_BOUND_CYCLES


# ---- the calibration's guards and the loss count, as bench cases (each also held by the RTL's
# comparison with the mirror at every edge) ----

def _mirror_case(params, name):
    case = [c for c in cc.build_cases(params) if c.name == name][0]
    rec, extra = cc.run_mirror(case, params)
    return case, rec, extra


def test_cal_lock_loss_holds_bal_while_lock_is_0(params):
    import copy
    case, rec, extra = _mirror_case(params, "cal_lock_loss")
    ok, text = cc.judge(case, rec, params, extra)
    assert ok and text.endswith("missed: none"), text
    off = [x for x in rec.snap if x["k"] >= 3800 and not x["lock"]]
    assert len(off) >= 3                             # lock was 0 for some 250 cycles in CAL
    # bal moved while lock was 0: the judge names it
    bad = copy.deepcopy(rec)
    moved = [x for x in bad.snap if x["k"] >= 3800 and not x["lock"]]
    moved[-1]["bal"] += 1
    ok, text = cc.judge(case, bad, params, extra)
    assert not ok and "missed: bal_held" in text, text


def test_cal_end_restart_reads_the_clear(params):
    case, rec, extra = _mirror_case(params, "cal_end_restart")
    ok, text = cc.judge(case, rec, params, extra)
    assert ok, text
    assert (extra["reads"][6598][cc.mc.STATUS] >> 14) & 1 == 1
    assert (extra["reads"][6602][cc.mc.STATUS] >> 14) & 1 == 0
    kept = dict(extra, reads=dict(extra["reads"]))
    kept["reads"][6602] = list(extra["reads"][6598])            # cal_end still set after it
    ok, text = cc.judge(case, rec, params, kept)
    assert not ok and "missed: cal_end_cleared" in text, text
    ok, text = cc.judge(case, rec, params, dict(extra, reads={}))   # no reads: a miss
    assert not ok and "cal_end_set, cal_end_cleared" in text, text


def test_lone_bad_windows_leave_lock_up_with_a_loss_count_of_two(params):
    import copy
    case, rec, extra = _mirror_case(params, "lock_lone_bad_windows")
    ok, text = cc.judge(case, rec, params, extra)
    assert ok, text
    lost = copy.deepcopy(rec)
    lost.first["lol"] = 2610
    lost.rises["lock"].append(2700)
    ok, text = cc.judge(case, lost, params, extra)
    assert not ok and "missed: lol, held" in text, text

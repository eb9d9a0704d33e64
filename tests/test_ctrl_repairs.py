"""Icarus cases of the logic's repairs (docs/notes/logic-calibration.md, Repairs), each read from
the RTL's own outputs (tests/cases/ctrl_tb.sv) and, on the RTL of this tree, also compared with
the Python mirror edge by edge:

  wait_exit_write   a CTRL, RATE or GAIN word taken on the edge at which the sequencer would
                    leave WAIT: it stays in WAIT until the word is acknowledged (STATUS[13] = 0
                    on the edge it leaves), never comes back to WAIT (no relock from a RATE word
                    of a cold start), and GPRE keeps the written gain (no N_old / N_new rescale)
  no_update_done    lock lost for several trim_done windows while the LMS is armed (no update):
                    trim_done does not rise (act above its floor)
  dither_done       the dither stops at trim_done (the add word 128 on every later edge), and
                    its words on consecutive fb edges are uncorrelated while it runs

Each fails on the RTL before the repairs: RUDI_RTL_BEFORE = a folder holding that RTL's
rudi_*.sv (the tree of commit 39ad4d7, `git archive 39ad4d7 rtl`) runs the same checks on it,
compiled with OLD_PORTS (no bal port), with no mirror comparison, and they fail there
(the note has the run).
"""
import os
import random
from pathlib import Path

import pytest

from model import ctrl as mc
from tests.cocotb import ctrl_sim as cs

BEFORE = os.environ.get("RUDI_RTL_BEFORE")
K = {k: i for i, k in enumerate(cs.OUT_KEYS)}


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("repairs")
    if BEFORE:
        files = sorted(str(p) for p in Path(BEFORE).glob("rudi_*.sv")
                       if p.name != "rudi_accum.sv")
        if not files:
            raise RuntimeError("RUDI_RTL_BEFORE=%s holds no rudi_*.sv" % BEFORE)
        return cs.build_tb(folder, files, defines=("OLD_PORTS",))
    return cs.build_tb(folder)


def replay(vvp, stim, tmp_path):
    """The RTL's outputs for stim; on this tree's RTL also equal to the mirror's at every edge."""
    rtl = cs.run_rtl(vvp, stim, tmp_path)
    if not BEFORE:
        d = cs.first_difference(rtl, cs.run_mirror(stim), stim)
        assert d is None, d
    return rtl


def cycle(rec, e, fb_edges=1):
    """One reference cycle: ref rises and falls, then fb_edges fb pulses (fall, rise)."""
    rec.edge("ref", e)
    rec.edge("ref_fall", e)
    for _ in range(fb_edges):
        rec.edge("fb_fall", e)
        rec.edge("fb", e)


# ---------------------------------------------------------------------------------------------
# a word taken on the edge at which the sequencer leaves WAIT
# ---------------------------------------------------------------------------------------------

START = [(mc.SEQ, 0x0402), (mc.CTRL, mc.ctrl_word())]       # bias wait 8 cycles, search
WORDS = {"ctrl": (mc.CTRL, mc.ctrl_word(frac=0)),           # a new mode: the cfg word is sent
         "rate": (mc.RATE, mc.rate_word(12, 4)),
         "gain": (mc.GAIN, 0x4800)}


def wait_stim(extra=None, cycles=120):
    """The start above, one write an edge, then cycles of one fb edge each; extra = (k, addr,
    data): a write on the port before reference edge k (counted from the start's first write).
    Every edge's rdata is STATUS; a last ref_fall reads GPRE. Returns (stim, k of each ref)."""
    rec = cs.Recorder()
    rec.stim.append((6, mc.STATUS, 0))
    writes = [(k, a, d) for k, (a, d) in enumerate(START)]
    if extra:
        writes.append(extra)
    writes.sort()
    for k in range(cycles):
        while writes and writes[0][0] == k:
            _, a, d = writes.pop(0)
            rec.write(a, d)
        cycle(rec, k & 1)
    rec.stim.append((6, mc.GPRE, 0))
    rec.edge("ref", 0)
    return rec.stim


def exit_edge():
    """The reference edge (index k as wait_stim counts) at which the sequencer leaves WAIT
    without the extra write (from the mirror)."""
    c = mc.RudiCtrl()
    stim = wait_stim()
    k = -1
    was_wait = False
    for op, a, b in stim:
        if op == 4:
            c.write(a, b)
        elif op <= 3:
            c.clock(cs.KINDS[op], a)
            if op == 0:
                k += 1
                if c.state == mc.WAIT:
                    was_wait = True
                elif was_wait:
                    return k
    raise AssertionError("the sequencer never left WAIT")


def status_seq(rtl, stim):
    """(state, pend) after each rising reference edge, from the RTL's STATUS reads."""
    out, i = [], 0
    for op, a, b in stim:
        if op in (0, 1, 2, 3, 5):
            r = rtl[i]
            i += 1
            if op == 0:
                st = r[K["rdata"]]
                out.append((st & 15, (st >> 13) & 1))
    return out


@pytest.mark.parametrize("word", sorted(WORDS))
def test_wait_exit_write(vvp, tmp_path, word):
    e = exit_edge()
    addr, data = WORDS[word]
    stim = wait_stim((e, addr, data))
    rtl = replay(vvp, stim, tmp_path)
    seq = status_seq(rtl, stim)[:-1]
    left = [k for k in range(1, len(seq)) if seq[k - 1][0] == mc.WAIT and seq[k][0] != mc.WAIT]
    assert left, "never left WAIT"
    first = left[0]
    assert seq[first][1] == 0, "left WAIT at edge %d with the word pending (edge of the " \
        "write: %d)" % (first, e)
    assert len(left) == 1 and all(s != mc.WAIT for s, _ in seq[first:]), \
        "back to WAIT after leaving it at %d: %s" % (first, [s for s, _ in seq[first:first + 4]])
    gpre = rtl[-1][K["rdata"]]
    want = data if word == "gain" else 0x5000
    assert gpre == want, "GPRE 0x%04x, not 0x%04x" % (gpre, want)


# ---------------------------------------------------------------------------------------------
# trim_done after a loss of lock without an update
# ---------------------------------------------------------------------------------------------

def _armed_at_1500(limit):
    """Locked with the LMS armed (frac 97/256, early random), run to the LMS's 1500th counted
    edge within `limit` reference cycles: (the Recorder, its random stream)."""
    rng = random.Random(5)
    rec = cs.Recorder()
    for a, d in ((mc.RATE, mc.rate_word(14, 97)), (mc.GAIN, mc.gain_word(150.0)),
                 (mc.LMS, 6), (mc.LOCK, mc.lock_word(2, 1, 1, 0)),
                 (mc.CTRL, mc.ctrl_word(direct=1, band=7))):
        rec.write(a, d)
        cycle(rec, 0)
    k = 0
    while not (rec.ctrl.lms_arm_f and rec.ctrl.lms_cnt >= 1500):
        cycle(rec, rng.random() < 0.5)
        k += 1
        assert k < limit, "the LMS was not armed"
    return rec, rng


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending logic_changed_cases): the trim's schedule now counts updating "
    "edges alone (rtl/rudi_lms.sv), so with no update the coarse part does not end (coarse stays "
    "1); test_no_trim_done_and_no_schedule_without_updates holds the new behaviour"))
def test_no_trim_done_without_updates(vvp, tmp_path):
    """Locked with the LMS armed (frac 97/256), then fb at twice the reference from the LMS's
    1500th armed edge for 2600 reference cycles: lock falls at the first window, no update runs,
    and the coarse part's end and four fine windows pass with act = 0: trim_done stays 0."""
    rec, rng = _armed_at_1500(4000)
    n0 = len(rec.stim)
    for _ in range(2600):
        cycle(rec, rng.random() < 0.5, fb_edges=2)
    assert rec.ctrl.coarse == 0 and not rec.ctrl.lock
    rtl = replay(vvp, rec.stim, tmp_path)
    # the RTL's outputs from the loss on (one output line an edge)
    outs = rtl[len(rtl) - (len(rec.stim) - n0):]
    lock_after = [r[K["lock"]] for r in outs]
    assert lock_after[-1] == 0 and sum(lock_after) < 200
    done = [r[K["trim_f"]] for r in outs]
    assert max(done) == 0, "trim_done rose %d edges after the loss, with no update" % (
        done.index(1))


def test_no_trim_done_and_no_schedule_without_updates(vvp, tmp_path):
    """Locked with the LMS armed (frac 97/256), then fb at twice the reference from the LMS's
    1500th updating edge for 2600 reference cycles: lock falls at the first window, no update
    runs, and the trim's schedule stands still (coarse 1, the edge count as it was), so no
    window passes and trim_done stays 0 (the RTL's outputs, replayed)."""
    rec, rng = _armed_at_1500(6000)
    n0 = len(rec.stim)
    for _ in range(300):                 # lock falls within its first window (W = 64)
        cycle(rec, rng.random() < 0.5, fb_edges=2)
    cnt0 = rec.ctrl.lms_cnt
    for _ in range(2300):
        cycle(rec, rng.random() < 0.5, fb_edges=2)
    assert rec.ctrl.coarse == 1 and not rec.ctrl.lock
    assert rec.ctrl.lms_cnt == cnt0 and cnt0 < 2047, (cnt0, rec.ctrl.lms_cnt)
    rtl = replay(vvp, rec.stim, tmp_path)
    outs = rtl[len(rtl) - (len(rec.stim) - n0):]
    lock_after = [r[K["lock"]] for r in outs]
    # lock falls at the end of the first window of W = 64 cycles (6 output lines a cycle)
    assert lock_after[-1] == 0 and sum(lock_after) <= 64 * 6 + 12, sum(lock_after)
    done = [r[K["trim_f"]] for r in outs]
    assert max(done) == 0, "trim_done rose %d edges after the loss, with no update" % (
        done.index(1))


# ---------------------------------------------------------------------------------------------
# the dither: off at trim_done, white while on
# ---------------------------------------------------------------------------------------------

def test_dither_stops_at_trim_done_and_is_white(vvp, tmp_path):
    from tests.test_ctrl import lms_run
    rec, _ = lms_run(150.0, 140.0, cycles=4500, k=6, frac=97)
    rtl = replay(vvp, rec.stim, tmp_path)
    fb = [r for (op, _, _), r in zip([s for s in rec.stim if s[0] in (0, 1, 2, 3, 5)], rtl)
          if op == 2]
    done = [r[K["trim_f"]] for r in fb]
    assert 1 in done, "no trim_done in the run"
    t = done.index(1)
    after = [r[K["dither"]] for r in fb[t:]]
    assert len(after) > 300 and set(after) == {128}, sorted(set(after))[:5]
    on = [r[K["dither"]] for r in fb[:t] if r[K["dither"]] != 128][-2000:]
    assert len(on) > 1000
    m = sum(on) / len(on)
    var = sum((x - m) ** 2 for x in on) / len(on)
    cov = sum((a - m) * (b - m) for a, b in zip(on, on[1:])) / (len(on) - 1)
    assert abs(cov / var) < 0.1, "lag-1 correlation %.3f of the dither words" % (cov / var)

"""The pump-balance calibration's windows, its end at the first reversal and its bound
(rtl/rudi_bal.sv), the calibrations that the sequencer schedules from TRACK and its return on a
stuck early (rtl/rudi_seq.sv), and the LMS's schedule that counts updating edges
(rtl/rudi_lms.sv): known answers on the mirror (model/ctrl.py), each stimulus replayed in Icarus
and compared edge for edge (tests/cocotb/ctrl_sim.py).

Timing in these stimuli: lock rises at the 4th window of 64 cycles, the sequencer then enters
TRACK, and its first calibration comes at the 512th cycle in TRACK (STUCK_SETTLE); a window of
CAL_WIN = 128 cycles is decided at its 65th cycle of one value."""
import random

import pytest

from model import ctrl as mc
from tests.cocotb import ctrl_sim as cs


from tests.test_ctrl import agree, vvp  # noqa: F401  (the Icarus build and its comparison)


def cycles(rec, n, early_fn, log, fb_edges=1):
    """n reference cycles with fb_edges fb edges each (one: the fb count exactly W a window, so
    lock rises at the 4th window); early_fn(k, ctrl) gives early's level in cycle k. log gets
    (state, bal, cal_end, lock) after each cycle."""
    for k in range(n):
        e = early_fn(len(log), rec.ctrl)
        rec.edge("ref", e)
        rec.edge("ref_fall", e)
        for _ in range(fb_edges):
            rec.edge("fb_fall", e)
            rec.edge("fb", e)
        log.append((rec.ctrl.state, rec.ctrl.bal, rec.ctrl.cal_end, rec.ctrl.lock))


def start(lms_en=0, frac=0, rate=None):
    """A direct start (band 7), integer unless frac; RATE written one edge before CTRL."""
    rec = cs.Recorder()
    if rate is not None:
        rec.write(mc.RATE, rate)
        for kind in ("ref", "ref_fall", "fb_fall", "fb"):
            rec.edge(kind, 0)
    rec.write(mc.CTRL, mc.ctrl_word(frac=frac, direct=1, band=7, lms_en=lms_en))
    return rec


def stays(log):
    """[(first cycle in CAL, first cycle after it, bal at its end)]."""
    out, k0 = [], None
    for k, (st, bal, _, _) in enumerate(log):
        if st == mc.CAL and k0 is None:
            k0 = k
        elif st != mc.CAL and k0 is not None:
            out.append((k0, k, bal))
            k0 = None
    if k0 is not None:
        out.append((k0, None, log[-1][1]))
    return out


def test_the_lock_point_crossing_ends_the_stay_where_it_reverses(vvp, tmp_path):
    """early = 1 once bal is above 36 (the lock point crosses the threshold there): from 32 the
    stay steps up at every window (each decided at its 65th cycle of early = 0) to 37, where the
    next window reverses the sign: done at 37, cal_end 0, after 6 windows of 65 cycles."""
    rec = start()
    log = []
    cycles(rec, 2400, lambda k, c: 1 if c.bal > 36 else 0, log)
    s = stays(log)
    assert s, "no CAL"
    k0, k1, bal = s[0]
    assert bal == 37 and log[k1][2] == 0, s
    assert 6 * 65 <= k1 - k0 <= 6 * 65 + 4, (k0, k1)
    agree(vvp, rec.stim, tmp_path)


def test_the_crossing_from_above_ends_one_step_past_it(vvp, tmp_path):
    """The same crossing from the other side (early = 1 while bal is above 28): the stay steps
    down from 32 to 28 and ends there at the reversal, cal_end 0. The two directions give
    unequal ends (37 and 28), so a swapped sign or step fails one of them."""
    rec = start()
    log = []
    cycles(rec, 2400, lambda k, c: 1 if c.bal > 28 else 0, log)
    k0, k1, bal = stays(log)[0]
    assert bal == 28 and log[k1][2] == 0, stays(log)
    assert 5 * 65 <= k1 - k0 <= 5 * 65 + 4, (k0, k1)
    agree(vvp, rec.stim, tmp_path)


def test_a_centred_early_ends_on_a_tie_in_one_whole_window(vvp, tmp_path):
    """early alternating (half the cycles 1): no sign is decided before the window's 128th
    cycle, which ties; the stay ends there with bal unchanged."""
    rec = start()
    log = []
    cycles(rec, 1200, lambda k, c: k & 1, log)
    k0, k1, bal = stays(log)[0]
    assert bal == mc.BAL_MID and log[k1][2] == 0
    assert 128 <= k1 - k0 <= 132, (k0, k1)
    agree(vvp, rec.stim, tmp_path)


def test_a_stuck_early_walks_to_the_end_within_the_bound(vvp, tmp_path):
    """early stuck at 0: bal steps up every 65 cycles, one way, and the stay ends with cal_end 1
    at 63 after 31 steps and the window that would leave the range, 32 windows (the bound from the
    mid code is 33, downwards). Then (TRACK, early still stuck) the run limit takes the sequencer
    back to CAL although cal_end is set (it used to bar the return), which ends again at 63."""
    rec = start()
    log = []
    cycles(rec, 6000, lambda k, c: 0, log)
    s = stays(log)
    k0, k1, bal = s[0]
    assert bal == 63 and log[k1][2] == 1, s
    assert 32 * 65 <= k1 - k0 <= 32 * 65 + 4, (k0, k1)
    assert len(s) == 2 and s[1][2] == 63 and s[1][1] - s[1][0] <= 66, s
    assert log[-1][0] == mc.TRACK and log[-1][2] == 1
    agree(vvp, rec.stim, tmp_path)


def test_a_new_run_of_early_after_cal_end_calls_the_calibration_back(vvp, tmp_path):
    """early stuck at 0 until the first stay has ended at 63 (cal_end 1), then alternating for
    100 cycles (the run ends), then stuck at 1 (a new run): the run limit takes the sequencer back
    to CAL although cal_end is set (before, cal_end barred it, and a stuck early was never acted
    on again), and that stay steps bal down from 63."""
    rec = start()
    log = []
    cycles(rec, 3200, lambda k, c: 0, log)
    k_end = stays(log)[0][1]
    assert log[k_end][2] == 1 and all(x[0] == mc.TRACK for x in log[k_end:]), stays(log)
    cycles(rec, 100, lambda k, c: k & 1, log)
    k_run = len(log)                                    # the new run starts here
    cycles(rec, 1200, lambda k, c: 1, log)
    s = [x for x in stays(log) if x[0] > k_end]
    assert s and s[0][2] < 63, stays(log)
    # the run limit, 8 run_max cycles (run_max 40 after reset), and the sampling's few edges
    assert 8 * 40 <= s[0][0] - k_run <= 8 * 40 + 4, (s, k_run)
    agree(vvp, rec.stim, tmp_path)


def test_a_fresh_start_clears_cal_end_on_the_edge_that_ends_a_stay(vvp, tmp_path):
    """A CTRL write (a fresh start) clears a cal_end that is set; and one whose accepted write
    (the clear) lands on the edge where a stay at the range's end would set cal_end: the clear
    wins (before, cal_end <= 1 came after the clear in the same edge and STATUS[14] stayed set
    after the restart). STATUS is read at every edge, so the RTL's cal_end is compared."""
    rec = start()
    rec.stim.insert(0, (6, mc.STATUS, 0))       # STATUS on rdata at every edge: cal_end compared
    log = []
    cycles(rec, 6000, lambda k, c: 0, log)
    assert rec.ctrl.cal_end == 1
    # a fresh start clears a cal_end that is set
    rec.write(mc.CTRL, mc.ctrl_word(frac=0, direct=1, band=7, lms_en=0))
    cycles(rec, 3, lambda k, c: 0, log)
    assert rec.ctrl.cal_end == 0 and (rec.ctrl.read(mc.STATUS) >> 14) & 1 == 0, log[-3:]
    agree(vvp, rec.stim, tmp_path)
    # back to the range's end from a fresh calibration: find the edge that would end it
    probe = start()
    plog = []
    cycles(probe, 6000, lambda k, c: 0, plog)
    k_end = next(k for k, x in enumerate(plog) if x[2] == 1)
    rec2 = start()
    rec2.stim.insert(0, (6, mc.STATUS, 0))      # STATUS on rdata at every edge: cal_end compared
    log2 = []
    cycles(rec2, k_end - 1, lambda k, c: 0, log2)
    rec2.write(mc.CTRL, mc.ctrl_word(frac=0, direct=1, band=7, lms_en=0))
    cycles(rec2, 3, lambda k, c: 0, log2)
    assert rec2.ctrl.cal_end == 0, log2[-4:]
    agree(vvp, rec2.stim, tmp_path)


def test_bal_is_frozen_while_lock_is_0_in_cal(vvp, tmp_path):
    """In a stay (early stuck at 0, bal stepping up), fb at twice the reference for 300 cycles:
    lock falls at the end of its window, and bal does not move while lock is 0 (the stay's
    window restarts); the count back to one fb edge a cycle, lock returns and bal steps on."""
    rec = start()
    log = []
    cycles(rec, 900, lambda k, c: 0, log)                # into the first stay (TRACK + 512)
    assert log[-1][0] == mc.CAL and log[-1][1] > mc.BAL_MID, log[-1]
    k0 = len(log)
    cycles(rec, 300, lambda k, c: 0, log, fb_edges=2)
    off = [x for x in log[k0:] if not x[3]]
    assert len(off) > 150, "lock did not fall"
    assert len({x[1] for x in off}) == 1, sorted({x[1] for x in off})
    b_off = off[0][1]
    cycles(rec, 800, lambda k, c: 0, log)
    assert log[-1][1] > b_off, (b_off, log[-1])
    agree(vvp, rec.stim, tmp_path)


def test_a_loss_count_of_two_wants_two_bad_windows_in_a_row(vvp, tmp_path):
    """LOCK's loss count 2: in lock, one window with an extra fb edge leaves lock up; a good window
    after it clears the count, so a second lone bad window leaves it up too; two bad windows in a
    row take it down (each bad window: two fb edges in one of its cycles)."""
    rec = cs.Recorder()
    rec.write(mc.LOCK, mc.lock_word(4, 2, 0, 40))
    for kind in ("ref", "ref_fall", "fb_fall", "fb"):
        rec.edge(kind, 0)
    rec.write(mc.CTRL, mc.ctrl_word(frac=0, direct=1, band=7, lms_en=0))
    log = []
    alt = lambda k, c: k & 1                              # noqa: E731
    cycles(rec, 600, alt, log)
    assert log[-1][3] == 1, "no lock"

    def bad_window():
        cycles(rec, 1, alt, log, fb_edges=2)
        cycles(rec, 63, alt, log)
    bad_window()                                          # one bad window
    cycles(rec, 128, alt, log)                            # good windows
    assert all(x[3] for x in log[600:]), "lock fell on one bad window"
    bad_window()                                          # a lone bad window again
    cycles(rec, 64, alt, log)
    assert all(x[3] for x in log[600:]), "a good window did not clear the count"
    bad_window()
    bad_window()                                          # two in a row
    cycles(rec, 70, alt, log)
    assert not log[-1][3], "lock held through two bad windows in a row"
    agree(vvp, rec.stim, tmp_path)


def test_the_two_scheduled_cals_come_at_the_512th_and_2048th_track_cycle(vvp, tmp_path):
    """early alternating (centred): lock takes the sequencer from ACQ to TRACK (not to CAL), the
    first calibration comes at the 512th cycle in TRACK and ends on a tie, the second at the
    2048th (1536 TRACK cycles after the first ended) and ends on a tie; TRACK to the end."""
    rec = start()
    log = []
    cycles(rec, 3400, lambda k, c: k & 1, log)
    s = stays(log)
    assert len(s) == 2, s
    k_track = next(k for k, x in enumerate(log) if x[0] == mc.TRACK)
    assert all(x[0] != mc.CAL for x in log[:k_track]), "CAL before TRACK"
    assert s[0][0] - k_track == 512, (k_track, s)
    assert s[1][0] - s[0][1] == 1536, s
    assert all(x[0] == mc.TRACK for x in log[s[1][1]:]), s
    agree(vvp, rec.stim, tmp_path)


def test_the_trim_schedule_pauses_in_a_cal_from_track(vvp, tmp_path):
    """With the LMS on (fraction 96/256), the trim counts the edges it updates on: the coarse part
    (2048 updating edges) and the first fine window (1024) end later by the two scheduled CALs'
    lengths, so trim_done, with the same calm windows, comes that many cycles later than 3072
    TRACK cycles after arming."""
    rec = start(lms_en=1, frac=1, rate=mc.rate_word(14, 96))
    log, trim = [], []
    bits = random.Random(7)

    def early(k, c):
        trim.append(c.trim_f)
        return bits.getrandbits(1)          # no correlation with the residues: calm windows
    cycles(rec, 7000, early, log)
    s = stays(log)
    assert len(s) >= 2, s
    k_done = trim.index(1) if 1 in trim else None
    assert k_done is not None, "no trim_done"
    cal_len = sum(b - a for a, b, _ in s if b is not None and b <= k_done)
    # from the first TRACK cycle: 3072 updating edges, the sync's few edges, and the CALs' lengths
    t0 = next(k for k, x in enumerate(log) if x[0] == mc.TRACK)
    assert 3072 + cal_len <= k_done - t0 <= 3072 + cal_len + 8, (k_done, t0, cal_len)
    agree(vvp, rec.stim, tmp_path)

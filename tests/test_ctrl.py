"""rudi_ctrl in Icarus against its Python mirror (model/ctrl.py), and the logic's functions.

Every test replays its stimulus in the RTL (tests/cases/ctrl_tb.sv) and in the mirror and
requires the same outputs after every edge; the functional checks then read the outputs.
A missing iverilog or vvp is a failure, never a skip.
"""
import math
import random

import pytest

from model import ctrl as mc
from tests.cocotb import ctrl_sim as cs


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return cs.build_tb(tmp_path_factory.mktemp("ctrl"))


def agree(vvp, stim, tmp_path):
    rtl = cs.run_rtl(vvp, stim, tmp_path)
    mir = cs.run_mirror(stim)
    d = cs.first_difference(rtl, mir, stim)
    assert d is None, d
    return rtl


# ---------------------------------------------------------------------------------------------
# random edges and register writes
# ---------------------------------------------------------------------------------------------

def random_stimulus(seed, n_edges=24000):
    """Two unrelated clocks (the fb period changes by segment, sometimes equal to the
    reference's so that the lock detector and the LMS run), random early, random writes
    (valid and invalid), random read addresses and an occasional reset."""
    rng = random.Random(seed)
    stim = []
    t_ref, t_rf = 4000.0, 6000.0
    t_fb_rise, fb_high = 3000.0, True
    fb_period = 4000.0
    seg_left = 0
    early = 0
    good_regs = [
        (mc.SEQ, lambda: rng.randrange(0, 4) | rng.randrange(0, 6) << 8),
        (mc.WIN, lambda: (lambda w: w | rng.randrange(0, w // 8 + 1) << 8)(rng.randrange(8, 24))),
        (mc.LOCK, lambda: mc.lock_word(rng.randrange(1, 4), rng.randrange(1, 3),
                                       rng.randrange(0, 3), rng.choice([0, 0, 4, 8]))),
        (mc.RATE, lambda: mc.rate_word(rng.randrange(12, 17), rng.randrange(0, 256))),
        (mc.GAIN, lambda: rng.randrange(0, 65536)),
        (mc.LMS, lambda: rng.randrange(1, 16)),
        (mc.CTRL, lambda: mc.ctrl_word(run=rng.random() < 0.9, frac=rng.random() < 0.8,
                                       direct=rng.random() < 0.3, open_loop=rng.random() < 0.1,
                                       lms_en=rng.random() < 0.8, band_ovr=rng.random() < 0.3,
                                       icp_ovr=rng.random() < 0.3, band=rng.randrange(16),
                                       icp=rng.randrange(4))),
        (mc.STATUS, lambda: rng.choice([0, 1 << 10, 1 << 12, 0x1400])),
    ]
    bad_regs = [
        (mc.RATE, lambda: mc.rate_word(rng.choice([0, 5, 11, 17, 31]), rng.randrange(256))),
        (mc.CTRL, lambda: mc.ctrl_word(direct=1, open_loop=1)),
        (mc.LMS, lambda: rng.randrange(0, 65536) & 0xFFF0),
        (mc.WIN, lambda: rng.randrange(0, 8)),
        (mc.WIN, lambda: rng.randrange(3, 256) << 8 | rng.randrange(8, 24)),   # tolerance > W/8
        (mc.RATE, lambda: mc.rate_word(16, rng.randrange(1, 256))),            # N over 16
        (mc.STATUS, lambda: rng.randrange(0, 65536) | 1 << rng.choice([0, 4, 8, 9, 11, 15])),
        (mc.LOCK, lambda: rng.randrange(0, 65536) & ~0x7),
        (rng.randrange(8, 16), lambda: rng.randrange(0, 65536)),
    ]
    # start: small waits and windows so that the sequencer goes round its states
    stim.append((4, mc.SEQ, 0x0201))
    pend = [(mc.WIN, 0x0210), (mc.LOCK, mc.lock_word(2, 1, 1, 0)), (mc.CTRL, mc.ctrl_word())]
    while len(stim) < n_edges:
        if seg_left <= 0:
            seg_left = rng.randrange(200, 2000)
            fb_period = rng.choice([4000.0, 4000.0, 4000.0, rng.uniform(1500, 8000)])
        cand = [(t_ref, 0), (t_rf, 1), (t_fb_rise - 900.0 if fb_high else t_fb_rise,
                                         3 if fb_high else 2)]
        _, op = min(cand)
        if op == 0:
            t_ref += 4000.0
            seg_left -= 1
            if pend:
                a, d = pend.pop(0)
                stim.append((4, a, d))
            elif rng.random() < 0.03:
                a, f = rng.choice(bad_regs if rng.random() < 0.3 else good_regs)
                stim.append((4, a, f()))
            if rng.random() < 0.02:
                stim.append((6, rng.randrange(16), 0))
            if rng.random() < 0.0005:
                stim.append((5, 0, 0))
        elif op == 1:
            t_rf += 4000.0
        elif op == 3:
            fb_high = False
        else:
            fb_high = True
            t_fb_rise += fb_period * rng.uniform(0.999, 1.001) if fb_period == 4000.0 else \
                fb_period * rng.uniform(0.9, 1.1)
        if rng.random() < 0.3:
            early = rng.randrange(2)
        stim.append((op, early, 0))
    return stim


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_edges_and_writes(vvp, tmp_path, seed):
    stim = random_stimulus(seed)
    rtl = agree(vvp, stim, tmp_path)
    # the random run must have reached the sequencer's states that matter, or it proves little
    states = set()
    ctrl = mc.RudiCtrl()
    for op, a, b in stim:
        if op <= 3:
            ctrl.clock(cs.KINDS[op], a)
            states.add(ctrl.state)
        elif op == 4:
            ctrl.write(a, b)
        elif op == 5:
            ctrl.reset()
    assert {mc.WAIT, mc.SEARCH, mc.ACQ, mc.DWAIT} <= states, states
    assert any(r[8] == 1 for r in rtl), "lock never rose in the random run"


def test_mirror_sees_a_difference(vvp, tmp_path):
    """The comparison can fail: a mirror whose accumulator rounds down disagrees."""
    stim = random_stimulus(4, 4000)
    rtl = cs.run_rtl(vvp, stim, tmp_path)

    class Slip(mc.RudiCtrl):
        def _fb_rise(self):
            super()._fb_rise()
            if self.code > 0:
                self.code -= 1
    mir = cs.run_mirror(stim, Slip())
    assert cs.first_difference(rtl, mir, stim) is not None


# ---------------------------------------------------------------------------------------------
# band search on a synthetic VCO (fixed frequency a band, 5.5 % apart, band 0 the fastest)
# ---------------------------------------------------------------------------------------------

F_BAND = [5.0e9 * (1 - 0.055) ** b for b in range(16)]     # 5.0 GHz (band 0) .. 2.15 GHz (15)
QUICK = [(mc.SEQ, 0x0402)]                                  # settle 4, wait 8 cycles


def search(f_ref, rate=None, extra=()):
    writes = list(QUICK) + ([(mc.RATE, rate)] if rate is not None else []) + list(extra)
    writes.append((mc.CTRL, mc.ctrl_word()))
    return cs.synthetic_vco(f_ref, F_BAND, writes, 600)


@pytest.mark.parametrize("f_out", [3.0e9, 3.6e9, 4.0e9, 2.3e9, 4.9e9])
def test_band_search_nearest(vvp, tmp_path, f_out):
    n = 14.375
    rec = search(f_out / n)
    o = rec.ctrl.outputs()
    want = min(range(16), key=lambda b: abs(F_BAND[b] - f_out))
    # the counts resolve 1/64 of the frequency: the chosen band is the nearest, or its
    # neighbour when the two are within one count of each other
    assert rec.ctrl.state == mc.ACQ and not o["search_fail"]
    ok = {want}
    for b in (want - 1, want + 1):
        if 0 <= b < 16 and abs(abs(F_BAND[b] - f_out) - abs(F_BAND[want] - f_out)) < f_out / 64:
            ok.add(b)
    assert o["band"] in ok, (o["band"], want)
    assert o["hold"] == 0 and o["cp_en"] == 1
    agree(vvp, rec.stim, tmp_path)


@pytest.mark.parametrize("f_out,end", [(1.7e9, 15), (6.2e9, 0)])
def test_band_search_fails_outside_the_range(vvp, tmp_path, f_out, end):
    """A reference that no band can serve: search_fail, never a quiet end band."""
    rec = search(f_out / 14.375)
    o = rec.ctrl.outputs()
    assert o["search_fail"] == 1 and rec.ctrl.state == mc.FAIL
    assert o["band"] == end and o["cp_en"] == 0 and o["hold"] == 1
    assert (rec.ctrl.read(mc.STATUS) >> 8) & 1
    agree(vvp, rec.stim, tmp_path)


def test_band_search_tolerance_edge():
    """Just inside the tolerance passes, just outside fails, at an inner band (band 7 of a VCO
    whose bands 8..15 are 18 % lower than F_BAND's: a gap that no band serves)."""
    f_gap = F_BAND[:8] + [f * 0.82 for f in F_BAND[8:]]
    f7 = f_gap[7]

    def run(counts):
        writes = list(QUICK) + [(mc.CTRL, mc.ctrl_word())]
        return cs.synthetic_vco(f7 * (1 - counts / 64.0) / 14.375, f_gap, writes, 600)
    inside, outside = run(3.0), run(6.0)          # 3 and 6 counts fast at band 7
    assert inside.ctrl.outputs()["search_fail"] == 0 and inside.ctrl.outputs()["band"] == 7
    assert outside.ctrl.outputs()["search_fail"] == 1 and outside.ctrl.outputs()["band"] == 7


@pytest.mark.parametrize("end,counts,fails", [(15, 1.0, 0), (15, 2.5, 1), (15, -3.0, 0),
                                              (0, 1.0, 0), (0, 2.5, 1), (0, -3.0, 0)])
def test_band_search_end_bands(vvp, tmp_path, end, counts, fails):
    """At an end band the search fails when the count misses the target outwards (too fast at
    band 15, too slow at band 0) by more than one count, however wide the tolerance; inwards
    only the tolerance counts. counts > 0: the target that many counts beyond the end band.
    The end bands are 12 % from their neighbours, so that an end band is the nearest one for a
    target 3 counts inwards too."""
    f_wide = [F_BAND[1] / 0.88] + F_BAND[1:15] + [F_BAND[14] * 0.88]
    beyond = counts / 64.0 if end == 15 else -counts / 64.0
    writes = list(QUICK) + [(mc.CTRL, mc.ctrl_word())]
    rec = cs.synthetic_vco(f_wide[end] * (1 - beyond) / 14.375, f_wide, writes, 600)
    o = rec.ctrl.outputs()
    assert o["band"] == end and o["search_fail"] == fails, (o["band"], o["search_fail"])
    assert rec.ctrl.state == (mc.FAIL if fails else mc.ACQ)
    agree(vvp, rec.stim, tmp_path)


# ---------------------------------------------------------------------------------------------
# sign-LMS on a synthetic error: an ideal loop, the DTC's true gain G_true codes a VCO period
# ---------------------------------------------------------------------------------------------

# why cases written for the trim's schedule of before miss (the listed misses below)
CAL_PAUSE = ("the calibrations in TRACK (rtl/rudi_seq.sv: at its 512th and 2048th cycle in lock) "
             "pause the trim, whose schedule now counts updating edges (rtl/rudi_lms.sv)")


def lms_run(g_true, g0, cycles=4000, frac=96, nint=14, k=6, noise=0.0, seed=1, ctrl=None,
            offset=0.0):
    """The reference sits at the mean of the corrected fb edges; early = 1 when edge j's
    corrected time (in VCO periods) is before the mean of the last 64 edges plus offset (the
    early detector's offset from the loop's lock point; 0: none). Edges in lock
    coincide: per reference cycle fb falls (ramp start), fb rises, the reference rises, then
    falls. Returns the Recorder and the gain trace."""
    rng = random.Random(seed)
    rec = cs.Recorder()
    if ctrl is not None:
        rec.ctrl = ctrl
    c = rec.ctrl
    writes = [(mc.RATE, mc.rate_word(nint, frac)), (mc.GAIN, mc.gain_word(g0)),
              (mc.LMS, k), (mc.LOCK, mc.lock_word(2, 2, 1, 0)),
              (mc.CTRL, mc.ctrl_word(direct=1, band=7))]
    t_edge = 0.0           # divider edge time in VCO periods
    devs = []
    early = 0
    trace = []
    presented = [c.outputs()["n"], c.outputs()["n"]]
    for j in range(cycles):
        rec.edge("fb_fall", early)
        code_used = c.outputs()["code"]                 # the code edge j uses
        n_j = presented[-2]                             # N of cycle j: presented two clocks ago
        t_edge += n_j
        corrected = t_edge + code_used / g_true + rng.gauss(0.0, noise)
        dev = corrected - j * (nint + frac / 256.0)
        rec.edge("fb", early)
        presented.append(c.outputs()["n"])
        window = devs[-64:] or [dev]
        mean = sum(window) / len(window)
        devs.append(dev)
        # reference edge j: early for pair j appears after it
        if writes:
            rec.write(*writes.pop(0))
        rec.edge("ref", early)
        early = 1 if dev < mean + offset else 0
        rec.edge("ref_fall", early)
        trace.append(c.outputs()["gain"])
    return rec, trace


@pytest.mark.parametrize("g_true,g0", [(150.0, 135.0), (150.0, 165.0), pytest.param(
    200.0, 180.0, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "listed miss (signoff/pending logic_changed_cases): trim_done after the case's 4000 "
        "cycles: %s" % CAL_PAUSE)))])
def test_lms_converges(vvp, tmp_path, g_true, g0):
    """As first written: 4000 cycles (test_lms_converges_past_the_calibrations runs 6000)."""
    _converges(vvp, tmp_path, g_true, g0, 4000)


def _converges(vvp, tmp_path, g_true, g0, cycles):
    rec, trace = lms_run(g_true, g0, cycles=cycles)
    assert rec.ctrl.state == mc.TRACK and rec.ctrl.lock
    final = trace[-1]
    assert abs(final - g_true) <= 1.5, (g0, final)
    # it moved the right way all along the first half of the distance
    loaded = trace.index(g0)
    moved = [g for g in trace[loaded:] if abs(g - g0) > 1e-9]
    assert moved and (moved[0] - g0) * (g_true - g0) > 0
    assert rec.ctrl.outputs()["trim_done"] == 1
    agree(vvp, rec.stim, tmp_path)


@pytest.mark.parametrize("g_true,g0", [(150.0, 135.0), (150.0, 165.0), (200.0, 180.0)])
def test_lms_converges_past_the_calibrations(vvp, tmp_path, g_true, g0):
    """The trim converges to within 1.5 codes, moving the right way first, and sets trim_done,
    in 6000 cycles: the calibrations in TRACK pause it (its schedule counts updating edges), so
    the 4000 cycles of test_lms_converges no longer hold trim_done at a 10 % start."""
    _converges(vvp, tmp_path, g_true, g0, 6000)


def test_lms_sign_matters():
    """A mirror with the update's sign turned round walks away from the true gain."""
    class Flip(mc.RudiCtrl):
        def _fb_rise(self):
            self.e_q ^= 1
            super()._fb_rise()
            self.e_q ^= 1
    _, trace = lms_run(150.0, 140.0, cycles=3000, ctrl=Flip())
    assert abs(trace[-1] - 150.0) > 8.0


def test_lms_step_register():
    """k sets the step: in the coarse part's first gear (shift k - 3) k = 8 moves 4 times as fast
    as k = 10 while the sign is clear."""
    _, t10 = lms_run(150.0, 130.0, cycles=350, k=10)
    _, t8 = lms_run(150.0, 130.0, cycles=350, k=8)
    d10, d8 = t10[-1] - 130.0, t8[-1] - 130.0
    assert d10 > 0 and 3.0 < d8 / d10 < 5.0 and t8[-1] < 148.0, (d8, d10)


def armed_steps(k=6, cycles=3600, g0=140.0, updating=False, **kw):
    """lms_run's ideal loop, one entry a reference cycle from the first armed one: the step of
    each cycle (codes), trim_done, the gear and coarse flag after it. updating: the entries of
    the edges where the LMS updates (lms_run, before trim_done) and of those from trim_done on
    alone (the edges that the trim's schedule counts; a CAL from TRACK pauses it)."""
    class Rec(mc.RudiCtrl):
        def _fb_rise(self):
            armed, g = self.lms_arm_f, self.l_q
            counts = self.trim_f or self.lms_run_f
            super()._fb_rise()
            self.log.append((armed, abs(self.l_q - g) / 32768.0, self.trim_f, self.gear,
                             self.coarse, counts))
    c = Rec()
    c.log = []
    rec, trace = lms_run(150.0, g0, cycles=cycles, k=k, ctrl=c, **kw)
    first = [e[0] for e in c.log].index(1)
    log = c.log[first:]
    if updating:
        log = [e for e in log if e[5]]
    return [e[:5] for e in log], rec, trace


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending logic_changed_cases): the case counts armed fb edges; "
    + CAL_PAUSE))
def test_lms_gears_then_fine_and_done_timing():
    """The coarse part (2048 armed fb edges) starts at shift k - 3 and only ever shifts finer,
    one gear at a time, at most 512 edges a gear; then shift k; trim_done not before 3072 edges,
    where the gain is loaded with the window's mean (one step, not bounded by 2^(1-k)); after
    it the gain word is held. As first written, in armed edges
    (test_lms_gears_then_fine_and_done_timing_in_updating_edges counts updating ones)."""
    _gears_then_fine(armed_steps(k=6, cycles=4400, g0=120.0)[0], 6)


def test_lms_gears_then_fine_and_done_timing_in_updating_edges():
    """The same schedule counted in the edges where the LMS updates (rtl/rudi_lms.sv: a CAL from
    TRACK pauses it): 2048 of them in gears from shift k - 3, then shift k, trim_done not before
    3072, the gain held after it."""
    _gears_then_fine(armed_steps(k=6, cycles=6000, g0=120.0, updating=True)[0], 6)


def _gears_then_fine(log, k):
    gears = [e[3] for e in log[:2048]]
    assert gears[0] == 0 and all(0 <= b - a <= 1 for a, b in zip(gears, gears[1:]))
    assert all(gears[i] >= min(i // 512, mc.GEARS) for i in range(2048)), gears[::256]
    assert max(gears) == mc.GEARS == 3
    first = max(e[1] for e in log[1:256])
    assert first <= 2.0 ** (1 - (k - 3)), first
    assert all(e[4] == 0 for e in log[2049:]) and all(e[4] == 1 for e in log[:2047])
    done = [e[2] for e in log]
    assert 1 not in done[:3071] and 1 in done, done.index(1) if 1 in done else None
    t = done.index(1)
    fine = max(e[1] for e in log[2050:t])
    assert fine <= 2.0 ** (1 - k) and 4.0 < first / fine < 16.0, (first, fine)
    after = max(e[1] for e in log[t + 1:])
    assert after == 0.0 and len(log) - t > 500, after


def test_lms_holds_after_done_at_every_fraction():
    """After trim_done the gain word is held, at frac[4:0] != 0 (97/256, 256 residues) too: the
    dither stops there, and a tracking sign-LMS without it wandered over the rounding's step
    (0.66 % in the model bench's trim rows at ss_hot; docs/notes/logic-calibration.md). (The
    logic of before tracked at shift k here, with the dither on.)"""
    k = 6
    log, _, _ = armed_steps(k=k, cycles=4400, g0=140.0, frac=97)
    done = [e[2] for e in log]
    assert 1 in done
    t = done.index(1)
    after = [e[1] for e in log[t + 1:]]
    assert len(after) > 500 and max(after) == 0.0, max(after)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending logic_changed_cases; docs/notes/trim-margin.md): the logic now holds the gain "
    "word after trim_done at every fraction (the dither stops there), so no update comes after it: "
    "max(after) is 0.0 (model/ctrl.py mirror, 14 + 97/256, k = 6, from 140 codes)"))
def test_lms_tracks_after_done_where_the_fraction_uses_many_codes():
    """frac[4:0] != 0 (16 or more residues): after trim_done the LMS goes on at shift k (dither on);
    frac[4:0] = 0 (96/256, 8 residues: the test above) it holds the word."""
    k = 6
    log, _, _ = armed_steps(k=k, cycles=4400, g0=140.0, frac=97)
    done = [e[2] for e in log]
    assert 1 in done
    t = done.index(1)
    after = [e[1] for e in log[t + 1:]]
    assert len(after) > 500 and 0.0 < max(after) <= 2.0 ** (1 - k), max(after)


def test_lms_done_loads_the_window_mean():
    """At trim_done the gain word becomes the mean of the gain over the 1024 edges before."""
    class Rec(mc.RudiCtrl):
        def _fb_rise(self):
            trim0 = self.trim_f
            super()._fb_rise()
            self.hist.append(self.l_q)
            if self.trim_f and not trim0:
                self.at = len(self.hist) - 1
    c = Rec()
    c.hist, c.at = [], None
    lms_run(150.0, 140.0, cycles=4000, k=6, ctrl=c)
    assert c.at is not None
    window = c.hist[c.at - 1024:c.at]
    assert c.hist[c.at] == sum(window) // 1024


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending logic_changed_cases): no trim_done within the case's 3600 "
    "cycles: " + CAL_PAUSE))
def test_lms_dither_only_while_trimming():
    """While the LMS trims the code is floor(r G + u), u the dither, uniform over 0 to 2 codes:
    code - r G lies in (-1, 2) and has the mean 1/2 when r G is spread over its fraction; after
    trim_done, and with the LMS off, the code is round(r G) (the dither stops at trim_done)."""
    _dither_only_while_trimming(3600)


def _dither_only_while_trimming(cycles):
    class Rec(mc.RudiCtrl):
        def _fb_rise(self):
            gw = self.l_q >> 8
            exact = min((self.acc * gw + 16384) >> 15, 255) if self.mode_f else 0
            cont = self.acc * gw / 32768.0
            state = (self.lms_arm_f, self.trim_f)
            super()._fb_rise()
            self.log.append((state, self.code - exact, self.code - cont))
    c = Rec()
    c.log = []
    lms_run(150.0, 140.0, cycles=cycles, k=6, ctrl=c)
    trimming = [x for (a, t), _, x in c.log if a and not t]
    other = [d for (a, t), d, _ in c.log if not (a and not t)]
    done = [d for (a, t), d, _ in c.log if a and t]
    assert len(trimming) > 3000 and all(-1.0 < x < 2.0 for x in trimming)
    assert abs(sum(trimming) / len(trimming) - 0.5) < 0.05
    assert max(trimming) > 1.8 and min(trimming) < -0.8
    assert other and set(other) == {0}
    assert done and set(done) == {0}


def test_lms_dither_only_while_trimming_past_the_calibrations():
    """test_lms_dither_only_while_trimming's criteria over 6000 cycles, so that trim_done comes
    after the calibrations in TRACK have paused the trim."""
    _dither_only_while_trimming(6000)


def test_lms_dither_is_white():
    """The dither words of consecutive fb edges are independent (the LFSR steps nine times an
    edge): their lag-1 correlation is small, where the one-shift LFSR's words (u(j+1) = 2 u(j)
    mod 512 plus a bit) correlated at about 0.5; each word is nine new bits."""
    c = mc.RudiCtrl()
    words = []
    for _ in range(4000):
        x = c.lfsr
        for _ in range(mc.DITHER_STEPS):
            x = ((x << 1) | (((x >> 15) ^ (x >> 13) ^ (x >> 12) ^ (x >> 10)) & 1)) & 0xFFFF
        words.append(x & 511)
        c.lfsr = x
    m = sum(words) / len(words)
    var = sum((w - m) ** 2 for w in words) / len(words)
    cov = sum((a - m) * (b - m) for a, b in zip(words, words[1:])) / (len(words) - 1)
    assert abs(m - 255.5) < 10 and abs(cov / var) < 0.05, (m, cov / var)
    one = []
    x = 0xACE1
    for _ in range(4000):
        x = ((x << 1) | (((x >> 15) ^ (x >> 13) ^ (x >> 12) ^ (x >> 10)) & 1)) & 0xFFFF
        one.append(x & 511)
    m1 = sum(one) / len(one)
    v1 = sum((w - m1) ** 2 for w in one) / len(one)
    c1 = sum((a - m1) * (b - m1) for a, b in zip(one, one[1:])) / (len(one) - 1)
    assert c1 / v1 > 0.4, c1 / v1


@pytest.mark.parametrize("codes", [3.0, -3.0])
@pytest.mark.xfail(strict=True, raises=AttributeError, reason=(
    "listed miss (signoff/pending logic_changed_cases): the offset trim this case measures was "
    "removed from the logic (rtl/rudi_lms.sv; docs/notes/logic-calibration.md), so the mirror has "
    "no `ofs`; the case's gain assertion stands alone in the case below"))
def test_lms_offset_trim_centres_early(codes):
    """An early detector that flips `codes` DTC codes (in time) away from the loop's lock point:
    the offset trim moves the code of the edges whose pattern bit is 1 by o/2 = codes against
    the mean (o, 1/16 code, within a code of 32 codes), and the gain still trims (a plain
    sign-LMS there sees early mostly one value)."""
    class Rec(mc.RudiCtrl):
        def _fb_rise(self):
            super()._fb_rise()
            if self.lms_arm_f and not self.trim_f:
                self.ofs_log.append(self.ofs)
    c = Rec()
    c.ofs_log = []
    rec, trace = lms_run(150.0, 140.0, cycles=4000, k=6, ctrl=c, offset=codes / 150.0)
    tail = c.ofs_log[-1000:]
    o_mean = sum(tail) / len(tail) / 16.0
    assert abs(o_mean / 2 - codes) < 1.0, o_mean
    assert abs(trace[-1] - 150.0) <= 1.5, trace[-1]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending logic_changed_cases): with early 3 codes off the loop's lock "
    "point and the offset trim removed the sign-LMS ends at 145.11 (+3 codes) and 145.32 (-3 "
    "codes) against 150 +- 1.5 (model/ctrl.py mirror; this harness's early does not follow bal, "
    "so the pump-balance calibration cannot act in it)"))
@pytest.mark.parametrize("codes", [3.0, -3.0])
def test_lms_gain_trims_with_early_off_its_lock_point(codes):
    """The gain assertion of test_lms_offset_trim_centres_early, as written there: an early
    detector that flips `codes` DTC codes away from the loop's lock point, and the gain still
    trims to within 1.5 codes of 150."""
    rec, trace = lms_run(150.0, 140.0, cycles=4000, k=6, offset=codes / 150.0)
    assert abs(trace[-1] - 150.0) <= 1.5, trace[-1]



def test_band_no_glitch_at_search_end(vvp, tmp_path):
    """The band goes from the search's last trial straight to its result: never, for a
    cycle, back to the band from before the search (3 here, from an open-loop write)."""
    rec = search(3.6e9 / 14.375, extra=[(mc.CTRL, mc.ctrl_word(open_loop=1, band=3))])
    outs = cs.run_mirror(rec.stim)
    bands = [o[cs.OUT_KEYS.index("band")] for o in outs]
    start = bands.index(3)
    start += bands[start:].index(8)           # the first trial
    assert rec.ctrl.outputs()["band"] != 3 and 3 not in bands[start:]
    agree(vvp, rec.stim, tmp_path)


def test_reset_band_is_the_middle(vvp, tmp_path):
    """After reset the band lines give band 8 (band 0, the fastest, runs above the divider's
    4.4 GHz at the hold level at two of the three corners' parameter files)."""
    rec = cs.Recorder()
    ref_edges(rec, 3)
    assert rec.ctrl.outputs()["band"] == 8 and rec.ctrl.state == mc.IDLE
    agree(vvp, rec.stim, tmp_path)


# ---------------------------------------------------------------------------------------------
# registers, modes and timing
# ---------------------------------------------------------------------------------------------

def ref_edges(rec, n, early=0):
    for _ in range(n):
        rec.edge("ref", early)
        rec.edge("ref_fall", early)


def test_direct_start_timing(vvp, tmp_path):
    """cp_en rises at the DIRECT_CYCLES-th rising clk_ref edge after the one taking the write."""
    rec = cs.Recorder()
    rec.write(mc.GAIN, mc.gain_word(133))
    ref_edges(rec, 2)
    rec.write(mc.CTRL, mc.ctrl_word(direct=1, band=7, lms_en=0))
    rec.edge("ref", 0)                     # takes the write
    seen = []
    for k in range(1, 8):
        rec.edge("ref_fall", 0)
        rec.edge("ref", 0)
        seen.append(rec.ctrl.outputs()["cp_en"])
    assert seen.index(1) + 1 == mc.DIRECT_CYCLES
    o = rec.ctrl.outputs()
    assert o["band"] == 7 and o["bias_en"] == 1 and o["hold"] == 0 and o["dtc_en"] == 1
    agree(vvp, rec.stim, tmp_path)


def test_open_loop(vvp, tmp_path):
    rec = cs.Recorder()
    rec.write(mc.CTRL, mc.ctrl_word(open_loop=1, band=3))
    ref_edges(rec, 3)
    o = rec.ctrl.outputs()
    assert (o["bias_en"], o["cp_en"], o["hold"], o["dtc_en"], o["band"]) == (1, 0, 0, 1, 3)
    assert rec.ctrl.state == mc.OPEN_ST
    agree(vvp, rec.stim, tmp_path)


def test_integer_mode(vvp, tmp_path):
    rec = cs.synthetic_vco(3.6e9 / 14, F_BAND, list(QUICK) + [
        (mc.RATE, mc.rate_word(14, 80)), (mc.CTRL, mc.ctrl_word(frac=0))], 700)
    o = rec.ctrl.outputs()
    assert o["dtc_en"] == 0 and o["code"] == 0 and o["n"] == 14
    assert rec.ctrl.state in (mc.ACQ, mc.TRACK)
    codes = [s for s in cs.run_mirror(rec.stim)[-200:]]
    assert all(r[2] == 0 and r[1] == 14 for r in codes)
    agree(vvp, rec.stim, tmp_path)


def test_register_refusals(vvp, tmp_path):
    rec = cs.Recorder()
    c = rec.ctrl
    checks = []

    def wr(a, d):
        rec.write(a, d)
        ref_edges(rec, 1)
        return c.read(mc.STATUS) >> 12 & 1

    def clear():
        wr(mc.STATUS, 1 << 12)

    rate0 = c.read(mc.RATE)
    checks.append(("nint 17 refused", wr(mc.RATE, mc.rate_word(17, 3)) == 1 and
                   c.read(mc.RATE) == rate0))
    clear()
    checks.append(("nint 11 refused", wr(mc.RATE, mc.rate_word(11, 3)) == 1 and
                   c.read(mc.RATE) == rate0))
    clear()
    checks.append(("nint 12 taken", wr(mc.RATE, mc.rate_word(12, 3)) == 0 and
                   c.read(mc.RATE) == mc.rate_word(12, 3)))
    checks.append(("nint 16 taken", wr(mc.RATE, mc.rate_word(16, 0)) == 0 and
                   c.read(mc.RATE) == mc.rate_word(16, 0)))
    checks.append(("N over 16 refused", wr(mc.RATE, mc.rate_word(16, 1)) == 1 and
                   c.read(mc.RATE) == mc.rate_word(16, 0)))
    clear()
    checks.append(("step 0 refused", wr(mc.LMS, 0) == 1 and c.read(mc.LMS) == 5))
    clear()
    checks.append(("step 15 taken", wr(mc.LMS, 15) == 0 and c.read(mc.LMS) == 15))
    checks.append(("window 0 refused", wr(mc.WIN, 0x0400) == 1 and c.read(mc.WIN) == 0x0440))
    clear()
    checks.append(("window 3 clamped", wr(mc.WIN, 0x0103) == 1 and c.read(mc.WIN) == 0x0108))
    clear()
    checks.append(("tolerance W/8 taken", wr(mc.WIN, 0x0840) == 0 and c.read(mc.WIN) == 0x0840))
    checks.append(("tolerance over W/8 refused", wr(mc.WIN, 0x0940) == 1 and
                   c.read(mc.WIN) == 0x0840))
    clear()
    checks.append(("tolerance over the clamped W/8 refused", wr(mc.WIN, 0x0203) == 1 and
                   c.read(mc.WIN) == 0x0840))
    clear()
    checks.append(("lock count 0 clamped", wr(mc.LOCK, mc.lock_word(0, 0, 1, 8)) == 1 and
                   c.read(mc.LOCK) == mc.lock_word(1, 1, 1, 8)))
    clear()
    checks.append(("open and direct refused",
                   wr(mc.CTRL, mc.ctrl_word(direct=1, open_loop=1)) == 1 and
                   c.state == mc.IDLE))
    clear()
    checks.append(("read-only write refused", wr(mc.COUNT, 5) == 1))
    clear()
    checks.append(("GPRE write refused", wr(mc.GPRE, 0x1234) == 1 and c.read(mc.GPRE) == 0x5000))
    clear()
    checks.append(("STATUS read-only bit refused", wr(mc.STATUS, 1 << 8) == 1))
    clear()
    checks.append(("STATUS lol clear taken", wr(mc.STATUS, 1 << 10) == 0))
    checks.append(("unused address refused", wr(0xF, 0) == 1))
    clear()
    checks.append(("err clears", wr(mc.STATUS, 1 << 12) == 0))
    checks.append(("GAIN reads back", (wr(mc.GAIN, 0x4321), ref_edges(rec, 0))[0] == 0 and
                   c.read(mc.GPRE) == 0x4321))
    bad = [name for name, ok in checks if not ok]
    assert not bad, bad
    agree(vvp, rec.stim, tmp_path)


def test_rate_change_searches_again(vvp, tmp_path):
    """A RATE write in lock goes back through the hold wait and a new search, and the gain
    word is carried over, scaled by N_old / N_new (rounded to the nearest LSB)."""
    rec = search(3.0e9 / 14.375)
    assert rec.ctrl.state == mc.ACQ
    b0 = rec.ctrl.outputs()["band"]
    # a new rate: 3.9 GHz at the same reference
    writes = list(QUICK) + [(mc.GAIN, mc.gain_word(150.0)), (mc.CTRL, mc.ctrl_word())] + \
        [(mc.STATUS, 0)] * 500 + [(mc.RATE, mc.rate_word(16, 0))]
    more = cs.synthetic_vco(3.0e9 / 14.375, F_BAND, writes, 1200)
    assert more.ctrl.state in (mc.ACQ, mc.TRACK)
    # 3.0 GHz x 16 / 14.375 = 3.34 GHz: a faster band, a lower code
    assert more.ctrl.outputs()["band"] < b0
    seen = set()
    c = mc.RudiCtrl()
    for op, a, b in more.stim:
        if op <= 3:
            c.clock(cs.KINDS[op], a)
            seen.add(c.state)
        elif op == 4:
            c.write(a, b)
    assert mc.WAIT in seen and mc.SEARCH in seen
    want = math.floor(150.0 * 128 * 14.375 / 16.0 + 0.5)
    assert more.ctrl.read(mc.GPRE) == want, (more.ctrl.read(mc.GPRE), want)
    assert more.ctrl.outputs()["gain"] == want / 128
    agree(vvp, more.stim, tmp_path)


@pytest.mark.parametrize("g,n_old,n_new", [(150.0, (14, 96), (16, 0)), (511.99, (12, 0), (16, 255)),
                                           (100.0, (16, 255), (12, 0)), (0.0, (13, 7), (15, 9))])
def test_gain_scaling_arithmetic(g, n_old, n_new):
    """rudi_gscale's division: floor((G N_old + N_new/2) / N_new), saturated at 0xFFFF."""
    c = mc.RudiCtrl()
    c.gain_rd = mc.gain_word(g)
    c.rate_old = mc.rate_word(*n_old)
    c.rate_q = mc.rate_word(*n_new)
    new = c._gscale(1, c.fields())
    for k, v in new.items():
        setattr(c, k, v)
    for _ in range(60):
        new = c._gscale(0, c.fields())
        for k, v in new.items():
            setattr(c, k, v)
        if c.gs_load:
            break
    no, nn = mc.rate_word(*n_old), mc.rate_word(*n_new)
    want = min(0xFFFF, (mc.gain_word(g) * no + nn // 2) // nn)
    assert c.gs_load and c.gs_gain == want


# ---------------------------------------------------------------------------------------------
# lock waits for early to change; a relock's trim starts fine (docs/notes/logic-lock-false-loss.md)
# ---------------------------------------------------------------------------------------------

def locked_cycles(rec, n, early_fn, k0=0):
    """n reference cycles with one fb edge each (the count exactly W a window): ref, its fall,
    fb's fall, fb's rise. early_fn(k) gives early's level in cycle k. Returns lock by cycle."""
    seen = []
    for k in range(k0, k0 + n):
        e = early_fn(k)
        rec.edge("ref", e)
        rec.edge("ref_fall", e)
        rec.edge("fb_fall", e)
        rec.edge("fb", e)
        seen.append(rec.ctrl.outputs()["lock"])
    return seen


@pytest.mark.parametrize("quiet", [200, pytest.param(300, marks=pytest.mark.xfail(
    strict=True, raises=AssertionError, reason=(
        "listed miss (signoff/pending logic_changed_cases): lock now rises from the fb count at the "
        "4th window (cycle 263) whether early has changed or not (rtl/rudi_lock.sv), before early "
        "changes at 300; at 200 the case still holds")))])
def test_lock_waits_for_early_to_change(vvp, tmp_path, quiet):
    """Exact counts from the start of ACQ but early held at 0 for `quiet` cycles (the phase
    pulled in from one side, under the 320-cycle run limit): lock does not rise before early
    changes, and rises at the end of the first window in which it does (lock count 4, W 64)."""
    rec = cs.Recorder()
    rec.write(mc.CTRL, mc.ctrl_word(frac=0, direct=1, band=7, lms_en=0))
    seen = locked_cycles(rec, 900, lambda k: 0 if k < quiet else k & 1)
    first = seen.index(1)
    assert first > quiet, (first, quiet)
    assert first <= quiet + 64 + 2, (first, quiet)
    assert all(seen[first:]), "lock fell"
    agree(vvp, rec.stim, tmp_path)



@pytest.mark.parametrize("quiet", [200, 100000])
def test_lock_does_not_wait_for_early(vvp, tmp_path, quiet):
    """Exact counts from the start of ACQ with early held at 0 for `quiet` cycles (a lock point
    away from early's threshold, or for good): lock rises at the 4th window all the same (lock
    count 4, W 64: from the fb count), and is held (the run limit raises no loss of lock: it
    returns the sequencer to its calibration, which steps bal up while early is 0)."""
    rec = cs.Recorder()
    rec.write(mc.CTRL, mc.ctrl_word(frac=0, direct=1, band=7, lms_en=0))
    seen = locked_cycles(rec, 900, lambda k: 0 if k < quiet else k & 1)
    first = seen.index(1)
    assert 4 * 64 <= first <= 4 * 64 + 8, first
    assert all(seen[first:]), "lock fell"
    assert rec.ctrl.lol == 0
    if quiet > 900:
        assert rec.ctrl.bal > mc.BAL_MID and rec.ctrl.state == mc.CAL
    agree(vvp, rec.stim, tmp_path)


def test_lock_rises_without_a_quiet_start(vvp, tmp_path):
    """early changing from the start: lock at the 4th window, as before (4 x 64 cycles)."""
    rec = cs.Recorder()
    rec.write(mc.CTRL, mc.ctrl_word(frac=0, direct=1, band=7, lms_en=0))
    seen = locked_cycles(rec, 400, lambda k: k & 1)
    first = seen.index(1)
    assert 4 * 64 <= first <= 4 * 64 + 8, first
    agree(vvp, rec.stim, tmp_path)


def test_relock_trim_starts_fine(vvp, tmp_path):
    """The gain word rescaled at a relock sets warm: the LMS waits in its fine part (coarse 0);
    a GAIN write on the port clears it and the next trim starts coarse again."""
    rec = cs.Recorder()
    rec.write(mc.GAIN, mc.gain_word(140.0))
    locked_cycles(rec, 2, lambda k: 0)
    rec.write(mc.CTRL, mc.ctrl_word(direct=1, band=7))
    locked_cycles(rec, 20, lambda k: k & 1)
    c = rec.ctrl
    assert c.state == mc.ACQ and c.warm == 0 and c.coarse == 1
    rec.write(mc.RATE, mc.rate_word(15, 32))       # a relock (band search)
    locked_cycles(rec, 120, lambda k: k & 1, 20)
    assert c.state != mc.TRACK and c.warm == 1 and c.lms_fine_f == 1 and c.coarse == 0
    assert c.read(mc.GPRE) == math.floor(140.0 * 128 * (14 + 96 / 256) / (15 + 32 / 256) + 0.5)
    rec.write(mc.GAIN, mc.gain_word(140.0))
    locked_cycles(rec, 8, lambda k: k & 1, 140)
    assert c.warm == 0 and c.lms_fine_f == 0 and c.coarse == 1
    agree(vvp, rec.stim, tmp_path)


# ---------------------------------------------------------------------------------------------
# the register words' crossing into the fb domain (rtl/rudi_fbcfg.sv, rtl/CROSSINGS.md)
# ---------------------------------------------------------------------------------------------

def lock_cycles(rec, n, writes=None, k0=0):
    """n reference cycles with the edges of lock: fb falls, the reference rises (a due write
    taken), fb rises with it, the reference falls. writes: {cycle: (addr, data)}."""
    for k in range(k0, k0 + n):
        rec.edge("fb_fall", k & 1)
        if writes and k in writes:
            rec.write(*writes[k])
        rec.edge("ref", k & 1)
        rec.edge("fb", k & 1)
        rec.edge("ref_fall", k & 1)
        yield k


def test_latencies_in_lock(vvp, tmp_path):
    """With fb running in lock: a GAIN word written at E - 1 is in the LMS register from fb edge
    E + 2 (its own edge + 3), a RATE word is used from fb edge E + 3 (n of the new ratio), and cp_en
    rises at the 4th reference edge after a direct CTRL write, as before the request and
    acknowledge; STATUS[13] is set from the write's edge to the acknowledge at E + 5."""
    g = mc.gain_word(140.0)
    rec = cs.Recorder()
    c = rec.ctrl
    writes = {10: (mc.GAIN, g), 11: (mc.CTRL, mc.ctrl_word(direct=1, band=7)),
              30: (mc.RATE, mc.rate_word(12, 4))}
    gain_at = n_at = cp_at = None
    pend = {}
    for k in lock_cycles(rec, 40, writes):
        if gain_at is None and (c.l_q >> 8) == g:
            gain_at = k
        if n_at is None and k >= 30 and c.outputs()["n"] in (12, 13):
            n_at = k
        if cp_at is None and c.outputs()["cp_en"]:
            cp_at = k
        pend[k] = (c.read(mc.STATUS) >> 13) & 1
    assert (gain_at, cp_at, n_at) == (13, 15, 33)
    assert [pend[k] for k in range(29, 37)] == [0, 1, 1, 1, 1, 1, 0, 0]
    agree(vvp, rec.stim, tmp_path)


def test_writes_while_fb_is_stopped(vvp, tmp_path):
    """RATE, GAIN, CTRL (and a second RATE) written while fb is stopped: STATUS[13] stays set,
    the sequencer stays in WAIT past its bias wait, the fb words keep their reset values; once
    fb runs, the fb side ends with the last words written, pending clears and the search
    starts."""
    rec = cs.Recorder()
    c = rec.ctrl
    for a, d in [(mc.SEQ, 0x0401), (mc.RATE, mc.rate_word(13, 7)), (mc.GAIN, 0x4321),
                 (mc.CTRL, mc.ctrl_word()), (mc.RATE, mc.rate_word(12, 4))]:
        rec.write(a, d)
        ref_edges(rec, 1)
    ref_edges(rec, 40)
    assert (c.read(mc.STATUS) >> 13) & 1 and c.state == mc.WAIT
    assert (c.nint_f, c.frac_f, c.l_q >> 8) == (14, 96, 0x5000)
    list(lock_cycles(rec, 20, k0=50))
    assert not (c.read(mc.STATUS) >> 13) & 1 and c.state == mc.SEARCH
    assert (c.mode_f, c.nint_f, c.frac_f, c.l_q >> 8) == (1, 12, 4, 0x4321)
    agree(vvp, rec.stim, tmp_path)


def test_fb_domain_leaves_reset_on_its_second_edge(vvp, tmp_path):
    """The fb domain's reset synchroniser: after rst_n rises the accumulator works from the third
    rising fb edge (the reset words, 14 + 96/256 and gain 160: code 0, then round(96/256 x 160)
    = 60 at the fourth)."""
    rec = cs.Recorder()
    codes = []
    for k in lock_cycles(rec, 6):
        codes.append(rec.ctrl.outputs()["code"])
    # the fourth edge gives round(96/256 x 160) = 60, then 120 and round(32/256 x 160) = 20
    assert codes == [0, 0, 0, 60, 120, 20], codes
    agree(vvp, rec.stim, tmp_path)

"""Python mirror of rtl/rudi_ctrl.sv, cycle-true on its two clocks.

Each method below is one module of rtl/ and reads like it: at a clock edge every register of the
domain (and edge) takes its next value from the values before the edge, as the RTL's
non-blocking assignments do. tests/test_ctrl.py runs the RTL in Icarus and this mirror on the same
random edges and register writes and requires equal outputs after every edge.

    ctrl = RudiCtrl()              # after reset
    ctrl.write(addr, data)         # put a write on the port; the next "ref" edge takes it
    ctrl.clock(kind, early)        # one edge: "ref", "ref_fall", "fb", "fb_fall"; early = its level
    ctrl.outputs()                 # dict(band, n, code, icp, dtc_en, cp_en, hold, bias_en, bal,
                                   #      lock, lol, search_fail, trim_done, gain)
    ctrl.read(addr)                # rdata for addr (the read port is combinational)
    ctrl.reset()                   # rst_n pulsed low
    ctrl.pend()                    # STATUS[13]: a word on its way to the fb domain

The fb domain's reset synchroniser (rs1, rs2) holds it in reset for two rising fb edges after a
reset; the register words reach it by the request and acknowledge of the class Xfer
(rtl/rudi_xfer.sv; rtl/CROSSINGS.md lists every crossing).

The register map, sequencer states and their timing: the header of rtl/rudi_ctrl.sv,
docs/registers.md and docs/sequence.md.
"""

# register addresses
CTRL, RATE, GAIN, LMS, SEQ, WIN, LOCK, STATUS, COUNT, GPRE = range(10)
# CTRL bits
RUN, FRAC, DIRECT, OPEN, LMS_EN, BAND_OVR, ICP_OVR = (1 << k for k in range(7))
# STATUS's write-1-to-clear bits (lol, err); a 1 in any other bit of a STATUS write is refused
STATUS_W1C = 1 << 10 | 1 << 12
# sequencer states
IDLE, WAIT, SEARCH, FAIL, OPEN_ST, DWAIT, ACQ, TRACK, CAL = range(9)
STATE_NAMES = ("IDLE", "WAIT", "SEARCH", "FAIL", "OPEN", "DWAIT", "ACQ", "TRACK", "CAL")
# the pump-current table of rudi_ctrl (parameter ICP_BY_NINT), nint = 12 .. 16
ICP_BY_NINT = (1, 1, 1, 1, 1)
# cp_en rises at this many rising clk_ref edges after the one that takes a direct CTRL write
DIRECT_CYCLES = 4

M10 = 0x3FF
END_SLACK = 1            # counts by which an end band may miss the target outwards (search)
TOL_SHIFT = 3            # WIN: a search tolerance above W >> TOL_SHIFT is refused
L_MAX = (1 << 24) - 1
EMA_SHIFT = 3
COARSE_EDGES = 2048      # armed fb edges of the trim's coarse part (gears), then the fine part
GEARS = 3                # the coarse part starts at shift k - GEARS (at least 0) and shifts one
                         # gear finer at each reversal of a GEAR_WINDOW window's net; k after
GEAR_WINDOW = 256
GEAR_MAXW = 2            # a gear lasts at most this many gear windows
DITHER_BITS = 9          # the trim's dither: lfsr[8:0], 0 to 2 codes in 1/256 code, added
                         # before the code's rounding (rudi_frac), until trim_done
DITHER_STEPS = 9         # the LFSR's shifts an fb edge (nine new bits for each dither word)
ROUND_HALF = 128         # the add word outside the trim: 1/2 code, the rounding
DONE_WINDOW = 1024       # trim_done: a window of this many fb edges whose net gain change
DONE_RATIO = 4           # is at most 1/DONE_RATIO of the sum of its steps' magnitudes
ACT_FLOOR_SHIFT = 20     # and whose act (sum of |step|) is at least 2^(ACT_FLOOR_SHIFT - k)
BAL_MID = 32             # the pump's balance word after reset (no trim; rudi_bal)
BAL_MAX = 63
MID_CAL = 2048          # rudi_seq: TRACK cycles of a start before its one mid-trim CAL
STUCK_SETTLE = 512      # rudi_seq: TRACK cycles before a stuck early takes it to CAL
CAL_WIN = 128           # rudi_bal's window (at most; it ends once its sign is decided)



def ctrl_word(run=1, frac=1, direct=0, open_loop=0, lms_en=1, band_ovr=0, icp_ovr=0, band=0,
              icp=0):
    """The CTRL register's value for these fields."""
    return (run * RUN | frac * FRAC | direct * DIRECT | open_loop * OPEN | lms_en * LMS_EN |
            band_ovr * BAND_OVR | icp_ovr * ICP_OVR | (band & 15) << 8 | (icp & 3) << 12)


def rate_word(nint, frac):
    return (nint & 31) << 8 | (frac & 255)


def gain_word(g):
    """The GAIN register's value (9.7 fixed point) nearest to g codes a VCO period."""
    w = int(round(g * 128))
    if not 0 <= w <= 0xFFFF:
        raise ValueError("gain %r outside 0 .. 511.99" % g)
    return w


def lock_word(lock_n=4, loss_n=1, ftol=0, run_max=40):
    return (lock_n & 7) | (loss_n & 7) << 3 | (ftol & 15) << 6 | (run_max & 63) << 10


def gray(b):
    return b ^ (b >> 1)


def gray_to_bin(g):
    b = 0
    for i in range(9, -1, -1):
        b |= (((b >> (i + 1)) & 1) ^ ((g >> i) & 1)) << i
    return b


class Xfer:
    """rtl/rudi_xfer.sv: one word sent from the reference domain to the fb domain by a request and
    an acknowledge. Reference side: req, dirty, hold (rising clk_ref), the acknowledge's
    rudi_sync (am0, am1 falling, ack_r rising); fb side: cs0..cs2 (falling clk_fb), take, ack_f,
    q_r (rising clk_fb). resend = 0: a word equal to the one the fb side holds is not sent."""

    def __init__(self, init, resend):
        self.init = init
        self.resend = resend
        self.reset()

    def reset(self):
        self.req = self.dirty = 0
        self.hold = self.init
        self.am0 = self.am1 = self.ack_r = 0
        self.reset_fb()

    def reset_fb(self):
        self.cs = (0, 0, 0)
        self.take = self.ack_f = 0
        self.q_r = self.init

    @property
    def pend(self):
        return int(self.req != self.ack_r or bool(self.dirty))

    def q(self):
        """The word the fb logic uses in this fb period (the bypass while take = 1)."""
        return self.hold if self.take else self.q_r

    def ref_rise(self, ld, d):
        busy = self.req != self.ack_r
        if (ld or self.dirty) and not busy:
            self.dirty = 0
            if self.resend or d != self.hold:
                self.hold = d
                self.req ^= 1
        elif ld:
            self.dirty = 1
        self.ack_r = self.am1

    def ref_fall(self):
        self.am0, self.am1 = self.ack_f, self.am0

    def fb_fall(self):
        self.cs = (self.req, self.cs[0], self.cs[1])

    def fb_rise(self):
        if self.take:
            self.q_r = self.hold
        self.take = int(self.cs[1] != self.cs[2])
        self.ack_f = self.cs[2]


class RudiCtrl:
    def __init__(self):
        self.pending = None
        # the clocks' levels: the reference starts low, fb high (fb is high except from the
        # DTC's ramp start to its trip); an "edge" to the level a clock already has is no edge
        self.level = {"ref": 0, "fb": 1}
        self.reset()

    # ---- reset (every flop of both domains to its constant) ----
    def reset(self):
        self.pending = None
        # rudi_regs
        self.ctrl_q = 0x0012
        self.rate_q = 0x0E60
        self.gain_q = 0x5000
        self.lms_q = 0x0005
        self.seq_q = 0x0430
        self.win_q = 0x0440
        self.lock_q = lock_word(4, 1, 0, 40)
        self.rate_old = 0x0E60
        self.lol = 0
        self.err = 0
        self.ctrl_wr = 0
        self.rate_wr = 0
        # rudi_seq
        self.state = IDLE
        self.band_q = 8
        self.wcnt = 0
        self.bias_en = self.hold = self.cp_en = self.dtc_en = self.search_fail = 0
        # rudi_gscale (st: 0 idle, 1 wait, 3 multiply, 2 divide)
        self.gs_st = 0
        self.gs_cnt = 0
        self.gs_num = 0
        self.gs_rem = 0
        self.gs_q = 0
        self.gs_den = 0
        self.gs_load = 0
        self.gs_gain = 0
        # rudi_bandsearch (st: 0 idle, 1 settle, 2 count)
        self.bs_st = 0
        self.bs_step = 0
        self.bs_cnt = 0
        self.bs_c0 = 0
        self.bs_trial = 0
        self.bs_best = 0
        self.bs_best_err = M10
        self.bs_best_fast = 0
        self.bs_done = 0
        self.bs_result = 0
        self.bs_fail = 0
        self.bs_count = 0
        # rudi_lock
        self.lk_e_n = 0
        self.lk_e_r = 0
        self.lk_e_prev = 0
        self.lk_run = 0
        self.lk_wcnt = 1
        self.lk_c0 = 0
        self.lk_good = 0
        self.lk_bad = 0
        self.lock = 0
        self.lol_set = 0
        self.lk_count = 0
        # rudi_bal, and rudi_seq's recal
        self.bal = BAL_MID
        self.bal_wc = 0
        self.bal_ones = 0
        self.bal_dir = 0
        self.cal_done = 0
        self.cal_end = 0
        self.recal = 0
        self.tcnt = 0           # rudi_seq: reference cycles in TRACK before the mid-trim CAL
        self.ncal = 0           # rudi_seq: the scheduled CALs of this start so far (0, 1, 2)
        self.stuck_q = 0        # rudi_seq: stuck at the edge before (a CAL on its rise)
        # rudi_fbcount
        self.fb_bin = 0
        self.fb_gray = 0
        self.g1 = 0
        self.g2 = 0
        self.fb_cnt_q = 0
        # icp, LMS enables
        self.icp = ICP_BY_NINT[2]
        self.lms_run_r = 0
        self.lms_arm_r = 0
        # rudi_sync (ref -> fb): {lms_run, lms_arm, warm}: two falling-edge flops (sl_m, sl_s),
        # then the rising-edge output register (lms_run_f, lms_arm_f, lms_fine_f)
        self.sl_m = (0, 0, 0)
        self.sl_s = (0, 0, 0)
        self.lms_fine_f = 0
        self.warm = 0
        self.lms_run_f = 0
        self.lms_arm_f = 0
        # the fb domain's reset synchroniser (rudi_rstsync): rs2 = 0 holds the fb domain in reset
        self.rs1 = self.rs2 = 0
        # rudi_fbcfg: three request/acknowledge channels (rudi_xfer), and the words as the fb logic
        # used them at its last rising edge (mode_f .. gain_f, gload, k_f)
        self.x_cfg = Xfer((1 << 13) | (14 << 8) | 96, resend=0)
        self.x_gain = Xfer(0x5000, resend=1)
        self.x_k = Xfer(5, resend=0)
        self.k_f = 5
        self.mode_f = 1
        self.nint_f = 14
        self.frac_f = 96
        self.gain_f = 0x5000
        self.gload = 0
        # rudi_frac
        self.acc = 0
        self.res_q = 0
        self.res_e = 0
        self.code = 0
        self.n = 14
        # rudi_lms
        self.l_q = 0x5000 << 8
        self.m_q = 0x8000
        self.e_q = 0
        self.e_r = 0
        self.r_e = 0
        self.coarse = 1
        self.gear = 0
        self.gw = 0
        self.psg = 0
        self.lms_cnt = 0
        self.lfsr = 0xACE1
        self.net = 0
        self.act = 0
        self.lsum = 0
        self.trim_f = 0
        # rudi_sync (fb -> ref): {gain_w, trim}: sb_m, sb_s falling, gain_rd, trim_rd rising
        self.sb_m = (0x5000, 0)
        self.sb_s = (0x5000, 0)
        self.gain_rd = 0x5000
        self.trim_rd = 0

    # ---- the write port ----
    def write(self, addr, data):
        """Drive a write; the next rising clk_ref edge takes it (wr_en high for that edge)."""
        if not (0 <= addr <= 15 and 0 <= data <= 0xFFFF):
            raise ValueError("write %r %r outside the port's width" % (addr, data))
        self.pending = (int(addr), int(data))

    # ---- register fields (rudi_regs) ----
    @property
    def run(self):
        return self.ctrl_q & 1

    def _f(self, word, lo, width):
        return (word >> lo) & ((1 << width) - 1)

    def fields(self):
        c = self.ctrl_q
        return dict(run=c & 1, frac_mode=(c >> 1) & 1, direct=(c >> 2) & 1,
                    open_loop=(c >> 3) & 1, lms_en=(c >> 4) & 1, band_ovr=(c >> 5) & 1,
                    icp_ovr=(c >> 6) & 1, band_val=(c >> 8) & 15, icp_val=(c >> 12) & 3,
                    nint=(self.rate_q >> 8) & 31, frac=self.rate_q & 255,
                    lms_k=self.lms_q & 15, bias_wait=self.seq_q & 255,
                    settle=(self.seq_q >> 8) & 255, win=self.win_q & 255,
                    search_tol=(self.win_q >> 8) & 255, lock_n=self.lock_q & 7,
                    loss_n=(self.lock_q >> 3) & 7, lock_ftol=(self.lock_q >> 6) & 15,
                    run_max=(self.lock_q >> 10) & 63)

    def fb_cnt(self):
        """rudi_fbcount's fb_cnt: the Gray word g2 decoded into a rising clk_ref register."""
        return self.fb_cnt_q

    def band(self):
        if self.bs_st != 0:
            return self.bs_trial
        return self.bs_result if self.bs_done else self.band_q

    def read(self, addr):
        if addr == CTRL:
            return self.ctrl_q
        if addr == RATE:
            return self.rate_q
        if addr == GAIN:
            return self.gain_rd
        if addr == LMS:
            return self.lms_q
        if addr == SEQ:
            return self.seq_q
        if addr == WIN:
            return self.win_q
        if addr == LOCK:
            return self.lock_q
        if addr == STATUS:
            return (self.cal_end << 14 | self.pend() << 13 | self.err << 12 | self.trim_rd << 11 | self.lol << 10 |
                    self.lock << 9 |
                    self.search_fail << 8 | self.band() << 4 | self.state)
        if addr == COUNT:
            return self.bs_count if self.bs_st != 0 else self.lk_count
        if addr == GPRE:
            return self.gain_q
        return 0

    def pend(self):
        """STATUS[13]: a word on its way to the fb domain, or kept to be sent."""
        return int(self.x_cfg.pend or self.x_gain.pend or self.x_k.pend)

    def dither_word(self):
        """rudi_lms's add word to rudi_frac now (1/256 code): the dither while the trim runs
        (armed, trim_done 0), else 128 (the rounding's half code)."""
        if self.lms_arm_f and not self.trim_f:
            return self.lfsr & ((1 << DITHER_BITS) - 1)
        return ROUND_HALF

    def outputs(self):
        return dict(band=self.band(), n=self.n, code=self.code, icp=self.icp,
                    dtc_en=self.dtc_en, cp_en=self.cp_en, hold=self.hold,
                    bias_en=self.bias_en, bal=self.bal, lock=self.lock, lol=self.lol,
                    search_fail=self.search_fail, trim_done=self.trim_rd,
                    gain=(self.l_q >> 8) / 128.0)

    # ---- one clock edge ----
    def clock(self, kind, early):
        early = 1 if early else 0
        clk, to = {"ref": ("ref", 1), "ref_fall": ("ref", 0), "fb": ("fb", 1),
                   "fb_fall": ("fb", 0)}.get(kind, (None, None))
        if clk is None:
            raise ValueError("unknown edge kind %r" % (kind,))
        if self.level[clk] == to:
            return
        self.level[clk] = to
        if kind == "ref":
            self._ref_rise()
        elif kind == "ref_fall":
            self._ref_fall(early)
        elif kind == "fb":
            self._fb_rise()
        else:
            self._fb_fall(early)

    # rising clk_ref: rudi_regs, rudi_seq, rudi_bandsearch, rudi_lock, icp, LMS enables
    def _ref_rise(self):
        f = self.fields()
        wr = self.pending
        self.pending = None
        fb_cnt = self.fb_cnt()

        # -- rudi_regs (the new register values, from the values before the edge) --
        regs = self._regs(wr)
        # this edge takes a CTRL/RATE word or writes GAIN (the port or rudi_gscale): ld_now
        ld_now = "ctrl_q" in regs or "rate_q" in regs or "gain_q" in regs
        # -- rudi_lock's stuck: in lock, early unchanged for 8 run_max cycles or more --
        run_max = f["run_max"]
        if self.lk_e_r != self.lk_e_prev:
            run_d = 1
        else:
            run_d = self.lk_run if self.lk_run == 511 else self.lk_run + 1
        stuck = self.lock and run_max != 0 and run_d >= 8 * run_max
        # the sequencer acts on it from STUCK_SETTLE cycles into TRACK (the acquisition's tail
        # holds early on one side for some 300 cycles after lock), on its rise
        stuck_act = stuck and (self.tcnt >= STUCK_SETTLE or self.ncal == 2)
        # the two scheduled calibrations of a start: at its STUCK_SETTLE-th and MID_CAL-th cycle
        # in TRACK in lock
        sched_cal = (self.ncal == 0 and self.tcnt == STUCK_SETTLE - 1) or \
                    (self.ncal == 1 and self.tcnt == MID_CAL - 1)
        # -- rudi_seq, combinational part (from the values before the edge) --
        st = self.state
        relock = self.rate_wr and st in (SEARCH, FAIL, ACQ, CAL, TRACK)
        # a CTRL/RATE or GAIN word not yet acknowledged by the fb domain
        pend = self.x_cfg.pend or self.x_gain.pend
        st_d, band_d, bs_start = st, self.band_q, 0
        if self.ctrl_wr:
            if not f["run"]:
                st_d = IDLE
            elif f["open_loop"]:
                st_d, band_d = OPEN_ST, f["band_val"]
            elif f["direct"]:
                st_d, band_d = DWAIT, f["band_val"]
            else:
                st_d = WAIT
                if f["band_ovr"]:
                    band_d = f["band_val"]
        elif relock:
            if f["band_ovr"]:
                st_d, band_d = ACQ, f["band_val"]
            else:
                st_d = WAIT
        else:
            if st == WAIT:
                if self.wcnt >= 4 * f["bias_wait"] and not pend and not ld_now:
                    if f["band_ovr"]:
                        st_d, band_d = ACQ, f["band_val"]
                    else:
                        st_d, bs_start = SEARCH, 1
            elif st == SEARCH:
                if self.bs_done:
                    band_d = self.bs_result
                    st_d = FAIL if self.bs_fail else ACQ
            elif st == DWAIT:
                if (self.wcnt & 3) == 2:
                    st_d = ACQ
            elif st == ACQ:
                if self.lock:
                    st_d = TRACK
            elif st == CAL:
                if self.cal_done:
                    st_d = TRACK
            elif st == TRACK:
                if sched_cal or (stuck_act and not self.stuck_q):
                    st_d = CAL
        bs_abort = st != SEARCH and not bs_start
        lock_en = ((st == ACQ and not pend) or st in (CAL, TRACK)) and not relock

        # -- rudi_gscale --
        gs = self._gscale(relock, f)
        # -- rudi_bandsearch --
        bs = self._bandsearch(bs_start, bs_abort, f, fb_cnt)
        # -- rudi_lock --
        lk = self._lock(lock_en, f, fb_cnt)
        # -- rudi_bal --
        bl = self._bal(st == CAL and self.lock, self.ctrl_wr, self.lk_e_r)
        # -- icp --
        nint = f["nint"]
        nidx = nint - 12 if 12 <= nint <= 16 else 2
        icp = f["icp_val"] if f["icp_ovr"] else ICP_BY_NINT[nidx]
        # -- LMS enables --
        ok = f["lms_en"] and f["frac_mode"] and f["frac"] != 0
        lms_arm_r = 1 if (ok and (st == TRACK or (st == CAL and self.recal))) else 0
        lms_run_r = 1 if (ok and st == TRACK and self.lock) else 0
        # -- warm: a relock's rescaled gain word starts the next trim in its fine part; a GAIN
        #    write or an accepted CTRL write (a fresh start) clears it --
        if (wr and wr[0] == GAIN) or self.ctrl_wr:
            warm = 0
        elif self.gs_load:
            warm = 1
        else:
            warm = self.warm
        # -- rudi_fbcfg's reference side: each word as it stands after this edge --
        ctrl_n = regs.get("ctrl_q", self.ctrl_q)
        rate_n = regs.get("rate_q", self.rate_q)
        cfg_ld = "ctrl_q" in regs or "rate_q" in regs
        self.x_cfg.ref_rise(cfg_ld, ((ctrl_n >> 1) & 1) << 13 | (rate_n & 0x1FFF))
        self.x_gain.ref_rise("gain_q" in regs, regs.get("gain_q", self.gain_q))
        self.x_k.ref_rise("lms_q" in regs, regs.get("lms_q", self.lms_q) & 15)

        # -- commit: rudi_seq --
        self.wcnt = 0 if (st_d != st or self.ctrl_wr or relock) else min(self.wcnt + 1, M10)
        self.state = st_d
        self.band_q = band_d
        self.bias_en = int(st_d != IDLE)
        self.hold = int(st_d in (WAIT, SEARCH, FAIL))
        self.cp_en = int(st_d in (ACQ, CAL, TRACK))
        self.dtc_en = int(st_d != IDLE and f["frac_mode"])
        self.search_fail = int(st_d == FAIL)
        self.recal = int(st_d == CAL and (st == TRACK or bool(self.recal)))
        self.stuck_q = int(bool(stuck_act))
        if self.ctrl_wr or relock:
            self.tcnt, self.ncal = 0, 0
        elif st == TRACK and sched_cal:
            self.ncal = self.ncal + 1
            self.tcnt = (self.tcnt + 1) & 2047
        elif st == TRACK and self.lock and self.ncal < 2:
            self.tcnt = self.tcnt + 1
        for k, v in bl.items():
            setattr(self, k, v)
        for k, v in bs.items():
            setattr(self, k, v)
        for k, v in gs.items():
            setattr(self, k, v)
        for k, v in lk.items():
            setattr(self, k, v)
        self.icp = icp
        self.lms_arm_r = lms_arm_r
        self.lms_run_r = lms_run_r
        self.warm = warm
        for k, v in regs.items():
            setattr(self, k, v)
        # rising-edge registers behind the falling-edge flops of this domain: the Gray decode
        # (rudi_fbcount), early (rudi_lock's e_r) and the fb -> ref synchroniser's output
        self.fb_cnt_q = gray_to_bin(self.g2)
        self.lk_e_r = self.lk_e_n
        self.gain_rd, self.trim_rd = self.sb_s

    def _regs(self, wr):
        """rudi_regs at a rising clk_ref edge: the new register values."""
        new = dict(ctrl_wr=0, rate_wr=0)
        we, addr, d = (1, wr[0], wr[1]) if wr else (0, 0, 0)
        we_ctrl = we and addr == CTRL
        ok_ctrl = not ((d >> 2) & 1 and (d >> 3) & 1)
        we_rate = we and addr == RATE
        ok_rate = 12 <= (d >> 8) & 31 <= 16 and not ((d >> 8) & 31 == 16 and d & 255)
        we_lms = we and addr == LMS
        ok_lms = (d & 15) != 0
        we_win = we and addr == WIN
        ok_win = (d & 255) != 0
        clamp_win = (d & 255) != 0 and (d & 255) < 8
        # the search tolerance at most W / 8 (of the window as taken, after the clamp)
        ok_win = ok_win and (d >> 8) << TOL_SHIFT <= (8 if clamp_win else d & 255)
        we_lock = we and addr == LOCK
        clamp_lock = (d & 7) == 0 or ((d >> 3) & 7) == 0
        we_ro = we and (addr == COUNT or addr >= GPRE or
                        (addr == STATUS and d & ~STATUS_W1C & 0xFFFF != 0))
        bad = ((we_ctrl and not ok_ctrl) or (we_rate and not ok_rate) or
               (we_lms and not ok_lms) or (we_win and (not ok_win or clamp_win)) or
               (we_lock and clamp_lock) or we_ro)
        clr_lol = we and addr == STATUS and (d >> 10) & 1
        clr_err = we and addr == STATUS and (d >> 12) & 1
        start = we_ctrl and ok_ctrl and d & 1
        new["ctrl_wr"] = int(bool(we_ctrl and ok_ctrl))
        new["rate_wr"] = int(bool(we_rate and ok_rate))
        if we_ctrl and ok_ctrl:
            new["ctrl_q"] = ((d >> 8) & 0x3F) << 8 | (d & 0x7F)
        if we_rate and ok_rate:
            new["rate_q"] = d & 0x1FFF
            new["rate_old"] = self.rate_q & 0x1FFF
        if we and addr == GAIN:
            new["gain_q"] = d
        elif self.gs_load:
            new["gain_q"] = self.gs_gain
        if we_lms and ok_lms:
            new["lms_q"] = d & 15
        if we and addr == SEQ:
            new["seq_q"] = d
        if we_win and ok_win:
            new["win_q"] = (d & 0xFF00) | (8 if clamp_win else d & 255)
        if we_lock:
            lo = d & 7 or 1
            ls = (d >> 3) & 7 or 1
            new["lock_q"] = (d & 0xFFC0) | ls << 3 | lo
        if self.lol_set:
            new["lol"] = 1
        elif clr_lol or start:
            new["lol"] = 0
        if bad:
            new["err"] = 1
        elif clr_err:
            new["err"] = 0
        return new

    GS_WAIT = 8

    def _gscale(self, start, f):
        """rudi_gscale at a rising clk_ref edge: the new values."""
        new = dict(gs_load=0)
        if start:
            new.update(gs_st=1, gs_cnt=0, gs_den=(f["nint"] << 8) | f["frac"])
        elif self.gs_st == 1:
            if self.gs_cnt == self.GS_WAIT - 1:
                new.update(gs_num=self.gs_den >> 1, gs_cnt=0, gs_st=3)
            else:
                new["gs_cnt"] = (self.gs_cnt + 1) & 31
        elif self.gs_st == 3:                      # shift and add: one bit of N_old a cycle
            b = self.gs_cnt & 15
            if (self.rate_old >> b) & 1:
                new["gs_num"] = (self.gs_num + (self.gain_rd << b)) & ((1 << 29) - 1)
            if self.gs_cnt == 12:
                new.update(gs_rem=0, gs_q=0, gs_cnt=0, gs_st=2)
            else:
                new["gs_cnt"] = (self.gs_cnt + 1) & 31
        elif self.gs_st == 2:
            rem_sh = ((self.gs_rem << 1) | (self.gs_num >> 28)) & 0x3FFF
            ge = rem_sh >= self.gs_den
            q = ((self.gs_q << 1) | int(ge)) & ((1 << 29) - 1)
            new.update(gs_rem=rem_sh - self.gs_den if ge else rem_sh, gs_q=q,
                       gs_num=(self.gs_num << 1) & ((1 << 29) - 1))
            if self.gs_cnt == 28:
                new.update(gs_st=0, gs_load=1, gs_gain=0xFFFF if q > 0xFFFF else q)
            else:
                new["gs_cnt"] = (self.gs_cnt + 1) & 31
        return new

    def _bandsearch(self, start, abort, f, fb_cnt):
        """rudi_bandsearch at a rising clk_ref edge: the new values."""
        new = dict(bs_done=0)
        win, settle, tol = f["win"], f["settle"], f["search_tol"]
        count = (fb_cnt - self.bs_c0) & M10
        fast = count > win
        err = count - win if fast else win - count
        better = err < self.bs_best_err
        bit_b = 1 << (self.bs_step & 3)
        code_n = self.bs_trial if fast else self.bs_trial & ~bit_b & 15
        best_n = self.bs_trial if better else self.bs_best
        berr_n = err if better else self.bs_best_err
        bfast_n = int(fast) if better else self.bs_best_fast
        if abort:
            new["bs_st"] = 0
        elif start:
            new.update(bs_st=1, bs_step=3, bs_cnt=0, bs_trial=8, bs_best=0, bs_best_err=M10,
                       bs_best_fast=0, bs_fail=0)
        elif self.bs_st == 1:
            if self.bs_cnt == settle:
                new.update(bs_c0=fb_cnt, bs_cnt=1, bs_st=2)
            else:
                new["bs_cnt"] = (self.bs_cnt + 1) & 255
        elif self.bs_st == 2:
            if self.bs_cnt == win:
                new.update(bs_count=count, bs_best=best_n, bs_best_err=berr_n,
                           bs_best_fast=bfast_n, bs_cnt=0)
                if self.bs_step == 4:
                    # an end band whose count is on the far side of the target by more than
                    # the count's resolution: the reference asks for less than band 15 or more
                    # than band 0 gives at the hold level (rtl/rudi_bandsearch.sv)
                    beyond = berr_n > END_SLACK and ((best_n == 15 and bfast_n) or
                                                     (best_n == 0 and not bfast_n))
                    new.update(bs_st=0, bs_done=1, bs_result=best_n,
                               bs_fail=int(berr_n > tol or beyond))
                elif self.bs_step == 0:
                    new.update(bs_step=4, bs_trial=code_n, bs_st=1)
                else:
                    new.update(bs_step=self.bs_step - 1, bs_trial=code_n | (bit_b >> 1),
                               bs_st=1)
            else:
                new["bs_cnt"] = (self.bs_cnt + 1) & 255
        return new

    def _lock(self, en, f, fb_cnt):
        """rudi_lock at a rising clk_ref edge: the new values."""
        new = dict(lol_set=0, lk_e_prev=self.lk_e_r)
        win = f["win"]
        if self.lk_e_r != self.lk_e_prev:         # early changed
            run_d = 1
        else:
            run_d = self.lk_run if self.lk_run == 511 else self.lk_run + 1
        count = (fb_cnt - self.lk_c0) & M10
        ferr = abs(count - win)
        # lock from the fb count alone (early's runs: stuck, the sequencer's calibration)
        good_w = ferr <= f["lock_ftol"]
        good_d = min(self.lk_good + 1, 7)
        bad_d = min(self.lk_bad + 1, 7)
        if not en:
            new.update(lk_run=0, lk_wcnt=1, lk_c0=fb_cnt, lk_good=0, lk_bad=0, lock=0)
        else:
            new["lk_run"] = run_d
            if self.lk_wcnt == win:
                new.update(lk_wcnt=1, lk_c0=fb_cnt, lk_count=count)
                if good_w:
                    new.update(lk_good=good_d, lk_bad=0)
                    if not self.lock and good_d >= f["lock_n"]:
                        new["lock"] = 1
                else:
                    new.update(lk_bad=bad_d, lk_good=0)
                    if self.lock and bad_d >= f["loss_n"]:
                        new.update(lock=0, lol_set=1)
            else:
                new["lk_wcnt"] = (self.lk_wcnt + 1) & 255
        return new

    def _bal(self, en, clr, e):
        """rudi_bal at a rising clk_ref edge: the new values. Windows of CAL_WIN cycles; bal
        steps against the sign of early's window sum and the stay ends at the first reversal
        of that sign (or a tie, or a step that would leave 0..63: cal_end)."""
        new = dict(cal_done=0)
        if clr:
            new.update(cal_end=0, bal_wc=0, bal_ones=0, bal_dir=0)
        elif not en:
            new.update(bal_wc=0, bal_ones=0, bal_dir=0)
        else:
            ones = self.bal_ones + e
            zeros = self.bal_wc + 1 - ones
            hi, lo = 2 * ones > CAL_WIN, 2 * zeros > CAL_WIN
            if not (hi or lo or self.bal_wc + 1 >= CAL_WIN):
                new.update(bal_wc=self.bal_wc + 1, bal_ones=ones)
                return new
            new.update(bal_wc=0, bal_ones=0)
            want = 1 if hi else (2 if lo else 0)    # 1: bal down (fb ahead), 2: bal up, 0 tie
            if want == 0 or (self.bal_dir != 0 and want != self.bal_dir):
                new.update(cal_done=1, cal_end=0, bal_dir=0)
            elif want == 1 and self.bal == 0:
                new.update(cal_done=1, cal_end=1, bal_dir=0)
            elif want == 2 and self.bal == BAL_MAX:
                new.update(cal_done=1, cal_end=1, bal_dir=0)
            else:
                new.update(bal=self.bal + (1 if want == 2 else -1), bal_dir=want)
        return new

    # falling clk_ref: the fb count's Gray flops, early for the lock detector, the gain word back
    # (each copied onto the next rising clk_ref edge by _ref_rise)
    def _ref_fall(self, early):
        g1, g2 = self.fb_gray, self.g1
        sb_m, sb_s = ((self.l_q >> 8), self.trim_f), self.sb_m
        self.g1, self.g2 = g1, g2
        self.lk_e_n = early
        for x in (self.x_cfg, self.x_gain, self.x_k):
            x.ref_fall()
        self.sb_m, self.sb_s = sb_m, sb_s

    # rising clk_fb: the fb counter, rudi_frac, rudi_lms
    def _fb_rise(self):
        # the fb domain's reset synchroniser: while its output is low the domain stays in reset
        if not self.rs2:
            self.rs2, self.rs1 = self.rs1, 1
            return
        # rudi_fbcfg: the words that rudi_frac and the LMS see at this edge (each channel's
        # bypass while its take flag is 1, else the word last taken)
        w = self.x_cfg.q()
        self.mode_f, self.nint_f, self.frac_f = (w >> 13) & 1, (w >> 8) & 31, w & 255
        self.gain_f = self.x_gain.q()
        self.gload = self.x_gain.take
        self.k_f = self.x_k.q()
        # rudi_fbcount
        bin_n = (self.fb_bin + 1) & M10
        # rudi_lms's add word for the code presented at this edge (rtl/rudi_lms.sv): while the
        # trim runs (armed, trim_done 0) the dither u (0 to 2 codes, 1/256 code), else 1/2 code
        # (the rounding)
        trimming = self.lms_arm_f and not self.trim_f
        if trimming:
            add = self.lfsr & ((1 << DITHER_BITS) - 1)
        else:
            add = ROUND_HALF
        # rudi_frac
        gw = self.l_q >> 8
        if not self.mode_f:
            frac_new = dict(acc=0, res_q=0, res_e=0, code=0, n=self.nint_f)
        else:
            s = self.acc + self.frac_f
            rounded = (self.acc * gw + (add << 7)) >> 15
            frac_new = dict(acc=s & 255, res_q=self.acc, res_e=self.res_q,
                            code=min(rounded, 255), n=self.nint_f + (s >> 8))
        # the dither's LFSR (x^16 + x^14 + x^13 + x^11 + 1), DITHER_STEPS shifts an edge
        x = self.lfsr
        for _ in range(DITHER_STEPS):
            x = ((x << 1) | (((x >> 15) ^ (x >> 13) ^ (x >> 12) ^ (x >> 10)) & 1)) & 0xFFFF
        self.lfsr = x
        # rudi_lms (rtl/rudi_lms.sv): the update uses e_r and r_e, early and the residue of the
        # edge two rising edges ago
        k = self.k_f                                # LMS.k as the fb domain took it (rudi_xfer)
        if self.coarse and not self.trim_f:
            ks = max(k - GEARS + self.gear, 0)
        else:
            ks = k
        diff = (self.r_e << 8) - self.m_q
        d = diff >> ks                              # floor
        dsg = d if self.e_r else -d
        l_next = min(max(self.l_q + dsg, 0), L_MAX)
        m_q = self.m_q + (diff >> EMA_SHIFT)
        # after trim_done the word is held (at every fraction)
        upd = self.lms_run_f and not self.trim_f
        step = dsg if upd else 0
        l_q = self.l_q
        coarse, gear, psg, gw = self.coarse, self.gear, self.psg, self.gw
        lms_cnt, net, act, lsum, trim = self.lms_cnt, self.net, self.act, self.lsum, self.trim_f
        net_d = self.net + step
        act_d = self.act + abs(step)
        lsum_d = self.lsum + self.l_q
        # the window's balance test, with act's floor 2^(20 - k) (no trim_done on a window
        # without updates)
        calm = DONE_RATIO * abs(net_d) <= act_d and act_d >= 1 << (ACT_FLOOR_SHIFT - k)
        if self.gload:
            l_q = self.gain_f << 8
        elif (upd and self.lms_arm_f and not self.coarse and
              self.lms_cnt == DONE_WINDOW - 1 and calm):
            l_q = lsum_d >> 10                      # trim_done: the window's mean gain
        elif upd:
            l_q = l_next
        if not self.lms_arm_f or self.gload:
            coarse, gear, psg, gw, lms_cnt, net, act, lsum, trim = 1, 0, 0, 0, 0, 0, 0, 0, 0
            if not self.lms_arm_f and self.lms_fine_f:     # warm: the next trim starts fine
                coarse = 0
        elif not upd:
            pass                                    # the schedule counts updating edges alone
        elif self.coarse:
            lms_cnt = (self.lms_cnt + 1) & 2047
            net = net_d
            if (self.lms_cnt & (GEAR_WINDOW - 1)) == GEAR_WINDOW - 1:
                nsg = 1 if net_d > 0 else (2 if net_d < 0 else psg)
                flip = nsg != psg and psg != 0
                if (flip or gw == GEAR_MAXW - 1) and gear < GEARS:
                    gear, gw = gear + 1, 0
                else:
                    gw = (gw + 1) & 1
                psg = nsg
                net = 0
            if self.lms_cnt == COARSE_EDGES - 1:
                coarse, net = 0, 0
        else:
            lms_cnt = (self.lms_cnt + 1) & 2047
            if self.lms_cnt == DONE_WINDOW - 1:
                lms_cnt, net, act, lsum = 0, 0, 0, 0
                if calm:
                    trim = 1
            else:
                net, act, lsum = net_d, act_d, lsum_d
        # commit
        self.e_r, self.r_e = self.e_q, self.res_e
        self.fb_bin, self.fb_gray = bin_n, gray(bin_n)
        for key, v in frac_new.items():
            setattr(self, key, v)
        self.l_q, self.trim_f = l_q, trim
        self.coarse, self.lms_cnt, self.net, self.act = coarse, lms_cnt, net, act
        self.gear, self.psg, self.lsum = gear, psg, lsum
        self.gw = gw
        self.m_q = m_q
        # rising-edge output registers behind the falling-edge flops (rudi_sync), and the
        # channels' take flags, registers and acknowledges (rudi_xfer)
        self.lms_run_f, self.lms_arm_f, self.lms_fine_f = self.sl_s
        for x in (self.x_cfg, self.x_gain, self.x_k):
            x.fb_rise()

    # falling clk_fb: rudi_sync (LMS enables) and the LMS's early flop (each copied onto the next
    # rising clk_fb edge by _fb_rise), the channels' request flops (rudi_xfer)
    def _fb_fall(self, early):
        if not self.rs2:                 # the fb domain in reset
            return
        self.sl_m, self.sl_s = (self.lms_run_r, self.lms_arm_r, self.warm), self.sl_m
        for x in (self.x_cfg, self.x_gain, self.x_k):
            x.fb_fall()
        self.e_q = early

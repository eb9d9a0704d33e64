// rudi_seq: the start-up and rate-change sequencer of rudi_ctrl (reference clock domain).
//
// States (status register STATUS[3:0]) and what the analog macro gets in each:
//                       bias_en hold cp_en dtc_en        band
//   0 IDLE                 0     0     0     0           band_q
//   1 WAIT  bias/hold wait 1     1     0     frac_mode   band_q
//   2 SEARCH band search   1     1     0     frac_mode   the search's trial band
//   3 FAIL  search failed  1     1     0     frac_mode   the search's nearest band
//   4 OPEN  open loop      1     0     0     frac_mode   CTRL band field
//   5 DWAIT direct start   1     0     0     frac_mode   CTRL band field
//   6 ACQ   acquisition    1     0->1  1     frac_mode   band_q
//   7 TRACK locked, LMS    1     0     1     frac_mode   band_q
//   8 CAL   pump balance   1     0     1     frac_mode   band_q
// (hold is 0 and cp_en is 1 in ACQ, CAL and TRACK.) dtc_en = 0 in integer mode (CTRL.frac = 0);
// the fb domain then gives n = nint and code 0 and the LMS does not run.
//
// Transitions, at the rising clk_ref edge after the register write that causes them:
//   CTRL written, run = 0           -> IDLE
//   CTRL written, run = 1, open = 1 -> OPEN   (bias on, pump off, hold off: vctrl left on the
//                                              filter; band from CTRL; no search, no lock test)
//   CTRL written, run = 1, direct=1 -> DWAIT, then ACQ after 3 cycles: cp_en rises at the 4th
//                                      rising clk_ref edge after the edge that takes the write
//                                      (band from CTRL, no wait, no search)
//   CTRL written, run = 1           -> WAIT (every write of CTRL with run = 1 starts afresh)
//   RATE written in SEARCH, FAIL, ACQ, CAL or TRACK (the relock path):
//                 band_ovr = 0      -> WAIT (hold parks vctrl again, then a new search: a new
//                                      rate may need another band, and the search is the one
//                                      way the logic can tell)
//                 band_ovr = 1      -> ACQ with the CTRL band, the loop staying closed (the lock
//                                      detector starts again)
//   RATE written in IDLE, WAIT, OPEN, DWAIT: no change of state (the new words are used).
//   At a relock the gain word is also scaled by N_old / N_new (rtl/rudi_gscale.sv).
//   WAIT  after 4 * bias_wait + 1 cycles, and once the fb domain has acknowledged the words
//         written (pend = 0: rtl/rudi_fbcfg.sv; the search counts fb edges divided by the new
//         n) and no CTRL, RATE or GAIN word is taken at this edge (ld_now: pend is a register
//         and shows such a word only from the next edge; before, the sequencer left WAIT on
//         the edge that took one, the search then ran on the old n, and a RATE word came in
//         as a relock with its gain rescale) -> SEARCH (band_ovr = 0) or ACQ with the CTRL
//         band. fb runs once the VCO runs,
//         and the bias is on in WAIT, so the wait ends; STATUS[13] shows a word still pending.
//   SEARCH when the search is done  -> FAIL (its `fail`) or ACQ with its band
//   ACQ   when lock rises           -> TRACK. The lock detector runs in ACQ only with pend = 0
//         (it judges the accumulator's edges: the fb side must have the words), in CAL and
//         TRACK always; DWAIT does not wait (cp_en at the 4th edge), the detector does.
//         (Before, lock took the sequencer to CAL at once. The loop is still settling then: the
//         acquisition's tail holds early on one side for some 300 cycles after lock, and the
//         GAIN word is the one written, whose error biases early's window sums; a calibration
//         there walked bal the wrong way, 4 codes at 15 + 255/256 at ss_hot, and its return cost
//         the cold start's trim its 20 us: docs/notes/cal-first-window.md.)
//   TRACK stays (a loss of lock sets the sticky lol; the LMS stops while lock = 0), except:
//         -> CAL at its 512th cycle in TRACK in lock (tcnt, ncal 0 -> 1): the acquisition's
//         tail has passed and the LMS's coarse gears have brought the gain near the DTC's own
//         (without it a die whose lock point lay 3.4 ps off early's threshold, not far enough to
//         hold early at one value, was first calibrated at the 2048th cycle, after a coarse trim
//         made off-centre: 1.16 % at ff_cold, seed 3, 12 + 1/256, in the loop model);
//         -> CAL at its 2048th cycle in TRACK in lock (ncal 1 -> 2): where the LMS's coarse part
//         (2048 updating fb edges, rtl/rudi_lms.sv) ends, so that its fine part trims with early
//         centred, by a calibration made at a gain near the DTC's own;
//         -> CAL on the rise of stuck_act: a long run of early in lock (rudi_lock's stuck)
//         from STUCK_SETTLE = 512 cycles in TRACK on (tcnt; or after the mid-trim CAL), the
//         lock point away from early's threshold. On the rise: a run that outlasts a
//         calibration ended at an end of bal's range (cal_end) does not send it back again and
//         again, and a new run after early has changed does, cal_end or not (before, cal_end
//         barred every return, and a stuck early was never acted on again).
//   CAL   the pump's balance calibration (rtl/rudi_bal.sv, in lock; frozen while lock = 0)
//         when it is done (the first reversal of early's window sign, a tie, or bal at an end
//         of its range: cal_end)  -> TRACK. Every CAL is entered from TRACK: recal marks it,
//         and the LMS stays armed there (its trim and trim_done are kept) and pauses (its
//         schedule counts updating edges alone).
//   A fresh start (CTRL) and a relock clear tcnt and ncal.
// CAL's time: a stay takes at most 64 windows of at most 128 cycles (bal one way from one end
// to the other, rtl/rudi_bal.sv), 8192 reference cycles (32.8 us at 250 MHz); from the mid code
// 33 windows (16.9 us); two windows (at most 256 cycles) where early is already centred.
// The outputs are registers, set from the next state at the same edge as the state.
`timescale 1ps/1ps
`default_nettype none

module rudi_seq (
    input  wire        clk_ref,
    input  wire        rst_n,
    input  wire        ctrl_wr,
    input  wire        rate_wr,
    input  wire        run,
    input  wire        open_loop,
    input  wire        direct,
    input  wire        band_ovr,
    input  wire        frac_mode,
    input  wire [3:0]  band_val,
    input  wire [7:0]  bias_wait,
    input  wire        bs_done,
    input  wire        bs_fail,
    input  wire [3:0]  bs_result,
    input  wire        lock,
    input  wire        pend,         // a CTRL/RATE or GAIN word not yet acknowledged by fb
    input  wire        ld_now,       // this edge takes a CTRL/RATE or GAIN word (rudi_regs)
    input  wire        cal_done,     // rudi_bal: the calibration ended
    input  wire        stuck,        // rudi_lock: in lock, a long run of early
    output logic [3:0] state,
    output logic       bs_start,
    output logic       bs_abort,
    output logic [3:0] band_q,
    output logic       bias_en,
    output logic       hold,
    output logic       cp_en,
    output logic       dtc_en,
    output logic       search_fail,
    output logic       lock_en,
    output logic       recal,        // CAL entered from TRACK
    output logic       relock_o      // pulse: a RATE write started the relock path
);
    localparam logic [3:0] IDLE = 4'd0, WAIT = 4'd1, SEARCH = 4'd2, FAIL = 4'd3, OPEN = 4'd4,
                           DWAIT = 4'd5, ACQ = 4'd6, TRACK = 4'd7, CAL = 4'd8;

    localparam logic [10:0] MID_CAL = 11'd2047;   // the mid-trim CAL's TRACK cycle, less one
    localparam logic [10:0] STUCK_SETTLE = 11'd512; // TRACK cycles before a stuck early counts

    logic [3:0] state_q, st_d, band_d;
    logic [9:0] wcnt;
    logic [10:0] tcnt;    // cycles in TRACK in lock of this start, until the mid-trim CAL
    logic [1:0]  ncal;      // the scheduled CALs of this start so far (0, 1, 2)
    logic        stuck_q;   // stuck_act at the edge before: a CAL on its rise

    wire stuck_act = stuck && (tcnt >= STUCK_SETTLE || ncal == 2'd2);
    // the two scheduled calibrations of a start: at its STUCK_SETTLE-th and MID_CAL-th cycle in
    // TRACK in lock
    wire sched_cal = (ncal == 2'd0 && tcnt == STUCK_SETTLE - 11'd1) ||
                     (ncal == 2'd1 && tcnt == MID_CAL);

    assign state = state_q;

    wire wait_done = wcnt >= {bias_wait, 2'b00} && !pend && !ld_now;
    wire dwait_done = wcnt[1:0] == 2'd2;
    wire relock = rate_wr && (state_q == SEARCH || state_q == FAIL || state_q == ACQ ||
                              state_q == CAL || state_q == TRACK);

    always_comb begin
        st_d     = state_q;
        band_d   = band_q;
        bs_start = 1'b0;
        if (ctrl_wr) begin
            if (!run)            st_d = IDLE;
            else if (open_loop)  begin st_d = OPEN;  band_d = band_val; end
            else if (direct)     begin st_d = DWAIT; band_d = band_val; end
            else                 begin st_d = WAIT;  if (band_ovr) band_d = band_val; end
        end else if (relock) begin
            if (band_ovr) begin st_d = ACQ; band_d = band_val; end
            else          st_d = WAIT;
        end else begin
            case (state_q)
                WAIT:   if (wait_done) begin
                            if (band_ovr) begin st_d = ACQ; band_d = band_val; end
                            else          begin st_d = SEARCH; bs_start = 1'b1; end
                        end
                SEARCH: if (bs_done) begin
                            band_d = bs_result;
                            st_d   = bs_fail ? FAIL : ACQ;
                        end
                DWAIT:  if (dwait_done) st_d = ACQ;
                ACQ:    if (lock) st_d = TRACK;
                CAL:    if (cal_done) st_d = TRACK;
                TRACK:  if (sched_cal || (stuck_act && !stuck_q)) st_d = CAL;
                default: ;
            endcase
        end
    end

    assign relock_o = relock;
    // the search stops whenever the sequencer is elsewhere
    assign bs_abort = state_q != SEARCH && !bs_start;
    // the lock detector runs in ACQ (once the fb side has the words) and TRACK, and starts
    // again at a relock
    assign lock_en = ((state_q == ACQ && !pend) || state_q == CAL || state_q == TRACK) &&
                     !relock;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state_q     <= IDLE;
            band_q      <= 4'd8;      // the middle band (band 0 is the fastest)
            wcnt        <= 10'd0;
            bias_en     <= 1'b0;
            hold        <= 1'b0;
            cp_en       <= 1'b0;
            dtc_en      <= 1'b0;
            search_fail <= 1'b0;
            recal       <= 1'b0;
            tcnt        <= 11'd0;
            ncal        <= 2'd0;
            stuck_q     <= 1'b0;
        end else begin
            state_q     <= st_d;
            band_q      <= band_d;
            // (saturates: the wait for the fb side's acknowledge may be long)
            wcnt        <= (st_d != state_q || ctrl_wr || relock) ? 10'd0 :
                           (wcnt == 10'h3FF ? wcnt : wcnt + 10'd1);
            bias_en     <= st_d != IDLE;
            hold        <= st_d == WAIT || st_d == SEARCH || st_d == FAIL;
            cp_en       <= st_d == ACQ || st_d == CAL || st_d == TRACK;
            dtc_en      <= st_d != IDLE && frac_mode;
            search_fail <= st_d == FAIL;
            recal       <= st_d == CAL && (state_q == TRACK || recal);
            stuck_q     <= stuck_act;
            if (ctrl_wr || relock) begin
                tcnt <= 11'd0;
                ncal <= 2'd0;
            end else if (state_q == TRACK && sched_cal) begin
                ncal <= ncal + 2'd1;
                tcnt <= tcnt + 11'd1;
            end else if (state_q == TRACK && lock && ncal != 2'd2) begin
                tcnt <= tcnt + 11'd1;
            end
        end
    end
endmodule

`default_nettype wire

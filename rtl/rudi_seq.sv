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
//   ACQ   when lock rises           -> CAL. The lock detector runs in ACQ only with pend = 0
//         (it judges the accumulator's edges: the fb side must have the words), in CAL and
//         TRACK always; DWAIT does not wait (cp_en at the 4th edge), the detector does.
//   CAL   the pump's balance calibration (rtl/rudi_bal.sv, in lock; frozen while lock = 0)
//         when it is done (early's window mean within [1/4, 3/4], or bal at an end of its
//         range: cal_end)  -> TRACK
//   TRACK stays (a loss of lock sets the sticky lol; the LMS stops while lock = 0); a long
//         run of early in lock (rudi_lock's stuck) -> CAL, unless the last calibration ended
//         at an end of bal's range (cal_end: a return would only find the end again). recal
//         marks a CAL entered from TRACK: the LMS stays armed there (its trim and trim_done
//         are kept), it does not update.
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
    input  wire        cal_end,      // rudi_bal: it ended at an end of bal's range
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

    logic [3:0] state_q, st_d, band_d;
    logic [9:0] wcnt;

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
                ACQ:    if (lock) st_d = CAL;
                CAL:    if (cal_done) st_d = TRACK;
                TRACK:  if (stuck && !cal_end) st_d = CAL;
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
        end
    end
endmodule

`default_nettype wire

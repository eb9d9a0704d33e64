// rudi_lms: sign-LMS trim of the DTC gain word (fb domain), with a dither during the trim.
//
// G = L / 2^15 codes a VCO period (L 24 bits, 15 fraction bits); the accumulator takes the gain
// word Gw = L[23:8]. An update moves L by d = +-floor(diff / 2^s) (L LSB), diff = 256 R_j - M
// the residue's offset from its running mean at full precision (M = 256 m, m <- m + (R - m)/8,
// EMA_SHIFT 3; |diff| < 2^16, so |d| < 2^(1-s) code): early = 1 (fb ahead): G += d, early = 0:
// G -= d (too small a G delays the edges of a high residue too little: they come early).
// Saturates at 0 and 2^24 - 1. Why the offset from a mean and not sign(r - 0.5): the residues'
// mean is not 0.5 and early is mostly one value in lock, so the data must have zero mean; near an
// integer the loop follows the slow part of the residue's pattern, which the offset from a mean
// drops. The data is diff itself, not floor(diff / 256): the floor had a mean of -1/2 residue LSB
// an edge, which near an integer (x some 3 LSB on the ramp) gave the update a part that followed
// early's mean, so an offset of early moved the trimmed gain. The mean's time constant is 8
// cycles (it was 4): the error that a gain error leaves after a residue wrap decays over some 10
// to 20 cycles in the loop model, and the longer mean keeps more of it in the data.
// In integer mode r = 0; frac = 0 gives no information and the sequencer does not run the LMS.
// Step schedule (s, k = LMS[3:0]), counted in the fb edges that update (lms_run = 1 before
// trim_done) from lms_arm's rise or a GAIN write: a CAL entered from TRACK and a loss of lock
// pause it (before, it counted armed edges, and a CAL inside the coarse part shortened the trim
// that the sequencer's mid-trim CAL, rtl/rudi_seq.sv, comes after):
// - coarse part, 2048 edges, in gears: s = k - 3 + gear (at least 0), gear 0 to 3. At the end of
//   each 256-edge gear window the window's net (sum of d) is compared with the last window's:
//   a reversal of its sign, or a second window in the same gear, shifts one gear finer. So the
//   coarse part moves the gain 8 times as fast as the fine step at first (near an integer,
//   where the pattern's error shows only for some 10 to 20 cycles after each residue wrap, once
//   in 256 cycles, a 10 % start needs that) and is at s = k by its end. (From k - 4, 16 times,
//   the loop's noise in a cold start swung the gain by up to 2 % in the first gears near an
//   integer, and the fine part did not bring it back by 20 us; from k - 2 a 5 % start near an
//   integer was not trimmed by the first fine window: docs/notes/logic-lms-start-phase.md.)
// - fine part: s = k, in windows of DONE_N = 1024 updating edges, until trim_done (below);
// - after trim_done the word is held, at every fraction (until lms_arm falls or GAIN is
//   written). Without the dither the code round(r G) is the same over a step of G (1/(G/2),
//   some 1.3 %, at 1/2; about 1/G_codes near an integer), and a sign-LMS that went on tracking
//   wandered over it: with the dither off at trim_done and the tracking at s = k kept (the
//   logic of before where frac[4:0] != 0), the model bench's trim rows over the record reached
//   0.664 % at ss_hot (14 + 189/256; 0.05 % at trim_done) against the specification's 0.5 %
//   (docs/notes/logic-calibration.md). Before, the word was held only where the fraction used
//   fewer than 16 residues (frac[4:0] = 0), and elsewhere the LMS tracked at s = k with the
//   dither on.
// After a relock (lms_fine = 1 while disarmed: rudi_ctrl's warm, set when the gain word was
// rescaled by N_old / N_new) the trim starts in its fine part: the rescaled word is within its
// reach, and the coarse part's wander would undo it.
// trim_done: in each fine window the net of the updates (net = sum d) and their magnitude
// (act = sum |d|) are summed; a window with 4 |net| <= act (the gain's drift at most a quarter
// of the LMS's activity) and act >= 2^(20 - k) (a floor: about 16 updates of a full-scale
// residue offset, 2^16, at shift k) sets trim_done and loads L with the window's mean (the sum
// of L over its 1024 edges / 1024: the mean of the trim's wander, not one point of it);
// trim_done is held until lms_arm falls or GAIN is written. Edges where the LMS does not run
// (lock = 0, or a CAL from TRACK) are not counted (the floor stays: with armed edges counted, a
// window with no update at all, act = 0, net = 0, passed the test, and trim_done rose on a trim
// that had not run). Earliest: 3072 updating edges after arming (1024 after a relock).
// The add word (dither, to rudi_frac, 1/256 code, added to r G before the code's rounding):
// while lms_arm = 1 and trim_done = 0 it is u = 9 bits of the LFSR (0 to 2 codes, uniform,
// sub-LSB: the mean code is r G + 1/2, linear in G, where a dither added after the rounding
// left G free to wander over a step of round(r G): at 1/2 (two codes) that step is 1/(G/2),
// some 1.3 %, and the gain that the trim ended at followed the residues the start left). The
// 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1) steps 9 times an edge (lfsr9, a leap of nine
// shifts in one cycle), so each edge's u is nine bits that no earlier u held; before, it
// shifted once an edge and u(j+1) was 2 u(j) mod 512 plus one new bit, a dither correlated
// from edge to edge. At trim_done the dither stops (the add word is 128, code = round(r G)):
// before, it stayed on after trim_done where frac[4:0] != 0.
// (An offset trim that added a DTC code offset on half the edges, picked by an LFSR bit, to
// hold early's mean at 1/2 on them is gone: the pump's balance calibration, rtl/rudi_bal.sv,
// now sets the lock point onto early's threshold; docs/notes/logic-calibration.md.)
// Pipeline: e_q takes early on the falling fb edge (the DTC's ramp start, while early still
// holds the judgement of pair j); res_e holds R_j: at rising fb edge j+1 both belong to edge j.
// At that edge e_r <= e_q and r_e <= res_e, a matched pair, and the update of rising edge j+2
// uses e_r and r_e: every sum below starts from rising-edge registers. (fb is low only for the
// DTC's ramp, 0.27 ns and up: no logic fits between the falling-edge e_q and a rising-edge flop;
// flow/rudi_ctrl.sdc.) So the gain moves two rising fb edges after the edge it judges.
// Updates only while lms_run = 1 (TRACK in lock, fractional, LMS on, frac != 0; synchronised by
// rudi_sync, whose output is a rising-edge register, as are gain_f and gload from rudi_fbcfg).
// gload (a GAIN write) loads L = {gain_f, 8'h00}, wins over an update and restarts the schedule.
// Model figures: docs/notes/logic-lms-start-phase.md (start phases, seeds, fractions, corners)
// and docs/notes/logic-calibration.md.
// Ports: early (the PFD's sampler), res_e (rudi_frac), k_set (register LMS), lms_run, lms_arm
// and lms_fine (reference domain, through rudi_sync), gain_f and gload (rudi_fbcfg: the GAIN
// word and its load pulse), gain_w (to rudi_frac, and through
// rudi_sync to GAIN reads), dither (the add word, to rudi_frac), trim_done (through rudi_sync
// to STATUS[11] and the port).
`timescale 1ps/1ps
`default_nettype none

module rudi_lms (
    input  wire         clk_fb,
    input  wire         rst_n,
    input  wire         early,
    input  wire  [7:0]  res_e,      // residue of edge j, rudi_frac
    input  wire  [3:0]  k_set,      // LMS[3:0]: the fine step 2^-k code
    input  wire         lms_run,    // synchronised
    input  wire         lms_arm,    // synchronised
    input  wire         lms_fine,   // synchronised: the next trim starts fine (rudi_ctrl's warm)
    input  wire  [15:0] gain_f,
    input  wire         gload,
    output logic [15:0] gain_w,     // L[23:8]
    output logic [13:0] dither,     // to rudi_frac: added to r G before the code's rounding
    output logic        trim_done
);
    localparam logic [23:0] L_MAX = 24'hFFFFFF;
    localparam int          EMA_SHIFT = 3;

    logic [23:0] l_q;
    logic [15:0] m_q;            // running mean of the residue, 8 fraction bits
    logic        e_q;            // early, taken on the falling fb edge
    logic        e_r;            // e_q and r_e on the rising fb edge: the pair that an update uses
    logic [7:0]  r_e;
    logic        coarse;         // the trim's coarse part (its gears)
    logic [2:0]  gear;           // coarse shift k - 3 + gear (at least 0)
    logic [1:0]  psg;            // sign of the last gear window's net: 0 none, 1 up, 2 down
    logic        gw;             // gear windows already run in this gear (a gear runs 1 or 2)
    logic [10:0] cnt;            // updating fb edges: coarse part, then the trim_done window
    logic signed [26:0] net;     // sum of the window's updates, L LSB
    logic [25:0] act;            // sum of their magnitudes
    logic [33:0] lsum;           // sum of L over the trim_done window
    logic [15:0] lfsr;           // the dither's source

    // the LFSR nine shifts on (x^16 + x^14 + x^13 + x^11 + 1): nine new bits an edge
    function automatic logic [15:0] lfsr9(input logic [15:0] x);
        logic [15:0] y;
        y = x;
        for (int i = 0; i < 9; i++) y = {y[14:0], y[15] ^ y[13] ^ y[12] ^ y[10]};
        return y;
    endfunction

    wire               trimming = lms_arm && !trim_done;             // the dither on
    assign dither = trimming ? {5'd0, lfsr[8:0]} : 14'd128;
    assign gain_w = l_q[23:8];

    // the shift of this update: k_set - 3 + gear (at least 0) in the coarse part (gear 0 to 3),
    // k_set in the fine part and after trim_done
    wire        [4:0]  k_co  = {1'b0, k_set} + {2'b00, gear};
    wire        [3:0]  k     = (coarse && !trim_done) ? (k_co >= 5'd3 ? k_co[3:0] - 4'd3 : 4'd0) :
                               k_set;

    wire signed [16:0] diff   = $signed({1'b0, r_e, 8'h00}) - $signed({1'b0, m_q});
    wire signed [16:0] d      = diff >>> k;                     // floor(diff / 2^k)
    wire signed [16:0] dsg    = e_r ? d : -d;
    wire signed [25:0] l_sum  = $signed({2'b00, l_q}) + {{9{dsg[16]}}, dsg};
    wire        [23:0] l_next = l_sum[25] ? 24'd0 : (l_sum[24] ? L_MAX : l_sum[23:0]);
    wire signed [16:0] m_sum  = $signed({1'b0, m_q}) + (diff >>> EMA_SHIFT);
    wire               upd    = lms_run && !trim_done;           // held after trim_done
    wire signed [16:0] step   = upd ? dsg : 17'sd0;
    wire        [16:0] step_a = step[16] ? -step : step;
    wire signed [26:0] net_d  = net + {{10{step[16]}}, step};
    wire        [25:0] act_d  = act + {9'd0, step_a};
    wire        [26:0] net_a  = net_d[26] ? -net_d : net_d;
    wire        [25:0] act_fl = 26'd1 << (5'd20 - {1'b0, k_set});   // act's floor, 2^(20-k)
    wire               calm   = {net_a, 2'b00} <= {3'b000, act_d} && act_d >= act_fl;
    wire        [33:0] lsum_d = lsum + {10'd0, l_q};
    wire               done_l = upd && lms_arm && !coarse && cnt == 11'd1023 && calm;
    wire        [1:0]  nsg    = (net_d > 27'sd0) ? 2'd1 : ((net_d < 27'sd0) ? 2'd2 : psg);
    wire               flip   = nsg != psg && psg != 2'd0;     // the net reversed

    always_ff @(negedge clk_fb or negedge rst_n) begin
        if (!rst_n) e_q <= 1'b0;
        else        e_q <= early;
    end

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            e_r       <= 1'b0;
            r_e       <= 8'd0;
            l_q       <= {16'h5000, 8'h00};   // the register block's reset gain, 160.0
            m_q       <= 16'h8000;
            lfsr      <= 16'hACE1;
            coarse    <= 1'b1;
            gear      <= 3'd0;
            psg       <= 2'd0;
            gw        <= 1'b0;
            cnt       <= 11'd0;
            net       <= 27'sd0;
            act       <= 26'd0;
            lsum      <= 34'd0;
            trim_done <= 1'b0;
        end else begin
            e_r  <= e_q;
            r_e  <= res_e;
            m_q  <= m_sum[15:0];
            lfsr <= lfsr9(lfsr);
            if (gload) begin
                l_q <= {gain_f, 8'h00};
            end else if (done_l) begin
                l_q <= lsum_d[33:10];         // trim_done: the window's mean gain
            end else if (upd) begin
                l_q <= l_next;
            end
            if (!lms_arm || gload) begin
                coarse    <= lms_arm || !lms_fine;   // disarmed and warm: start fine
                gear      <= 3'd0;
                psg       <= 2'd0;
                gw        <= 1'b0;
                cnt       <= 11'd0;
                net       <= 27'sd0;
                act       <= 26'd0;
                lsum      <= 34'd0;
                trim_done <= 1'b0;
            end else if (!upd) begin
                // the schedule counts the edges that update alone: a CAL from TRACK (recal) or
                // a loss of lock pauses it
            end else if (coarse) begin
                cnt <= cnt + 11'd1;
                net <= net_d;
                if (cnt[7:0] == 8'hFF) begin         // a gear window's end
                    psg <= nsg;
                    net <= 27'sd0;
                    if ((flip || gw) && gear < 3'd3) begin
                        gear <= gear + 3'd1;
                        gw   <= 1'b0;
                    end else begin
                        gw   <= ~gw;
                    end
                end
                if (cnt == 11'd2047) begin
                    coarse <= 1'b0;
                    net    <= 27'sd0;
                end
            end else begin
                if (cnt == 11'd1023) begin
                    cnt  <= 11'd0;
                    net  <= 27'sd0;
                    act  <= 26'd0;
                    lsum <= 34'd0;
                    if (calm) trim_done <= 1'b1;
                end else begin
                    cnt  <= cnt + 11'd1;
                    net  <= net_d;
                    act  <= act_d;
                    lsum <= lsum_d;
                end
            end
        end
    end
endmodule

`default_nettype wire

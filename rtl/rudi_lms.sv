// rudi_lms: sign-LMS trim of the DTC gain word (fb domain).
//
// The gain G (DTC codes a VCO period) lives in a 24-bit register L with 15 fraction bits:
// G = L / 2^15; the accumulator takes the gain word Gw = L[23:8] (9 integer, 7 fraction bits).
// Each update moves L by d = +-x 2^-k code (k = 1..15 from register LMS), x the residue's
// offset from its running mean in units of half a VCO period (|x| <= 1), saturating at 0 and at
// 2^24 - 1: a sign-error LMS (the error is early's sign, the data the residue's offset).
//
// Sign convention. early = 1 means the fb edge came before the reference edge. Edge j leaves
// the divider r_j Tv early (r_j its residue, rtl/rudi_frac.sv) and the DTC delays it by
// r_j G LSB. If G is too small, the DTC delays too little, and by more the larger r_j is, so
// edges with a residue above the mean come early against those below it. Hence
//   early_j = 1:  G += x_j 2^-k      (x_j > 0, above the mean and early: G rises)
//   early_j = 0:  G -= x_j 2^-k      (x_j < 0, below the mean and late: G rises)
// Why the offset from a running mean and not the sign of r_j - 0.5 (a sign-sign LMS):
// - early's threshold is a few ps of fb ahead of the reference, not the loop's lock point, so in lock early is
//   mostly one value. The updates then cancel only if the data has zero mean: the residues of
//   frac = p/256 have the mean 0.5 - gcd(p, 256)/512, not 0.5, and a constant early would drift
//   the gain.
// - for a fraction near an integer (frac 4 or 255: the residue's pattern repeats in 64 or 256
//   reference cycles, within the loop's bandwidth) the loop itself follows part of the
//   pattern's phase error, and the sign of r_j - 0.5 no longer matches the error that the PFD
//   sees: in the loop model (tests/cocotb/cases.py, tt example parameters, 20 us) the sign-sign
//   form ended 27 % off at 15 + 255/256 and 1.1 % off at 12 + 4/256, against 0.13 % and 0.01 %
//   for this form (and 0.00 % against 0.00 % at 14 + 96/256).
// The running mean is m <- m + (r - m) / 4 at every rising fb edge (EMA_SHIFT = 2, a time
// constant of four reference cycles, short against the loop's): x_j = r_j - m_(j-1), so
// that x also drops the slow part of the pattern that the loop follows. In integer mode r = 0.
// A fraction of 0 gives no information: the sequencer does not run the LMS then (lms_run = 0).
// Arithmetic (all exact, floor divisions): diff = 256 R_j - M (M = 256 m, 8 fraction bits),
// x = floor(diff / 256) in 1/256 (-256 .. 255), d = floor(256 x / 2^k) in L's LSB (2^-15 code),
// M <- M + floor(diff / 4). The Python mirror (model/ctrl.py) does the same sums.
//
// Pipeline (alignment of early with the residue of the very edge that early judged). The PFD's
// sampler sets early at reference edge j (the pair ref j, fb j) and holds it a reference
// period. fb falls at the DTC's ramp start for edge j+1, 0.6 to 1.2 ns before fb edge j+1,
// while early still holds the judgement of pair j: e_q takes early on that falling fb edge.
// rudi_frac's res_e holds R_j from clock j to clock j+1. So at the rising fb edge j+1 both
// e_q (pair j) and res_e (R_j) belong to edge j, and L is updated there. The code computed at
// that edge (for edge j+2) still uses the old gain; the code computed at the next rising edge
// (for edge j+3) is the first with the new one: one update a reference cycle.
// Updates happen only while lms_run = 1 (the sequencer's TRACK state in lock, fractional mode,
// LMS enabled, frac != 0), synchronised into this domain by two falling-edge flops. gload
// (a GAIN register write, rudi_fbcfg) loads L = {gain_f, 8'h00} and wins over an update.
//
// trim_done: the updates are counted in windows of 256 (up: d > 0 or x = 0 with early = 1); a
// window whose ups and downs differ by at most 64 (at least 3/8 of its updates against the rest:
// the sign of the gain error is no longer known) sets trim_done; it stays set until lms_arm (the TRACK state with the LMS
// enabled) falls.
`timescale 1ps/1ps
`default_nettype none

module rudi_lms (
    input  wire         clk_fb,
    input  wire         rst_n,
    input  wire         early,
    input  wire  [7:0]  res_e,      // residue of edge j, rudi_frac
    input  wire  [3:0]  k,          // step 2^-k code
    input  wire         lms_run,    // synchronised
    input  wire         lms_arm,    // synchronised
    input  wire  [15:0] gain_f,
    input  wire         gload,
    output logic [15:0] gain_w,     // L[23:8]
    output logic        trim_done
);
    localparam logic [23:0] L_MAX = 24'hFFFFFF;
    localparam logic [9:0]  DONE_TOL = 10'd64;
    localparam int          EMA_SHIFT = 2;

    logic [23:0] l_q;
    logic [15:0] m_q;            // running mean of the residue, 8 fraction bits
    logic        e_q;
    logic [7:0]  upd;
    logic [9:0]  net;            // ups - downs in this window, two's complement

    assign gain_w = l_q[23:8];

    wire signed [16:0] diff   = $signed({1'b0, res_e, 8'h00}) - $signed({1'b0, m_q});
    wire signed [8:0]  x      = diff[16:8];                     // floor(diff / 256)
    wire signed [16:0] xs     = {x, 8'h00};                     // 256 x
    wire signed [16:0] d      = xs >>> k;                       // floor(256 x / 2^k)
    wire signed [16:0] dsg    = e_q ? d : -d;
    wire signed [25:0] l_sum  = $signed({2'b00, l_q}) + {{9{dsg[16]}}, dsg};
    wire        [23:0] l_next = l_sum[25] ? 24'd0 : (l_sum[24] ? L_MAX : l_sum[23:0]);
    wire signed [16:0] m_sum  = $signed({1'b0, m_q}) + (diff >>> EMA_SHIFT);
    wire               up     = e_q ? !x[8] : (x[8] || x == 9'sd0);
    wire [9:0]  net_d  = up ? net + 10'd1 : net - 10'd1;
    wire [9:0]  net_abs = net_d[9] ? -net_d : net_d;

    always_ff @(negedge clk_fb or negedge rst_n) begin
        if (!rst_n) e_q <= 1'b0;
        else        e_q <= early;
    end

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            l_q       <= {16'h5000, 8'h00};   // the register block's reset gain, 160.0
            m_q       <= 16'h8000;
            upd       <= 8'd0;
            net       <= 10'd0;
            trim_done <= 1'b0;
        end else begin
            m_q <= m_sum[15:0];
            if (gload) begin
                l_q <= {gain_f, 8'h00};
            end else if (lms_run) begin
                l_q <= l_next;
            end
            if (!lms_arm) begin
                upd       <= 8'd0;
                net       <= 10'd0;
                trim_done <= 1'b0;
            end else if (lms_run && !gload) begin
                upd <= upd + 8'd1;
                if (upd == 8'd255) begin
                    net <= 10'd0;
                    if (net_abs <= DONE_TOL) trim_done <= 1'b1;
                end else begin
                    net <= net_d;
                end
            end
        end
    end
endmodule

`default_nettype wire

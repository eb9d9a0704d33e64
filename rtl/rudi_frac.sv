// rudi_frac: first-order fraction accumulator of the RUDI fractional-N loop (fb domain).
//
// It gives the divider its ratio n (nint or nint + 1) and the DTC the code that cancels the
// divider edge's fractional error, and hands the LMS the residue of each edge. It is clocked by
// the rising edge of clk_fb, the DTC's output edge. (rtl/rudi_accum.sv is the same accumulator
// with an integer gain word and one input and one output vector, kept for the loop bench's
// d_cosim deck until that runs rudi_ctrl_cosim.)
//
// ---------------------------------------------------------------------------------------------
// Why the code is round(r_j * gain).
// Division cycle j (from divider edge j-1 to divider edge j) lasts N_j = nint + c_j VCO periods
// Tv, where c_j is the carry of the residue update r_j = frac(r_(j-1) + f), i.e.
// r_j = r_(j-1) + f - c_j. Summing from 1 to j:
//   sum c_i = j f + r_0 - r_j
//   T_j = sum N_i Tv = j (nint + f) Tv + (r_0 - r_j) Tv = j Tref + (r_0 - r_j) Tv
// so divider edge j comes r_j Tv early against the ideal fractional edge (r_0 is a constant
// phase). The DTC delays edge j by code_j LSB, and with gain G LSB a VCO period
//   code_j = round(r_j * G) = (R_j * Gw + 2^14) >> 15,   R_j = 256 r_j,  Gw = 128 G,
// Gw the 16-bit gain word with 7 fraction bits (9 integer bits: G up to 511.99), ties rounded
// up, saturated at 255. The rounding's half code comes from rudi_lms's add word (dither, 1/256
// code): outside the trim it is 128, and code_j = min(floor(r_j G + 1/2), 255) = the rounding
// above; while the LMS trims (rtl/rudi_lms.sv) it is its dither (0 to 2 codes in 1/256 code, not
// correlated with the residue) plus the offset trim's part for the edge, added before the
// rounding's floor: code_j = min(floor(r_j G + add_j), 255), whose mean is linear in G.
//
// ---------------------------------------------------------------------------------------------
// Pipelining. The logic is clocked by the DTC output edge fb of divider edge j. At that clock
// cycle j+1 is already running (its N was loaded at the terminal count that ended cycle j, from
// the value presented at the previous clock). The value presented now is loaded at the next
// terminal count, so it sets cycle j+2; the code presented now is used by edge j+1.
//
//   div edge     j-1 |<------- cycle j ------->| j |<------ cycle j+1 ------>| j+1 |<-- cycle j+2
//   fb (clk)         ^ clock j-1                   ^ clock j                       ^ clock j+1
//   n presented      N_(j+1)                       N_(j+2)                         N_(j+3)
//   code presented   code_j                        code_(j+1)                      code_(j+2)
//   acc after clock  R_(j+1)                       R_(j+2)                         R_(j+3)
//   res_e after      R_(j-1)                       R_j                             R_(j+1)
//
// So one register acc holds R_(j+1) before clock j. At clock j:
//   {carry, acc} <= acc + frac        (acc becomes R_(j+2); n = nint + carry = N_(j+2))
//   code         <= round(acc * G)    (from the old acc, R_(j+1): code_(j+1))
// and the code for edge j+1 comes from the same residue R_(j+1) whose carry set N_(j+1) at the
// previous clock: the code matches the N sequence that the divider runs.
// For the LMS: res_q <= acc and res_e <= res_q at each clock, so after clock j res_e = R_j, the
// residue of edge j, the edge that the PFD judged at reference edge j (see rtl/rudi_lms.sv).
// After reset (and in integer mode) acc = 0, n = nint, code = 0. The first clock after reset
// presents n = nint + carry(0 + frac) = nint and code = round(0) = 0, then acc = frac.
// n is a register (n <= nint + carry), as is code: no combinational path reaches the outputs.
// tests/test_accum.py checks this alignment against an independent Python model, and that the
// corrected edge times sum(N_i) + code_j / G fall on a straight line j (nint + f).
// ---------------------------------------------------------------------------------------------
`timescale 1ps/1ps
`default_nettype none

module rudi_frac (
    input  wire        clk_fb,
    input  wire        rst_n,
    input  wire        mode,       // 1 = fractional; 0 = integer (n = nint, code 0, residue 0)
    input  wire [4:0]  nint,
    input  wire [7:0]  frac,
    input  wire [15:0] gain,       // codes a VCO period, 9 integer and 7 fraction bits
    input  wire [13:0] dither = 14'd128, // rudi_lms: added to r G before the rounding, 1/256 code
                                         // (1/2 code, the rounding, outside the trim and if open)
    output logic [4:0] n,
    output logic [7:0] code,
    output logic [7:0] res_e       // the residue of the edge that just came (R_j after clock j)
);
    logic [7:0] acc;      // residue R (fraction in 1/256) of the newest cycle whose N is out
    logic [7:0] res_q;    // residue of the code presented now

    wire [8:0]  sum     = {1'b0, acc} + {1'b0, frac};       // sum[8] is the carry
    wire [24:0] prod    = acc * gain + {4'd0, dither, 7'd0};  // R * Gw + dither, in 2^-15
    wire [9:0]  rounded = prod[24:15];                        // up to 544
    wire [7:0]  code_d  = (rounded > 10'd255) ? 8'd255 : rounded[7:0];

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= 8'd0;
            res_q <= 8'd0;
            res_e <= 8'd0;
            code  <= 8'd0;
            n     <= 5'd14;          // the register block's reset value of nint
        end else if (!mode) begin
            acc   <= 8'd0;
            res_q <= 8'd0;
            res_e <= 8'd0;
            code  <= 8'd0;
            n     <= nint;
        end else begin
            acc   <= sum[7:0];
            res_q <= acc;
            res_e <= res_q;
            code  <= code_d;
            n     <= nint + {4'd0, sum[8]};
        end
    end
endmodule

`default_nettype wire

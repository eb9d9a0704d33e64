// rudi_accum: first-order fraction accumulator of the RUDI fractional-N loop.
//
// It gives the divider its ratio n (nint or nint + 1) and the DTC the code that cancels the
// divider edge's fractional error. It is the accumulator part of the later rudi_ctrl.
//
// ---------------------------------------------------------------------------------------------
// Ports. One input vector and one output vector, so that it runs under ngspice's d_cosim
// (Verilator reorders ports; Icarus maps an XSPICE node list [a b c ...] onto a vector declared
// [W-1:0] most significant bit first: the first node is bit W-1).
//
//   din[24]     clk     the DTC's output edge `out`, rising edge
//   din[23]     rst_n   asynchronous reset, active low
//   din[22]     dtc_en  1 = fractional mode; 0 = integer mode (code 0, n = nint, residue cleared)
//   din[21:14]  frac    fraction f = frac / 256
//   din[13:9]   nint    integer part of the ratio (12 .. 16)
//   din[8:0]    gain    DTC codes per VCO period (about 150 .. 240)
//   dout[12:8]  n       divider ratio for the divider's next terminal count (nint or nint + 1)
//   dout[7:0]   code    DTC code for the next divider edge
//
//   XSPICE node order, first to last:
//     [clk rst_n dtc_en f7 f6 f5 f4 f3 f2 f1 f0 i4 i3 i2 i1 i0 g8 g7 g6 g5 g4 g3 g2 g1 g0]
//     [n4 n3 n2 n1 n0 c7 c6 c5 c4 c3 c2 c1 c0]
//
// ---------------------------------------------------------------------------------------------
// Why the code is round(r_j * gain).
// Division cycle j (from divider edge j-1 to divider edge j) lasts N_j = nint + c_j VCO periods
// Tv, where c_j is the carry of the residue update r_j = frac(r_(j-1) + f), i.e.
// r_j = r_(j-1) + f - c_j. Summing from 1 to j:
//   sum c_i = j f + r_0 - r_j
//   T_j = sum N_i Tv = j (nint + f) Tv + (r_0 - r_j) Tv = j Tref + (r_0 - r_j) Tv
// so divider edge j comes r_j Tv early against the ideal fractional edge (r_0 is a constant
// phase). The DTC delays edge j by code_j LSB, and with gain LSB a VCO period
//   code_j = round(r_j * gain) = (R_j * gain + 128) >> 8,   R_j = 256 r_j (the register),
// ties rounded up, saturated at 255.
//
// ---------------------------------------------------------------------------------------------
// Pipelining. The logic is clocked by the DTC output edge `out` of divider edge j. At that clock
// cycle j+1 is already running (its N was loaded at the terminal count that ended cycle j, from
// the value presented at the previous clock). The value presented now is loaded at the next
// terminal count, so it sets cycle j+2; the code presented now is used by edge j+1.
//
//   div edge     j-1 |<------- cycle j ------->| j |<------ cycle j+1 ------>| j+1 |<-- cycle j+2
//   out (clk)        ^ clock j-1                   ^ clock j                       ^ clock j+1
//   n presented      N_(j+1)                       N_(j+2)                         N_(j+3)
//   code presented   code_j                        code_(j+1)                      code_(j+2)
//   acc after clock  R_(j+1)                       R_(j+2)                         R_(j+3)
//
// So one register acc holds R_(j+1) before clock j. At clock j:
//   {carry, acc} <= acc + frac        (acc becomes R_(j+2); n = nint + carry = N_(j+2))
//   code         <= round(acc * gain) (from the old acc, R_(j+1): code_(j+1))
// and the code for edge j+1 comes from the same residue R_(j+1) whose carry set N_(j+1) at the
// previous clock: the code matches the N sequence that the divider runs.
// After reset (and in integer mode) acc = 0, n = nint, code = 0. The first clock after reset
// presents n = nint + carry(0 + frac) = nint and code = round(0) = 0, then acc = frac.
// tests/test_accum.py checks this alignment against an independent Python model, and that the
// corrected edge times sum(N_i) + code_j / gain fall on a straight line j (nint + f).
// ---------------------------------------------------------------------------------------------
`timescale 1ps/1ps
`default_nettype none

module rudi_accum (
    input  wire [24:0] din,
    output wire [12:0] dout
);
    wire       clk    = din[24];
    wire       rst_n  = din[23];
    wire       dtc_en = din[22];
    wire [7:0] frac   = din[21:14];
    wire [4:0] nint   = din[13:9];
    wire [8:0] gain   = din[8:0];

    logic [7:0] acc;      // residue R (fraction in 1/256) of the newest cycle whose N is out
    logic       carry_q;  // carry of that residue update: n = nint + carry_q
    logic [7:0] code_q;

    wire [8:0]  sum     = {1'b0, acc} + {1'b0, frac};       // sum[8] is the carry
    wire [16:0] prod    = acc * gain + 17'd128;             // R * gain + 1/2 LSB, in 1/256
    wire [8:0]  rounded = prod[16:8];                       // up to 509
    wire [7:0]  code_d  = (rounded > 9'd255) ? 8'd255 : rounded[7:0];

    // Constant reset values only (no asynchronous load of nint): n is nint plus a registered
    // carry, so reset gives n = nint at once.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc     <= 8'd0;
            carry_q <= 1'b0;
            code_q  <= 8'd0;
        end else if (!dtc_en) begin
            acc     <= 8'd0;
            carry_q <= 1'b0;
            code_q  <= 8'd0;
        end else begin
            acc     <= sum[7:0];
            carry_q <= sum[8];
            code_q  <= code_d;
        end
    end

    // Integer mode also gates the outputs, so dtc_en = 0 gives code 0 and n = nint without a clock.
    wire [4:0] n_o    = nint + {4'd0, carry_q & dtc_en};
    wire [7:0] code_o = dtc_en ? code_q : 8'd0;

    assign dout = {n_o, code_o};
endmodule

`default_nettype wire

// rudi_ctrl_cosim: rudi_ctrl with one input vector and two output vectors, for ngspice's d_cosim
// (Icarus: simulation="ivlng"). The XSPICE node list [a b c ...] maps onto a vector declared
// [W-1:0] most significant bit first: the first node is bit W-1; the output node list runs
// through dout and then bal_o, in their declared order. bal_o is a port of its own: with bal in
// dout (a 33-bit vector) ngspice hung after the initial solution (100 % CPU, no time step, in
// tests/test_ctrl_cosim.py's digital deck, which takes 0.2 s with the 27-bit dout and the
// 6-bit bal_o); no vector here is wider than 32 bits.
//
//   din  = {clk_ref, clk_fb, rst_n, early, wr_en, addr[3:0], wdata[15:0]}          (25 bits)
//          din[24] clk_ref, din[23] clk_fb, din[22] rst_n, din[21] early, din[20] wr_en,
//          din[19:16] addr, din[15:0] wdata
//   dout = {band[3:0], n[4:0], code[7:0], icp[1:0], dtc_en, cp_en, hold, bias_en,
//           lock, lol, search_fail, trim_done}                                      (27 bits)
//   bal_o = bal[5:0], the pump's balance word (rtl/rudi_bal.sv; after dout, so that every
//           other output keeps its node)                                            (6 bits)
//   XSPICE node order, first to last:
//     in  [clk_ref clk_fb rst_n early wr_en a3 a2 a1 a0 w15 .. w0]
//     out [b3 b2 b1 b0 n4 .. n0 c7 .. c0 icp1 icp0 dtc_en cp_en hold bias_en lock lol
//          search_fail trim_done bal5 .. bal0]
// rdata is not brought out (the decks write registers and do not read them).
`timescale 1ps/1ps
`default_nettype none

module rudi_ctrl_cosim (
    input  wire  [24:0] din,
    output wire  [26:0] dout,
    output wire  [5:0]  bal_o
);
    wire [3:0] band;
    wire [4:0] n;
    wire [7:0] code;
    wire [1:0] icp;
    wire [5:0] bal;
    wire       dtc_en, cp_en, hold, bias_en, lock, lol, search_fail, trim_done;
    wire [15:0] rdata;

    rudi_ctrl u_ctrl (
        .clk_ref(din[24]), .clk_fb(din[23]), .rst_n(din[22]), .early(din[21]),
        .wr_en(din[20]), .addr(din[19:16]), .wdata(din[15:0]), .rdata,
        .band, .n, .code, .icp, .dtc_en, .cp_en, .hold, .bias_en, .lock, .lol, .search_fail,
        .trim_done, .bal);

    assign dout = {band, n, code, icp, dtc_en, cp_en, hold, bias_en, lock, lol, search_fail,
                   trim_done};
    assign bal_o = bal;
endmodule

`default_nettype wire

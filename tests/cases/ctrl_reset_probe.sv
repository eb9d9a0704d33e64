// A stand-in with rudi_ctrl's ports for tests/test_ctrl_reset.py: it wires every output to a
// reset flop except `code`, whose flops have no reset (a designer's slip that the Icarus reset
// test must count: 8 unknown bits at each moment it looks). Not part of the design.
`timescale 1ps/1ps
`default_nettype none
module rudi_ctrl (
    input  wire         clk_ref, clk_fb, rst_n, early, wr_en,
    input  wire  [3:0]  addr,
    input  wire  [15:0] wdata,
    output logic [15:0] rdata,
    output logic [3:0]  band,
    output logic [4:0]  n,
    output logic [7:0]  code,
    output logic [1:0]  icp,
    output logic        dtc_en, cp_en, hold, bias_en, lock, lol, search_fail, trim_done,
    output logic [5:0]  bal
);
    logic [7:0] c_q;
    always_ff @(posedge clk_fb) c_q <= c_q + 8'd1;       // no reset: stays unknown
    assign code = c_q;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) {rdata, band, n, icp, dtc_en, cp_en, hold, bias_en, lock, lol, search_fail,
                     trim_done, bal} <= '0;
endmodule
`default_nettype wire

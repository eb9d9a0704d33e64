// Testbench of rudi_frac (rudi_ctrl's fraction accumulator) for tests/test_accum.py (Icarus,
// iverilog -g2012); it prints what tests/cases/accum_tb.sv prints for rudi_accum, so that the
// same tests judge both.
// Plusargs: +frac=<0..255> +nint=<12..16> +gainw=<0..65535> (the gain word, 7 fraction bits)
//           +dtc_en=<0|1> (the accumulator's mode) +cycles=<count>.
// Prints, in binary so that unknown bits show as x:
//   PRE    n code   before any reset (the registers are still unknown)
//   RESET  n code   with rst_n low, no clock edge yet
//   OUT k  n code   1 ns after the k-th rising clock edge after reset
//   RESET2 n code   after rst_n falls again with the clock stopped
`timescale 1ps/1ps
`default_nettype none
module ctrl_accum_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        mode;
    logic [7:0]  frac;
    logic [4:0]  nint;
    logic [15:0] gainw;
    wire  [4:0]  n;
    wire  [7:0]  code, res_e;
    integer      cycles, k, v;

    rudi_frac dut (.clk_fb(clk), .rst_n, .mode, .nint, .frac, .gain(gainw), .n, .code, .res_e);

    initial begin
        if (!$value$plusargs("frac=%d", v)) v = 80;
        frac = v[7:0];
        if (!$value$plusargs("nint=%d", v)) v = 14;
        nint = v[4:0];
        if (!$value$plusargs("gainw=%d", v)) v = 200 * 128;
        gainw = v[15:0];
        if (!$value$plusargs("dtc_en=%d", v)) v = 1;
        mode = v[0];
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 300;

        #1000 $display("PRE %b %b", n, code);
        rst_n = 1'b0;
        #1000 $display("RESET %b %b", n, code);
        #1000 rst_n = 1'b1;
        for (k = 0; k < cycles; k = k + 1) begin
            #1000 clk = 1'b1;
            #1000 $display("OUT %0d %b %b", k, n, code);
            #1000 clk = 1'b0;
            #1000;
        end
        rst_n = 1'b0;
        #1000 $display("RESET2 %b %b", n, code);
        $display("DONE");
        $finish;
    end
endmodule
`default_nettype wire

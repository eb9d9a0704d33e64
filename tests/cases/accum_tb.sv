// Testbench of rudi_accum for tests/test_accum.py (Icarus, iverilog -g2012).
// Plusargs: +frac=<0..255> +nint=<12..16> +gain=<0..511> +dtc_en=<0|1> +cycles=<count>.
// Prints, in binary so that unknown bits show as x:
//   PRE    n code   before any reset (the registers are still unknown)
//   RESET  n code   with rst_n low, no clock edge yet
//   OUT k  n code   1 ns after the k-th rising clock edge after reset
//   RESET2 n code   after rst_n falls again with the clock stopped
`timescale 1ps/1ps
`default_nettype none
module accum_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dtc_en;
    logic [7:0] frac;
    logic [4:0] nint;
    logic [8:0] gain;
    wire [12:0] dout;
    integer     cycles, k, v;

    rudi_accum dut (.din({clk, rst_n, dtc_en, frac, nint, gain}), .dout(dout));

    initial begin
        if (!$value$plusargs("frac=%d", v)) v = 80;
        frac = v[7:0];
        if (!$value$plusargs("nint=%d", v)) v = 14;
        nint = v[4:0];
        if (!$value$plusargs("gain=%d", v)) v = 200;
        gain = v[8:0];
        if (!$value$plusargs("dtc_en=%d", v)) v = 1;
        dtc_en = v[0];
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 300;

        #1000 $display("PRE %b %b", dout[12:8], dout[7:0]);
        rst_n = 1'b0;
        #1000 $display("RESET %b %b", dout[12:8], dout[7:0]);
        #1000 rst_n = 1'b1;
        for (k = 0; k < cycles; k = k + 1) begin
            #1000 clk = 1'b1;
            #1000 $display("OUT %0d %b %b", k, dout[12:8], dout[7:0]);
            #1000 clk = 1'b0;
            #1000;
        end
        rst_n = 1'b0;
        #1000 $display("RESET2 %b %b", dout[12:8], dout[7:0]);
        $display("DONE");
        $finish;
    end
endmodule
`default_nettype wire

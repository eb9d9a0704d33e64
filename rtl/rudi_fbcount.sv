// rudi_fbcount: the feedback edge counter, counted in the fb domain and read in the reference
// domain through a Gray code.
//
// fb domain: a 10-bit binary counter counts rising edges of clk_fb; its Gray code is a register
// of its own (gray <= bin_next ^ (bin_next >> 1)), so that exactly one bit changes at each fb edge
// and no combinational glitch reaches the other domain.
// Crossing: the Gray register is taken on the FALLING edge of clk_ref by two flops in series
// (g1, g2). In lock the rising edges of fb and of the reference coincide, so the Gray word
// changes about half a reference period (2 ns) before the falling reference edge that takes it;
// out of lock the two clocks are unrelated and a bit that changes at the taking edge can only
// make the value old or new by one count (one Gray bit changes at a time); the second flop gives
// the first one a whole reference period to settle. g2 is then decoded to binary (a 10-bit XOR
// chain) into fb_cnt, a register of the RISING clk_ref edge half a period later, so that the
// band search's and the lock detector's sums (rudi_bandsearch, rudi_lock) start from a rising-
// edge register and have a whole period: the decode and the band search's difference and
// comparison took about 2.2 ns at the flow's slow corner, more than the half period from g2.
// fb_cnt takes an fb edge one and a half to two and a half reference periods after it (two in
// lock, where the fb edges meet the rising reference edges: g1 half a period after, g2 one and a
// half, fb_cnt two); differences of two readings (rudi_bandsearch, rudi_lock) count the fb edges
// in a window of the same length.
// Resets: the fb counter from the fb domain's reset (rst_fb_n, rtl/rudi_rstsync.sv), the Gray
// flops and fb_cnt from the reference domain's (rst_n).
`timescale 1ps/1ps
`default_nettype none

module rudi_fbcount (
    input  wire        clk_fb,
    input  wire        clk_ref,
    input  wire        rst_n,         // the reference domain's reset
    input  wire        rst_fb_n,      // the fb domain's reset
    output logic [9:0] fb_cnt        // reference domain, binary, a rising-edge register
);
    logic [9:0] bin, gray, g1, g2;
    wire  [9:0] bin_n = bin + 10'd1;

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            bin  <= 10'd0;
            gray <= 10'd0;
        end else begin
            bin  <= bin_n;
            gray <= bin_n ^ (bin_n >> 1);
        end
    end

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            g1 <= 10'd0;
            g2 <= 10'd0;
        end else begin
            g1 <= gray;
            g2 <= g1;
        end
    end

    // Gray to binary: b[i] = XOR of g2[9:i], registered on the rising clk_ref edge
    logic [9:0] g2_bin;
    for (genvar i = 0; i < 10; i++) begin : g_bin
        assign g2_bin[i] = ^g2[9:i];
    end
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) fb_cnt <= 10'd0;
        else        fb_cnt <= g2_bin;
    end
endmodule

`default_nettype wire

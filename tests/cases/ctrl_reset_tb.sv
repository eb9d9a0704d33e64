// Icarus reset test of rudi_ctrl (benches/logic.py, tests/test_ctrl_reset.py).
//
// Before any reset every register is unknown: the test first prints how many output bits are
// unknown then (pre_reset_unknown_bits, which must not be 0, or the test could not see an
// unknown bit). It then pulls rst_n low with both clocks running and early toggling, and counts
// every output bit of rudi_ctrl that is x or z:
//   in reset, after 8 reference cycles;
//   after rst_n rises, at every edge of the next 8 reference and fb cycles;
// with rdata read at every one of the 16 addresses at each of those moments. It prints
//   reset_unknown_bits = N      (the sum over all those moments; 0 is the pass)
// The clocks: reference 4 ns, fb 3.7 ns (unrelated), as the loop has them out of lock.
`timescale 1ps/1ps
`default_nettype none
module ctrl_reset_tb;
    logic        clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b1, early = 1'b0;
    logic        wr_en = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'd0;
    wire  [15:0] rdata;
    wire  [3:0]  band;
    wire  [4:0]  n;
    wire  [7:0]  code;
    wire  [1:0]  icp;
    wire         dtc_en, cp_en, hold, bias_en, lock, lol, search_fail, trim_done;
    wire  [5:0]  bal;
    integer      unknown, pre, k, a;
    logic        run_clocks = 1'b0;

    rudi_ctrl dut (.clk_ref, .clk_fb, .rst_n, .early, .wr_en, .addr, .wdata, .rdata, .band, .n,
                   .code, .icp, .dtc_en, .cp_en, .hold, .bias_en, .lock, .lol, .search_fail,
                   .trim_done, .bal);

    always #2000 if (run_clocks) clk_ref = !clk_ref;
    always #1850 if (run_clocks) clk_fb = !clk_fb;
    always #3100 if (run_clocks) early = !early;

    function automatic integer xz(input logic [63:0] v, input integer w);
        integer i, c;
        c = 0;
        for (i = 0; i < w; i = i + 1) if (v[i] !== 1'b0 && v[i] !== 1'b1) c = c + 1;
        return c;
    endfunction

    // unknown output bits now, with rdata read at every address
    task automatic count(output integer c);
        integer i;
        c = xz({bal, band, n, code, icp, dtc_en, cp_en, hold, bias_en, lock, lol, search_fail,
                trim_done}, 33);
        for (i = 0; i < 16; i = i + 1) begin
            addr = i[3:0];
            #1 c = c + xz({48'd0, rdata}, 16);
        end
        addr = 4'd0;
    endtask

    initial begin
        unknown = 0;
        #100 count(pre);
        $display("pre_reset_unknown_bits = %0d", pre);
        run_clocks = 1'b1;
        #1000 rst_n = 1'b0;
        #32000 count(k);
        unknown = unknown + k;
        rst_n = 1'b1;
        for (a = 0; a < 64; a = a + 1) begin
            #500 count(k);
            unknown = unknown + k;
        end
        $display("reset_unknown_bits = %0d", unknown);
        $display("DONE");
        $finish;
    end
endmodule
`default_nettype wire

// Testbench of rudi_ctrl for tests/test_ctrl.py (Icarus, iverilog -g2012): replays a stimulus
// file of clock edges and register writes and prints the outputs after every edge, so that the
// Python mirror (model/ctrl.py) can be compared with the RTL edge by edge.
// Plusargs: +stim=<file>. Each line of the file is "op a b" (decimal):
//   0 e -   rising clk_ref, early = e before the edge     1 e -   falling clk_ref
//   2 e -   rising clk_fb                                 3 e -   falling clk_fb
//   4 a d   put a write of d to address a on the port (taken by the next rising clk_ref,
//           after which wr_en falls and addr returns to the read address)
//   5 - -   reset: rst_n low for 1 ns, then high
//   6 a -   the read address (rdata is printed for it)
// After each edge or reset it prints
//   O <band> <n> <code> <icp> <dtc_en> <cp_en> <hold> <bias_en> <lock> <lol> <search_fail>
//     <trim_done> <rdata> <gain word> <bal> <the LMS's add word to rudi_frac> <trim_done in
//     the fb domain>
// in binary (unknown bits show as x), and "DONE" at the end of the file. The clocks start
// as the mirror has them: clk_ref low, clk_fb high (fb idles high).
`timescale 1ps/1ps
`default_nettype none
module ctrl_tb;
    logic        clk_ref = 1'b0, clk_fb = 1'b1, rst_n = 1'b1, early = 1'b0;
    logic        wr_en = 1'b0;
    logic [3:0]  addr = 4'd0, raddr = 4'd0;
    logic [15:0] wdata = 16'd0;
    wire  [15:0] rdata;
    wire  [3:0]  band;
    wire  [4:0]  n;
    wire  [7:0]  code;
    wire  [1:0]  icp;
    wire         dtc_en, cp_en, hold, bias_en, lock, lol, search_fail, trim_done;
    wire  [5:0]  bal;
    integer      fd, op, a, b, r;
    reg [1023:0] stim;

    rudi_ctrl dut (.clk_ref, .clk_fb, .rst_n, .early, .wr_en, .addr, .wdata, .rdata, .band, .n,
                   .code, .icp, .dtc_en, .cp_en, .hold, .bias_en, .lock, .lol, .search_fail,
                   .trim_done
`ifndef OLD_PORTS
                   , .bal
`endif
                   );
`ifdef OLD_PORTS
    // the logic before the balance calibration (no bal port), for the repairs' checks on the
    // RTL of before (tests/test_ctrl_repairs.py)
    assign bal = 6'd32;
`endif

    task automatic show;
        $display("O %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", band, n, code, icp,
                 dtc_en, cp_en, hold, bias_en, lock, lol, search_fail, trim_done, rdata,
                 dut.u_lms.gain_w, bal, dut.u_frac.dither, dut.u_lms.trim_done);
    endtask

    initial begin
        if (!$value$plusargs("stim=%s", stim)) begin
            $display("ERROR no +stim");
            $finish;
        end
        fd = $fopen(stim, "r");
        if (fd == 0) begin
            $display("ERROR cannot open the stimulus");
            $finish;
        end
        #100 rst_n = 1'b0;             // a falling edge: the asynchronous reset acts
        #1000 rst_n = 1'b1;
        #1000;
        while (!$feof(fd)) begin
            r = $fscanf(fd, "%d %d %d\n", op, a, b);
            if (r == 3) begin
                case (op)
                    0: begin early = a[0]; #10 clk_ref = 1'b1; #10;
                             if (wr_en) begin wr_en = 1'b0; addr = raddr; end
                             #10 show; end
                    1: begin early = a[0]; #10 clk_ref = 1'b0; #20 show; end
                    2: begin early = a[0]; #10 clk_fb = 1'b1; #20 show; end
                    3: begin early = a[0]; #10 clk_fb = 1'b0; #20 show; end
                    4: begin wr_en = 1'b1; addr = a[3:0]; wdata = b[15:0]; #10; end
                    5: begin wr_en = 1'b0; addr = raddr; rst_n = 1'b0; #500 rst_n = 1'b1;
                             #10 show; end
                    6: begin raddr = a[3:0]; if (!wr_en) addr = raddr; #10; end
                    default: begin $display("ERROR op %0d", op); $finish; end
                endcase
            end else begin
                $display("ERROR unparsed line");
                $finish;
            end
        end
        $display("DONE");
        $finish;
    end
endmodule
`default_nettype wire

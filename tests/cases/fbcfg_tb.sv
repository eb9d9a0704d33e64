// Icarus bench of the register words' crossing into the fb domain (rtl/rudi_fbcfg.sv,
// rtl/rudi_xfer.sv) inside rudi_ctrl, for tests/test_ctrl_fbcfg.py (iverilog -g2012).
//
// Writes on the port one reference cycle apart, the reference at 4 ns, and fb (high, low for
// 0.5 ns before each rising edge, as the DTC's ramp has it) stopped, slow or near the reference,
// at several phases against it. After each scenario the bench checks that every word reached the
// fb domain with the last value written: mode, nint and frac as the accumulator uses them
// (rudi_ctrl's mode_f, nint_f, frac_f), the GAIN word in the LMS register (gain_w), and the
// pending flag STATUS[13] clear; while fb is stopped, that the flag is set and that the sequencer
// stays in WAIT (state 1) past its bias wait. Scenarios:
//   start_stopped     SEQ (a 4-cycle wait), then the documented start RATE = 12 + 4/256, GAIN,
//                     CTRL = run | frac | lms_en, with fb stopped; fb then starts at 4.0 ns
//   start_9p2         the same start with fb running at 9.2 ns, 21 phases
//   start_stopped_9p2 the start with fb stopped, then fb at 9.2 ns
//   to_integer        fractional 14 + 96/256 and fb running, then CTRL = run | lms_en (frac 0)
//                     and RATE = 14 << 8 one reference cycle apart, fb at 4.2, 4.3, 4.4, 4.5 and
//                     4.6 ns, 21 phases each: at the end mode 0, n = 14, code 0, dtc_en 0
// Prints "MISS <scenario> <period> <phase> <what>" for each failed check, then
//   fbcfg_runs = N   fbcfg_failures = N   DONE
`timescale 1ps/1ps
`default_nettype none
module fbcfg_tb;
    logic        clk_ref = 1'b0, clk_fb = 1'b1, rst_n = 1'b1, early = 1'b0;
    logic        wr_en = 1'b0;
    logic [3:0]  addr = 4'h7;
    logic [15:0] wdata = 16'd0;
    wire  [15:0] rdata;
    wire  [3:0]  band;
    wire  [4:0]  n;
    wire  [7:0]  code;
    wire  [1:0]  icp;
    wire         dtc_en, cp_en, hold, bias_en, lock, lol, search_fail, trim_done;

    rudi_ctrl dut (.clk_ref, .clk_fb, .rst_n, .early, .wr_en, .addr, .wdata, .rdata, .band, .n,
                   .code, .icp, .dtc_en, .cp_en, .hold, .bias_en, .lock, .lol, .search_fail,
                   .trim_done);

    localparam logic [3:0] A_CTRL = 4'h0, A_RATE = 4'h1, A_GAIN = 4'h2, A_SEQ = 4'h4,
                           A_STATUS = 4'h7;
    localparam int FB_LOW = 500;

    always #2000 clk_ref = !clk_ref;      // rising edges at 2 ns + k 4 ns

    // fb: started by fb_go at the moment wanted, runs while fb_on
    logic   fb_on = 1'b0;
    integer fb_period = 4000;
    event   fb_go;
    always begin
        @(fb_go);
        while (fb_on) begin
            #(fb_period - FB_LOW) clk_fb = 1'b0;
            #(FB_LOW) clk_fb = 1'b1;
        end
    end

    integer runs = 0, failures = 0;

    task automatic miss(input string scen, input integer per, input integer ph,
                        input string what);
        failures = failures + 1;
        $display("MISS %s %0d %0d %s", scen, per, ph, what);
    endtask

    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(negedge clk_ref);
        wr_en = 1'b1;
        addr  = a;
        wdata = d;
        @(posedge clk_ref);
        #100 wr_en = 1'b0;
        addr = A_STATUS;
    endtask

    task automatic cycles(input integer k);
        repeat (k) @(posedge clk_ref);
        #500;
    endtask

    function automatic logic pend();
        return rdata[13];                  // addr is STATUS between writes
    endfunction

    // stop fb, reset, release away from the reference's edges
    task automatic restart();
        fb_on = 1'b0;
        #(2 * 9200);
        clk_fb = 1'b1;
        @(negedge clk_ref);
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        cycles(2);
    endtask

    // start fb phase_ps after the next rising reference edge
    task automatic start_fb(input integer per, input integer phase_ps);
        fb_period = per;
        @(posedge clk_ref);
        #(phase_ps);
        fb_on = 1'b1;
        -> fb_go;
    endtask

    task automatic check_words(input string scen, input integer per, input integer ph,
                               input logic mode, input logic [4:0] ni, input logic [7:0] fr,
                               input logic [15:0] g);
        if (dut.mode_f !== mode || dut.nint_f !== ni || dut.frac_f !== fr)
            miss(scen, per, ph, $sformatf("fb words mode %b nint %0d frac %0d, want %b %0d %0d",
                                          dut.mode_f, dut.nint_f, dut.frac_f, mode, ni, fr));
        if (dut.u_lms.gain_w !== g)
            miss(scen, per, ph, $sformatf("LMS register 0x%04h, want 0x%04h", dut.u_lms.gain_w,
                                          g));
        if (pend() !== 1'b0) miss(scen, per, ph, "pending still set");
    endtask

    localparam logic [15:0] GO = 16'h0013, RATE_S = 16'h0C04, GAIN_S = 16'h4321,
                            TO_INT = 16'h0011, RATE_I = 16'h0E00;

    // the documented start; fb stopped (per = 0) or running at per from phase ph
    task automatic start_case(input string scen, input integer per, input integer ph,
                              input integer per_after);
        runs = runs + 1;
        restart();
        if (per != 0) start_fb(per, ph);
        wr(A_SEQ, 16'h0401);               // settle 4, a 4-cycle bias wait
        wr(A_RATE, RATE_S);
        wr(A_GAIN, GAIN_S);
        wr(A_CTRL, GO);
        if (per == 0) begin
            cycles(40);
            if (pend() !== 1'b1) miss(scen, per, ph, "pending not set with fb stopped");
            if (rdata[3:0] !== 4'd1)
                miss(scen, per, ph, $sformatf("state %0d with fb stopped, want 1 (WAIT)",
                                              rdata[3:0]));
            if (dut.nint_f !== 5'd14 || dut.frac_f !== 8'd96)
                miss(scen, per, ph, "the fb words moved with fb stopped");
            start_fb(per_after, ph);
        end
        cycles(60);
        check_words(scen, per == 0 ? per_after : per, ph, 1'b1, 5'd12, 8'd4, GAIN_S);
        if (rdata[3:0] !== 4'd2)
            miss(scen, per, ph, $sformatf("state %0d after the wait, want 2 (SEARCH)",
                                          rdata[3:0]));
    endtask

    // fractional to integer: CTRL then RATE one reference cycle apart
    task automatic to_integer(input integer per, input integer ph);
        runs = runs + 1;
        restart();
        start_fb(per, ph);
        wr(A_GAIN, GAIN_S);
        wr(A_CTRL, GO);
        cycles(30);
        check_words("to_integer_before", per, ph, 1'b1, 5'd14, 8'd96, GAIN_S);
        wr(A_CTRL, TO_INT);
        wr(A_RATE, RATE_I);
        cycles(30);
        check_words("to_integer", per, ph, 1'b0, 5'd14, 8'd0, GAIN_S);
        if (n !== 5'd14 || code !== 8'd0 || dtc_en !== 1'b0)
            miss("to_integer", per, ph, $sformatf("n %0d code %0d dtc_en %b", n, code, dtc_en));
    endtask

    integer ph, per;
    initial begin
        start_case("start_stopped", 0, 0, 4000);
        for (ph = 0; ph < 21; ph = ph + 1) start_case("start_9p2", 9200, ph * 9200 / 21, 0);
        for (ph = 0; ph < 21; ph = ph + 1)
            start_case("start_stopped_9p2", 0, ph * 9200 / 21, 9200);
        for (per = 4200; per <= 4600; per = per + 100)
            for (ph = 0; ph < 21; ph = ph + 1) to_integer(per, ph * per / 21);
        $display("fbcfg_runs = %0d", runs);
        $display("fbcfg_failures = %0d", failures);
        $display("DONE");
        $finish;
    end
endmodule
`default_nettype wire

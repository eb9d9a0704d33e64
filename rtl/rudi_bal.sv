// rudi_bal: the pump's up/down balance calibration (reference clock domain).
//
// Why: the loop locks where the pump's charge a cycle is zero, and early (the PFD's sampler)
// flips at its own threshold; under per-fin mismatch the two sit 13 to 37 ps apart
// (docs/notes/mismatch-pump-lock.md), early then keeps one value and the sign-LMS, which reads
// it, learns nothing. The pump takes a 6-bit balance word bal[5:0] (bal5 the MSB) that scales
// its up current by 1 + STEP (bal - 32), STEP about 0.5 %: mid code 32 is no trim, 0 is about
// -16 %, 63 about +15.5 % (docs/registers.md, Pump balance). More up current moves the lock
// point to fb earlier (more early = 1), by about the PFD's reset pulse times the change
// (39.9 ps x 0.5 % = 0.2 ps a step at tt).
// What: while en (the sequencer's CAL state, in lock) each window of win reference cycles
// counts the cycles with early = 1 (ones). At the window's end:
//   4 ones >= win and 4 ones <= 3 win  (early's mean within [1/4, 3/4])  -> done, cal_end = 0
//   2 ones > win (the sum of early - 1/2 positive: fb mostly ahead)      -> bal - 1
//   2 ones < win (negative)                                               -> bal + 1
// A step that would leave 0..63 ends the calibration instead: done with cal_end = 1 (the
// lock point lies beyond the trim's reach; STATUS[14]). One window a step: from mid code to
// an end 32 windows, 32 x 64 = 2048 reference cycles (8.2 us) at the default W.
// While en = 0 the window restarts (a loss of lock in CAL freezes bal). bal is reset to 32 by
// rst_n alone: a restart or relock keeps the die's trim. cal_end is cleared by a fresh start
// (clr: an accepted CTRL write) and by a calibration that ends in range.
// Ports: e (early as rudi_lock's e_r holds it), win (register WIN), done (pulse, to the
// sequencer), bal (to the pump), cal_end (to STATUS[14] and the sequencer).
`timescale 1ps/1ps
`default_nettype none

module rudi_bal (
    input  wire        clk_ref,
    input  wire        rst_n,
    input  wire        en,
    input  wire        clr,
    input  wire        e,
    input  wire [7:0]  win,
    output logic [5:0] bal,
    output logic       done,
    output logic       cal_end
);
    logic [7:0] wc;        // cycles of this window so far
    logic [7:0] ones;      // of them with early = 1

    wire [7:0] ones_d = ones + {7'd0, e};
    wire [9:0] o4     = {ones_d, 2'b00};
    wire [9:0] w3     = {2'b00, win} + {1'b0, win, 1'b0};
    wire       in_rng = o4 >= {2'b00, win} && o4 <= w3;
    wire       hi     = {1'b0, ones_d, 1'b0} > {1'b0, win};   // 2 ones > win

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            bal     <= 6'd32;
            wc      <= 8'd0;
            ones    <= 8'd0;
            done    <= 1'b0;
            cal_end <= 1'b0;
        end else begin
            done <= 1'b0;
            if (clr) cal_end <= 1'b0;
            if (!en) begin
                wc   <= 8'd0;
                ones <= 8'd0;
            end else if (wc + 8'd1 >= win) begin
                wc   <= 8'd0;
                ones <= 8'd0;
                if (in_rng) begin
                    done    <= 1'b1;
                    cal_end <= 1'b0;
                end else if (hi) begin
                    if (bal == 6'd0) begin done <= 1'b1; cal_end <= 1'b1; end
                    else bal <= bal - 6'd1;
                end else begin
                    if (bal == 6'd63) begin done <= 1'b1; cal_end <= 1'b1; end
                    else bal <= bal + 6'd1;
                end
            end else begin
                wc   <= wc + 8'd1;
                ones <= ones_d;
            end
        end
    end
endmodule

`default_nettype wire

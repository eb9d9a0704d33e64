// rudi_bal: the pump's up/down balance calibration (reference clock domain).
//
// Why: the loop locks where the pump's charge a cycle is zero, and early (the PFD's sampler)
// flips at its own threshold; under per-fin mismatch the two sit apart (up to 5.3 ps on the
// drawn dies of bench mismatch), early then keeps one value and the sign-LMS, which reads
// it, learns nothing. The pump takes a 6-bit balance word bal[5:0] (bal5 the MSB) that scales
// its up current by about 1 + STEP (bal - 32), STEP about 0.5 %: mid code 32 is no trim, 0 is about
// -14 %, 63 about +16 % (docs/registers.md, Pump balance). More up current moves the lock
// point to fb earlier (more early = 1), by about the PFD's reset pulse times the change
// (34.2 ps x 0.47 % = 0.16 ps a code at tt, bench blocks).
// What: while en (the sequencer's CAL state, in lock; entered from TRACK alone, after the
// LMS's coarse trim or on a long run of early: rtl/rudi_seq.sv) early is counted over a window
// of at most CAL_WIN = 128 reference cycles, which ends as soon as its sign is decided: at the
// cycle where more than half of CAL_WIN cycles have shown early = 1 (hi: fb mostly ahead ->
// bal - 1) or early = 0 (lo -> bal + 1), or at CAL_WIN cycles with exactly half of each (a tie).
// A stuck early thus steps bal every 65 cycles. The stay ends (done) at
//   a tie, or the first window whose sign reverses the last step's direction (the lock point
//   has crossed early's threshold: bal is left where that step put it, within a step of it);
//   cal_end = 0
//   a step that would leave 0..63 (the lock point lies beyond the trim's reach; STATUS[14]):
//   cal_end = 1.
// Why so (docs/notes/cal-first-window.md): the calibration before ended on the first window of
// 64 cycles whose early mean lay within [1/4, 3/4], which the dither, the noise and the error of a
// gain not yet trimmed give with the lock point 2 ps or more off the threshold (a drawn die's
// trim then missed 0.5 % by up to 3.7 %), and where early's mean lay outside [1/4, 3/4] at two
// neighbouring codes it toggled bal between them and never ended (15 + 2/256 at tt, noise off);
// a sign that reverses ends at the crossing wherever the spread puts the mean. 128 cycles, not a
// whole residue period (256 at the fractions of 1/256): the window is taken at a gain near the
// DTC's own, where the residue's pattern leaves little error to bias a part of a period, and 256
// (with the calibration then at lock) took the cold start's trim past its 20 us.
// Bound: bal moves one way within a stay, so a stay takes at most 64 windows (from one end of
// the range to the other), 64 x 128 = 8192 reference cycles (32.8 us at 250 MHz); from the mid
// code at most 33 windows (16.9 us), and 2 windows (256 cycles) where early is already centred.
// While en = 0 the window and the direction restart (a loss of lock in CAL freezes bal). bal is
// reset to 32 by rst_n alone: a restart or relock keeps the die's trim. cal_end is cleared by a
// fresh start (clr: an accepted CTRL write), which also restarts the window and takes no
// decision at that edge (a clear and an end-of-range window on one edge: the clear wins), and by
// a calibration that ends in range.
// Ports: e (early as rudi_lock's e_r holds it), done (pulse, to the sequencer), bal (to the
// pump), cal_end (to STATUS[14]).
`timescale 1ps/1ps
`default_nettype none

module rudi_bal (
    input  wire        clk_ref,
    input  wire        rst_n,
    input  wire        en,
    input  wire        clr,
    input  wire        e,
    output logic [5:0] bal,
    output logic       done,
    output logic       cal_end
);
    localparam logic [8:0] CAL_WIN = 9'd128;

    logic [7:0] wc;        // cycles of this window so far
    logic [7:0] ones;      // of them with early = 1
    logic [1:0] dir;       // the stay's last step: 0 none yet, 1 down, 2 up

    wire [8:0] ones_d  = {1'b0, ones} + {8'd0, e};
    wire [8:0] zeros_d = {1'b0, wc} + 9'd1 - ones_d;
    wire       hi      = {ones_d, 1'b0} > {1'b0, CAL_WIN};    // 2 ones > CAL_WIN: bal - 1
    wire       lo      = {zeros_d, 1'b0} > {1'b0, CAL_WIN};   // 2 zeros > CAL_WIN: bal + 1
    wire       w_end   = {1'b0, wc} + 9'd1 >= CAL_WIN;
    wire [1:0] want    = hi ? 2'd1 : (lo ? 2'd2 : 2'd0);      // 0: a tie
    wire       rev     = want == 2'd0 || (dir != 2'd0 && want != dir);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            bal     <= 6'd32;
            wc      <= 8'd0;
            ones    <= 8'd0;
            dir     <= 2'd0;
            done    <= 1'b0;
            cal_end <= 1'b0;
        end else begin
            done <= 1'b0;
            if (clr) begin
                cal_end <= 1'b0;
                wc      <= 8'd0;
                ones    <= 8'd0;
                dir     <= 2'd0;
            end else if (!en) begin
                wc   <= 8'd0;
                ones <= 8'd0;
                dir  <= 2'd0;
            end else if (hi || lo || w_end) begin
                wc   <= 8'd0;
                ones <= 8'd0;
                if (rev) begin
                    done    <= 1'b1;
                    cal_end <= 1'b0;
                    dir     <= 2'd0;
                end else if (want == 2'd1 && bal == 6'd0) begin
                    done    <= 1'b1;
                    cal_end <= 1'b1;
                    dir     <= 2'd0;
                end else if (want == 2'd2 && bal == 6'd63) begin
                    done    <= 1'b1;
                    cal_end <= 1'b1;
                    dir     <= 2'd0;
                end else begin
                    bal <= want == 2'd2 ? bal + 6'd1 : bal - 6'd1;
                    dir <= want;
                end
            end else begin
                wc   <= wc + 8'd1;
                ones <= ones_d[7:0];
            end
        end
    end
endmodule

`default_nettype wire

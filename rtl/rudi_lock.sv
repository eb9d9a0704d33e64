// rudi_lock: lock and loss-of-lock detection (reference clock domain).
//
// What the logic sees of the loop: the PFD's `early` (1 = the fb edge came before the reference
// edge, set by the PFD's sampler at the reference's rising edge and held a period) and the fb
// edge count (rudi_fbcount). Both are judged in windows of `win` reference cycles:
//   frequency: the fb edges counted in the window, c, within `ftol` of win (|c - win| <= ftol);
//              one count is 1/win of the frequency (1.6 % at the default 64).
//   phase:     in lock, early did not keep one value for 8 * run_max reference cycles in a row
//              or more in the window (run_max = 0 turns this test off); before lock the phase
//              test is the change of early in the last window (below). In lock the loop holds the
//              phase error at the PFD about zero (the pump's balance) and early, which flips
//              where the phase error does (circuits/pfd.sp: a mutual-exclusion element, no
//              clock, no setup time), takes both values, in runs set by the noise: in the loop
//              model (tt example, noise on) runs of up to 131 cycles with early's threshold at
//              0, and of 0s up to 270 cycles with it at 5 ps of fb ahead. A run longer than
//              that is not lock: fb stuck on one side of the reference (a frequency error, a
//              stopped loop, a slow recovery). The frequency test (ftol = 0 by default) catches
//              the rest: in lock each window counts exactly win fb edges (they come within ps
//              of the rising reference edge, and the count is taken at the falling one), so a
//              phase error that takes an fb edge across the falling reference edge (a jump or
//              slip of about half a reference period or more) or a frequency error miscounts.
//              Smaller phase jumps recover within the noise's run lengths and are not seen: a
//              sign detector cannot tell them from noise.
// A window is good when both hold. lock rises at the end of a window in which early took both
// values (changed at least once) after lock_n good windows in a row, and falls after loss_n bad
// windows in a row. Before lock the run limit does not judge the windows: after a band search
// the phase comes in from one side along the filter zero's slow tail (R1 C1, about 72 cycles),
// which at ss_hot outlasted the limit (early 0 for 371 cycles from the start of ACQ at the rate
// change); the limit then threw away the windows that counted W and lock came lock_n windows
// after the phase arrived (docs/notes/logic-relock-pull-in.md). The first condition is the phase having reached early's threshold: after a
// band search the loop pulls the phase in from one side, and the windows count exactly win fb
// edges well before it arrives. In the loop model with the tt corner's measured parameter file
// (noise on) early kept one value for the whole of the pull-in, 321 cycles from the start of ACQ:
// without the condition lock rose at the fourth window and the run limit dropped it again 65
// cycles later (docs/notes/logic-lock-false-loss.md). lol_set pulses when lock falls while
// enabled (the register block keeps the sticky lol). While en = 0 everything is cleared and
// lock = 0, with no lol_set.
// Timing: the first window ends win cycles after en rises, so lock rises at the earliest
// lock_n * win cycles after en (later when early has not changed in the last of them), and falls at the earliest at the end of the window in which a
// long run of early completes.
// Crossing: early is launched by the reference's own rising edge (the PFD's sampler flop), so it
// is taken on the FALLING edge of clk_ref (half a period later, when it is settled) by one flop
// (e_n), then copied on the rising edge (e_r) before any logic uses it: the run counter and the
// window's sums start from rising-edge registers and have a whole period (no logic between a
// falling-edge flop and a rising-edge one). early's level of reference cycle k is in e_r from
// rising edge k + 1, and a change of it is seen (chg) at rising edge k + 2. fb_cnt is a rising-
// edge register too (rudi_fbcount).
`timescale 1ps/1ps
`default_nettype none

module rudi_lock (
    input  wire        clk_ref,
    input  wire        rst_n,
    input  wire        en,
    input  wire        early,
    input  wire [9:0]  fb_cnt,
    input  wire [7:0]  win,
    input  wire [3:0]  ftol,
    input  wire [5:0]  run_max,
    input  wire [2:0]  lock_n,
    input  wire [2:0]  loss_n,
    output logic       lock,
    output logic       lol_set,
    output logic [9:0] last_count
);
    logic       e_n;          // early, taken on the falling reference edge
    logic       e_r;          // e_n, taken on the rising reference edge
    logic       e_prev;       // e_r one cycle before
    logic [8:0] run;          // cycles in a row with early unchanged (saturates at 511)
    logic       run_bad;      // a run reached run_max in this window
    logic       flip;         // early changed in this window
    logic [7:0] wcnt;
    logic [9:0] c0;
    logic [2:0] good, bad;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) e_n <= 1'b0;
        else        e_n <= early;
    end

    wire       chg     = e_r != e_prev;
    wire [8:0] run_d   = !chg ? ((run == 9'h1FF) ? run : run + 9'd1) : 9'd1;
    wire       flip_w  = flip || chg;      // early took both values in this window
    // the run limit judges the phase in lock; before lock the phase test is early's change in
    // the window that ends lock_n good ones (a pull-in from one side may outlast the limit)
    wire       run_hit = lock && run_max != 6'd0 && run_d >= {run_max, 3'b000};
    wire [9:0] count   = fb_cnt - c0;
    wire [9:0] target  = {2'b00, win};
    wire [9:0] ferr    = (count > target) ? count - target : target - count;
    wire       good_w  = ferr <= {6'd0, ftol} && !run_bad && !run_hit;
    wire [2:0] good_d  = (good == 3'd7) ? good : good + 3'd1;
    wire [2:0] bad_d   = (bad == 3'd7) ? bad : bad + 3'd1;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            e_r        <= 1'b0;
            e_prev     <= 1'b0;
            run        <= 9'd0;
            run_bad    <= 1'b0;
            flip       <= 1'b0;
            wcnt       <= 8'd1;
            c0         <= 10'd0;
            good       <= 3'd0;
            bad        <= 3'd0;
            lock       <= 1'b0;
            lol_set    <= 1'b0;
            last_count <= 10'd0;
        end else begin
            lol_set <= 1'b0;
            e_r     <= e_n;
            e_prev  <= e_r;
            if (!en) begin
                run     <= 9'd0;
                run_bad <= 1'b0;
                flip    <= 1'b0;
                wcnt    <= 8'd1;
                c0      <= fb_cnt;
                good    <= 3'd0;
                bad     <= 3'd0;
                lock    <= 1'b0;
            end else begin
                run <= run_d;
                if (wcnt == win) begin
                    wcnt       <= 8'd1;
                    c0         <= fb_cnt;
                    last_count <= count;
                    run_bad    <= 1'b0;
                    flip       <= 1'b0;
                    if (good_w) begin
                        good <= good_d;
                        bad  <= 3'd0;
                        if (!lock && good_d >= lock_n && flip_w) lock <= 1'b1;
                    end else begin
                        bad  <= bad_d;
                        good <= 3'd0;
                        if (lock && bad_d >= loss_n) begin
                            lock    <= 1'b0;
                            lol_set <= 1'b1;
                        end
                    end
                end else begin
                    wcnt <= wcnt + 8'd1;
                    if (run_hit) run_bad <= 1'b1;
                    if (chg)     flip    <= 1'b1;
                end
            end
        end
    end
endmodule

`default_nettype wire

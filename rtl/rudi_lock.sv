// rudi_lock: lock and loss-of-lock detection (reference clock domain).
//
// What the logic sees of the loop: the PFD's `early` (1 = the fb edge came before the reference
// edge, set by the PFD's sampler at the reference's rising edge and held a period) and the fb
// edge count (rudi_fbcount). Both are judged in windows of `win` reference cycles:
//   frequency: the fb edges counted in the window, c, within `ftol` of win (|c - win| <= ftol);
//              one count is 1/win of the frequency (1.6 % at the default 64).
//   phase:     not a condition of lock. In lock the loop holds the phase error at the PFD
//              where the pump's charge balances, and under per-fin mismatch that point sits up
//              to some 40 ps from the threshold of early (docs/notes/mismatch-pump-lock.md),
//              so early may keep one value for as long as the loop runs: a locked die. Lock is
//              therefore declared from the fb count and its settling alone: lock_n windows in
//              a row that each count win fb edges within ftol (the frequency held for
//              lock_n * win cycles, 4 x 64 = 256 by default, some 3.5 time constants of the
//              filter zero's 72-cycle tail). In lock each window counts exactly win fb edges
//              (they come within ps of the rising reference edge, and the count is taken at
//              the falling one), so a phase error that takes an fb edge across the falling
//              reference edge (a jump or slip of about half a reference period or more) or a
//              frequency error miscounts; smaller phase jumps are not seen.
//   early run: in lock, early keeping one value for 8 * run_max reference cycles in a row or
//              more (run_max = 0 turns it off) raises `stuck` (held while the run lasts): the
//              sequencer takes it back to its calibration state (rtl/rudi_seq.sv, CAL), which
//              steps the pump's up/down balance until early takes both values again. It does
//              not make the window bad and raises no loss of lock: early stuck on one side is
//              the lock point off early's threshold, not a loss of lock.
// A window is good when its count holds. lock rises at the end of the lock_n-th good window
// in a row and falls after loss_n bad windows in a row. lol_set pulses when lock falls while
// enabled (the register block keeps the sticky lol). While en = 0 everything is cleared and
// lock = 0, with no lol_set. e_lvl (early as e_r holds it, a rising-edge register) goes to the
// calibration (rtl/rudi_bal.sv).
// (Before, lock also needed early to change in its last window, and a run of early made the
// window bad: a die whose lock point sat 10 ps or more from early's threshold never locked,
// and the sign-LMS never started: docs/notes/logic-calibration.md.)
// Timing: the first window ends win cycles after en rises, so lock rises lock_n * win cycles
// after en with a settled count, and falls at the earliest at the end of the first bad window.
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
    output logic       stuck,        // in lock, early unchanged for 8 * run_max cycles or more
    output logic       e_lvl,        // early, as e_r holds it (rising-edge register)
    output logic [9:0] last_count
);
    logic       e_n;          // early, taken on the falling reference edge
    logic       e_r;          // e_n, taken on the rising reference edge
    logic       e_prev;       // e_r one cycle before
    logic [8:0] run;          // cycles in a row with early unchanged (saturates at 511)
    logic [7:0] wcnt;
    logic [9:0] c0;
    logic [2:0] good, bad;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) e_n <= 1'b0;
        else        e_n <= early;
    end

    wire       chg     = e_r != e_prev;
    wire [8:0] run_d   = !chg ? ((run == 9'h1FF) ? run : run + 9'd1) : 9'd1;
    // early's run: in lock, a run of run_max * 8 cycles or more (the sequencer's calibration)
    assign     stuck   = lock && run_max != 6'd0 && run_d >= {run_max, 3'b000};
    assign     e_lvl   = e_r;
    wire [9:0] count   = fb_cnt - c0;
    wire [9:0] target  = {2'b00, win};
    wire [9:0] ferr    = (count > target) ? count - target : target - count;
    wire       good_w  = ferr <= {6'd0, ftol};
    wire [2:0] good_d  = (good == 3'd7) ? good : good + 3'd1;
    wire [2:0] bad_d   = (bad == 3'd7) ? bad : bad + 3'd1;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            e_r        <= 1'b0;
            e_prev     <= 1'b0;
            run        <= 9'd0;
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
                    if (good_w) begin
                        good <= good_d;
                        bad  <= 3'd0;
                        if (!lock && good_d >= lock_n) lock <= 1'b1;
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
                end
            end
        end
    end
endmodule

`default_nettype wire

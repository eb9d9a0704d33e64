// rudi_bandsearch: binary search of the VCO band (reference clock domain).
//
// With vctrl held at its preset (hold = 1, pump off: the sequencer sees to it) the search tries
// one band a step, most significant bit first. A higher band code is a LOWER frequency. At each
// step it waits `settle` reference cycles after the band change, then counts feedback edges over
// `win` reference cycles (fb runs at f_vco / N, so the target is one fb edge a reference cycle:
// a count of `win`), from the fb edge counter's reference-domain copy fb_cnt (rudi_fbcount).
//
//   step b = 3, 2, 1, 0: trial = code | (1 << b); count c;
//                        c > win (VCO too fast at the trial): keep bit b (a lower frequency)
//                        else                               : clear bit b
//   step 4 (the check):  measure the resulting code itself.
// Every measured band is a candidate: the band whose count is nearest the target (the first one
// on a tie) is the result. The search FAILS (fail = 1) when
//   - that band's count is more than `tol` from the target, or
//   - the result is an end band and its count misses the target outwards by more than END_SLACK
//     (1 count): at band 15 (the lowest) still too fast, at band 0 (the highest) still too
//     slow. The reference then asks for less than band 15, or more than band 0, gives at the
//     hold level, and no band beyond it is there to take it, whatever the tolerance. One count
//     is the window count's own resolution (an fb edge near the window's ends falls in or out),
//     so a target at an end band's own frequency is not failed by the count's rounding: at
//     ff_cold band 15 gives 3.000 GHz at the hold level, the bottom of the output range.
// It never settles quietly on an end band: the end band is measured and judged like any other.
// The tolerance's bound (rtl/rudi_regs.sv refuses a WIN write with tol > W/8): the tolerance
// accepts the distance from the target to the nearest band, at most half the step between two
// adjacent bands. At the hold level the bands are 3.9 % to 10.3 % apart (the three corners'
// parameter files, model/params), so that distance is at most 5.2 %, 3.3 counts at W = 64, which
// the reset tolerance (4 counts, 6.25 %) covers with a count to spare. A tolerance above W/8
// (12.5 %) is wider than the count step between any two adjacent bands: a count a whole band
// step from the target, one that the band beside the result serves or, beside an end band, one
// that no band serves, would pass, and the flag would no longer tell a search that found the
// reference's band from one that did not. W/8 is the power-of-two fraction of W just above the
// largest step (one shift, no multiplier).
//
// Timing, in reference cycles from the cycle start is seen high: each of the five measurements
// takes settle + 1 cycles of waiting and win cycles of counting, so the search is done
// 5 (settle + win + 1) cycles after start, with `done` high for one cycle (busy is then 0:
// rudi_ctrl puts `result` on the band lines in that cycle, before the sequencer's band_q has it).
`timescale 1ps/1ps
`default_nettype none

module rudi_bandsearch #(
    parameter logic [9:0] END_SLACK = 10'd1   // counts an end band may miss outwards
) (
    input  wire        clk_ref,
    input  wire        rst_n,
    input  wire        start,       // pulse: begin a search (restarts one in progress)
    input  wire        abort,       // level: stop (back to idle, no result)
    input  wire [7:0]  settle,
    input  wire [7:0]  win,
    input  wire [7:0]  tol,
    input  wire [9:0]  fb_cnt,      // fb edges seen so far, modulo 1024 (reference domain)
    output logic [3:0] trial,       // the band under test (the band output while busy)
    output logic       busy,
    output logic       done,        // pulse: result ready
    output logic [3:0] result,
    output logic       fail,
    output logic [9:0] last_count   // the last window's count (status register COUNT)
);
    typedef enum logic [1:0] {S_IDLE = 2'd0, S_SETTLE = 2'd1, S_COUNT = 2'd2} st_t;
    st_t         st;
    logic [2:0]  step;      // 3..0: the bit under test; 4: the check of the result
    logic [7:0]  cnt;
    logic [9:0]  c0;        // fb_cnt at the start of the window
    logic [3:0]  best;
    logic [9:0]  best_err;
    logic        best_fast; // the best band's count was above the target

    wire [9:0] count  = fb_cnt - c0;
    wire [9:0] target = {2'b00, win};
    wire       fast   = count > target;
    wire [9:0] err    = fast ? count - target : target - count;
    wire       better = err < best_err;
    wire [3:0] bit_b  = 4'b0001 << step[1:0];
    wire [3:0] code_n = fast ? trial : (trial & ~bit_b);     // the code after this step
    wire [3:0] best_n = better ? trial : best;
    wire [9:0] berr_n = better ? err : best_err;
    wire       bfast_n = better ? fast : best_fast;
    // an end band whose count misses the target outwards by more than END_SLACK: still too
    // fast at band 15 (the lowest) or still too slow at band 0 (the highest)
    wire       beyond = berr_n > END_SLACK &&
                        ((best_n == 4'd15 && bfast_n) || (best_n == 4'd0 && !bfast_n));

    assign busy = st != S_IDLE;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            st         <= S_IDLE;
            step       <= 3'd0;
            cnt        <= 8'd0;
            c0         <= 10'd0;
            trial      <= 4'd0;
            best       <= 4'd0;
            best_err   <= 10'h3FF;
            best_fast  <= 1'b0;
            done       <= 1'b0;
            result     <= 4'd0;
            fail       <= 1'b0;
            last_count <= 10'd0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                st <= S_IDLE;
            end else if (start) begin
                st       <= S_SETTLE;
                step     <= 3'd3;
                cnt      <= 8'd0;
                trial    <= 4'b1000;
                best     <= 4'd0;
                best_err <= 10'h3FF;
                best_fast <= 1'b0;
                fail     <= 1'b0;
            end else begin
                case (st)
                    S_SETTLE: begin
                        if (cnt == settle) begin
                            c0  <= fb_cnt;
                            cnt <= 8'd1;
                            st  <= S_COUNT;
                        end else begin
                            cnt <= cnt + 8'd1;
                        end
                    end
                    S_COUNT: begin
                        if (cnt == win) begin
                            last_count <= count;
                            best       <= best_n;
                            best_err   <= berr_n;
                            best_fast  <= bfast_n;
                            cnt        <= 8'd0;
                            if (step == 3'd4) begin
                                st     <= S_IDLE;
                                done   <= 1'b1;
                                result <= best_n;
                                fail   <= berr_n > {2'b00, tol} || beyond;
                            end else if (step == 3'd0) begin
                                step  <= 3'd4;
                                trial <= code_n;
                                st    <= S_SETTLE;
                            end else begin
                                step  <= step - 3'd1;
                                trial <= code_n | (bit_b >> 1);
                                st    <= S_SETTLE;
                            end
                        end else begin
                            cnt <= cnt + 8'd1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end
endmodule

`default_nettype wire

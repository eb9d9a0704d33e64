// rudi_gscale: the gain word carried over a rate change (reference clock domain).
//
// The DTC's gain in codes a VCO period is Tv / LSB = Tref / (N LSB): at a new ratio it is the
// old one times N_old / N_new (4.0 against 3.0 GHz is 25 % fewer codes). At a relock (a RATE
// write while the loop runs, pulse `start`) this block waits WAIT_CYCLES reference cycles, so
// that the LMS has stopped (the sequencer left TRACK) and the gain word read back from the fb
// domain (gain_in, rudi_sync) is still, then computes
//   gain_out = min(0xFFFF, floor((gain_in * N_old + N_new / 2) / N_new))
// (N in 1/256: {nint, frac}, 13 bits) by a shift-and-add multiplication, one bit of N_old a
// cycle (13 cycles), then a restoring division, one quotient bit a cycle (29 cycles), and pulses
// `load`; the register block then takes gain_out as if GAIN had been written (the LMS register
// loads it). Done 8 + 13 + 29 = 50 cycles after start, well inside the relock's hold wait (193
// cycles at the reset value). Serial, so that it costs no multiplier. A new start restarts it; a GAIN write by the user
// after the load wins as always.
`timescale 1ps/1ps
`default_nettype none

module rudi_gscale (
    input  wire         clk_ref,
    input  wire         rst_n,
    input  wire         start,
    input  wire  [12:0] n_old,
    input  wire  [12:0] n_new,
    input  wire  [15:0] gain_in,
    output logic        load,
    output logic [15:0] gain_out
);
    localparam int WAIT_CYCLES = 8;

    logic [1:0]  st;          // 0 idle, 1 wait, 3 multiply, 2 divide
    logic [4:0]  cnt;
    logic [28:0] num;         // numerator, shifted out from the top
    logic [13:0] rem;
    logic [28:0] q;
    logic [12:0] den;

    wire [13:0] rem_sh = {rem[12:0], num[28]};
    wire        ge     = rem_sh >= {1'b0, den};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            st       <= 2'd0;
            cnt      <= 5'd0;
            num      <= 29'd0;
            rem      <= 14'd0;
            q        <= 29'd0;
            den      <= 13'd0;
            load     <= 1'b0;
            gain_out <= 16'd0;
        end else begin
            load <= 1'b0;
            if (start) begin
                st  <= 2'd1;
                cnt <= 5'd0;
                den <= n_new;
            end else begin
                case (st)
                    2'd1: begin
                        if (cnt == 5'(WAIT_CYCLES - 1)) begin
                            num <= {17'd0, den[12:1]};          // the rounding half
                            cnt <= 5'd0;
                            st  <= 2'd3;
                        end else begin
                            cnt <= cnt + 5'd1;
                        end
                    end
                    2'd3: begin
                        if (n_old[cnt[3:0]]) num <= num + ({13'd0, gain_in} << cnt[3:0]);
                        if (cnt == 5'd12) begin
                            rem <= 14'd0;
                            q   <= 29'd0;
                            cnt <= 5'd0;
                            st  <= 2'd2;
                        end else begin
                            cnt <= cnt + 5'd1;
                        end
                    end
                    2'd2: begin
                        rem <= ge ? rem_sh - {1'b0, den} : rem_sh;
                        q   <= {q[27:0], ge};
                        num <= {num[27:0], 1'b0};
                        if (cnt == 5'd28) begin
                            st       <= 2'd0;
                            load     <= 1'b1;
                            gain_out <= (q[27:15] != 13'd0) ? 16'hFFFF : {q[14:0], ge};
                        end else begin
                            cnt <= cnt + 5'd1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end
endmodule

`default_nettype wire

// rudi_fbcfg: the register words that the fb domain uses, taken over from the reference domain.
//
// The reference domain's words (mode, nint, frac; the gain preset) are quasi-static: they change
// only at a register write, which also toggles a flag (cfg_tog for CTRL and RATE, gain_tog for
// GAIN). Each toggle crosses by flops on the FALLING edge of clk_fb: two to synchronise and one to
// detect the change (cs, gs). fb is low only for the DTC's ramp (0.27 ns and up,
// flow/rudi_ctrl.sdc), too short for any logic between a falling-edge flop and a rising-edge one
// but a gate, so the change is taken onto the RISING edge at once: take_n / take_g (rising-edge
// flops, one XOR behind the falling-edge pair) are 1 for one fb period, from the rising edge after
// the second falling fb edge after the write (R2) to the one after the third (R3).
//   mode_f, nint_f, frac_f: the accumulator's words. At R3 the outputs pass the reference
//                           domain's words straight through (take_n = 1), and the rising-edge
//                           registers take them at R3 for the cycles after; the words have stood
//                           still since the write, more than one fb period before. So rudi_frac
//                           uses the new words from R3, the edge at which it used them when they
//                           were copied on the third falling edge by falling-edge flops (the
//                           earlier form of this block, which left the accumulator's adder only
//                           fb's low time): the accumulator's residue sequence starts at the same
//                           fb edge after a write, which the LMS trim's figures depend on
//                           (docs/notes/logic-lms-start-phase.md). They are taken whatever the
//                           sequencer does.
//   gain_f, gload:          the same for the gain preset: gload = take_g, so that the LMS
//                           register loads the preset at R3 (in the direct start, at the edge
//                           where the pump starts).
// Every path from take_n / take_g through the bypass into rudi_frac and rudi_lms is a rising-to-
// rising path of a whole fb period.
// In lock (fb falls the DTC's delay before its rising edge, which meets the reference's) a
// write taken at reference edge E is used by the fb logic from the fb edge at E + 3.
// A second write of the same word within three fb periods may be seen once, with its last value.
// The levels lms_run, lms_arm and warm cross by rudi_sync (two falling-edge flops and a rising-
// edge output register).
`timescale 1ps/1ps
`default_nettype none

module rudi_fbcfg (
    input  wire         clk_fb,
    input  wire         rst_n,
    input  wire         cfg_tog,
    input  wire         gain_tog,
    input  wire         frac_mode,
    input  wire  [4:0]  nint,
    input  wire  [7:0]  frac,
    input  wire  [15:0] gain_preset,
    output logic        mode_f,
    output logic [4:0]  nint_f,
    output logic [7:0]  frac_f,
    output logic [15:0] gain_f,
    output logic        gload
);
    logic [2:0]  cs, gs;
    logic        take_n, take_g;  // rising edge: the toggle's change, for one fb period
    logic        mode_q;          // the words as last taken
    logic [4:0]  nint_q;
    logic [7:0]  frac_q;
    logic [15:0] gain_q;

    always_ff @(negedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            cs <= 3'b000;
            gs <= 3'b000;
        end else begin
            cs <= {cs[1:0], cfg_tog};
            gs <= {gs[1:0], gain_tog};
        end
    end

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            take_n <= 1'b0;
            take_g <= 1'b0;
            mode_q <= 1'b1;          // the register block's reset values
            nint_q <= 5'd14;
            frac_q <= 8'd96;
            gain_q <= 16'h5000;
        end else begin
            take_n <= cs[1] != cs[2];
            take_g <= gs[1] != gs[2];
            if (take_n) begin
                mode_q <= frac_mode;
                nint_q <= nint;
                frac_q <= frac;
            end
            if (take_g) gain_q <= gain_preset;
        end
    end

    // the bypass: the new words in the period where they are taken
    assign mode_f = take_n ? frac_mode : mode_q;
    assign nint_f = take_n ? nint : nint_q;
    assign frac_f = take_n ? frac : frac_q;
    assign gain_f = take_g ? gain_preset : gain_q;
    assign gload  = take_g;
endmodule

`default_nettype wire

// rudi_fbcfg: the register words that the fb domain uses, taken over from the reference domain.
//
// The reference domain's words (mode, nint, frac; the gain preset) are quasi-static: they change
// only at a register write, which also toggles a flag (cfg_tog for CTRL and RATE, gain_tog for
// GAIN). Each toggle crosses by flops on the FALLING edge of clk_fb: two to synchronise (cs[0..1],
// gs[0..1]), then take_n / take_g = 1 from the second falling fb edge after the write (F2) to the
// third (F3), once the toggle has crossed both. fb is low only for the DTC's ramp (0.27 ns and
// up, flow/rudi_ctrl.sdc), too short for any logic between a falling-edge flop and a rising-edge
// one, so every output is a RISING-edge register whose only logic is that enable:
//   mode_f, nint_f, frac_f: the accumulator's words, copied at the rising fb edge after F2 (R2)
//                           from the reference domain, where they have stood still since the
//                           write, more than one fb period before; rudi_frac uses them from the
//                           rising edge after F3 (R3). They are taken whatever the sequencer does.
//   gain_f, gload:          the gain preset, copied at R2, and gload = 1 from R2 to R3, so that
//                           the LMS register loads gain_f at R3.
// R3 is the edge at which rudi_frac and the LMS took these words when they were copied on F3
// itself by falling-edge flops (the earlier form of this block, which left them only fb's low
// time): the accumulator's residue sequence starts at the same fb edge after a write, which the
// LMS trim's figures depend on (docs/notes/logic-lms-start-phase.md), and in the direct start
// the gain word is in the LMS register at the edge where the pump starts.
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
    logic        take_n, take_g;  // the toggle has crossed: take the words at the next rising edge

    always_ff @(negedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            cs     <= 3'b000;
            gs     <= 3'b000;
            take_n <= 1'b0;
            take_g <= 1'b0;
        end else begin
            cs     <= {cs[1:0], cfg_tog};
            gs     <= {gs[1:0], gain_tog};
            take_n <= cs[0] != cs[1];   // = cs[1] != cs[2] after this edge
            take_g <= gs[0] != gs[1];
        end
    end

    // the output registers on the rising fb edge, each behind its enable only
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            mode_f <= 1'b1;          // the register block's reset values
            nint_f <= 5'd14;
            frac_f <= 8'd96;
            gain_f <= 16'h5000;
            gload  <= 1'b0;
        end else begin
            if (take_n) begin
                mode_f <= frac_mode;
                nint_f <= nint;
                frac_f <= frac;
            end
            if (take_g) gain_f <= gain_preset;
            gload <= take_g;
        end
    end
endmodule

`default_nettype wire

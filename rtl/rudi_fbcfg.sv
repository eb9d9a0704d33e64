// rudi_fbcfg: the register words that the fb domain uses, taken over from the reference domain.
//
// The reference domain's words (mode, nint, frac; the gain preset) are quasi-static: they change
// only at a register write, which also toggles a flag (cfg_tog for CTRL and RATE, gain_tog for
// GAIN). Each toggle crosses by three flops on the FALLING edge of clk_fb (two to synchronise, one
// to detect the change); at the falling edge where the change is seen, the words themselves,
// unchanged by then for two fb periods, are copied into this domain. The fb domain uses the
// copies on its rising edge, half a period later.
//   mode_f, nint_f, frac_f: the accumulator's words, from the third falling fb edge after the
//                           write (they are taken whatever the sequencer does).
//   gain_f, gload:          the gain preset, and gload = 1 for one fb period (from that falling
//                           edge to the next), in which the LMS register loads gain_f at the one
//                           rising fb edge.
// A second write of the same word within three fb periods may be seen once, with its last value.
// The levels lms_run and lms_arm cross by rudi_sync (two falling-edge flops).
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
    logic [2:0] cs, gs;

    always_ff @(negedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            cs     <= 3'b000;
            gs     <= 3'b000;
            mode_f <= 1'b1;          // the register block's reset values
            nint_f <= 5'd14;
            frac_f <= 8'd96;
            gain_f <= 16'h5000;
            gload  <= 1'b0;
        end else begin
            cs <= {cs[1:0], cfg_tog};
            gs <= {gs[1:0], gain_tog};
            if (cs[1] != cs[2]) begin
                mode_f <= frac_mode;
                nint_f <= nint;
                frac_f <= frac;
            end
            gload <= gs[1] != gs[2];
            if (gs[1] != gs[2]) gain_f <= gain_preset;
        end
    end
endmodule

`default_nettype wire

// rudi_fbcfg: the register words that the fb domain uses, sent over from the reference domain.
//
// Three channels, each a request and an acknowledge (rtl/rudi_xfer.sv; the list of every
// crossing and why it is safe: rtl/CROSSINGS.md):
//   cfg   {mode, nint, frac}: CTRL.frac and RATE, for rudi_frac (the accumulator). A CTRL or
//         RATE write sends the word as it stands after the write; a word equal to the one the
//         fb side holds is not sent again.
//   gain  the GAIN register (a write on the port, or rudi_gscale's word at a relock), for
//         rudi_lms: gload = the channel's take, so the LMS register loads the word at the edge
//         where the fb logic starts to use it. Every write is sent (a load restarts the LMS).
//   k     LMS[3:0], the LMS step (read live before; a multi-bit word taken by bare synchroniser
//         flops could show a mix of old and new bits for a cycle, k = 0 among them).
// The reference side holds the word being sent in its own register until the acknowledge is
// back; a write in the meantime is kept (the register block has the latest value) and sent
// after it, so no write is lost and the fb side ends with the last value written, whether fb
// runs, runs slowly or is stopped (it takes the word when it runs). pend (each channel's) is a
// request out or a word kept; their OR is STATUS[13], and the sequencer waits on cfg and gain
// (rtl/rudi_seq.sv).
// Latency in lock, unchanged from the toggle scheme that this replaces: a word written at
// reference edge E is used by the fb logic from fb edge E + 3 (a GAIN word is in the LMS
// register from that edge; written at E - 1, its first code is on the fb edge at E + 5). A
// second write of a channel before the acknowledge (E + 5) is used 5 edges after the first
// one's acknowledge at the earliest (E + 8 for a write at E + 1).
`timescale 1ps/1ps
`default_nettype none

module rudi_fbcfg (
    input  wire         clk_ref,
    input  wire         rst_n,        // the reference domain's reset
    input  wire         clk_fb,
    input  wire         rst_fb_n,     // the fb domain's reset (rudi_rstsync)
    // reference side: each word as it stands after this edge, and whether this edge writes it
    input  wire         cfg_ld,
    input  wire         frac_mode,
    input  wire  [4:0]  nint,
    input  wire  [7:0]  frac,
    input  wire         gain_ld,
    input  wire  [15:0] gain_preset,
    input  wire         k_ld,
    input  wire  [3:0]  k_set,
    output logic        cfg_pend,
    output logic        gain_pend,
    output logic        k_pend,
    // fb side
    output logic        mode_f,
    output logic [4:0]  nint_f,
    output logic [7:0]  frac_f,
    output logic [15:0] gain_f,
    output logic        gload,
    output logic [3:0]  k_f
);
    logic take_n, take_k;

    // the register block's reset values: fractional, 14 + 96/256; 160.0; k = 5
    rudi_xfer #(.W(14), .INIT({1'b1, 5'd14, 8'd96}), .RESEND(1'b0)) u_cfg (
        .clk_ref, .rst_ref_n(rst_n), .clk_fb, .rst_fb_n, .ld(cfg_ld), .d({frac_mode, nint, frac}),
        .pend(cfg_pend), .q({mode_f, nint_f, frac_f}), .take(take_n));
    rudi_xfer #(.W(16), .INIT(16'h5000), .RESEND(1'b1)) u_gain (
        .clk_ref, .rst_ref_n(rst_n), .clk_fb, .rst_fb_n, .ld(gain_ld), .d(gain_preset),
        .pend(gain_pend), .q(gain_f), .take(gload));
    rudi_xfer #(.W(4), .INIT(4'd5), .RESEND(1'b0)) u_k (
        .clk_ref, .rst_ref_n(rst_n), .clk_fb, .rst_fb_n, .ld(k_ld), .d(k_set),
        .pend(k_pend), .q(k_f), .take(take_k));
endmodule

`default_nettype wire

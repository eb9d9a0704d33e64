// rudi_xfer: one register word sent from the reference domain to the fb domain by a request and
// an acknowledge (rtl/CROSSINGS.md).
//
//   reference side (rising clk_ref)                 fb side
//   d, ld --> [hold] ---------------------------------------> q_r (rising) --> q (bypass mux)
//             req ---> cs0 -> cs1 -> cs2 (falling clk_fb) --> take (rising) ---^
//   ack_r <-- (rudi_sync: two falling clk_ref flops, a rising one) <-- ack_f (rising, = cs2)
//
// Reference side. d is the word as it stands after this edge (the register block's next value)
// and ld says that this edge writes it. With no request out (req = ack_r) a write, or a word
// kept from before (dirty), is sent at once: hold <= d and req toggles at the same edge. With a
// request out, a write only sets dirty; the register keeps the latest value, and it is sent at
// the first edge after the acknowledge. So no write is lost, and the fb side ends with the last
// value written. hold stands still from the edge that sends it until the acknowledge is back.
// RESEND = 0 (the CTRL/RATE and LMS.k words): a word equal to the one the fb side already holds
// is not sent again (it would change nothing there). RESEND = 1 (the GAIN word): every write is
// sent, because taking it loads the LMS register, whatever its value.
// pend = a request out or a word kept: STATUS[13] (with the other channels), and the sequencer's
// wait (rtl/rudi_seq.sv).
// fb side. The request toggle crosses by two falling-edge flops (cs0, cs1; fb's rising edge is
// the DTC's output, and its falling edge, the DTC's ramp start, comes a DTC delay before it);
// cs2 is cs1 one falling edge later. take = (cs1 != cs2), a rising-edge flop one XOR behind the
// falling pair, is 1 for one fb period: from the rising edge after the second falling edge that
// sees the toggle (R2) to the one after the third (R3). While it is 1, q is hold itself (the
// bypass), and q_r takes hold at R3: the fb logic uses the new word from R3, as rtl/rudi_fbcfg.sv
// did before this channel (the LMS start phase: docs/notes/logic-lms-start-phase.md). ack_f
// takes cs2 at R3, so the acknowledge leaves after the word is in q_r, and hold may change only
// once it is back in the reference domain (two falling and one rising clk_ref edge later).
// Latency in lock (rising fb and reference edges meet, fb falls before them): a word sent at
// reference edge E is used by the fb logic from fb edge E + 3; the acknowledge is in ack_r at
// reference edge E + 5 (pend falls there).
// Timing (flow/rudi_ctrl.sdc): req -> cs0 and ack_f -> the reference's flops are bounded to half
// a reference period (in lock a toggle launched at a rising edge is taken by the next falling
// edge of the other clock, which the latencies above count on); hold -> q_r and, through the
// bypass, to the fb logic's rising-edge flops is bounded to one fb period: it is read at R3,
// more than two fb periods after the edge that launched it.
`timescale 1ps/1ps
`default_nettype none

module rudi_xfer #(
    parameter int           W      = 1,
    parameter logic [W-1:0] INIT   = '0,    // the word after reset, on both sides
    parameter bit           RESEND = 1'b0
) (
    input  wire          clk_ref,
    input  wire          rst_ref_n,  // the reference domain's reset
    input  wire          clk_fb,
    input  wire          rst_fb_n,   // the fb domain's reset (rudi_rstsync)
    input  wire          ld,         // reference: this edge writes the word
    input  wire  [W-1:0] d,          // reference: the word as it stands after this edge
    output logic         pend,       // reference: a request out or a word kept
    output logic [W-1:0] q,          // fb: the word in use
    output logic         take        // fb: 1 in the period that ends at the edge taking a word
);
    // reference side
    logic         req, dirty, ack_r;
    logic [W-1:0] hold;
    wire          busy = req != ack_r;
    wire          want = ld || dirty;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            req   <= 1'b0;
            dirty <= 1'b0;
            hold  <= INIT;
        end else if (want && !busy) begin
            dirty <= 1'b0;
            if (RESEND || d != hold) begin
                hold <= d;
                req  <= !req;
            end
        end else if (ld) begin
            dirty <= 1'b1;
        end
    end
    assign pend = busy || dirty;

    // fb side
    logic [2:0]   cs;
    logic         ack_f;
    logic [W-1:0] q_r;
    always_ff @(negedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) cs <= 3'b000;
        else           cs <= {cs[1:0], req};
    end
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            take  <= 1'b0;
            ack_f <= 1'b0;
            q_r   <= INIT;
        end else begin
            take  <= cs[1] != cs[2];
            ack_f <= cs[2];
            if (take) q_r <= hold;
        end
    end
    assign q = take ? hold : q_r;

    // the acknowledge back into the reference domain
    rudi_sync #(.W(1)) u_ack (.clk(clk_ref), .rst_n(rst_ref_n), .d(ack_f), .q(ack_r));
endmodule

`default_nettype wire

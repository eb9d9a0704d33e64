// rudi_sync: a two-flop synchroniser of a W-bit word on the FALLING edge of clk, with an output
// register on the RISING edge of clk.
//
// Used for the words and levels that cross between the reference and the fb domain (see the
// header of rtl/rudi_ctrl.sv): a level, or a word that is quasi-static (it changes only while the
// receiving side does not use it, or in steps that the receiver may see one cycle late).
// The two synchronising flops (m, then s) are on the falling edge because in lock the rising
// edges of clk_ref and clk_fb coincide within picoseconds: a flop on the falling edge of the
// receiving clock takes a signal that the other domain launched on its rising edge half a period
// earlier, and s gives m a whole period to settle. q is s again, taken on the next rising edge,
// so that the receiving domain's logic starts from a rising-edge register: no logic hangs between
// a falling-edge flop and a rising-edge one. In the fb domain that half period is fb's low time
// only (the DTC's ramp, 0.27 ns and up), too short for logic, and in the reference domain it is
// 2 ns (flow/rudi_ctrl.sdc).
// Latency: q follows d at the rising edge after the second falling edge that sees it (two
// falling edges and one rising edge of clk).
`timescale 1ps/1ps
`default_nettype none

module rudi_sync #(
    parameter int W = 1,
    parameter logic [W-1:0] INIT = '0
) (
    input  wire          clk,
    input  wire          rst_n,
    input  wire  [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] m, s;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m <= INIT;
            s <= INIT;
        end else begin
            m <= d;
            s <= m;
        end
    end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) q <= INIT;
        else        q <= s;
    end
endmodule

`default_nettype wire

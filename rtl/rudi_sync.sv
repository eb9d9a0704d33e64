// rudi_sync: a two-flop synchroniser of a W-bit word, both flops on the FALLING edge of clk.
//
// Used for the words and levels that cross between the reference and the fb domain (see the
// header of rtl/rudi_ctrl.sv): a level, or a word that is quasi-static (it changes only while the
// receiving side does not use it, or in steps that the receiver may see one cycle late).
// The falling edge is used because in lock the rising edges of clk_ref and clk_fb coincide
// within picoseconds: a flop on the falling edge of the receiving clock takes a signal that the
// other domain launched on its rising edge half a period earlier.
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
    logic [W-1:0] m;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m <= INIT;
            q <= INIT;
        end else begin
            m <= d;
            q <= m;
        end
    end
endmodule

`default_nettype wire

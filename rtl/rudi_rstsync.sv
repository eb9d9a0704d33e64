// rudi_rstsync: the reset synchroniser of a clock domain: asynchronous assert, synchronous
// release, two flops on the RISING edge of the domain's clock.
//
// rst_n low clears both flops at once (no clock needed), so the domain's flops are reset as soon
// as rst_n falls. After rst_n rises, r1 takes a 1 at the next rising clk edge and rst_n_o follows
// at the one after: the domain leaves reset on the second rising clk edge after rst_n rises, and
// its flops work from the third. r1 may go metastable when rst_n rises close to a clk edge;
// rst_n_o gives it a whole period. rst_n_o is launched by a rising clk edge, so the release of
// the domain's flops is a timed path of their own clock (recovery and removal,
// flow/rudi_ctrl.sdc): a whole period to the rising-edge flops, the high time to the falling-edge
// ones. While clk is stopped the domain stays in reset (its flops keep their reset values).
// rudi_ctrl uses one for the fb domain (rtl/CROSSINGS.md, section Resets).
`timescale 1ps/1ps
`default_nettype none

module rudi_rstsync (
    input  wire  clk,
    input  wire  rst_n,        // asynchronous, active low
    output logic rst_n_o       // the domain's reset: asserted with rst_n, released on clk
);
    logic r1;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r1      <= 1'b0;
            rst_n_o <= 1'b0;
        end else begin
            r1      <= 1'b1;
            rst_n_o <= r1;
        end
    end
endmodule

`default_nettype wire

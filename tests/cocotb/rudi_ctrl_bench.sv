// The cocotb bench's top (tests/cocotb/bench_rudi_ctrl.py): rudi_ctrl, unchanged, with its
// inputs driven from one command word and its outputs packed into one word, so that the Python
// side writes one value and reads one value an edge (each signal access through the simulator's
// interface costs Python time; the sequencing below is what the bench did from Python before).
//
// cmd (written by the bench; every new command differs from the last in bit 0):
//   [0]      toggle          [1]      clock: 1 = drive the edge below, 0 = no edge (a read)
//   [3:2]    kind: 0 ref rising, 1 ref falling, 2 fb rising, 3 fb falling
//   [4]      early's level for this edge
//   [5]      a register write: wr_en high, addr and wdata on the port for this edge
//   [9:6]    addr (the write's, or the read address when bit 5 is 0)
//   [25:10]  wdata
// On a new cmd: early, wr_en, addr and wdata take their levels; 1 ps later the clock takes the
// kind's level (no edge if it has it already); 1 ps later wr_en falls and addr returns to GAIN
// (2) unless bit 1 is 0 (a read: addr stays). outs is valid 3 ps after the command.
// outs = {rdata[15:0], trim_done, search_fail, lol, lock, bal[5:0], bias_en, hold, cp_en,
//         dtc_en, icp[1:0], code[7:0], n[4:0], band[3:0]}  (49 bits; see OUT_FIELDS in the
//         bench)
`timescale 1ps/1ps
`default_nettype none
module rudi_ctrl_bench (
    input  wire         rst_n,
    input  wire  [25:0] cmd,
    output wire  [48:0] outs
);
    logic        clk_ref = 1'b0, clk_fb = 1'b1, early = 1'b0, wr_en = 1'b0;
    logic [3:0]  addr = 4'd2;
    logic [15:0] wdata = 16'd0;
    wire  [15:0] rdata;
    wire  [3:0]  band;
    wire  [4:0]  n;
    wire  [7:0]  code;
    wire  [1:0]  icp;
    wire         dtc_en, cp_en, hold, bias_en, lock, lol, search_fail, trim_done;
    wire  [5:0]  bal;

    rudi_ctrl dut (.clk_ref, .clk_fb, .rst_n, .early, .wr_en, .addr, .wdata, .rdata, .band, .n,
                   .code, .icp, .dtc_en, .cp_en, .hold, .bias_en, .lock, .lol, .search_fail,
                   .trim_done, .bal);

    assign outs = {rdata, trim_done, search_fail, lol, lock, bal, bias_en, hold, cp_en, dtc_en,
                   icp, code, n, band};

    always @(cmd) begin
        early = cmd[4];
        wr_en = cmd[5];
        addr = cmd[9:6];
        wdata = cmd[25:10];
        #1;
        if (cmd[1]) begin
            case (cmd[3:2])
                2'd0: clk_ref = 1'b1;
                2'd1: clk_ref = 1'b0;
                2'd2: clk_fb = 1'b1;
                default: clk_fb = 1'b0;
            endcase
            #1;
            wr_en = 1'b0;
            addr = 4'd2;
        end
    end
endmodule
`default_nettype wire

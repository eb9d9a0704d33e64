// rudi_regs: the register block of rudi_ctrl (reference clock domain).
//
// A synchronous write port on the rising edge of clk_ref (wr_en, addr, wdata) and a read port
// (rdata = the register at addr, combinational). The register map is in the header of
// rtl/rudi_ctrl.sv and in docs/registers.md; this file holds the storage, the checks that refuse
// or clamp a write, the pulses that a write gives the rest of the logic, and the words that it
// sends towards the fb domain.
//
// Refused or clamped writes (each sets the sticky status flag `err`, cleared by writing 1 to
// STATUS bit 12):
//   RATE   nint outside 12..16, or nint 16 with frac > 0 (N above 16: the divider's 17 is the
//          accumulator's carry at nint 16)      refused (RATE keeps its value, no relock)
//   CTRL   open and direct both 1               refused
//   LMS    step k = 0                           refused
//   WIN    window 0, or a search tolerance above W/8 of the window as taken (after the clamp:
//          rtl/rudi_bandsearch.sv gives the bound's reason)   refused; window 1..7 clamped to 8
//   LOCK   lock count 0 / loss count 0          clamped to 1
//   STATUS a 1 in any bit but the write-1-to-clear bits 10 (lol) and 12 (err): refused (the
//          write's 1s in bits 10 and 12 still clear them; err is set, set winning over clear)
//   COUNT, GPRE and unused addresses 0xA..0xF: read-only, any write is refused
// At a relock, rudi_gscale's gs_load writes GAIN with the gain word scaled to the new rate (a
// user's GAIN write in the same cycle wins). Outputs towards the sequencer are registered: ctrl_wr and rate_wr are one-cycle pulses the
// cycle after an accepted write of CTRL or RATE.
// Towards the fb domain (rtl/rudi_fbcfg.sv, rtl/CROSSINGS.md): cfg_ld, gain_ld and k_ld say that
// this edge writes the word that the fb logic uses (CTRL.frac with RATE; GAIN; LMS[3:0]), and
// cfg_mode_nx, rate_nx, gain_nx, k_nx are those words as they stand after this edge, so that the
// channel can send a word at the edge that writes it.
`timescale 1ps/1ps
`default_nettype none

module rudi_regs (
    input  wire         clk_ref,
    input  wire         rst_n,
    input  wire         wr_en,
    input  wire  [3:0]  addr,
    input  wire  [15:0] wdata,
    output logic [15:0] rdata,
    // status, from the rest of the logic (reference domain)
    input  wire  [3:0]  st_state,
    input  wire  [3:0]  st_band,
    input  wire         st_fail,
    input  wire         st_lock,
    input  wire         st_trim,
    input  wire         st_cal,       // rudi_bal's cal_end
    input  wire  [9:0]  st_count,
    input  wire  [15:0] st_gain,      // the LMS gain word (fb domain, sampled into this one)
    input  wire         lol_set,      // pulse: the lock detector lost lock
    input  wire         gs_load,      // pulse: rudi_gscale's gain word for the new rate
    input  wire  [15:0] gs_gain,
    // fields
    output logic        run,
    output logic        frac_mode,
    output logic        direct,
    output logic        open_loop,
    output logic        lms_en,
    output logic        band_ovr,
    output logic        icp_ovr,
    output logic [3:0]  band_val,
    output logic [1:0]  icp_val,
    output logic [4:0]  nint,
    output logic [7:0]  frac,
    output logic [12:0] rate_old,     // {nint, frac} before the last accepted RATE write
    output logic [15:0] gain_preset,
    output logic [3:0]  lms_k,
    output logic [7:0]  bias_wait,    // in units of 4 reference cycles
    output logic [7:0]  settle,
    output logic [7:0]  win,
    output logic [7:0]  search_tol,
    output logic [2:0]  lock_n,
    output logic [2:0]  loss_n,
    output logic [3:0]  lock_ftol,
    output logic [5:0]  run_max,
    output logic        lol,
    output logic        err,
    output logic        ctrl_wr,      // pulse, the cycle after an accepted CTRL write
    output logic        rate_wr,      // pulse, the cycle after an accepted RATE write
    input  wire         st_pend,      // a word on its way to the fb domain (rudi_fbcfg)
    output logic        cfg_ld,       // this edge takes a CTRL or RATE write
    output logic        cfg_mode_nx,  // CTRL.frac after this edge
    output logic [12:0] rate_nx,      // RATE after this edge
    output logic        gain_ld,      // this edge writes GAIN (the port or rudi_gscale)
    output logic [15:0] gain_nx,      // GAIN after this edge
    output logic        k_ld,         // this edge takes an LMS write
    output logic [3:0]  k_nx          // LMS[3:0] after this edge
);
    localparam logic [3:0] A_CTRL = 4'h0, A_RATE = 4'h1, A_GAIN = 4'h2, A_LMS = 4'h3,
                           A_SEQ = 4'h4, A_WIN = 4'h5, A_LOCK = 4'h6, A_STATUS = 4'h7,
                           A_COUNT = 4'h8, A_GPRE = 4'h9;

    localparam logic [15:0] ST_W1C = 16'h1400;     // STATUS's write-1-to-clear bits, 12 and 10

    logic [15:0] ctrl_q, rate_q, gain_q, lms_q, seq_q, win_q, lock_q;

    assign run        = ctrl_q[0];
    assign frac_mode  = ctrl_q[1];
    assign direct     = ctrl_q[2];
    assign open_loop  = ctrl_q[3];
    assign lms_en     = ctrl_q[4];
    assign band_ovr   = ctrl_q[5];
    assign icp_ovr    = ctrl_q[6];
    assign band_val   = ctrl_q[11:8];
    assign icp_val    = ctrl_q[13:12];
    assign nint       = rate_q[12:8];
    assign frac       = rate_q[7:0];
    assign gain_preset = gain_q;
    assign lms_k      = lms_q[3:0];
    assign bias_wait  = seq_q[7:0];
    assign settle     = seq_q[15:8];
    assign win        = win_q[7:0];
    assign search_tol = win_q[15:8];
    assign lock_n     = lock_q[2:0];
    assign loss_n     = lock_q[5:3];
    assign lock_ftol  = lock_q[9:6];
    assign run_max    = lock_q[15:10];

    // write checks
    wire        we_ctrl   = wr_en && addr == A_CTRL;
    wire        ok_ctrl   = !(wdata[2] && wdata[3]);
    wire        we_rate   = wr_en && addr == A_RATE;
    wire        ok_rate   = wdata[12:8] >= 5'd12 && wdata[12:8] <= 5'd16 &&
                            !(wdata[12:8] == 5'd16 && wdata[7:0] != 8'd0);
    wire        we_lms    = wr_en && addr == A_LMS;
    wire        ok_lms    = wdata[3:0] != 4'd0;
    wire        we_win    = wr_en && addr == A_WIN;
    wire        clamp_win = wdata[7:0] != 8'd0 && wdata[7:0] < 8'd8;
    wire [7:0]  win_new   = clamp_win ? 8'd8 : wdata[7:0];
    // the search tolerance at most W / 8 of the window as taken (docs/registers.md, WIN)
    wire        ok_win    = wdata[7:0] != 8'd0 && {3'b000, wdata[15:8]} <= {3'b000, win_new} >> 3;
    wire        we_lock   = wr_en && addr == A_LOCK;
    wire        clamp_lock = wdata[2:0] == 3'd0 || wdata[5:3] == 3'd0;
    wire        we_ro     = wr_en && (addr == A_COUNT || addr == A_GPRE || addr > A_GPRE ||
                                      (addr == A_STATUS && (wdata & ~ST_W1C) != 16'd0));
    wire        bad_write = (we_ctrl && !ok_ctrl) || (we_rate && !ok_rate) ||
                            (we_lms && !ok_lms) || (we_win && (!ok_win || clamp_win)) ||
                            (we_lock && clamp_lock) || we_ro;
    wire        clr_lol   = wr_en && addr == A_STATUS && wdata[10];
    wire        clr_err   = wr_en && addr == A_STATUS && wdata[12];
    wire        start     = we_ctrl && ok_ctrl && wdata[0];
    wire        we_gain   = wr_en && addr == A_GAIN;

    // the words that the fb domain uses, as they stand after this edge (rudi_fbcfg sends them)
    assign cfg_ld      = (we_ctrl && ok_ctrl) || (we_rate && ok_rate);
    assign cfg_mode_nx = (we_ctrl && ok_ctrl) ? wdata[1] : ctrl_q[1];
    assign rate_nx     = (we_rate && ok_rate) ? wdata[12:0] : rate_q[12:0];
    assign gain_ld     = we_gain || gs_load;
    assign gain_nx     = we_gain ? wdata : (gs_load ? gs_gain : gain_q);
    assign k_ld        = we_lms && ok_lms;
    assign k_nx        = k_ld ? wdata[3:0] : lms_q[3:0];

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_q   <= 16'h0012;      // fractional mode, LMS on, stopped
            rate_q   <= 16'h0E60;      // N = 14 + 96/256
            gain_q   <= 16'h5000;      // 160.0 codes a VCO period
            lms_q    <= 16'h0005;      // step 2^-5 code an update
            seq_q    <= 16'h0430;      // settle 4, bias/hold wait 48 x 4 = 192 cycles
            win_q    <= 16'h0440;      // search tolerance 4 counts, window 64 cycles
            lock_q   <= {6'd40, 4'd0, 3'd1, 3'd4};   // run limit 320, ftol 0, loss 1, lock 4
            rate_old <= 13'h0E60;
            lol      <= 1'b0;
            err      <= 1'b0;
            ctrl_wr  <= 1'b0;
            rate_wr  <= 1'b0;
        end else begin
            ctrl_wr <= we_ctrl && ok_ctrl;
            rate_wr <= we_rate && ok_rate;
            if (we_ctrl && ok_ctrl) ctrl_q <= {2'b00, wdata[13:8], 1'b0, wdata[6:0]};
            if (we_rate && ok_rate) begin
                rate_q   <= {3'b000, wdata[12:0]};
                rate_old <= rate_q[12:0];
            end
            // GAIN: a write, else the gain carried over a rate change (gain_nx)
            if (gain_ld) gain_q <= gain_nx;
            if (we_lms && ok_lms) lms_q <= {12'd0, wdata[3:0]};
            if (wr_en && addr == A_SEQ) seq_q <= wdata;
            if (we_win && ok_win) win_q <= {wdata[15:8], win_new};
            if (we_lock)
                lock_q <= {wdata[15:6], (wdata[5:3] == 3'd0) ? 3'd1 : wdata[5:3],
                           (wdata[2:0] == 3'd0) ? 3'd1 : wdata[2:0]};
            // sticky flags: set wins over clear in the same cycle
            if (lol_set) lol <= 1'b1;
            else if (clr_lol || start) lol <= 1'b0;
            if (bad_write) err <= 1'b1;
            else if (clr_err) err <= 1'b0;
        end
    end

    always_comb begin
        case (addr)
            A_CTRL:   rdata = ctrl_q;
            A_RATE:   rdata = rate_q;
            A_GAIN:   rdata = st_gain;
            A_LMS:    rdata = lms_q;
            A_SEQ:    rdata = seq_q;
            A_WIN:    rdata = win_q;
            A_LOCK:   rdata = lock_q;
            A_STATUS: rdata = {1'b0, st_cal, st_pend, err, st_trim, lol, st_lock, st_fail, st_band,
                               st_state};
            A_COUNT:  rdata = {6'd0, st_count};
            A_GPRE:   rdata = gain_q;
            default:  rdata = 16'h0000;
        endcase
    end
endmodule

`default_nettype wire

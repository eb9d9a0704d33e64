// rudi_ctrl: the logic of RUDI: register block, start-up sequencer, binary band search,
// fraction accumulator, the pump's up/down balance calibration, sign-LMS DTC gain trim, lock and
// loss-of-lock detection.
//
// Ports
//   clk_ref          the reference (250 MHz), the register port's clock and the sequencer's
//   clk_fb           the DTC's output edge fb (the PFD's feedback input): the accumulator's clock
//   rst_n            reset, active low, asserted asynchronously: every flop of both domains is
//                    reset to a constant, so no output is unknown once rst_n is low. It is the
//                    reference domain's reset, released synchronously to clk_ref (by the host's
//                    reset synchroniser, or with the reference stopped, as the loop decks do);
//                    the fb domain has its own synchroniser (rtl/rudi_rstsync.sv) and leaves reset
//                    at the second rising fb edge after rst_n rises (rtl/CROSSINGS.md, Resets).
//   early            the PFD's sampler: 1 = fb came before the reference edge (set at the
//                    reference's rising edge, held a period)
//   wr_en addr wdata register write, taken on the rising edge of clk_ref; rdata = register[addr]
//   band n code icp dtc_en cp_en hold bias_en    to the analog macro (through lg_drv drivers)
//   bal              the pump's up/down balance word (6 bits, reset 32 = no trim; rtl/rudi_bal.sv)
//   lock lol search_fail trim_done               status, also in register STATUS
//
// Register map (16 bits each; docs/registers.md has the same with the reasons)
//   0x0 CTRL   rw  [0] run  [1] frac (1 fractional, 0 integer with the DTC off)  [2] direct
//                  [3] open  [4] lms_en  [5] band_ovr  [6] icp_ovr  [11:8] band  [13:12] icp
//                  reset 0x0012 (fractional, LMS on, stopped)
//   0x1 RATE   rw  [12:8] nint (12..16, else refused)  [7:0] frac (1/256; > 0 with nint 16
//                  refused: N at most 16)  reset 0x0E60 (14.375)
//   0x2 GAIN   rw  write: loads the LMS register (preset and override); read: the gain word in
//                  use (9.7 fixed point, codes a VCO period)  reset 0x5000 (160.0); at a
//                  relock the logic writes it scaled by N_old / N_new (rtl/rudi_gscale.sv)
//   0x3 LMS    rw  [3:0] k: step 2^-k code an update (0 refused)  reset 5; the first 2048
//                  cycles of a trim (none after a relock) in gears from 2^-(k-3) to 2^-k,
//                  after trim_done 2^-k (held if frac[4:0] = 0); a 0..2-code dither until
//                  trim_done (rtl/rudi_lms.sv)
//   0x4 SEQ    rw  [7:0] bias/hold wait in 4-cycle units  [15:8] search settle (cycles)
//                  reset 0x0430 (192 cycles, settle 4)
//   0x5 WIN    rw  [7:0] count window W (cycles; 0 refused, 1..7 clamped to 8)
//                  [15:8] search tolerance (counts; above W/8 refused)  reset 0x0440 (W 64,
//                  tolerance 4)
//   0x6 LOCK   rw  [2:0] lock count  [5:3] loss count (0 clamped to 1)  [9:6] frequency
//                  tolerance (counts)  [15:10] early run limit (8-cycle units, 0 = off)
//                  reset {40, 0, 1, 4}: 320 cycles, 0 counts, loss 1, lock 4
//   0x7 STATUS r   [3:0] state (8 = CAL)  [7:4] band  [8] search_fail  [9] lock  [10] lol
//                  [11] trim_done
//                  [12] err (a write refused or clamped); write 1 to bit 10 / 12 clears it
//                  (a 1 in any other bit is refused)
//                  [13] pend: a CTRL/RATE, GAIN or LMS word not yet taken by the fb domain
//                  (sent and not acknowledged, or kept to be sent: rtl/rudi_fbcfg.sv)
//                  [14] cal_end: the last balance calibration ended at an end of bal's range
//   0x8 COUNT  r   [9:0] the fb count of the last window (search or lock detector)
//   0x9 GPRE   r   the GAIN register as written
// Pump current: icp = CTRL.icp when icp_ovr, else ICP_BY_NINT[nint - 12] (a table parameter,
// 2 bits an entry, nint = 12 in the lowest two bits). The table is 2'd1 for every nint until the
// loop design fills it in from the measured VCO gain of the bands.
//
// Clock domains and crossings (every crossing, how and why it is safe: rtl/CROSSINGS.md). In
// lock the rising edges of clk_ref and clk_fb coincide within picoseconds, so nothing is launched
// on one rising edge and captured on the other's:
//   reference domain (rising clk_ref, reset rst_n): rudi_regs, rudi_seq, rudi_bandsearch,
//               rudi_lock, rudi_gscale, icp, the channels' reference side.
//   fb domain (rising clk_fb, reset rst_fb_n from rudi_rstsync): rudi_frac (n, code), rudi_lms
//               (the gain), the fb edge counter, the channels' fb side.
//   ref -> fb:  the CTRL/RATE words (mode, nint, frac), the GAIN word and LMS.k, each by a request
//               and an acknowledge (rudi_fbcfg, rudi_xfer): the reference side holds the word in
//               its own register until the acknowledge is back, a write meanwhile is kept and
//               sent after it (no write is lost; the fb side ends with the last value), and
//               STATUS[13] shows a word pending; lms_run, lms_arm and warm by two falling-edge fb
//               flops (rudi_sync). fb falls at the DTC ramp start, the DTC's delay (0.27 to
//               1.04 ns over the corners' model parameter files) before its rising edge.
//   fb -> ref:  the fb edge count as a Gray word, two falling-edge clk_ref flops (rudi_fbcount);
//               the gain word and trim_done by two falling-edge clk_ref flops (rudi_sync): the
//               gain changes only at rising fb edges, 2 ns from the falling reference edge in
//               lock, and is static out of lock (the LMS runs only in lock); the channels'
//               acknowledges likewise.
//   early:      taken on the falling clk_ref edge by the lock detector (rudi_lock) and on the
//               falling clk_fb edge by the LMS (rudi_lms), each where it is settled.
// Every falling-edge result is copied onto the rising edge of its clock by one register before
// any logic uses it (rudi_xfer's take flags, one XOR behind the request's flops; rudi_sync's
// output registers, the Gray decode into rudi_fbcount's fb_cnt, e_r in rudi_lms and rudi_lock):
// no logic but that XOR sits between a falling-edge flop and a rising-edge one, whose time is
// fb's low time in the fb domain (too short for any logic) and half a period in the reference
// domain (flow/rudi_ctrl.sdc, which also bounds every crossing's delay). Latencies that follow,
// counted in lock, where the rising fb and reference edges meet (edge k of one is edge k of the
// other):
//   a CTRL/RATE/GAIN/LMS write taken at reference edge E, no request of its channel out: the
//     words are used by the fb logic at fb edge E + 3 (a GAIN word is in the LMS register from
//     E + 3, its first code on fb edge E + 5), the edge at which they were used before the
//     falling-edge paths were retimed and before the request and acknowledge; the acknowledge
//     is back at E + 5 (STATUS[13] falls); a second write of the channel before it is used from
//     E + 8 (the first one's acknowledge plus 3); a CTRL or RATE write that leaves mode, nint
//     and frac as the fb side has them sends nothing;
//   lms_run, lms_arm, warm changed at reference edge k: used by the LMS at fb edge k + 3;
//   the LMS's update at fb edge j + 2 uses early and the residue of edge j;
//   the gain word and trim_done changed at fb edge j: in GAIN reads, STATUS and the trim_done
//     port from reference edge j + 2;
//   an fb edge at k: in the count that the band search and the lock detector use at reference
//     edge k + 3; early of reference cycle k: used by the lock detector at edge k + 2.
// The sequencer waits for the acknowledges (STATUS[13] = 0 for CTRL/RATE and GAIN) before it
// leaves WAIT for the band search (which counts fb edges divided by the new n) and before the
// lock detector runs in ACQ (it judges the accumulator's edges); the direct start's cp_en does
// not wait. fb runs once the VCO runs, and the bias is on in every state but IDLE, so the wait
// ends; a word written while fb is stopped is taken once fb runs.
// After reset the band lines give band 8, the middle of the range (band 0, the fastest, runs
// 4.40 to 7.68 GHz at the hold level over the corners' model parameter files, above the
// divider's 4.4 GHz).
// Sequencer states, transitions and timing: rtl/rudi_seq.sv and docs/sequence.md. For the loop
// bench: after reset, write GAIN (and RATE if not 14.375), then CTRL = run | frac | direct |
// band << 8 (lms_en as wanted): cp_en rises at the 4th rising clk_ref edge after the one that
// takes the CTRL write (E + 4 for the write at E; a GAIN word written at E - 1 is in the LMS
// register from E + 3 and its first code is on the fb edge at E + 5, in lock's edge count);
// CTRL = run | frac | open | band << 8 gives bias on, pump off, hold off.
`timescale 1ps/1ps
`default_nettype none

module rudi_ctrl #(
    parameter logic [9:0] ICP_BY_NINT = {2'd1, 2'd1, 2'd1, 2'd1, 2'd1}
) (
    input  wire         clk_ref,
    input  wire         clk_fb,
    input  wire         rst_n,
    input  wire         early,
    input  wire         wr_en,
    input  wire  [3:0]  addr,
    input  wire  [15:0] wdata,
    output logic [15:0] rdata,
    output logic [3:0]  band,
    output logic [4:0]  n,
    output logic [7:0]  code,
    output logic [1:0]  icp,
    output logic        dtc_en,
    output logic        cp_en,
    output logic        hold,
    output logic        bias_en,
    output logic        lock,
    output logic        lol,
    output logic        search_fail,
    output logic        trim_done,
    output logic [5:0]  bal
);
    // register fields
    logic        run, frac_mode, direct, open_loop, lms_en, band_ovr, icp_ovr;
    logic [3:0]  band_val;
    logic [1:0]  icp_val;
    logic [4:0]  nint;
    logic [7:0]  frac;
    logic [15:0] gain_preset;
    logic [3:0]  lms_k;
    logic [7:0]  bias_wait, settle, win, search_tol;
    logic [2:0]  lock_n, loss_n;
    logic [3:0]  lock_ftol;
    logic [5:0]  run_max;
    logic        err, ctrl_wr, rate_wr;
    // towards the fb domain (rudi_fbcfg): the words after this edge, whether this edge writes
    // them, and the channels' pending flags
    logic        cfg_ld, cfg_mode_nx, gain_ld, k_ld, cfg_pend, gain_pend, k_pend;
    logic [12:0] rate_nx;
    logic [15:0] gain_nx;
    logic [3:0]  k_nx;
    logic        rst_fb_n;      // the fb domain's reset (rudi_rstsync)
    // reference domain
    logic [3:0]  state, band_q, bs_trial, bs_result;
    logic        bs_start, bs_abort, bs_busy, bs_done, bs_fail;
    logic [9:0]  bs_count, lk_count, fb_cnt;
    logic        lock_en, lol_set, relock, gs_load;
    logic        stuck, e_lvl, cal_done, cal_end, recal;
    logic [12:0] rate_old;
    logic [15:0] gs_gain;
    logic [15:0] gain_rd;
    logic        trim_rd;
    // fb domain
    logic        mode_f, gload;
    logic [3:0]  k_f;
    logic [4:0]  nint_f;
    logic [7:0]  frac_f, res_e;
    logic [15:0] gain_f, gain_w;
    logic        lms_run_f, lms_arm_f, trim_f;

    rudi_regs u_regs (
        .clk_ref, .rst_n, .wr_en, .addr, .wdata, .rdata,
        .st_state(state), .st_band(band), .st_fail(search_fail), .st_lock(lock),
        .st_trim(trim_rd), .st_cal(cal_end), .st_count(bs_busy ? bs_count : lk_count), .st_gain(gain_rd),
        .lol_set, .gs_load, .gs_gain, .rate_old, .run, .frac_mode, .direct, .open_loop, .lms_en, .band_ovr, .icp_ovr,
        .band_val, .icp_val, .nint, .frac, .gain_preset, .lms_k, .bias_wait, .settle, .win,
        .search_tol, .lock_n, .loss_n, .lock_ftol, .run_max, .lol, .err, .ctrl_wr, .rate_wr,
        .st_pend(cfg_pend || gain_pend || k_pend), .cfg_ld, .cfg_mode_nx, .rate_nx, .gain_ld,
        .gain_nx, .k_ld, .k_nx);

    rudi_seq u_seq (
        .clk_ref, .rst_n, .ctrl_wr, .rate_wr, .run, .open_loop, .direct, .band_ovr, .frac_mode,
        .band_val, .bias_wait, .bs_done, .bs_fail, .bs_result, .lock,
        .pend(cfg_pend || gain_pend), .ld_now(cfg_ld || gain_ld), .cal_done, .stuck,
        .state, .bs_start, .bs_abort, .band_q, .bias_en, .hold, .cp_en, .dtc_en, .search_fail,
        .lock_en, .recal, .relock_o(relock));

    rudi_gscale u_gscale (
        .clk_ref, .rst_n, .start(relock), .n_old(rate_old), .n_new({nint, frac}),
        .gain_in(gain_rd), .load(gs_load), .gain_out(gs_gain));

    rudi_bandsearch u_bs (
        .clk_ref, .rst_n, .start(bs_start), .abort(bs_abort), .settle, .win, .tol(search_tol),
        .fb_cnt, .trial(bs_trial), .busy(bs_busy), .done(bs_done), .result(bs_result),
        .fail(bs_fail), .last_count(bs_count));

    rudi_lock u_lock (
        .clk_ref, .rst_n, .en(lock_en), .early, .fb_cnt, .win, .ftol(lock_ftol), .run_max,
        .lock_n, .loss_n, .lock, .lol_set, .stuck, .e_lvl, .last_count(lk_count));

    // the pump's up/down balance: stepped in CAL while in lock (rtl/rudi_bal.sv); an accepted
    // CTRL write (a fresh start) clears cal_end
    rudi_bal u_bal (
        .clk_ref, .rst_n, .en(state == 4'd8 && lock), .clr(ctrl_wr), .e(e_lvl), .bal,
        .done(cal_done), .cal_end);

    // the fb domain's reset: asserted with rst_n, released on the second rising fb edge after
    // it (every fb-domain flop is reset from it; the reference domain's flops from rst_n)
    rudi_rstsync u_rst_fb (.clk(clk_fb), .rst_n, .rst_n_o(rst_fb_n));

    rudi_fbcount u_cnt (.clk_fb, .clk_ref, .rst_n, .rst_fb_n, .fb_cnt);

    // The band lines: the search's trial while it runs, its result in the cycle after it ends
    // (done high: the sequencer takes the result into band_q at the next edge, so without this
    // term the old band_q showed for one cycle), else the sequencer's band. All are registers of
    // the reference domain, and so are the selects.
    assign band = bs_busy ? bs_trial : (bs_done ? bs_result : band_q);

    // Pump current code, a register of the reference domain.
    wire [2:0] nidx = (nint >= 5'd12 && nint <= 5'd16) ? 3'(nint - 5'd12) : 3'd2;
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) icp <= ICP_BY_NINT[5:4];       // the reset nint, 14
        else        icp <= icp_ovr ? icp_val : ICP_BY_NINT[2 * nidx +: 2];
    end

    // LMS enables (reference domain, registered) and their crossing into the fb domain.
    // warm: set when rudi_gscale loads the gain word rescaled to a new rate (a relock), cleared
    // by a GAIN write on the port or an accepted CTRL write (a fresh start); while it is set the
    // next trim starts in its fine part (rtl/rudi_lms.sv): the rescaled word is already within
    // the fine trim's reach, and the coarse step's wander (about 1 % in the loop model at tt)
    // would only undo it (docs/notes/logic-lock-false-loss.md).
    logic lms_run_r, lms_arm_r, warm, lms_fine_f;
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)                                   warm <= 1'b0;
        else if ((wr_en && addr == 4'h2) || ctrl_wr) warm <= 1'b0;
        else if (gs_load)                             warm <= 1'b1;
    end
    // armed in TRACK and in a CAL entered from TRACK (recal: the trim and trim_done are kept
    // while the balance is stepped again), updating in TRACK in lock alone
    wire lms_ok = lms_en && frac_mode && frac != 8'd0;
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lms_run_r <= 1'b0;
            lms_arm_r <= 1'b0;
        end else begin
            lms_arm_r <= (state == 4'd7 || (state == 4'd8 && recal)) && lms_ok;
            lms_run_r <= state == 4'd7 && lms_ok && lock;
        end
    end
    rudi_sync #(.W(3)) u_sync_lms (.clk(clk_fb), .rst_n(rst_fb_n),
                                   .d({lms_run_r, lms_arm_r, warm}),
                                   .q({lms_run_f, lms_arm_f, lms_fine_f}));

    // the register words into the fb domain, by request and acknowledge
    rudi_fbcfg u_cfg (
        .clk_ref, .rst_n, .clk_fb, .rst_fb_n, .cfg_ld, .frac_mode(cfg_mode_nx),
        .nint(rate_nx[12:8]), .frac(rate_nx[7:0]), .gain_ld, .gain_preset(gain_nx), .k_ld,
        .k_set(k_nx), .cfg_pend, .gain_pend, .k_pend, .mode_f, .nint_f, .frac_f, .gain_f, .gload,
        .k_f);

    logic [13:0] dither;       // rudi_lms -> rudi_frac: the trim's dither (1/256 code)
    rudi_frac u_frac (
        .clk_fb, .rst_n(rst_fb_n), .mode(mode_f), .nint(nint_f), .frac(frac_f), .gain(gain_w), .dither, .n,
        .code, .res_e);

    rudi_lms u_lms (
        .clk_fb, .rst_n(rst_fb_n), .early, .res_e, .k_set(k_f), .lms_run(lms_run_f),
        .lms_arm(lms_arm_f), .lms_fine(lms_fine_f), .gain_f, .gload,
        .gain_w, .dither, .trim_done(trim_f));

    // fb -> reference: the gain word (for GAIN reads) and trim_done.
    rudi_sync #(.W(17), .INIT({16'h5000, 1'b0})) u_sync_back (
        .clk(clk_ref), .rst_n, .d({gain_w, trim_f}), .q({gain_rd, trim_rd}));
    assign trim_done = trim_rd;
endmodule

`default_nettype wire

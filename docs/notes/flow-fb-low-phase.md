# Flow: half-cycle paths from falling-edge flops miss setup (fb's low time; the Gray count)

**Seen.** The first run of the logic through the stock OpenROAD flow (flow/config.mk,
flow/rudi_ctrl.sdc, platform asap7, one run of the flow outside signoff, in a folder under build/, stopped in the timing repair
after global routing) missed setup by 1.71 ns after clock tree synthesis (4_cts_final.rpt, slow
corner: the platform's SS Liberty, 0.63 V, 100 C, 5 % derate), at 146 endpoints: all but a few
in the fb domain (u_lms.l_q, u_lms.act, u_lms.net, u_lms.cnt, u_lms.trim_done, u_frac.acc,
u_frac.res_q, u_frac.res_e, u_frac.code, u_frac.n). The worst path starts at u_lms.e_q (early,
taken on the FALLING fb edge) and runs through the sign-LMS update (the 26-bit sum and the
trim_done sums) into rising-edge flops: 1.8 ns of logic at that corner. The timing repair could
not mend it (WNS stayed at -1.79 ns for hundreds of passes).

**Cause.** clk_fb is the DTC's output (circuits/dtc.sp: `out` is low only from the ramp start to
the trip), so fb is low for the DTC's delay only: 0.27 ns (ff_cold, code 0) to 1.04 ns (ss_hot,
code 255) in model/params/*.json, the corners' block figures from the schematic; in integer mode
(DTC at its code-0 ramp) it is the short end every cycle. The SDC therefore gives clk_fb a
waveform with fb falling 250 ps before it rises. Every path from a falling-edge flop of the fb
domain to a rising-edge one has that low time, not half a period:
- rtl/rudi_lms.sv: e_q (negedge) into the update of l_q, act, net, cnt, trim_done (rising);
- rtl/rudi_fbcfg.sv: mode_f, nint_f, frac_f, gain_f, gload (negedge) into rtl/rudi_frac.sv's
  accumulator and n, code, and into the LMS's load;
- rtl/rudi_sync.sv in the fb domain: lms_run_f, lms_arm_f, lms_fine_f (negedge) into the LMS.
The header of rtl/rudi_ctrl.sv puts fb's fall 0.6 to 1.2 ns before its rising edge; even that
would not hold the LMS's 1.8 ns path, and the measured DTC is shorter.

**Also seen (reference domain).** The same runs miss setup in clk_ref's group, from
u_cnt.g2 (rtl/rudi_fbcount.sv: the Gray word's second flop, FALLING clk_ref) through the Gray
decode (a 10-bit XOR chain) and the band search's difference and comparison into u_bs.fail,
u_bs.result and u_bs.best (rising clk_ref): half a reference period, 2 ns, for about 2.2 ns of
logic at the slow corner. Slack after global routing: -354 ps (the SDC above); -233 ps in a
comparison run of the flow outside signoff with fb at a 50 % duty cycle (fb's low time set to 2000 ps, not kept),
where the fb group's worst was -74 ps, on the same e_q path. So the logic misses at the
platform's slow corner even with fb's low time set aside.

**Fix (not made here; the logic is not this bench's file).** Take the falling-edge results onto
a rising fb edge before any logic uses them: one rising-edge register behind e_q (and res_e
delayed with it, so the pair stays matched, one fb edge later; model/ctrl.py must follow), and
the fbcfg/sync outputs either retimed the same way or declared quasi-static by a multicycle
exception with its proof (they change only after a register write and are used two fb periods
later); in the reference domain, decode the Gray word on a rising clk_ref edge (one more
register behind g2) before the band search and the lock detector use it. The flow bench's rows
flow_setup_slack and its figure fb_setup_slack_ns show the result.

**Attempt 2 (the fix made).** Every falling-edge result is now copied by one rising-edge register
of its clock before any logic uses it: rtl/rudi_lms.sv (e_r <= e_q and r_e <= res_e, the matched
pair that the update of the next rising fb edge uses), rtl/rudi_fbcfg.sv (a rising-edge output
register behind mode, nint, frac, the gain word and gload), rtl/rudi_sync.sv (a rising-edge
output register behind its two falling-edge flops, so both for lms_run/lms_arm/warm into the fb
domain and for the gain word and trim_done into the reference domain), rtl/rudi_fbcount.sv (the
Gray word decoded into a rising clk_ref register, fb_cnt) and rtl/rudi_lock.sv (e_r behind e_n).
rudi_frac's outputs keep their timing against the fb edges; the words, enables and early reach
the logic one edge later (rtl/rudi_ctrl.sv's header lists the latencies), and model/ctrl.py
follows (the RTL-mirror tests pass). The SDC is unchanged but for a comment. The flow bench
(`signoff sim signoff/rudi.toml flow`, 49.9 minutes wall with the machine shared, 41 CPU-minutes),
routed and extracted logic: setup slack +0.071 ns at the slow corner and +0.171 ns at fast,
hold +0.048 ns (slow) and +0.019 ns (fast), no routing violation, a core of 1539 um2 with
767 um2 of cells, and 0.79 mW (slow) to 1.27 mW (fast) at OpenSTA's default activity. The worst
setup path is now a retiming hop with no logic, u_cfg.gain_c (fb's fall) to u_cfg.gain_f (fb's
rise), in fb's 250 ps low time: 71 ps of slack, of which the falling-edge flop's longer clock path
takes 44 ps. The retiming moves the LMS trim's residual gain error (a separate finding,
docs/notes/logic-lms-start-phase.md).

**Attempt 3 (what the logic holds now).** Attempt 2's register behind rudi_fbcfg's words moved
the accumulator's start by one fb edge and with it the LMS trim's figures (the logic bench missed
two cases on the gain word, the model bench's dtc_gain_error at tt rose to 0.73 %;
docs/notes/logic-lms-start-phase.md). A first repair, rising-edge word registers enabled by a
falling-edge take flag, kept the start but missed setup by 45 ps after global routing: the flag
fans out to the 28 word flops through a buffer and a mux in fb's 250 ps low time
(u_cfg.take_n to u_cfg.nint_f[0], the slow corner). rtl/rudi_fbcfg.sv now takes the toggle's
change onto the rising edge at once (take_n, take_g: rising-edge flops one XOR behind the two
falling-edge synchroniser flops, the only half-cycle path, fanout 1), and in the period where a
flag is 1 its outputs pass the reference domain's words straight through while its registers
take them: rudi_frac and the LMS see the new words at the same fb edge as before attempt 2, and
every path from the flags on is a whole fb period. The other parts of attempt 2 stay. The logic
bench at tt passes its 13 cases with the same figures (cold starts +0.10, -0.05 and -0.12 % on
the gain word); the RTL-mirror tests pass. The flow's figures for this form are those of the next
whole run (the README's results table names it).

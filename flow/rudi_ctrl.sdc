# rudi_ctrl's constraints for the stock OpenROAD flow on asap7 (flow/config.mk; bench
# benches/flow.py). Units are the platform's: ps and fF.

current_design rudi_ctrl

# The reference, 250 MHz (4 ns). The flow's synthesis takes its ABC target from this line.
set clk_period 4000

# clk_fb is the DTC's output edge fb as the logic sees it: the divider's terminal count, retimed by
# one VCO edge (fb falls there, the DTC's ramp starts) and delayed by the DTC (fb rises). Its mean
# period is N / f_vco, which in lock is the reference's period: the loop holds the fb rising edges
# on the reference's within picoseconds, and the DTC takes out the divider's fractional steps. So
# the same 4 ns. (Out of lock, in the band search, fb may run faster than that; the fb domain's own
# setup slack is printed apart by the bench, as fb_setup_slack_ns, so that margin can be read.)
# fb is low only for the DTC's delay: 0.27 ns at code 0 at ff_cold, the shortest of the three
# corners' model parameter files (model/params/*.json, from the schematic's block benches), up
# to 1.04 ns (ss_hot, code 255). So fb falls fb_low before it rises, and a path from a falling-
# edge flop of the fb domain (rtl/rudi_fbcfg.sv, rtl/rudi_sync.sv, the LMS's e_q) to a rising-
# edge one has that time, not half a period: the waveform takes the shortest low time, rounded
# down to 250 ps. The logic has at most one gate on such a path: each falling-edge flop is copied
# by a rising-edge register (rtl/rudi_xfer.sv's take flags: one XOR) before any logic uses it
# (rtl/rudi_ctrl.sv's header), and so in the
# reference domain, where the half period from a falling-edge flop (the Gray count's, early's,
# the synchroniser's) is 2 ns.
set fb_period $clk_period
set fb_low 250

create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name clk_fb -period $fb_period -waveform [list 0 [expr {$fb_period - $fb_low}]] \
    [get_ports clk_fb]

# The two clocks have the same mean frequency in lock, but no fixed phase out of it. Every path
# from one to the other is a crossing of rtl/CROSSINGS.md: it ends at a synchroniser flop of the
# receiving clock's falling edge (a request toggle, an acknowledge, the LMS enables, the Gray
# count, the gain word back) or is a word that a request holds still (rtl/rudi_xfer.sv) and that
# the fb side reads on its rising edge. They are not timed as synchronous paths (no hold check:
# the clocks' phase is free), but their delay is bounded (OpenSTA's form of a data-path-only
# bound: set_max_delay -ignore_clock_latency, from the launching flop's clock pin, clock trees
# left out):
# - to a falling-edge synchroniser flop: half a reference period. In lock the toggle or word is
#   launched at a rising edge of one clock and taken at the next falling edge of the other, 2 ns
#   later at the reference (fb -> ref) and 3 ns less the DTC's delay in the fb domain
#   (ref -> fb): the latencies of the header of rtl/rudi_ctrl.sv count on that edge. The gain
#   word back into the reference domain (two flops of a 16-bit word, rtl/rudi_sync.sv) relies
#   on it: in lock it changes at rising fb edges only, and every bit must arrive by the falling
#   reference edge that takes it; the Gray count needs its bits within one fb period of each
#   other, which this bound also gives.
# - the words held by a request, to the fb domain's rising-edge flops (the accumulator, the LMS,
#   the channels' own registers): one fb period. The fb side reads a word from the third rising
#   fb edge after the request toggles, more than two fb periods after the word was launched.
set half_ref [expr {$clk_period / 2}]
set_max_delay $half_ref -ignore_clock_latency -from [get_clocks clk_ref] \
    -fall_to [get_clocks clk_fb]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_ref] \
    -rise_to [get_clocks clk_fb]
set_max_delay $half_ref -ignore_clock_latency -from [get_clocks clk_fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_fb]
set_false_path -hold -from [get_clocks clk_fb] -to [get_clocks clk_ref]

# 5 % derate on every cell and net delay, clock and data paths: late paths 5 % slower, early
# paths 5 % faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports. The budget outside is 20 % of the period at most (-max); -min 0 asks hold of the ports
# against the clock tree's own delay.
set io_max [expr {0.2 * $clk_period}]

# The register port (write strobe, address, data) is launched by the reference's rising edge.
set_input_delay -clock clk_ref -max $io_max [get_ports {wr_en addr[*] wdata[*]}]
set_input_delay -clock clk_ref -min 0 [get_ports {wr_en addr[*] wdata[*]}]
# early, the PFD's sampler flop, is launched by the reference's rising edge; the lock detector
# takes it on the falling reference edge (rtl/rudi_lock.sv), and the LMS on the falling fb edge
# (rtl/rudi_lms.sv), which in lock comes fb_low before the fb and reference edges: it is timed
# against each clock (the fb one with -add_delay).
set_input_delay -clock clk_ref -max $io_max [get_ports early]
set_input_delay -clock clk_ref -min 0 [get_ports early]
set_input_delay -clock clk_fb -max $io_max -add_delay [get_ports early]
set_input_delay -clock clk_fb -min 0 -add_delay [get_ports early]

# Resets (rtl/CROSSINGS.md, section Resets). rst_n resets the reference domain's flops directly;
# it is asserted asynchronously and released synchronously to clk_ref, by the host's reset
# synchroniser of the reference domain, 10 to 20 % of a period after a rising clk_ref edge (or
# with the reference stopped, as the benches release it), so its release is timed as an input
# of clk_ref: recovery and removal of every reference-domain flop (the rising-edge flops against
# the edges before and after it, the falling-edge ones against the falling edge half a period
# after the rising one). The fb domain's flops are reset from its own synchroniser
# (rtl/rudi_rstsync.sv), whose release is launched by a rising fb edge: their recovery and
# removal are paths of clk_fb. rst_n reaches the fb domain only at the synchroniser's two flops,
# which take its release asynchronously by design: not timed.
set_input_delay -clock clk_ref -max $io_max [get_ports rst_n]
set_input_delay -clock clk_ref -min [expr {0.1 * $clk_period}] [get_ports rst_n]
set_false_path -from [get_ports rst_n] -to [get_clocks clk_fb]

# Reference-domain outputs: to the analog macro's controls (quasi-static levels) and the register
# read port.
set ref_out [get_ports {rdata[*] band[*] icp[*] dtc_en cp_en hold bias_en lock lol search_fail \
    trim_done bal[*]}]
set_output_delay -clock clk_ref -max $io_max $ref_out
set_output_delay -clock clk_ref -min 0 $ref_out
# fb-domain outputs: the divider takes n at its terminal count, one VCO period (at most 0.33 ns at
# 3.0 GHz) and its clock-to-output before fb falls; the DTC takes code at fb's fall (its ramp
# start). Both are counted back from fb's falling edge, with the same 20 % budget.
set fb_out [get_ports {n[*] code[*]}]
set_output_delay -clock clk_fb -clock_fall -max $io_max $fb_out
set_output_delay -clock clk_fb -clock_fall -min 0 $fb_out

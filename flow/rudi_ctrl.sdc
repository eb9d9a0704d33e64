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
# by a rising-edge register (rtl/rudi_fbcfg.sv's take flags: one XOR) before any logic uses it
# (rtl/rudi_ctrl.sv's header), and so in the
# reference domain, where the half period from a falling-edge flop (the Gray count's, early's,
# the synchroniser's) is 2 ns.
set fb_period $clk_period
set fb_low 250

create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name clk_fb -period $fb_period -waveform [list 0 [expr {$fb_period - $fb_low}]] \
    [get_ports clk_fb]

# The two clocks have the same mean frequency in lock, but no fixed phase out of it, and the logic
# launches nothing on one clock's edge that the other takes directly: every crossing goes through
# a synchroniser of the receiving clock's falling edge (rtl/rudi_ctrl.sv's header): ref -> fb by a
# toggle flag and three flops, the words taken only when they have been still for two fb periods
# (rtl/rudi_fbcfg.sv), and two-flop synchronisers for levels (rtl/rudi_sync.sv); fb -> ref by a
# Gray count with two flops (rtl/rudi_fbcount.sv) and two-flop synchronisers for the gain word
# and trim_done. So the two clocks are asynchronous groups.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_fb]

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

# rst_n is asynchronous to both clocks and released away from their edges (rtl/rudi_ctrl.sv):
# no recovery or removal check is timed from it.
set_false_path -from [get_ports rst_n]

# Reference-domain outputs: to the analog macro's controls (quasi-static levels) and the register
# read port.
set ref_out [get_ports {rdata[*] band[*] icp[*] dtc_en cp_en hold bias_en lock lol search_fail \
    trim_done}]
set_output_delay -clock clk_ref -max $io_max $ref_out
set_output_delay -clock clk_ref -min 0 $ref_out
# fb-domain outputs: the divider takes n at its terminal count, one VCO period (at most 0.33 ns at
# 3.0 GHz) and its clock-to-output before fb falls; the DTC takes code at fb's fall (its ramp
# start). Both are counted back from fb's falling edge, with the same 20 % budget.
set fb_out [get_ports {n[*] code[*]}]
set_output_delay -clock clk_fb -clock_fall -max $io_max $fb_out
set_output_delay -clock clk_fb -clock_fall -min 0 $fb_out

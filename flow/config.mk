# rudi_ctrl through the stock OpenROAD flow scripts ($FLOW_HOME), platform asap7. Run by
# benches/flow.py: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<a run folder>, with
# RUDI_ROOT set to the project's root.
export PLATFORM    = asap7
export DESIGN_NAME = rudi_ctrl
export DESIGN_NICKNAME = rudi_ctrl

# The logic as the Makefile's rtl target reads it: every rtl/rudi_*.sv but the cosim wrapper and
# the stand-alone accumulator, by read_slang with top rudi_ctrl.
export VERILOG_FILES = $(filter-out %/rudi_ctrl_cosim.sv %/rudi_accum.sv, \
                         $(sort $(wildcard $(RUDI_ROOT)/rtl/rudi_*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RUDI_ROOT)/flow/rudi_ctrl.sdc

# Synthesis at the slow corner (the platform's WC: SS, 0.63 V, 100 C); timing repair at both
# ends, slow (WC) and fast (BC: FF, 0.77 V, 25 C), each with the platform's NLDM lists.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Hold repaired to 20 ps beyond the derated check (ps, as the SDC).
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0
# Setup repair works on the worst 5 % of the failing endpoints (the worst path always): the
# flow's own advice for run time; the worst slack that the rows judge is the worst path's.
export TNS_END_PERCENT = 5

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1

# Run time (docs/notes/flow-run-time.md: the runs on 2 cores that chose these). The placement
# density stays the platform's 0.60: a larger core (30 % utilisation, 0.35 density) made every
# detailed-routing pass slower, not faster.
# One free site on each side of every cell, in global and detailed placement: no two cells abut,
# so the pin access analysis has no neighbour patterns to combine (0.8 CPU-minutes a run in place
# of about 3).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# The detailed router takes the access points that the global routing step computed and stored
# in the design (-no_pin_access) instead of computing them again; the other arguments are the
# flow's own (DETAILED_ROUTE_END_ITERATION 64, verbose 1, a report every 5 iterations). The
# check is unchanged: routed with no violation (5_route_drc.rpt and the router's log).
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
# Global placement without the routability and timing-driven passes (the design has no
# congestion, and its tight paths are register-to-register hops with no logic); Yosys/ABC with
# the area script. Setup and hold are still repaired after clock tree synthesis and global
# routing, and timed on the routed design at both corners.
export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN = 0
export ABC_AREA = 1

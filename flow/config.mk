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

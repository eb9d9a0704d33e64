# RUDI: the project's make targets. Every simulation runs through signoff (the project's
# sign-off command), one ngspice thread a run; CORNER picks the corner of a one-bench run, WIRES
# the wire-load factor (signoff/rudi.toml [vars] wires: 1 is the sign-off, 2 the doubled-wire
# run). A run's folder is build/signoff/rudi-wWIRES (one bench: rudi-wWIRES.sim.BENCH).
CORNER ?= tt
WIRES ?= 1
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rudi.toml
NAME := rudi-w$(WIRES)
SIM := $(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES)
# plots of a run at another factor than 1 are named for it (tuning_tt_w2.png)
PLOT_SUFFIX := $(if $(filter 1,$(WIRES)),,_w$(WIRES))
comma := ,

.PHONY: all setup tables rtl test loop loop_int vco dtc mmd blocks model phases power logic plots plots-run params-run crossings crossings-loop crossings-report signoff wire2 wire2-report datasheet lock clean

# Set-up on a fresh machine: the Python packages the project imports (the simulators, the kit
# and signoff are the machine's). A stamp in build/ keeps it to once a clone.
SETUP := build/.setup
setup: $(SETUP)
$(SETUP):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy numba matplotlib pytest cocotb
	mkdir -p build && touch $@

# Everything that is built from source: the device tables and the logic.
all: tables rtl

# Device tables (gm/ID, current per fin, gds, ft, inverter delay) at the three locked corners.
tables: $(SETUP)
	$(PYTHON) characterise/sweep.py

# The logic, compiled for Icarus (the loop bench compiles its own copy in its run folder), and
# read and synthesised by Yosys (read_slang) as a check that it is synthesisable.
RTL_CTRL := $(filter-out rtl/rudi_accum.sv,$(wildcard rtl/rudi_*.sv))
rtl: build/rtl/rudi_accum.vvp build/rtl/rudi_ctrl_cosim.vvp build/rtl/rudi_ctrl.synth.log
build/rtl/rudi_accum.vvp: rtl/rudi_accum.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<
build/rtl/rudi_ctrl_cosim.vvp: $(RTL_CTRL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s rudi_ctrl_cosim -o $@ $^
build/rtl/rudi_ctrl.synth.log: $(RTL_CTRL)
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang $(filter-out rtl/rudi_ctrl_cosim.sv,$(RTL_CTRL)) --top rudi_ctrl; synth -top rudi_ctrl; check -assert"

# The tests: measurements, the accumulator in Icarus.
test: $(SETUP) rtl
	$(PYTHON) -m pytest -q tests

# The main job: the closed loop on transistors at one corner, its lock figures and lock plot.
loop: $(SETUP)
	$(SIM) loop --corner $(CORNER)
	$(PYTHON) docs/plots/plot_lock.py build/signoff/$(NAME).sim.loop/spec/loop/$(CORNER)/lock_trace.csv docs/plots/lock_$(CORNER)$(PLOT_SUFFIX).png

# The same closed loop in integer mode (the DTC off, N = 14): the project's own figures, no row.
# The three corners in one run (signoff runs them at once), the lock plot from its tt corner.
loop_int: $(SETUP)
	$(SIM) loop_int
	$(PYTHON) docs/plots/plot_lock.py build/signoff/$(NAME).sim.loop_int/spec/loop_int/tt/lock_trace.csv docs/plots/lock_int_tt$(PLOT_SUFFIX).png "bench loop_int, integer mode, tt, schematic (make loop_int$(if $(COMMIT),$(comma) $(COMMIT)))"

vco:
	$(SIM) vco --corner $(CORNER)

dtc:
	$(SIM) dtc --corner $(CORNER)

mmd:
	$(SIM) mmd --corner $(CORNER)

blocks:
	$(SIM) blocks --corner $(CORNER)

# The block runs, the loop model's rows and the trim with the worst mismatch draws at one corner.
model:
	$(SIM) model --corner $(CORNER)

phases:
	$(SIM) phases --corner $(CORNER)

power:
	$(SIM) power --corner tt

logic:
	$(SIM) logic

# Tuning-curve plot from a vco run at CORNER.
plots: $(SETUP)
	$(PYTHON) docs/plots/plot_tuning.py build/signoff/$(NAME).sim.vco/spec/vco/$(CORNER)/tuning.csv docs/plots/tuning_$(CORNER)$(PLOT_SUFFIX).png

# Every plot of docs/plots/ from one whole run (RUN: its build folder, e.g. build/signoff/rudi-w1
# of a CI clone; COMMIT: the commit it ran), each title naming the run and the commit:
# tuning curves (vco, tt), the lock transient (loop, tt), phase noise by source at ff_cold (the
# model's worst point, band BAND_FF at F_FF GHz as bench model printed it) and a cold start to
# 3.6 GHz at tt (model). lock_int_tt.png comes from a loop_int bench run of the same commit
# (INT_RUN: its run folder; bench loop_int has no row, so a whole run does not hold it).
RUN ?= build/signoff/rudi-w1
COMMIT ?= unnamed
F_FF ?= 3.59375
BAND_FF ?=
plots-run: $(SETUP)
	$(PYTHON) docs/plots/plot_tuning.py $(RUN)/spec/vco/tt/tuning.csv docs/plots/tuning_tt.png "VCO tuning curves, every band, tt, schematic (bench vco; CI run of commit $(COMMIT))"
	$(PYTHON) docs/plots/plot_lock.py $(RUN)/spec/loop/tt/lock_trace.csv docs/plots/lock_tt.png "closed loop, transistors (schematic), bench loop, tt (CI run of commit $(COMMIT))"
	$(PYTHON) docs/plots/plot_phase_noise.py $(RUN)/spec/model/ff_cold/model/params/ff_cold.json docs/plots/phase_noise_ff_cold.png $(F_FF) "CI run $(COMMIT)" $(BAND_FF)
	$(PYTHON) docs/plots/plot_cold_start.py $(RUN)/spec/model/tt/model/params/tt.json docs/plots/cold_start_tt.png 3.6 "CI run $(COMMIT)"
	if [ -n "$(INT_RUN)" ]; then $(PYTHON) docs/plots/plot_lock.py $(INT_RUN)/lock_trace.csv docs/plots/lock_int_tt.png "closed loop, transistors (schematic), bench loop_int, integer mode, tt (commit $(COMMIT))"; fi

# The loop model's parameter files model/params/CORNER.json copied from one whole run (RUN, as
# for plots-run; COMMIT: the commit it ran), each checked and given the run's name
# (benches/params_from_run.py; model/params/README.md). The logic bench reads them.
params-run: $(SETUP)
	$(PYTHON) benches/params_from_run.py $(RUN) "clean-clone CI run of commit $(COMMIT), bench model at the corner"

# The specification's rows at the crossings of the supply's and the temperature's ends: benches
# model, phases and loop at each corner's four crossings of -20 and 105 C with 0.665 and 0.735 V
# (twelve runs each; at the corners in the clean-clone CI run of commit c918d10 bench model took
# 22 to 26 ngspice CPU-minutes a run and the loop 16 to 19 minutes; so make targets, not CI; the
# VCO's, the DTC's and the loop's bandwidth and margin there are CI's, the x_* rows of
# signoff/rudi.toml). Their run folders are build/signoff/rudi-wWIRES.sim.BENCH;
# crossings-report writes docs/crossings.md from the runs of XBENCHES (COMMIT: the commit they
# ran). The loop's run fails its own check of the logic at the -20 C, 0.665 V crossings
# (signoff/pending, crossings_loop), so it has no values and XBENCHES leaves it out.
XBENCHES ?= model,phases
XAT := --at temp=-20,105 --at vdd=0.665,0.735
crossings:
	$(SIM) model $(XAT)
	$(SIM) phases $(XAT)

crossings-loop:
	$(SIM) loop $(XAT)

crossings-report:
	$(PYTHON) docs/crossings.py $(foreach b,$(subst $(comma), ,$(XBENCHES)),build/signoff/$(NAME).sim.$(b)/spec/values.csv) --benches $(XBENCHES) --run "make crossings on commit $(COMMIT) (benches $(XBENCHES) at the twelve crossings, schematic)"

# The whole sign-off, as CI runs it (minutes: the loop bench dominates): build/signoff/rudi-w1,
# with half as many bench runs at once as cores (.ci/run says why).
JOBS ?= $(shell n=$$(( $$(nproc) / 2 )); [ $$n -ge 1 ] || n=1; echo $$n)
signoff:
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

# The layout step on ASAP7 (no analog block is drawn): the whole sign-off with every wire load
# doubled, build/signoff/rudi-w2 (about an hour on 8 cores). Its verdict is the run's own; the
# report of how each margin moves is docs/wire2.md (wire2-report, after both runs).
wire2:
	$(SIGNOFF) run -j $(JOBS) $(CONFIG) -D wires=2

# docs/wire2.md from build/signoff/rudi-w1 and rudi-w2: COMMIT1, DATE1, COMMIT2, DATE2 name the runs.
wire2-report:
	$(PYTHON) docs/wire2.py --one build/signoff/rudi-w1 "$(COMMIT1)" "$(DATE1)" \
	  --two build/signoff/rudi-w2 "$(COMMIT2)" "$(DATE2)"

# docs/datasheet.md from build/signoff/rudi-w1 (COMMIT1, DATE1), with the 2x-wire column from
# build/signoff/rudi-w2 (COMMIT2, DATE2) when its report.json is there, and FLOW_LOG
# (FLOW_COMMIT, FLOW_DATE) when the run holds no flow log of its own.
datasheet:
	$(PYTHON) docs/datasheet.py --one build/signoff/rudi-w1 "$(COMMIT1)" "$(DATE1)" \
	  $(if $(wildcard build/signoff/rudi-w2/report.json),--two build/signoff/rudi-w2 "$(COMMIT2)" "$(DATE2)") \
	  $(if $(FLOW_LOG),--flow "$(FLOW_LOG)" "$(FLOW_COMMIT)" "$(FLOW_DATE)")

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	$(SIGNOFF) lock

clean:
	rm -rf build

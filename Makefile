# RUDI: the project's make targets. Every simulation runs through signoff (the project's
# sign-off command), one ngspice thread a run; CORNER picks the corner of a one-bench run.
CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rudi.toml

.PHONY: all setup tables rtl test loop vco dtc mmd blocks model phases power logic plots signoff lock clean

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
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) docs/plots/plot_lock.py build/signoff/rudi.sim.loop/spec/loop/$(CORNER)/lock_trace.csv docs/plots/lock_$(CORNER).png

vco:
	$(SIGNOFF) sim $(CONFIG) vco --corner $(CORNER)

dtc:
	$(SIGNOFF) sim $(CONFIG) dtc --corner $(CORNER)

mmd:
	$(SIGNOFF) sim $(CONFIG) mmd --corner $(CORNER)

blocks:
	$(SIGNOFF) sim $(CONFIG) blocks --corner $(CORNER)

model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

phases:
	$(SIGNOFF) sim $(CONFIG) phases --corner $(CORNER)

power:
	$(SIGNOFF) sim $(CONFIG) power --corner tt

logic:
	$(SIGNOFF) sim $(CONFIG) logic

# Tuning-curve plot from a vco run at CORNER.
plots: $(SETUP)
	$(PYTHON) docs/plots/plot_tuning.py build/signoff/rudi.sim.vco/spec/vco/$(CORNER)/tuning.csv docs/plots/tuning_$(CORNER).png

# The whole sign-off, as CI runs it (minutes: the loop bench dominates).
signoff:
	$(SIGNOFF) run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	$(SIGNOFF) lock

clean:
	rm -rf build

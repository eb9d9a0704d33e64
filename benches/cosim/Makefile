# d_cosim demonstration of rudi_accum under Icarus (not a sign-off bench).
# make -C benches/cosim          build the vvp file, run ngspice, check the outputs
# Everything is written into ../../build/cosim/ (git-ignored), or RUN=<folder>.

ROOT    := $(abspath ../..)
RUN     ?= $(ROOT)/build/cosim
RTL     := $(ROOT)/rtl/rudi_accum.sv
# ngspice lowers the case of a sim_args path: keep the compiled file's name in lower case.
VVP     := $(RUN)/rudi_accum.vvp

.PHONY: all run check clean
all: check

$(VVP): $(RTL)
	mkdir -p $(RUN)
	iverilog -g2012 -o $@ $<

# A missing vvp file does not stop ngspice: d_cosim warns (input counts 25/0) and the run hangs,
# so the file is tested for first.
run: $(VVP) accum_cosim.sp
	test -f $(VVP)
	cp accum_cosim.sp $(RUN)/
	printf 'set num_threads=1\n' > $(RUN)/.spiceinit
	cd $(RUN) && rm -f accum_cosim.dat && ngspice -b accum_cosim.sp > accum_cosim.log 2>&1

check: run
	cd $(RUN) && python3 $(CURDIR)/check.py

clean:
	rm -rf $(RUN)

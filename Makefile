# rovcco: build and check targets. `make test` is what CI runs (after its install steps).
SHELL := /bin/bash
RTL := rtl/rovcco_gray_counter.sv rtl/rovcco_dig.sv rtl/rovcco_cosim.sv
BUILD := build

.PHONY: all setup rtl channel test pytest signoff pending clean

all: rtl

# installs what is missing on a fresh machine (Debian and Python packages); every target below uses it
setup:
	bash tools/setup.sh

# the logic, compiled for ngspice's d_cosim (Icarus)
rtl: setup $(BUILD)/rtl/rovcco_cosim.vvp
$(BUILD)/rtl/rovcco_cosim.vvp: $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $(RTL)

# the main job: the whole channel at the typical corner, printing its codes
channel: rtl
	signoff sim signoff/rovcco.toml channel --corner tt

pytest: setup
	python3 -m pytest -q tests

# the whole check, as CI runs it: the unit tests, then signoff run on each configuration; the pending
# list is printed whatever the verdict, and the exit code is the worst of the two
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: rtl
	@rc=0; python3 -m pytest -q tests || rc=1; \
	for c in $(CONFIGS); do signoff run $$c || rc=1; done; \
	$(MAKE) --no-print-directory pending; exit $$rc

signoff: rtl
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

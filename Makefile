# rovcco: build and check targets. `make test` is what CI runs (after its install steps).
SHELL := /bin/bash
RTL := rtl/rovcco_gray_counter.sv rtl/rovcco_dig.sv rtl/rovcco_cosim.sv
BUILD := build
, := ,

.PHONY: all setup rtl channel layout extract layout-png test pytest signoff pending mismatch30 crossings clean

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
channel: rtl extract
	@echo "channel: two ngspice runs side by side at tt, about 10 minutes on two cores (about 14 CPU-minutes)"
	signoff sim signoff/rovcco.toml channel --corner tt --out $(BUILD)/channel
	@grep -E '^(  (p600|n600):|gain_cpn|code_|sum_|valid_|powerup_)' $(BUILD)/channel/spec/channel/tt/command.log

# the drawn core (OTA, CMFB, V-I pair): build/gds/core.gds, drawn from source by layout/core.py (klayout.db)
KLAYOUT_PY := $(or $(PYTHON_EXE),python3)
# (always redrawn, in under a second: a planted layout fault's build step must never find an old GDS)
layout:
	$(KLAYOUT_PY) layout/core.py

# the core's netlist for the channel's runs: Magic's extraction (signoff extract, on the configuration that
# judges the core alone), with each device's parallel fingers merged into one multi-finger device as the
# schematic has them; every capacitance is kept (tools/merge_fingers.py)
extract: layout
	signoff extract signoff/core.toml core
	python3 tools/merge_fingers.py $(BUILD)/extracted/core.spice $(BUILD)/extracted/core_merged.spice

# the picture of the drawn core in the docs (doc/core_layout.png, a generated file)
layout-png: layout
	$(KLAYOUT_PY) layout/plot_core.py

pytest: setup
	python3 -m pytest -q tests

# the whole check, as CI runs it: the unit tests, then signoff run on each configuration; the pending
# list is printed whatever the verdict, and the exit code is the worst of the two
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: rtl extract
	@rc=0; python3 -m pytest -q tests || rc=1; \
	for c in $(CONFIGS); do signoff run $$c || rc=1; done; \
	$(MAKE) --no-print-directory pending; exit $$rc

signoff: rtl extract
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# RECORD_RUN(folder,command): one signoff sim run outside CI, its output in folder/console.log and its record
# (command, start, finish, exit status) in folder/run.txt, which the generators of doc/ read
define RECORD_RUN
mkdir -p $(1); cmd="$(2) --out $(1)/run"; echo "== $$cmd"; \
echo "command: $$cmd" > $(1)/run.txt.part; echo "started: $$(date -u +%FT%TZ)" >> $(1)/run.txt.part; \
rc=0; $$cmd > $(1)/console.log 2>&1 || rc=$$?; \
echo "finished: $$(date -u +%FT%TZ), exit status $$rc" >> $(1)/run.txt.part; mv $(1)/run.txt.part $(1)/run.txt; \
grep '^row ' $(1)/console.log || true
endef

# the trim rows once at 30 mismatch samples a corner with a seed of their own (outside CI, about 36 minutes
# on 3 cores); doc/mismatch.md is written from the run's logs, failures included
MISMATCH_SEED := 2
MISMATCH_RUN := $(BUILD)/mismatch30
mismatch30: setup extract
	@$(call RECORD_RUN,$(MISMATCH_RUN),signoff sim signoff/rovcco.toml trim --samples 30 --seed $(MISMATCH_SEED) --corner tt$(,)slow$(,)fast -j 3)
	python3 tools/mismatch_record.py $(MISMATCH_RUN) --out doc/mismatch.md

# each block's shortest bench once at the specification's crossings (outside CI): slow and cold at 1.98 V,
# fast and hot at 1.62 V (also the gain crossing of design review R3, where the channel runs too), and the
# passives against the transistors (crossings/passives.toml). The benches run nominal, the trim rows at 3
# mismatch samples. Each run is a target of its own, so `make -j3 crossings` runs three at a time (about
# 20 minutes on 8 cores); doc/crossings.md is written from the logs, failures included.
CROSS := $(BUILD)/crossings
CROSS_BENCHES := levels stability startup inl noise
CROSS_AT_slow_1v98 := signoff/rovcco.toml --corner slow --at vdd=1.98
CROSS_AT_fast_1v62 := signoff/rovcco.toml --corner fast --at vdd=1.62
CROSS_AT_ss_rc_low := crossings/passives.toml --corner ss_rc_low
CROSS_AT_ff_rc_high := crossings/passives.toml --corner ff_rc_high
CROSSINGS := slow_1v98 fast_1v62 ss_rc_low ff_rc_high
CROSS_RUNS := $(CROSSINGS) $(addsuffix _trim,$(CROSSINGS)) fast_1v62_channel
$(foreach x,$(CROSSINGS),$(eval CROSS_CMD_$(x) := signoff sim $(word 1,$(CROSS_AT_$(x))) $(CROSS_BENCHES) \
  $(wordlist 2,9,$(CROSS_AT_$(x))) -j 2))
$(foreach x,$(CROSSINGS),$(eval CROSS_CMD_$(x)_trim := signoff sim $(word 1,$(CROSS_AT_$(x))) trim \
  $(wordlist 2,9,$(CROSS_AT_$(x))) --samples 3 -j 3))
CROSS_CMD_fast_1v62_channel := signoff sim signoff/rovcco.toml channel --corner fast --at vdd=1.62

$(CROSS)/%/run.txt: rtl
	@$(call RECORD_RUN,$(CROSS)/$*,$(CROSS_CMD_$*))

crossings: extract
	rm -f $(addsuffix /run.txt,$(addprefix $(CROSS)/,$(CROSS_RUNS)))
	$(MAKE) --no-print-directory $(addsuffix /run.txt,$(addprefix $(CROSS)/,$(CROSS_RUNS)))
	python3 tools/crossings_record.py $(addprefix $(CROSS)/,$(CROSS_RUNS)) --out doc/crossings.md

clean:
	rm -rf $(BUILD)

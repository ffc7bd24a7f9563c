# Hearef: transistor-level bandgap reference on SKY130

# A failed simulation must stop make even where its output is piped through tee.
SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS := build/records

.PHONY: all test unit signoff resistors netlist records veb noise supply_step trim_tree clean

all: cells/hearef_resistors.spice
	@mkdir -p build
	signoff sim signoff/hearef.toml power_on --corner tt --out build/power_on | tee build/power_on.log
	@grep -E "^power_on tt:" build/power_on.log | tr ',' '\n' | grep -E "vref_v|current_ua|settle_us"

cells/hearef_resistors.spice: cells/make_resistors.py
	$(PYTHON) cells/make_resistors.py

resistors:
	$(PYTHON) cells/make_resistors.py

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

netlist:
	$(PYTHON) -m hearef.netlist cells

# Every configuration, whole; a FAIL stops make.
signoff:
	@for config in $(CONFIGS); do signoff run $$config; done

# Recorded runs outside CI, one corner each unless named
records: veb noise supply_step trim_tree

veb noise supply_step trim_tree:
	@mkdir -p $(RECORDS)
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/hearef.toml $@ --corner $$corner --out build/sim_$@_$$corner; \
	done | tee $(RECORDS)/$@.log

clean:
	rm -rf build

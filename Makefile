# Hearef: transistor-level bandgap reference on SKY130

# A failed simulation must stop make even where its output is piped through tee.
SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

PYTHON ?= python3
export PYTHON
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS := build/records
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all setup test unit signoff layout core_png datasheet resistors netlist records veb noise trim_tree trim_step headroom output crossings clean

all: setup layout cells/hearef_resistors.spice
	@mkdir -p build
	signoff sim signoff/hearef.toml power_on --corner tt --out build/power_on | tee build/power_on.log
	@grep -E "^power_on tt:" build/power_on.log | tr ',' '\n' | grep -E "vref_v|current_ua|settle_us"

# Missing tools and Python packages installed, the kit and signoff checked. Every target
# that simulates or tests comes through here, so a fresh clone needs nothing else.
setup:
	.ci/setup
	@test -f $(MAGICRC) || { echo "PDK_ROOT ($(PDK_ROOT)) does not hold sky130A with its Magic set-up" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed; Hearef is signed off only by signoff" >&2; exit 1; }

cells/hearef_resistors.spice: cells/make_resistors.py
	$(PYTHON) cells/make_resistors.py

resistors:
	$(PYTHON) cells/make_resistors.py

test: unit layout signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# Picture of the drawn core for the docs, from the built layout
core_png: layout
	$${PYTHON_EXE:-python3} doc/render_core.py

# Plots for the datasheet from a whole run. signoff empties its run folder first,
# so the commit is recorded beside it and moved in once the run is over.
datasheet: layout
	@mkdir -p build/signoff
	@commit=$$(git rev-parse --short HEAD); \
	test -z "$$(git status --porcelain)" || commit="$$commit plus uncommitted changes"; \
	echo "$$commit" > build/signoff/hearef.commit
	signoff run signoff/hearef.toml
	mv build/signoff/hearef.commit build/signoff/hearef/commit.txt
	$(MAKE) core_png
	$(PYTHON) doc/plots.py

# Drawn leaves, one Magic script each
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl | setup
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "$< wrote no $@ (see build/layout/$*.log)" >&2; exit 1; }

netlist:
	$(PYTHON) -m hearef.netlist cells

# Every configuration, whole; a FAIL stops make.
signoff: layout
	@for config in $(CONFIGS); do signoff run $$config; done

# Recorded runs outside CI, at the three corners
records: veb noise trim_tree trim_step headroom output

veb noise trim_tree trim_step output: layout
	@mkdir -p $(RECORDS)
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/hearef.toml $@ --corner $$corner --out build/sim_$@_$$corner; \
	done | tee $(RECORDS)/$@.log

# Vds - Vdsat of every device at 2.7 V. The deck names devices as the schematics do, so it runs on them.
headroom: layout
	@mkdir -p $(RECORDS)
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/hearef.toml headroom --corner $$corner --schematic --out build/sim_$@_$$corner; \
	  grep -h "^headroom" build/sim_$@_$$corner/spec/headroom/*/run.log | sed "s/^/$$corner /"; \
	done | tee $(RECORDS)/$@.log

# Every block's shortest bench at the crossings of the specification's ranges
crossings: layout
	@mkdir -p $(RECORDS)
	signoff run crossings/hearef_crossings.toml | tee $(RECORDS)/crossings.log

clean:
	rm -rf build

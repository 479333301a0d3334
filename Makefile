SHELL := /bin/bash
export PDK ?= sky130A

CELLS := warlume_d2v warlume_ea warlume_bias warlume_sink warlume_rsense
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem
CONFIG := signoff/warlume.toml

.PHONY: all netlists channel test bench-test signoff check results crossings clean

all: netlists rtl model

include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/plots.mk

netlists: $(NETLISTS)

# xschem stops without a netlist where the home folder has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem $<
	@test -s $@

# main job: the whole channel from power-up at the typical corner, with the amplifier extracted from its layout
channel: all layout
	signoff sim $(CONFIG) channel --corner tt

bench-test:
	python3 tests/run_cases.py
	python3 -B -m unittest discover -s tests -p 'test_*.py'

test: all logic-test bench-test

# every configuration in signoff/, whole; the limits files are included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

# the results tables of the datasheet and the README, from the last make signoff
RESULTS_TABLES := signoff/warlume.toml:build/signoff/warlume/spec/table.md \
  signoff/warlume_ea.toml:build/signoff/warlume_ea/spec/table.md
results:
	python3 -B doc/results.py "make signoff (signoff run signoff/warlume.toml and signoff/warlume_ea.toml)" \
	  doc/results.rst README.md $(RESULTS_TABLES)

# crossings of the specification's ranges beyond the locked corners, outside CI: every block's benches
# once at each, two mismatch samples where a row has samples, and the table written to doc/crossings.rst
CROSSING_CORNERS := ss_hot,ff_cold,ss_passives_low,ff_passives_high
CROSSING_BENCHES := startup trim headroom loop inner line cal dim
CROSSING_RUN := signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 2

# a missed row stops neither the run nor the table, which lists it; the table's writer then fails
crossings: all
	-$(CROSSING_RUN) --out build/crossings
	python3 -B benches/crossings_table.py build/crossings/spec doc/crossings.rst "$(CROSSING_RUN)" \
	  "warlume_ea extracted from its layout and the other blocks as schematics" \
	  signoff/warlume.limits.toml signoff/warlume.toml benches/crossings.toml

clean:
	rm -rf build

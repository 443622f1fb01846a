# ==============================================================================
# Makefile   build, tests and sign-off of the applmv macro
# ==============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
BUILD    ?= build
PYTHON   ?= python3
CORNER   ?= tt
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
comma    := ,

# Y: minutes of rx at tt of commit 0fb3af7 (`make rx` in its checkout),
# 4.6 on the 8-core machine of the runs of commit 44961b9. CI time is counted in Y.
YARDSTICK ?= 4.6

include mk/rtl.mk
include mk/layout.mk
include mk/model.mk

.PHONY: all rx flow sim test unit signoff pending clean

all: rtl

# ------------------------------------------------------------------------------
# Designing
# ------------------------------------------------------------------------------

# receiver at one corner, printing its gain
rx: layout
	signoff sim signoff/applmv.toml rx --corner $(CORNER)

# routed sequencer, printing its slack and route violations
flow:
	bash flow/run.sh

# any bench at one corner: make sim BENCH=tune CORNER=ff_hot
sim: rtl-cosim rtl-synth layout
	@test -n "$(BENCH)" || { echo "make sim: give BENCH=name" >&2; exit 2; }
	signoff sim signoff/applmv.toml $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit pending signoff

unit: rtl-test
	$(PYTHON) -m pytest -q tests

signoff: rtl-cosim rtl-synth layout
	@mkdir -p $(BUILD)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee $(BUILD)/signoff_$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  $(PYTHON) scripts/bench_times.py --yardstick $(YARDSTICK) $(BUILD)/signoff/$$(basename $$config .toml) || exit 1; \
	  test $$status -eq 0 || exit $$status; \
	  tail -n 1 $(BUILD)/signoff_$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done
	@echo "== CI time, every configuration"
	$(PYTHON) scripts/bench_times.py --yardstick $(YARDSTICK) $(addprefix $(BUILD)/signoff/,$(basename $(notdir $(CONFIGS))))

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
CROSSINGS        := ss_hot,ff_hot_low,ff_cold_high,ss_cold_high,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := op s11 h2

.PHONY: crossings
crossings: rtl-cosim rtl-synth layout
	set -o pipefail; signoff sim crossings/applmv.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out $(BUILD)/signoff/crossings | tee $(BUILD)/crossings.log
	$(PYTHON) scripts/crossings_table.py $(BUILD)/signoff/crossings/spec/values.csv \
	  crossings/applmv.toml $(subst $(comma), ,$(CROSSINGS)) > $(BUILD)/crossings_table.rst
	$(PYTHON) scripts/bench_times.py --yardstick $(YARDSTICK) $(BUILD)/signoff/crossings

# ------------------------------------------------------------------------------
# Receive with the LO at the band edges, outside CI
# ------------------------------------------------------------------------------
# The running LO sits 0.7 % to 2.1 % above the small-signal resonance that
# the vtune search places, so these targets put it at or just outside each
# edge at every corner and crossing. The record fails unless each has both.
BAND_EDGE_CORNERS   := tt,ss_cold,ff_hot,$(CROSSINGS)
BAND_EDGE_RESONANCE ?= 2.345g,2.472g

.PHONY: band-edges
band-edges: rtl-cosim rtl-synth layout
	-signoff sim crossings/applmv.toml rx --corner $(BAND_EDGE_CORNERS) --samples 0 \
	  --at f_resonance=$(BAND_EDGE_RESONANCE) --out $(BUILD)/signoff/band_edges > $(BUILD)/band_edges.log 2>&1
	$(PYTHON) scripts/band_edges.py $(BUILD)/signoff/band_edges $(BUILD)/band_edges/band_edges.csv \
	  $(BAND_EDGE_CORNERS)

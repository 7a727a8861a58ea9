# ---------------------------------------------------------------------------
# Makefile  build, simulate and sign off kologfilter
# ---------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test unit signoff characterise comp-delay dac-lines pb-loop core mismatch crossings targets layout layout-plots datasheet-plots clean

all: build

include mk/logic.mk
include mk/model.mk
include mk/cheby.mk

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
build: logic-build

# ---------------------------------------------------------------------------
# Main job: the whole circuit calibrating, then its response at typical
# ---------------------------------------------------------------------------
sim: build
	$(SIGNOFF) sim signoff/kologfilter.toml response --corner tt

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

test: build unit logic-test signoff

signoff: build layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Layout of the drawn core, GDS in build/layout
# ---------------------------------------------------------------------------
MAGIC      ?= magic
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY ?= $(PYTHON_EXE)
DRAWN      := $(basename $(notdir $(filter-out layout/common.tcl,$(wildcard layout/*.tcl))))

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< $@ > build/layout/$*.log 2>&1
	@test -s $@ || { echo "no GDS from $<, see build/layout/$*.log"; exit 1; }

layout-plots: layout
	@mkdir -p doc/plots
	for block in $(DRAWN); do \
	  $(KLAYOUT_PY) scripts/layout_plot.py build/layout/$$block.gds doc/plots/$${block}_layout.png || exit 1; \
	done

# ---------------------------------------------------------------------------
# Design runs, results recorded in doc/design_notes.rst
# ---------------------------------------------------------------------------
characterise:
	$(PYTHON) scripts/characterise.py

comp-delay: build
	$(SIGNOFF) sim signoff/kologfilter.toml comp_delay --corner tt
	$(SIGNOFF) sim signoff/kologfilter.toml comp_delay --corner ss_cold
	$(SIGNOFF) sim signoff/kologfilter.toml comp_delay --corner ff_hot

dac-lines: build
	$(SIGNOFF) sim signoff/kologfilter.toml dac_lines --corner tt
	$(SIGNOFF) sim signoff/kologfilter.toml dac_lines --corner ss_cold
	$(SIGNOFF) sim signoff/kologfilter.toml dac_lines --corner ff_hot

pb-loop:
	$(SIGNOFF) sim signoff/kologfilter.toml pb_loop --corner tt
	$(SIGNOFF) sim signoff/kologfilter.toml pb_loop --corner ss_cold
	$(SIGNOFF) sim signoff/kologfilter.toml pb_loop --corner ff_hot

# The core alone on bench bias: response, current per block, and the
# spread of its gain and cutoff over 16 mismatch samples
core: layout
	$(SIGNOFF) sim benches/design_runs.toml core --corner tt,ss_cold,ff_hot --samples 0 --out build/runs/core
	$(SIGNOFF) sim benches/design_runs.toml core --corner tt --samples 16 --out build/runs/core_mismatch

# 48 samples of another draw than CI's, at tt and ss_cold
mismatch: build layout
	$(SIGNOFF) sim signoff/kologfilter.toml response --corner tt,ss_cold --samples 48 --seed 48 --out build/runs/mismatch

# Shortest bench of each block at the crossings of the ranges
crossings: build layout
	$(SIGNOFF) sim benches/design_runs.toml block_kf_split block_kf_integ block_kf_diff dac_lines comp_delay core response \
	  --corner ss_cold_hv,ff_hot_lv,ss_passives_low,ff_passives_high --samples 0 --out build/runs/crossings

# The search's target at every corner and crossing, from its trial ramps
targets: build layout
	$(SIGNOFF) sim benches/design_runs.toml trials \
	  --corner tt,ss_cold,ff_hot,ss_cold_hv,ff_hot_lv,ss_passives_low,ff_passives_high --samples 0 --out build/runs/targets

# Datasheet plots from the last sign-off run of the whole filter
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/kologfilter/spec doc/plots

clean:
	rm -rf build

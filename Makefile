# ---------------------------------------------------------------------------
# Makefile  build, simulate and sign off kologfilter
# ---------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test unit signoff characterise comp-delay dac-lines clean

all: build

include mk/logic.mk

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

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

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

clean:
	rm -rf build

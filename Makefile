# ------------------------------------------------------------------------------
# Makefile  Build, benches and sign-off of tame-pulse
# ------------------------------------------------------------------------------
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/tame_pulse.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typical

.PHONY: all build pulse bench step-check unit signoff test sizing clean

all: build

include mk/seq.mk
include mk/records.mk

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: seq seq-cells

sizing:
	$(PYTHON) sizing/gmid_sweep.py

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

pulse: build
	$(SIGNOFF) sim $(CONFIG) pulse --corner typical --samples 0

# one bench at one corner: make bench BENCH=wake CORNER=slow_cold
bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# charge integral at the deck's step and at half of it
step-check: build
	$(SIGNOFF) sim $(CONFIG) pulse --corner typical --samples 0
	$(SIGNOFF) sim $(CONFIG) pulse --corner typical --samples 0 --at tmax=25n

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: build unit signoff

clean:
	rm -rf build

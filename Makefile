# ------------------------------------------------------------------------------
# Makefile  Build, benches and sign-off of tame-pulse
# ------------------------------------------------------------------------------
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/tame_pulse.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typical
JOBS    ?= 2

.PHONY: all setup build layout layout-png matching antenna mirror-rc mirror-rc-before level-check pulse bench sweep step-check unit signoff test sizing clean

all: build

include mk/seq.mk
include mk/scratch.mk
include mk/records.mk
include mk/plots.mk

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
# Installed once for each change of the lists, so every target that runs
# Python works on a fresh machine.

PIP := $(PYTHON) -m pip install -q --disable-pip-version-check

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PIP) -r requirements.txt
	mkdir -p build && touch $@

build/setup-plots.stamp: requirements-plots.txt build/setup.stamp
	$(PIP) -r requirements-plots.txt
	touch $@

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: setup seq seq-cells layout

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

LAYOUTS := build/layout/tp_mirror.gds build/layout/tp_boost.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/draw.py
	$(PYTHON) layout/draw.py --out build/layout

# pictures for the documents, committed
layout-png: $(LAYOUTS)
	klayout -zz -r layout/png.py -rd gds=build/layout/tp_mirror.gds -rd png=doc/tp_mirror_layout.png
	klayout -zz -r layout/png.py -rd gds=build/layout/tp_boost.gds -rd png=doc/tp_boost_layout.png

# diffusion ends and well distance of every matched finger
matching: $(LAYOUTS)
	$(PYTHON) layout/matching.py $(LAYOUTS)

# antenna ratios in Magic, which sign-off does not run
antenna: $(LAYOUTS)
	$(PYTHON) layout/antenna.py $(LAYOUTS)

# mirror gain once from an rc extraction, which sign-off leaves out
MIRROR_RC := build/mirror_rc/tp_mirror_rc.toml

mirror-rc: $(LAYOUTS)
	mkdir -p $(dir $(MIRROR_RC))
	sed -E 's/^(parasitics *= *)"c"/\1"rc"/' signoff/tp_mirror.toml > $(MIRROR_RC)
	grep -q '^parasitics *= *"rc"' $(MIRROR_RC)
	$(SIGNOFF) run $(MIRROR_RC) --only pex,spec -v

# the same on the drawing of commit 3e2a167, before the islands, in a copy
MIRROR_BEFORE := build/mirror-rc-before
mirror-rc-before:
	rm -rf $(MIRROR_BEFORE) && mkdir -p $(MIRROR_BEFORE)
	git ls-files -z | xargs -0 cp --parents -t $(MIRROR_BEFORE)
	git show 3e2a167:layout/draw.py > $(MIRROR_BEFORE)/layout/draw.py
	$(MAKE) -C $(MIRROR_BEFORE) mirror-rc

# folded level resistor of tp_boost against one 190 um strip, at three resistor sections
level-check:
	mkdir -p build/level_check
	for section in tt hh ll; do \
	  sed -e "s/SECTION/$$section/" -e "s|KIT_ROOT|$$PDK_ROOT|" layout/level_chain.sp > build/level_check/$$section.sp; \
	  echo "$$section:"; ngspice -b build/level_check/$$section.sp 2>&1 | grep "_kohm =\|_pct ="; \
	done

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

# pulse over codes, ranges, widths and gaps, outside continuous integration
sweep: build
	$(SIGNOFF) sim sim/sweep.toml sweep --corner typical --samples 0 -j $(JOBS)

# charge integral at the deck's step and at half of it
step-check: build
	$(SIGNOFF) sim $(CONFIG) pulse --corner typical --samples 0
	$(SIGNOFF) sim $(CONFIG) pulse --corner typical --samples 0 --at tmax=100n

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: build unit matching antenna signoff

clean:
	rm -rf build

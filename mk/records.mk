# ------------------------------------------------------------------------------
# records.mk  Runs outside sign-off whose results go to doc/records.rst
# ------------------------------------------------------------------------------

CROSSINGS         := sim/crossings.toml
CROSSING_CORNERS  := ss_cold_low,ff_hot_low,ss_rlow_hot,ff_rhigh_cold,vdd_low_vddh_high,vdd_high_vddh_low
CROSSING_BENCHES  ?= range ref_start compliance boost_loop drivers wake
CROSSING_JOBS     ?= 3

DNL300_SAMPLES    ?= 300
DNL300_JOBS       ?= 2

.PHONY: crossings dnl300 unfixed-% records-unit

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# shortest bench of each block at each crossing, one table to build/crossings
crossings: build
	mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/runs 2>&1 | tee build/crossings/sim.log
	$(PYTHON) sim/crossings_table.py build/crossings/sim.log build/crossings/table.txt build/crossings/records.rst

# ------------------------------------------------------------------------------
# DNL over 300 samples
# ------------------------------------------------------------------------------

# -j limits the parallel runs, so the long run takes two cores
dnl300:
	mkdir -p build/dnl300
	$(SIGNOFF) sim $(CONFIG) dnl --corner typical --samples $(DNL300_SAMPLES) \
		-j $(DNL300_JOBS) --out build/dnl300/runs 2>&1 | tee build/dnl300/sim.log
	$(PYTHON) sim/dnl_summary.py build/dnl300/runs/spec/values.csv build/dnl300/summary.txt $(DNL300_SAMPLES)

# ------------------------------------------------------------------------------
# Rows without their fix
# ------------------------------------------------------------------------------

# make unfixed-NAME copies the tracked files to build/unfixed/NAME, applies the
# patch named below from tests/unfixed there, and runs the bench that shows
# the row failing.
UNFIXED_full_scale        := range --corner fast_hot --samples 20 -j 3
UNFIXED_full_scale_patch  := reference
UNFIXED_dip               := ref_start --corner slow_cold --samples 0
UNFIXED_dip_patch         := reference
UNFIXED_dip_start         := ref_start --corner slow_cold --samples 0
UNFIXED_dip_start_patch   := no_start_up
UNFIXED_dip_event         := ref_start --corner slow_cold --samples 0
UNFIXED_dip_event_patch   := no_dip
UNFIXED_edges             := edges --corner fast_hot --samples 0
UNFIXED_edges_patch       := reference_edges

unfixed-%:
	test -n "$(UNFIXED_$*_patch)"
	rm -rf build/unfixed/$*
	mkdir -p build/unfixed/$*
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C build/unfixed/$*
	patch -d build/unfixed/$* -p1 --no-backup-if-mismatch < tests/unfixed/$(UNFIXED_$*_patch).patch
	cd build/unfixed/$* && $(SIGNOFF) sim $(CONFIG) $(UNFIXED_$*) --out build/sim 2>&1 | tee ../$*.log

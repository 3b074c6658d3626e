# ------------------------------------------------------------------------------
# records.mk  Runs outside sign-off whose results go to doc/records.rst
# ------------------------------------------------------------------------------

CROSSINGS         := sim/crossings.toml
CROSSING_CORNERS  ?= ss_cold_low,ff_hot_low,ss_rlow_hot,ss_rlow_cold,ff_rhigh_cold,vdd_low_vddh_high,vdd_high_vddh_low
CROSSING_BENCHES  ?= range ref_start compliance boost_loop drivers wake
CROSSING_JOBS     ?= 3

DNL300_SAMPLES    ?= 300
DNL300_JOBS       ?= 2

SWEEP             := sim/sweep.toml
SWEEP_LOW_AT      ?= --at code_bits=1,2 --at range_bit=0,1 --at width=1,10 --at gap=0,255

SUPPLY            := sim/supply.toml
SUPPLY_JOBS       ?= 2
RAMP_BENCHES      ?= ramp ramp_high

LOSS              := sim/loss.toml

.PHONY: electrode crossings sweep-low dnl300 ramp dip loss unfixed-full_scale unfixed-dip unfixed-dip_start unfixed-dip_event unfixed-edges

# ------------------------------------------------------------------------------
# Electrode with a smaller double layer
# ------------------------------------------------------------------------------

# pulse into 80 nF, which prints the bridge-node peaks above VDDH and the stack
# voltages: make electrode CORNER=fast_hot
electrode: build
	-$(SIGNOFF) sim $(CONFIG) pulse --corner $(CORNER) --samples 0 --at layer_capacitance=80n --out build/electrode

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# shortest bench of each block at each crossing, one table to build/crossings
crossings: build
	mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/runs 2>&1 | tee build/crossings/sim.log
	$(PYTHON) sim/crossings_table.py build/crossings/runs/spec/values.csv build/crossings/table.txt build/crossings/records.rst

# ------------------------------------------------------------------------------
# Short pulses at the lowest codes
# ------------------------------------------------------------------------------

# codes 1 and 2 of both ranges at WIDTH 1 and 10 from the pulse sweep
sweep-low: build
	mkdir -p build/sweep_low
	$(SIGNOFF) sim $(SWEEP) sweep --corner typical --samples 0 -j $(JOBS) \
		$(SWEEP_LOW_AT) --out build/sweep_low/runs 2>&1 | tee build/sweep_low/sim.log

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
# Supply ramp, dip and collapse
# ------------------------------------------------------------------------------

# one corner each: make dip CORNER=slow_cold, make ramp RAMP_BENCHES=ramp_high
ramp: build
	mkdir -p build/supply
	$(SIGNOFF) sim $(SUPPLY) $(RAMP_BENCHES) --corner $(CORNER) --samples 0 \
		-j $(SUPPLY_JOBS) --out build/supply/ramp.$(CORNER) 2>&1 | tee build/supply/ramp.$(CORNER).log

dip: build
	mkdir -p build/supply
	$(SIGNOFF) sim $(SUPPLY) dip collapse --corner $(CORNER) --samples 0 \
		-j $(SUPPLY_JOBS) --out build/supply/dip.$(CORNER) 2>&1 | tee build/supply/dip.$(CORNER).log

# loss threshold and shifter flip floor: make loss CORNER=slow_cold
loss: build
	mkdir -p build/supply
	$(SIGNOFF) sim $(LOSS) loss --corner $(CORNER) --samples 0 \
		--out build/supply/loss.$(CORNER) 2>&1 | tee build/supply/loss.$(CORNER).log

# ------------------------------------------------------------------------------
# Rows without their fix
# ------------------------------------------------------------------------------

# each runs the bench that shows the row failing on a patched copy (scratch.mk)
unfixed-full_scale:
	$(MAKE) scratch PATCH=tests/scratch/reference.patch BENCH=range CORNER=fast_hot SAMPLES=20 SCRATCH_JOBS=3

unfixed-dip:
	$(MAKE) scratch PATCH=tests/scratch/reference.patch BENCH=ref_start CORNER=slow_cold

unfixed-dip_start:
	$(MAKE) scratch PATCH=tests/scratch/no_start_up.patch BENCH=ref_start CORNER=slow_cold

unfixed-dip_event:
	$(MAKE) scratch PATCH=tests/scratch/no_dip.patch BENCH=ref_start CORNER=slow_cold

unfixed-edges:
	$(MAKE) scratch PATCH=tests/scratch/reference_edges.patch BENCH=edges CORNER=fast_hot

# ------------------------------------------------------------------------------
# scratch.mk  Benches on patched copies of the project
# ------------------------------------------------------------------------------
# make scratch PATCH=tests/scratch/stop_no_short.patch BENCH=stop CORNER=typical
# The copy holds the files git tracks, as they stand in the work tree, so a
# figure made here can be made again from the commit and the patch.

SCRATCH_ROOT := build/scratch
SAMPLES      ?= 0
SCRATCH_JOBS ?= 1
SCRATCH_DIR   = $(SCRATCH_ROOT)/$(notdir $(basename $(PATCH))).$(subst $(space),+,$(BENCH)).$(CORNER)
space        := $(subst ,, )

.PHONY: scratch scratch-gate-level-output scratch-gate-level-pulse scratch-gnh-width \
        scratch-driver-load scratch-driver-load-pulse scratch-vdd-loss \
        scratch-idac-park scratch-loss-hold scratch-park-units scratch-loss-feedback

scratch:
	@test -n "$(PATCH)" -a -n "$(BENCH)" || { echo "scratch: set PATCH and BENCH" >&2; exit 2; }
	rm -rf $(SCRATCH_DIR)
	mkdir -p $(SCRATCH_DIR)
	git ls-files -z | xargs -0 cp --parents -t $(SCRATCH_DIR)
	cd $(SCRATCH_DIR) && patch -p1 --no-backup-if-mismatch < $(CURDIR)/$(PATCH)
	$(MAKE) -C $(SCRATCH_DIR) build
	cd $(SCRATCH_DIR) && \
	  $(SIGNOFF) sim $(CONFIG) $(BENCH) -j $(SCRATCH_JOBS) --corner $(CORNER) --samples $(SAMPLES) $(AT)

# output stack without GNH, VDDH 5.5 V and 0 C
scratch-gate-level-output:
	$(MAKE) scratch PATCH=tests/scratch/without_gate_level.patch BENCH=output AT="--at temp=0 --at vddh=5.5"

scratch-gate-level-pulse:
	$(MAKE) scratch PATCH=tests/scratch/without_gate_level.patch BENCH=pulse AT="--at temp=0 --at vddh=5.5"

# level shifters without the VDD loss reset
scratch-vdd-loss:
	$(MAKE) scratch PATCH=tests/scratch/without_vdd_loss_reset.patch BENCH=drivers

# slow drivers with the stage sized for an ideal 0.56 pF load
scratch-driver-load:
	$(MAKE) scratch PATCH=tests/scratch/without_driver_resize.patch BENCH=drivers

scratch-driver-load-pulse:
	$(MAKE) scratch PATCH=tests/scratch/without_driver_resize.patch BENCH=pulse

# output bench against the GNH diode width: make scratch-gnh-width CORNER=slow_cold WIDTH=10
scratch-gnh-width:
	$(MAKE) scratch PATCH=tests/scratch/gnh_width_parameter.patch BENCH=output AT="--at temp=0 --at vddh=5.5 --at gnh_w=$(WIDTH)"

# lowest codes with IDAC pulled to VSS while EN is low
scratch-idac-park:
	-$(MAKE) scratch PATCH=tests/scratch/idac_park_at_vss.patch BENCH=wake_low
	$(MAKE) scratch PATCH=tests/scratch/idac_park_at_vss.patch BENCH=low_codes AT="--at code_next=1"

# VDD loss detector without its hold
scratch-loss-hold:
	-$(MAKE) scratch PATCH=tests/scratch/loss_detector_no_hold.patch BENCH=drivers
	$(MAKE) scratch PATCH=tests/scratch/loss_detector_no_hold.patch BENCH=loss

# IDAC parked by four units: make scratch-park-units CORNER=slow_cold
scratch-park-units:
	-$(MAKE) scratch PATCH=tests/scratch/park_four_units.patch BENCH=wake_low

# loss detector's feedback over 24 and 16 pull-up devices
scratch-loss-feedback:
	-$(MAKE) scratch PATCH=tests/scratch/loss_feedback_24.patch BENCH=loss
	-$(MAKE) scratch PATCH=tests/scratch/loss_feedback_16.patch BENCH=loss

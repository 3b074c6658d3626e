# ------------------------------------------------------------------------------
# scratch.mk  Benches on patched copies of the project
# ------------------------------------------------------------------------------

SCRATCH_BUILD := build/scratch

.PHONY: scratch scratch-gate-level-output scratch-gate-level-pulse scratch-gnh-width \
        scratch-driver-load scratch-driver-load-pulse scratch-vdd-loss

# make scratch PATCH=without_gate_level BENCH=output CORNER=fast_hot AT="--at temp=0 --at vddh=5.5"
scratch: build
	rm -rf $(SCRATCH_BUILD)/$(PATCH).$(BENCH).$(CORNER)
	mkdir -p $(SCRATCH_BUILD)/$(PATCH).$(BENCH).$(CORNER)/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(SCRATCH_BUILD)/$(PATCH).$(BENCH).$(CORNER)
	cp -r $(SEQ_BUILD) $(SCRATCH_BUILD)/$(PATCH).$(BENCH).$(CORNER)/build/
	cd $(SCRATCH_BUILD)/$(PATCH).$(BENCH).$(CORNER) && \
		patch -p1 --no-backup-if-mismatch < $(CURDIR)/tests/scratch/$(PATCH).patch && \
		$(SIGNOFF) sim $(CONFIG) $(BENCH) -j 1 --corner $(CORNER) --samples 0 $(AT)

# output stack without GNH, VDDH 5.5 V and 0 C
scratch-gate-level-output:
	$(MAKE) scratch PATCH=without_gate_level BENCH=output CORNER=$(CORNER) AT="--at temp=0 --at vddh=5.5"

scratch-gate-level-pulse:
	$(MAKE) scratch PATCH=without_gate_level BENCH=pulse CORNER=$(CORNER) AT="--at temp=0 --at vddh=5.5"

# level shifters without the VDD loss reset
scratch-vdd-loss:
	$(MAKE) scratch PATCH=without_vdd_loss_reset BENCH=drivers CORNER=$(CORNER)

# slow drivers with the stage sized for an ideal 0.56 pF load
scratch-driver-load:
	$(MAKE) scratch PATCH=without_driver_resize BENCH=drivers CORNER=$(CORNER)

scratch-driver-load-pulse:
	$(MAKE) scratch PATCH=without_driver_resize BENCH=pulse CORNER=$(CORNER)

# output bench against the GNH diode width: make scratch-gnh-width CORNER=slow_cold WIDTH=10
scratch-gnh-width:
	$(MAKE) scratch PATCH=gnh_width_parameter BENCH=output CORNER=$(CORNER) AT="--at temp=0 --at vddh=5.5 --at gnh_w=$(WIDTH)"

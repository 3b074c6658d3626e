# ------------------------------------------------------------------------------
# scratch.mk  One bench on a patched copy of the project
# ------------------------------------------------------------------------------
# make scratch PATCH=tests/scratch/stop_no_short.patch BENCH=stop CORNER=typical
# The copy holds the files git tracks, as they stand in the work tree, so a
# figure made here can be made again from the commit and the patch.

SCRATCH_ROOT := build/scratch

.PHONY: scratch

scratch:
	@test -n "$(PATCH)" -a -n "$(BENCH)" || { echo "scratch: set PATCH and BENCH" >&2; exit 2; }
	rm -rf $(SCRATCH_ROOT)/$(notdir $(basename $(PATCH)))
	mkdir -p $(SCRATCH_ROOT)/$(notdir $(basename $(PATCH)))
	git ls-files -z | xargs -0 cp --parents -t $(SCRATCH_ROOT)/$(notdir $(basename $(PATCH)))
	cd $(SCRATCH_ROOT)/$(notdir $(basename $(PATCH))) && patch -p1 < $(CURDIR)/$(PATCH)
	$(MAKE) -C $(SCRATCH_ROOT)/$(notdir $(basename $(PATCH))) build
	cd $(SCRATCH_ROOT)/$(notdir $(basename $(PATCH))) && \
	  $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 $(AT)

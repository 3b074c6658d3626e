# ------------------------------------------------------------------------------
# plots.mk  Datasheet curves at the typical corner
# ------------------------------------------------------------------------------
# The output bench runs at its row's own 0 C and VDDH 5.5 V. The dnl bench
# needs samples, so it runs two and the curve is drawn from sample 1.

SIM_ROOT   := build/signoff
OUTPUT_RUN := $(SIM_ROOT)/tame_pulse.sim.output/spec/output/typical_temp_0_vddh_5.5
DNL_RUN    := $(SIM_ROOT)/tame_pulse.sim.dnl/spec/dnl/typical_sample_1
WAKE_RUN   := $(SIM_ROOT)/tame_pulse.sim.wake/spec/wake/typical
TRAIN_RUN  := $(SIM_ROOT)/tame_pulse.sim.train/spec/train/typical

.PHONY: plots plot-runs

plots: plot-runs build/setup-plots.stamp
	$(PYTHON) doc/plots.py output $(OUTPUT_RUN) doc/output_current.png
	$(PYTHON) doc/plots.py dnl $(DNL_RUN) doc/dnl_typical.png
	$(PYTHON) doc/plots.py wake $(WAKE_RUN) doc/wake_typical.png
	$(PYTHON) doc/plots.py train $(TRAIN_RUN) doc/train_typical.png

plot-runs: build
	$(SIGNOFF) sim $(CONFIG) output --corner typical --samples 0
	$(SIGNOFF) sim $(CONFIG) dnl --corner typical --samples 2
	$(SIGNOFF) sim $(CONFIG) wake --corner typical --samples 0
	$(SIGNOFF) sim $(CONFIG) train --corner typical --samples 0

# ------------------------------------------------------------------------------
# seq.mk  Sequencer builds for d_cosim and kit-cell netlists
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk

SEQ_BUILD   := build/seq
SEQ_RTL     := rtl/tp_seq.sv
SEQ_MODELS  := rtl/dlclkp_model.sv
SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

SEQ_PORTS := VDD VSS clk rst_n fire pd_req code0 code1 code2 code3 code4 code5 range \
             width0 width1 width2 width3 width4 width5 width6 width7 \
             gap0 gap1 gap2 gap3 gap4 gap5 gap6 gap7 \
             d0 d1 d2 d3 d4 d5 rng en sp1 sp2 sn1 sn2 pd busy

.PHONY: seq seq-cells

seq: $(SEQ_BUILD)/tp_seq.vvp

seq-cells: $(SEQ_BUILD)/tp_seq_cells.spice

# Icarus image for d_cosim
$(SEQ_BUILD)/tp_seq.vvp: $(SEQ_RTL) $(SEQ_MODELS)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s tp_seq -o $@ $(SEQ_RTL) $(SEQ_MODELS)

# Kit cells, mapped at tt 25 C 1.80 V
$(SEQ_BUILD)/tp_seq_cells.json: $(SEQ_RTL) rtl/tp_seq_synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp SEQ_LIBERTY=$(SEQ_LIBERTY) SEQ_JSON=$@ \
		yosys -q -l $(SEQ_BUILD)/yosys.log -c rtl/tp_seq_synth.tcl

$(SEQ_BUILD)/tp_seq_cells.spice: $(SEQ_BUILD)/tp_seq_cells.json rtl/cells_to_spice.py
	python3 rtl/cells_to_spice.py --json $< --top tp_seq --cells $(SEQ_KIT) \
		--subckt tp_seq_cells --ports "$(SEQ_PORTS)" --out $@

# ------------------------------------------------------------------------------
# tp_seq_synth.tcl  Yosys mapping of tp_seq onto sky130_fd_sc_hd
# ------------------------------------------------------------------------------
# Run as: yosys -c rtl/tp_seq_synth.tcl, with SEQ_LIBERTY and SEQ_JSON set.

yosys -import

set liberty $::env(SEQ_LIBERTY)
set json    $::env(SEQ_JSON)

# Cells with extra supply pins or delay lines stay out of the netlist
set dont_use {}
foreach pattern {*lpflow* *probe* *clkdly* *dlygate* *dlymetal*} {
    lappend dont_use -dont_use $pattern
}

# Read
read_liberty -lib $liberty
read_slang rtl/tp_seq.sv
hierarchy -check -top tp_seq

# Map
synth -top tp_seq -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Report and write
check -assert
tee -o [file rootname $json].stat stat -liberty $liberty
write_json $json
write_verilog -noattr [file rootname $json].v

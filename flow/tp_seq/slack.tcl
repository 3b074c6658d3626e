# ------------------------------------------------------------------------------
# slack.tcl  Worst setup and hold slack of the routed tp_seq
# ------------------------------------------------------------------------------

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_db    $::env(SEQ_RESULTS)/6_final.odb
read_sdc   $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef  $::env(SEQ_RESULTS)/6_final.spef

puts "slack setup slow [worst_slack -max -corner slow]"
puts "slack hold fast [worst_slack -min -corner fast]"
puts "slack setup fast [worst_slack -max -corner fast]"
puts "slack hold slow [worst_slack -min -corner slow]"

# Delays of the routed netlist for its timed simulation
foreach corner {slow fast} {
    write_sdf -corner $corner -divider . $::env(SEQ_SDF_DIR)/tp_seq_$corner.sdf
}

level resistor: four drawn strips against one strip of 190 um
* ------------------------------------------------------------------------------
* level_chain.sp  Folded level resistor of tp_boost against the single strip
* ------------------------------------------------------------------------------
* make level-check replaces KIT_ROOT with $PDK_ROOT and SECTION with tt, hh
* and ll, the kit's library sections with typical, high and low resistors.
.lib KIT_ROOT/sky130A/libs.tech/combined/sky130.lib.spice SECTION

vsingle single 0 1
xsingle single 0 0 sky130_fd_pr__res_high_po w=0.35 l=190

vchain chain 0 1
xchain1 chain   chain_1 0 sky130_fd_pr__res_high_po w=0.35 l=46.76
xchain2 chain_1 chain_2 0 sky130_fd_pr__res_high_po w=0.35 l=46.76
xchain3 chain_2 chain_3 0 sky130_fd_pr__res_high_po w=0.35 l=46.76
xchain4 chain_3 0       0 sky130_fd_pr__res_high_po w=0.35 l=46.76

.control
set num_threads=1
op
let single_kohm = -1e-3 / i(vsingle)
let chain_kohm = -1e-3 / i(vchain)
let chain_error_pct = 100 * (chain_kohm / single_kohm - 1)
echo "single_kohm = $&single_kohm"
echo "chain_kohm = $&chain_kohm"
echo "chain_error_pct = $&chain_error_pct"
.endc
.end

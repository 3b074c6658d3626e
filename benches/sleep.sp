tame-pulse sleep: power-down with the clock running, sequencer as kit cells
* ------------------------------------------------------------------------------
* sleep.sp  Power-down current and thin-oxide stress
* ------------------------------------------------------------------------------
* The supply charge from 15 us on is integrated by bench-side meters, so only
* the last points are stored, with every node, for stress.py. The second run
* ramps VDD down in sleep and leaves VDDH present.
.param release=1 vdd_off=1
.include benches/common/channel_cells.spice

* supply charge meters
bq_vdd  0 q_vdd  i = time > 15u ? -i(vdd)  : 0
bq_vddh 0 q_vddh i = time > 15u ? -i(vddh) : 0
cq_vdd  q_vdd  0 1
cq_vddh q_vddh 0 1

.options reltol=1e-3
.tran 5n 24.75u 24.65u 50n

.control
set filetype=ascii
run
meas tran pd_level find v(pd)     at=24.75u
meas tran vdd_q    find v(q_vdd)  at=24.75u
meas tran vddh_q   find v(q_vddh) at=24.75u
let vdd_ua = vdd_q / 9.75u * 1e6
let vddh_ua = vddh_q / 9.75u * 1e6
let asleep = pd_level gt 1.2
let supply_ua = asleep ? vdd_ua + vddh_ua : 1e9
print supply_ua vdd_ua vddh_ua
listing e > listing.txt
write sleep.raw

alterparam vdd_off=5u
reset
run
write vdd_off.raw
.endc
.end
